# A sine LO at the quad gates left out the common-source ripple

**Seen:** with the LO at the quad gates a sine of the buffer's amplitude on
its mean common mode, the model's IIP3 read 0.9 dB (tt) and 1.35 dB
(ss_hot) above the transistor two-tone, and its common-source node moved at
2 f_LO by 52 mV against the transistors' 67 mV at tt (scratch runs of the
model bench's stages, extracted core).

**Cause:** the buffer's common mode at the quad gates carries a ripple at
2 f_LO, 23-28 mV over the corners; it moves both switches of a pair
together, and with them the common-source nodes and M1's drain. The sine
LO had none.

**Fix:** the model's LO is the buffer's own at the quad gates, as the
transistor conversion run of the same bench measures it: the differential
fundamental and third harmonic, and the common mode with its 2 f_LO ripple
(LO_DIFF, LO_CM in fagim.model). The model's common-source ripple is then
66 mV against 67 mV at tt (phase within 8 degrees).
