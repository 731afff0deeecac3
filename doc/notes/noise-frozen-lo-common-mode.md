# Frozen LO phases: the quad-gate common mode

**Failure.** The frozen-phase drive of the noise bench set only the LO
buffer's pair gates (behind lo_input) at DC. At tt it reproduced the
differential quad-gate voltage but missed V(LOP) and V(LON) by up to
29 mV, against the 5 mV the bench allows.

**Cause.** At DC the buffer's output common mode is VDD − I_T·R_L/2 and
its tail sits in saturation, so the pair-gate voltages hardly move it
(0.750–0.753 V over the whole DC sweep). With the LO running, the
capacitive currents of the buffer's tail node and of the quad-gate loads
move the quad-gate common mode at 2·f_LO, from 0.723 V at the crossings
to 0.770 V at the peaks. No DC pair-gate voltage gives that.

**Fix.** The frozen-phase decks also draw a DC current from the buffer's
tail node (an ideal current source: noiseless, open at AC). It stands for
the running LO's common-mode current at that phase. Newton iterations
solve it together with the differential pair-gate drive, at the
transient's own pair-gate common mode. At tt the residual is 0.02 mV and
the tail current is −104…+156 µA (up to 9 % of the 1.8 mA tail). The
bench prints the largest as `tail_cm_current_ua`.
