# Drawn core: each common-source net coupled more to one output

**Seen.** In the first extraction of the core with the bleeders
(`signoff sim signoff/core.toml core --corner tt`, coupling capacitors of the
extracted netlist summed by pair of nets), CSP had 12.9 fF to OUTP and
7.1 fF to OUTN, and CSN 12.7 fF to OUTN and 8.0 fF to OUTP. The totals were
balanced (CSP 63.3 fF, CSN 63.6 fF, OUTP 103.9 fF, OUTN 103.4 fF), so the
balance rows passed.

**Cause.** Two parts of the drawing couple each common-source net to the
output on its own side of the axis. The CSP trunk runs 1.1 um from the
OUTP trunk for about 29 um (and CSN beside OUTN), and the steered row had
its bands in the order OUTP, CSP, VDD, CSN, OUTN, which put the CSP band
0.25 um from the OUTP band along the 25 um row. The difference lets the
differential RF on CSP/CSN reach the outputs differentially.

**Fix.** The steered row's bands are now OUTP, CSN, VDD, CSP, OUTN. The
same run then gave CSP 8.2 fF to OUTP and 11.8 fF to OUTN, and CSN 12.7 fF
to OUTP and 8.0 fF to OUTN, with the totals unchanged. The difference fell
from 5.9 fF to 3.5 fF and changed sign: the bands carry about 4.7 fF of it
and the trunks about 1.2 fF, which no band order removes while the trunk
pairs lie mirrored about one axis.
