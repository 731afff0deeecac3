# The model's loads fitted over too wide a span read IIP3 high

**Seen:** the first model, its loads a degree-5 polynomial in V_SD fitted
over +-0.25 V about the output common mode, gave IIP3 1.1 to 1.4 dB above
the transistor two-tone at tt and ss_hot (scratch runs of the model bench's
stages on the extracted core). A frozen-LO comparison of the differential
output current against the differential output voltage (quad off, loads
on, tt) gave a cubic term of 0.0076 mA/V^3 for the model against
0.041 mA/V^3 for the transistors.

**Cause:** over +-0.25 V the PMOS near triode at one end bends the curve so
much that least squares put the curvature at the middle into k4 and k5;
k3 came out 3.8e-5 A/V^3 against 3.3e-4 A/V^3 from a +-0.1 V fit. The
residual (2.5e-4 of the current) did not show it: the fit was good as a
whole and wrong in its third derivative where the tones sit.

**Fix:** the loads are fitted over +-0.15 V (LOAD_SPAN in fagim.model; the
-37 dBm tones swing each output +-56 mV): k3 within 5 % of the +-0.1 V
value, and the frozen-LO cubic term 0.0391 against the transistors'
0.0412 mA/V^3 at tt (scratch run).
