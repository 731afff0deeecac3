# Model: two fits that failed on the extracted core with bleeders

**Seen.** The model bench, fitted on the schematic core, held every row at
the four corners. On the extracted core (`make model-records`, tree
fbedbb0) it stopped at every corner and LO drive, for two reasons:

- the CMFB amplifier's transfer missed its bound, 0.123 at tt, 0.106 at
  ss_hot and 0.2 at ss_cold against 0.05;
- at ss_hot (0.2 V of LO) and ss_cold (0.3 V) the quad's sweep deck went
  through gmin and source stepping into ngspice's transient fallback,
  which the bench refuses.

**Cause.** The CMFB now has a nulling resistor in series with its Miller
capacitor (doc/notes/cmfb-phase-margin-break-point.md), and on the
extracted core PCM carries the drawn steered gates and their wiring. The
transfer from VOCM to PCM gains a pole and a zero above about 150 MHz,
which two zeros over two poles fitted from 100 kHz to 1 GHz cannot follow.
Over 100 kHz to 150 MHz the same data fit to 0.013-0.017 (tt, ss_hot,
ff_cold), and three over three to 500 MHz fit to 0.005. The quad sweep's
failing point was one step of the DC sweep at ss_cold (common-source node
0.279 V, outputs 0.629 V); the same point solved on its own, and the sweep
passed with a shunt of 1 TΩ in place of 10 TΩ on every node.

**Fix.** The CMFB's transfer is fitted over 100 kHz to 150 MHz, which holds
the IF beat (5 MHz) and its products (40-50 MHz); the model keeps its
two-over-two form. A third-order form in the model (two more state nodes)
stopped the model's transient at once with a time step too small on the
derivative node, so it was not kept. The fit decks take a 1 TΩ shunt and
200 Newton iterations a sweep point. 1 pA per volt is far under the EKV
fit's floor of 1 % of M1's current.
