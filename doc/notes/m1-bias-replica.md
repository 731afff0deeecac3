# M1/M2 ran at 0.90 mA, not 0.75 mA

**Shown by:** `signoff sim signoff/mixer.toml conversion --corner tt` on the
first cut: power_mw 5.13 (limit 5); the operating point of the same deck put
M1 at 0.902 mA, V_GS 0.606 V, V_DS 0.296 V.

**Cause:** the M1 replica in `bias_gen` was one 1.07 um finger, diode-connected.
Against M1's 5 um fingers a 1.07 um finger carries 0.71 of the current per um
at tt and 0.60-0.78 over the corners (narrow-width effect, .op of both at equal
bias), so VGCM came out high and followed the corners poorly. The diode also sat
at V_DS = V_GS (0.61 V) while M1 sits at the common-source voltage, which the
running LO lifts by a further 0.06-0.08 V over its static value; at L = 0.13 um
M1's current moves with V_DS (g_ds ~ 0.5 mS).

**Fix:** a replica of the M1 + quad stack: a 2.65 um M1 finger under one quad
finger whose gate sits at a replica of the LO common mode plus the 0.07 V that
the running LO adds, fed 40 uA and diode-connected from the top. Conversion runs:
0.757 mA per side at tt, 0.727-0.803 mA over the four corners and ff/85 C/1.08 V;
power 4.22 mW at tt.
