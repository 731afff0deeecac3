# Conversion gain 12.4 dB at tt, not the 14 dB aimed for

**Shown by:** `signoff sim signoff/mixer.toml conversion --corner tt` with M1 at
0.757 mA per side: gain_db 12.43 (row 12 dB; the plan's estimate 14.2 dB).
With the plan's R_L = 390 Ohm and 0.49 pF LO coupling it was 12.11 dB.

**Cause (in the frozen core):** an .ac of `mixer_core` alone at the tt operating
point, LO held static and fully switched (scratch deck, ideal bias sources), gives
gm1 * Z_out = 9.48 at gm1 = 8.8 mS: 1.08 kOhm per side, R_eff 2.15 kOhm
differential against the plan's 2.5 kOhm (load PMOS g_ds ~ 100 uS per side; M1's
g_ds 0.53 mS at L = 0.13 um). With 2/pi, the common-source pole (0.89) and the
input network (0.91) that predicts 13.8 dB; the remaining ~1.2 dB is the quad's
finite switching with a sinusoidal LO of 0.41-0.43 V diff peak.

**What the LO path does:** R_L 430 Ohm, the 40 um pair and 1.0 pF coupling raise
the LO to 0.43 V and the gain by 0.3 dB at tt (0.4 dB at ff/85 C/1.08 V). An
.ac at the tt operating point gave 0.91 of the source EMF across the pair gates
(LPG-LNG) at 2.42 GHz with 1.0 pF, against 0.85 with 0.49 pF, when each pair
gate carried about 0.09 pF (the 40 um pair; the lo_input cell's figures). More
M1 current buys about 0.4 dB per 0.1 mA a side (0.73 mA: 12.16 dB, 0.83 mA:
12.6 dB, 0.95 mA: 12.98 dB, R_L 390 Ohm), against the 5 mW row. Still open:
the aim needs a higher R_eff or gm1 in the core.

**Fix (in the core):** R_D raised from 2 x 1.35 kOhm to 2 x 1.8 kOhm (R_D
carries no bias current), and M1/M2 from 40u x 0.13u to 60u x 0.2u with the
replica M7 in bias_gen at L = 0.2u (gm1 ~ 8.8 mS at 0.744 mA). The same
bench then gave gain_db 14.39 at tt (13.27 at ss_hot, the least corner), at
power_mw 4.31.
