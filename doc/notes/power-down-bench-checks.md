# Power-down bench: a crash on EN high at the start, and unchecked branch lines

**Seen.** (1) The unit tests of `fagim.power_down` on synthetic waveforms
found that a run whose EN is above half the supply at its first point
stopped with NumPy's "array of sample points is empty" instead of a bench
error. (2) The bench printed its branch lines as ngspice echoed them. Where
ngspice refuses a `let`, its echo gives the name with no value, and such a
run would still have passed.

**Cause.** (1) `wake()` interpolates EN's crossing between the first point
above half the supply and the point before it, which does not exist when
that is the first point. (2) Nothing read the branch lines back.

**Fix.** (1) `wake()` fails with "EN is high from the start of the run".
(2) `branch_report()` fails where a branch has no line or its current is
not a number, and the bench prints the lines that it returns.
tests/test_power_down.py covers both.
