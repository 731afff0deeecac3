# DC solutions of the fit decks and of the model at the slow hot corner

**Seen:** at ss_hot three DC solutions failed: the quad sweep of the fit
(gmin and source stepping failed, the point then came from ngspice's
transient operating point, which the bench refuses), the model's own
operating point in its conversion run, and the DC servo of the CMFB fit
with the planted VOCMREF fault (PCM left at 0.255 V against 0.422 V).

**Cause:** in the sweeps every device on some nodes is off (no DC path);
the model's common-mode loop needs more than ngspice's 100 iterations to
converge from its start; the servo, unbounded with a gain of 1000, latched
the CMFB amplifier at a rail.

**Fix:** the fit decks set rshunt = 1e13 (0.1 pA per volt); the model's
decks set itl1 = 1000; the servo is bounded to +-0.3 V about VOCMREF and
given a nodeset, and the bench fails where it leaves PCM more than 1 mV
from its settled value.
