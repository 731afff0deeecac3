# The kit's deck misses wide-line pairs, notches and most of LU.b

**Seen:** the kit's KLayout DRC deck, run by hand in batch on a test drawing
(tables latchup, metal1, metaln and topmetal2, deep mode, one thread),
flagged a 0.16 um Metal1 line 0.215 um from a 1 um line (M1.e), a 0.2 um
Metal2 line 0.2 um from a 1 um line (M2.e) and a 2 um TopMetal2 line 4 um
from a 6 um line over 55 um (TM2.bR), but not a 1 um and a 2 um Metal1 line
0.2 um apart, nor two 1 um Metal2 lines 0.2 um apart, nor two 6 um
TopMetal2 lines 4 um apart over 55 um, nor a 0.2 um notch between two 1 um
Metal1 arms of one polygon.
For LU.b it flagged a 1 um N+ square wholly 20.1 um from its tie, but not a
30 um N+ bar whose far end lies 31 um from its tie, nor a 0.5 um N+ square
wholly 20.5 um from its tie at 22.5 deg (it did flag one 21.8 um away).
Its M1.e, M2.e and TM2.bR messages give half the width limit (0.15, 0.195
and 2.5 um).

**Cause:** the wide-spacing rules take the layer against its own wide part
polygon by polygon, with shielding: where both lines are wide, each is
shielded by its own copy in the other input (the same check in klayout.db
finds the pair with shielding off and not with it on), and a notch lies
inside one polygon. LU.b keeps an N+ shape when any part of it touches the
tie grown in 40 octagonal steps of 0.5 um, which reaches past 20 um off the
axes and the diagonals. The messages print the half width that the opening uses.

**Fix:** `make rules` measures LU.b at every point of N+ FET by Euclidean
distance, and the wide-metal spacing edge against edge with no shielding;
on the same drawing it flagged every case above that the rules' text
forbids. Its tests hold each of these cases.
