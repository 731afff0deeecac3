# The model's two-tone products at the sign-off's tolerance were numerical

**Seen:** the model's first two-tone at -40 dBm gave an IM3 slope of -2.3
and products of 40-70 uV at 5, 10, 30 and 35 MHz, where only 15 and 30 MHz
carry third-order products and the transistors give 12 uV (tt, scratch
run).

**Cause:** the products lie 70 dB under the tones. The model has a handful
of nodes, so ngspice's step control at the sign-off's reltol of 1e-4
allows errors of that size; the transistor netlist, with its many nodes
and devices, does not show it (its products do not move between reltol
1e-4 and 1e-5: -4.91 against -4.92 dBm at tt, scratch run).

**Fix:** the model's runs set reltol 1e-7 (MODEL_RELTOL in fagim.model):
the spurs at 5 and 10 MHz fall to about 1 uV and the slope reads 3.0-3.1;
a run takes about 10-15 s.
