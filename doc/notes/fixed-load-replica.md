# Fixed load set 13 % above its design current

**Shown by:** the operating point of the first cut at tt: the fixed load PMOS
carried 0.629 mA per side against the 0.5625 mA (75 % of 0.75 mA) it was sized
for; its replica diode ran at 22.7 uA, not 20 uA. The steered share read 0.34
only because M1 also ran high (0.90 mA); with M1 at 0.75 mA the same VBP would
have left 16 % steered.

**Cause:** the replica's current came from an L = 1 um NMOS copy of VBN at V_DS
0.57 V against its diode's 0.42 V (+5 %), and VBN itself ran 8 % high from the
mirror chain (see lo-tail-ratio.md).

**Fix:** the replica is one 8u x 1u finger of the fixed load at 24 uA (24 such
fingers a side: 0.57 mA), fed by an L = 4 um copy of the IREF diode. Conversion
runs: steered share 0.25 at tt, 0.24-0.27 over the corners and ff/85 C/1.08 V,
0.22-0.31 at IREF 16 and 24 uA, 0.17-0.39 over 10 mismatch samples at each of
the four corners.
