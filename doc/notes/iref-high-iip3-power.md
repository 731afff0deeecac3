# IREF 20 % high: IIP3 under -7 dBm at three corners, power over 5 mW

**Seen.** `make crossings` (doc/runs/crossings.txt, tree 3c761aa) runs
the conversion and two-tone benches with the reference at 16 and 24 uA
(`--at iref=16u,24u`). At 24 uA the two-tone gave -7.02 dBm at tt,
-7.21 dBm at ss_hot, -6.60 dBm at ff_cold and -7.56 dBm at ss_cold: over
the -8 dBm row, under the -7 dBm that the four corners keep at 20 uA
(doc/runs/twotone.txt). Power at tt was 5.30 mW against the 5 mW row, which
the specification holds at the typical corner with the bench's 20 uA. At
16 uA the gain at tt was 12.08 dB (row 12 dB). The steered share held
(0.20-0.30) and so did every other row of the conversion bench. The same
runs on commit 66d7d00 with only the IREF parameter added to the test bed
gave -7.57 dBm at tt and -7.83 dBm at ss_cold at 24 uA, 5.11 mW at tt at
24 uA and 11.94 dB at tt at 16 uA: the LO clamp did not cause these.

**Cause.** Every current is a mirror of IREF. At 24 uA the LO tail's
I_T*R_L/2 is 20 % larger, so the quad gate common mode falls by ~80 mV at
1.08 V, where the clamp is off and cannot raise it, while M1, the quad and
the loads need more V_DSsat for 20 % more current and the gain rises
0.3-0.9 dB (conversion at 24 uA against 20 uA). The window of the stack
narrows from both sides (quad_headroom 101 mV at tt, 104 mV at ss_cold).
Power follows the currents.

**Not mended.** Holding power at 5 mW for a reference 20 % high would take
the currents down by a sixth at the nominal reference, and the gain rows
with them. The IIP3 row (-8 dBm) holds; the 1 dB margin at 24 uA would need
a gate common mode that rises as well as falls with the stack's needs (a
pull-up on the LO outputs at the slow corners, or I_T*R_L kept independent
of IREF), which is not built. Both cases are recorded by make crossings.
