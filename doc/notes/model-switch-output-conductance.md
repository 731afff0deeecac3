# The EKV switches and an M1 without drain conductance misread the output

**Seen:** with the quad as the plain EKV interpolation (I_spec, V_T0, n) the
model's conversion gain read 0.15-0.66 dB above the transistors', and a
frozen-LO .ac of the core at the balanced LO gave the transistors 0.88 mS
of output conductance a side besides R_D against almost none in the model
(scratch runs of the model bench's stages, extracted core, tt and ss_hot).

**Cause:** two conductances that the first model left out. (1) At the
balanced LO a differential output voltage moves the current between the
two switches of a pair with the common-source node still, so each switch's
own drain conductance appears at the output, not the cascode's; the
transistors' is DIBL (the current of a quad device rose 2.1 times at
V_G = 0.66 V from V_DS = 0.08 to 0.4 V). (2) M1 sits near its V_DSsat at
the slow corners (its drain conductance 0.56-0.67 mS at the mean
common-source voltage, 1.1 mS 0.1 V lower): it takes part of the signal
current from the quad.

**Fix:** V_P = (V_G - V_T0 + sigma w - sigma2 w^2)/n with w = |V_D - V_S|
in the EKV (a linear DIBL alone gave the drain conductance at the balanced
point the wrong bend: convex where the transistors' is concave, so sigma2);
M1's current times (1 + lam1 w + lam2 w^2) with w its V_DS about the mean
common-source voltage, fitted from a drain sweep. The frozen-LO output
conductance at the balanced LO then agrees within 0.5 % and the model's gain
within 0.12 dB of the transistors' at every corner (model bench).

With the bleeders in the core, M1's drain term is no longer one factor on
its whole current: each coefficient of its gate cubic follows the drain by
a quadratic of its own (doc/notes/model-transconductor-drain.md). The
model's gain is then within 0.10, 0.14, 0.13 and 0.21 dB of the
transistors' at tt, ss_hot, ff_cold and ss_cold (model bench, schematic
core, `--samples 0`).
