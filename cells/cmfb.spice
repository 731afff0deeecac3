* cmfb: common-mode feedback amplifier of the loads. A symmetrical OTA: NMOS
* pair compares VOCM (the R_D centre tap) with VOCMREF; PMOS diode loads;
* the VOCM side is mirrored up into PCM, the VOCMREF side mirrored twice
* (PMOS, then NMOS) down out of PCM. PCM rises with VOCM, so the steered
* load PMOS carry less current and VOCM falls: negative feedback.
*
* Why this form: PCM must sit at VDD - V_SG of the steered loads, down to
* 0.31 V at the slow corners. A five-transistor stage puts its output on
* the pair's drain, above the tail node; there the pair left saturation and
* the DC loop gain fell to 36 dB (ss_hot). Here the pair's drains sit a PMOS
* V_SG below VDD and PCM only needs one NMOS V_DSsat.
*
* Loop (T broken at PCM; gm1 pair, gm_st both steered PMOS, C_PCM their
* gates, C_out the output common mode, 1 pF per side in the bench):
*   T(s) = (gm1 + s Cc)(gm_st - s Cc) / ((G_PCM + s(C_PCM + Cc)) (G_out + s(C_out + Cc)))
* Cc sits between PCM and VOCM, which is both the amplifier's input and the
* steered stage's output. Closed, the loop has its dominant pole at
*   f_u = gm1 / (2 pi Cc)  ~ 0.25 mS / (2 pi 1.73 pF) ~ 23 MHz at tt,
* and the second at
*   f_2 = gm_st Cc / (2 pi (C_PCM C_out + Cc (C_PCM + C_out)))
*      -> gm_st / (2 pi (C_PCM + C_out)) for Cc >> C_PCM
*      ~ 3.2 mS * 1.73 pF / (2 pi * 9 pF^2) ~ 97 MHz at tt,
* by hand a real pair (f_2 > 4 f_u). Simulated at tt, a 40 uA common-mode
* current step into the outputs moves VOCM by 14 mV; it is back within
* 0.5 mV after 47 ns, with a 1.9 mV undershoot. Broken at PCM, T has its
* dominant pole at PCM, the output pole, the zero at f_u where Cc takes over
* from gm1, and crosses 0 dB near gm_st Cc / (2 pi (C_PCM+Cc)(C_out+Cc))
* ~ 70 MHz with about -90 deg of phase. Above it: NA, NB ~ 120 MHz; NC
* (0.46 pF of long NMOS gates on 0.11 mS) ~ 40 MHz, which is a pole-zero
* pair an octave apart in half of the signal, about 20 deg by hand; the
* right-half-plane zero gm_st/(2 pi Cc) ~ 300 MHz.
* DC loop gain (gm1 r_PCM)(gm_st R_out,cm) ~ 38 dB + 20 dB at tt.
* Current: 20 uA tail + 2 x 10 uA output branches = 40 uA.
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM
* Pair: W = 24u, L = 1u, 10 uA each: IC ~ 0.6 (708 nA/sq), so V_GS is low
* and the tail keeps >= 110 mV above its V_DSsat at ss (VOCM ~ 0.58 V);
* gm ~ 0.19-0.33 mS; W*L = 24 um^2 for matching: VOCM - VOCMREF spread
* 1.2 mV (1 sigma) over a 10-sample mismatch run at tt, switched quad.
XM1 NA VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=1
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=24u l=1u ng=1
* Tail: 20 uA, a 1:1 copy of the VBN diode in bias_gen (W = 4u, L = 1u).
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* Diode loads: W = 8u, L = 1u, V_SG ~ 0.52-0.54 V, so the pair keeps
* >= 70 mV over V_DSsat at ss_hot; gm ~ 0.1 mS on ~0.14 pF puts NA and NB
* near 120 MHz.
XM3 NA NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM4 NB NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* PMOS mirrors 1:1 (same W, L as the diodes): 10 uA into PCM and into NC.
XM6 PCM NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM7 NC NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* NMOS mirror 1:1: W = 8u, L = 4u; long for output resistance at PCM (gain
* ~ 55 dB for the whole loop at ss_hot) and for less systematic offset from
* the V_DS difference between NC and PCM; V_DSsat ~ 0.22 V at ss_hot, under
* PCM's 0.31 V there.
XM8 NC NC VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XM9 PCM NC VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* Compensation: Miller capacitor PCM-VOCM, cap_cmim 34u x 34u = 1.73 pF
* (1156 um^2): f_u ~ 23 MHz, f_2 ~ 4 f_u; cmfb_loop gives a phase margin
* of 90.9 deg or more at the four corners, where 1.35 pF gave 73.8 deg
* (ff_cold) and 2.4 pF 85.7 deg (ss_cold).
* Bottom plate (MINUS) on VOCM, the lower-impedance node, so that its
* parasitic to the substrate stays off PCM.
XCC PCM VOCM cap_cmim w=34u l=34u
.ends cmfb
