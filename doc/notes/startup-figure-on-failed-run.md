# Start-up bench: no figure, or a false one, where the loop fails

**Seen.** (1) With the swapped-input fault applied, the first start-up deck
stopped with an ngspice error ("upper limit 4013 should be 4012") at every
corner, so the row read "not measured" instead of a miss. (2) The
known-answer test that leaves VOCM out of the circuit found that the deck
still printed settle_us = 0.

**Cause.** (1) The deck looked for the first sample inside the 10 mV band
after the last one outside, and indexed one past the end of the run when
the run ended outside. (2) When the error vector could not be made, the
later lines fell back to their starting values and the figure was
computed from those.

**Fix.** The deck takes the index of the last sample outside the band from
a vector product, checks the run's last sample first (outside: the figure
is the run's 7 us after the ramp, so the row misses), and makes each
printed figure from the error vector itself, so that a run without it
prints no number. tests/test_startup.py runs the deck's own control block
on known waveforms, on a latched output and on a missing node; with the
fault the row now reads 7 us at all four corners.
