# IIP3 at the fast corners: the spare supply went to M1

**Seen.** On commit 66d7d00, `signoff sim signoff/mixer.toml twotone
--corner ff_cold` gave iip3_dbm -7.85 (conversion gain 13.86 dB,
`signoff sim signoff/mixer.toml conversion --corner ff_cold`), 0.15 dB
above the -8 dBm row and under the -7 dBm that leaves 1 dB of margin
(design review DR-12). The same circuit at the crossings
(`signoff sim benches/crossings.toml twotone --corner ...`, the crossings
configuration of commit e69b74a) gave -8.63 dBm at ff, -20 C, 1.32 V with
wcs passives (under the row) and -7.52 dBm at ff, 85 C, 1.08 V; tt gave
-6.74 dBm (doc/runs/twotone.txt as committed in 9b8bc68, tree 047b539,
the same circuit).

**Cause.** The quad gate common mode is VDD - I_T*R_L/2 and VOCMREF is
VDD - 0.45 V, so both follow the supply, and at 1.32 V the whole excess
went into M1's V_DS. From the ff_cold conversion run on 66d7d00 (its
waveforms over the last 50 ns): the common-source node never fell under
0.49 V (0.17 V at ss_cold), while the on switch had 0.24 V of V_DS at the
LO peak (V_DSsat 0.179 V in the cmfb_loop switched operating point) and the
loads 0.41 V of V_SD against V_SDsat 0.24 V, the least of the four corners.
Both edges of the output window were at their limits, so VOCMREF alone
only trades one against the other. Scratch copies of 66d7d00 with ideal DC
sources in series with both quad gate lines and with the gate of MQ in
bias_gen (the gate CM and its replica moved together, dCM), and in the
CMFB's VOCMREF input (dVOCMREF), `signoff sim ... twotone --corner C --at
...`:

| corner | dCM (mV) | dVOCMREF (mV) | iip3_dbm |
|---|---|---|---|
| ff_cold | 0 | 0 | -7.85 |
| ff_cold | 0 | -30 / +30 / -100 | -7.80 / -8.66 / -10.05 |
| ff_cold | -50 / -100 / -150 | 0 | -7.03 / -6.43 / -6.21 |
| ff_cold | -100 | -100 | -5.73 |
| ff_cold | -150 | -50 / -150 | -4.56 / -5.40 |
| ff, -20 C, 1.32 V, wcs | -100 / -150 | 0 | -6.17 / -6.22 |
| ff, 85 C, 1.08 V | -80 | 0 / -40 / -80 | -6.01 / -5.84 / -6.87 |
| tt | -70 | -70 | -5.81 |

A lower LO amplitude also lowers the gate's peak (ff_cold, 240 mV of LO
EMF: -6.77 dBm), but costs gain at every corner (tt 12.77 dB in
`conversion --at lo_a=0.12` of the same copy, under the 13 dB aim), so it
was not taken.

**Fix.** The gate CM follows the stack where the supply leaves room: a
clamp in lo_buffer (a replica of one buffer side, a quad-finger diode
giving the static common-source voltage, and a weak-inversion NMOS that
pulls the replica and, through a 1:8 mirror, both LO outputs down where
that voltage would rise above about 0.3 V), with its twin in bias_gen
moving VL (the M1 replica's reference) with the gate CM and VOCMREF by half
of it. The slow corners at 1.08 V are left as they were. After: bias_op,
conversion and two-tone in doc/runs/crossings.txt (tree 3c761aa) and
doc/runs/twotone.txt (tree e69b74a, the same circuit). Before: the same
commands on commit 66d7d00 (with the crossings configuration of e69b74a),
except tt and ss_hot two-tone, from the record of tree 047b539; the gate
CM shift is bias_op's locm_v against the same .op of the test bed on
66d7d00 (a scratch deck, as bias_op needs the new nodes):

| corner | gate CM shift (mV) | gain (dB) before / after | iip3_dbm before / after |
|---|---|---|---|
| tt | -51 | 13.22 / 13.26 | -6.74 / -5.35 |
| ss_hot | -10 | 12.15 / 12.05 | -6.41 / -6.08 |
| ff_cold | -140 | 13.86 / 13.97 | -7.85 / -4.81 |
| ss_cold | 0 | 14.92 / 14.80 | -6.74 / -6.48 |
| ss, -20 C, 1.32 V | -26 | 15.45 / 15.44 | -6.67 / -6.61 |
| ff, 85 C, 1.08 V | -78 | 10.50 / 10.59 | -7.52 / -5.71 |
| ss, 85 C, 1.08 V, bcs | -20 | 10.60 / 10.56 | -6.13 / -5.48 |
| ss, -20 C, 1.08 V, bcs | -1 | 13.34 / 13.26 | -6.43 / -6.14 |
| ff, -20 C, 1.32 V, wcs | -105 | 15.47 / 15.51 | -8.63 / -5.90 |

Costs: power at tt 4.31 -> 4.66 mW (row 5 mW); at ff_cold 5.11 -> 6.13 mW
(no row there), the LO outputs' sinks carrying 2 x 0.36 mA; the CMFB phase
margin at ff_cold 86.4 -> 78.0 deg (cmfb_loop, row 50 deg). The noise
estimate at tt is 11.63 dB, the worst LO-IF isolation of the ten samples
42.1 dB at ff_cold (11.6 dB and 41.5 dB in run A of the README, commit
ee151aa, the same circuit before this change): `signoff sim
signoff/mixer.toml noise --corner tt` and `... isolation --corner
tt,ss_hot,ff_cold,ss_cold` on tree 3c761aa.
