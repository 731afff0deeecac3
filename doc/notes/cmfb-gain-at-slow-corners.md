# CMFB: loop gain lost at the slow corners

**Seen.** The first-cut `cmfb` (NMOS pair W = 4u L = 0.5u into a PMOS mirror,
output PCM on the pair's drain, 20 uA tail, 0.6 pF Miller capacitor) gave a
DC loop gain of 35.9 dB at ss_hot with the quad fully switched, under the
40 dB that the CMFB budget asks for (Fagim architecture, Budgets, "CMFB
loop"; design review, DR-5). Phase margin was 70-89 deg everywhere, and the
output common mode sat 2-14 mV from VOCMREF.

**Cause.** PCM is the gate of the steered load PMOS, VDD - V_SG, which is
only 0.31 V at ss_hot and ss_cold. In a five-transistor stage the output
sits on the pair's drain, and the tail node was at 0.19 V there: the output
device of the pair had V_DS = 0.12 V against V_DSsat = 0.16 V, gm/gds ~ 6,
so the amplifier gave a gain of about 6 and the loop about 35 dB.

**Fix.** A symmetrical OTA: the pair's drains sit a PMOS V_SG below VDD,
and PCM is driven by a PMOS mirror against an NMOS mirror (W = 8u, L = 4u),
which needs only one NMOS V_DSsat (0.22 V at ss_hot). The pair is wide
(W = 24u, L = 1u, IC ~ 0.6) so that its V_GS is low and the tail keeps
more than 110 mV above V_DSsat at the slow corners. cmfb_loop now gives
54.7 dB at ss_hot and 56-62 dB elsewhere, for 40 uA in all (20 uA tail).
