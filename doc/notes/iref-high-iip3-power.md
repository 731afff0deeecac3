# IREF 20 % off: power over 5 mW and IIP3 under -7 dBm when high, gain under 12 dB when low

**Seen.** `make crossings` (doc/runs/crossings.txt) runs the conversion
and two-tone benches with the reference at 16 and 24 uA
(`--at iref=16u,24u`). On the extracted core (tree 88fe229), at 24 uA the
two-tone gave -6.10 dBm at tt, -6.85 dBm at ss_hot, -4.86 dBm at ff_cold
and -7.14 dBm at ss_cold: over the -8 dBm row, and at ss_cold under the
-7 dBm that the four corners keep at 20 uA (doc/runs/twotone.txt). Power
at tt was 5.29 mW against the 5 mW row, which the specification holds at
the typical corner with the bench's 20 uA. At 16 uA the gain at tt was
11.54 dB, under the 12 dB row. The steered share held (at least 0.125
over 10 mismatch samples at every corner) and so did every other row of
the conversion bench.

Earlier, on the schematic core (tree 3c761aa), the same runs gave -7.02,
-7.21, -6.60 and -7.56 dBm at 24 uA, 5.30 mW at tt, and 12.08 dB at tt at
16 uA; on commit 66d7d00, with only the IREF parameter added to the test
bed, -7.57 dBm at tt and -7.83 dBm at ss_cold at 24 uA, 5.11 mW and
11.94 dB: the LO clamp did not cause these. The extraction takes about
0.5 dB of gain at every reference (wiring on the common-source nets and a
smaller LO swing), which lifts IIP3 by about as much and drops the 16 uA gain under its row.

**Cause.** Every current is a mirror of IREF. At 24 uA the LO tail's
I_T*R_L/2 is 20 % larger, so the quad gate common mode falls by ~80 mV at
1.08 V, where the clamp is off and cannot raise it, while M1, the quad and
the loads need more V_DSsat for 20 % more current and the gain rises
0.15-0.88 dB (conversion at 24 uA against 20 uA, extracted core). The window of the stack
narrows from both sides (quad_headroom 114 mV at tt and 118 mV at ss_cold at
24 uA, against 145 and 141 mV at 20 uA; 103 mV least over the mismatch
samples, extracted core).
Power follows the currents.

At 16 uA every current is a fifth lower: gm of M1 falls with it (about
sqrt(I) in moderate inversion) and the LO swing I_T*R_L/2 falls, so the
quad switches more slowly; the gain at tt falls 1.24 dB against 20 uA.

**Not mended.** Holding power at 5 mW for a reference 20 % high would take
the currents down by a sixth at the nominal reference, and the gain rows
with them. The IIP3 row (-8 dBm) holds; the 1 dB margin at 24 uA would need
a gate common mode that rises as well as falls with the stack's needs (a
pull-up on the LO outputs at the slow corners, or I_T*R_L kept independent
of IREF), which is not built. Holding the 12 dB row at 16 uA would take 0.5 dB more
gain at 20 uA, which costs IIP3 dB for dB (doc/notes/iip3-output-limit.md)
and would take ss_cold at 24 uA further under -7 dBm, or a bias that does
not follow the bench current, which is not built.
All three cases are recorded by make crossings.
