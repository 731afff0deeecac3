# LO buffer tail took 2.19 mA, not 1.8 mA

**Shown by:** the operating point of the first cut at tt (the conversion deck's
.op): tail 2.186 mA from a VBN diode carrying 21.6 uA, against 90 x 20 uA; the
conversion run at tt gave power_mw 5.13 (limit 5).

**Cause:** three errors in the same direction. The tail's 10 um fingers carry
9-16 % more per um than the 4 um VBN diode's (.op of both at equal bias over the
corners). The kit's NMOS at L = 1 um carries ~10 % more at V_DS 0.7 V than at
0.4 V, so each NMOS copy in the IREF -> PB -> VBN chain, at a higher V_DS than its
diode, ran high. And the tail sat at V_DS 0.22 V against the diode's 0.42 V.

**Fix:** the tail is 90 fingers of the diode's own 4u x 1u unit; the IREF mirror
uses L = 4 um (within 2 % from V_DS 0.25 to 0.7 V); the VBN diode's drain sits
0.125 V under its gate through a resistor, at the tail's V_DS; the PMOS copy that
feeds VBN is sized for its higher V_SD. .op: tail 1.792 mA at tt, 1.67-1.89 mA
over the corners.
