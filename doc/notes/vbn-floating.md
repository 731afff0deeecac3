# VBN left floating in the first bias generator

**Seen:** the first whole-circuit operating point (conversion bench at tt,
schematic) drew 85 µA in all: VBN sat at 0.15 V, the LO buffer's tail and the
CMFB tail were off, and VGCM was 0.36 V.

**Cause:** the reference diode took IREF on its drain and gate, but the
port VBN, which feeds every tail, was a separate net that nothing drove. The
two names were one node in the plan and two in the subcircuit.

**Fix:** VBN is made by a diode of its own (XM10), fed from the PMOS mirror
(XM11), so the long VBN line to the tails hangs on a node of its own rather
than on the IREF pin. After the fix the same bench gave 4.16 mA and a
working operating point.
