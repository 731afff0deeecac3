# M1's drain factor read the slow corners' IIP3 high

**Seen:** with the bleeders in the core, the model's IIP3 read 0.51 dB
(ss_hot) and 0.70 dB (ss_cold) above the transistor two-tone, against
0.10 dB at tt and 0.28 dB at ff_cold (model bench, schematic core, M1 then
modelled as (i0 + g1 v + g2 v^2 + g3 v^3)(1 + lam1 w + lam2 w^2)). The rows
held, but the model was optimistic where IIP3 is least. With lam1 and lam2
set to zero the model's IIP3 at ss_cold fell by 1.0 dB (-7.45 against
-6.40 dBm at -40 dBm per tone, scratch run of the model bench's stages), so
M1's drain term carries most of the product there.

**Cause:** at the slow corners M1 sits near its V_DSsat (mean common-source
voltage 0.226 V at ss_cold, 0.239 V at ss_hot) and the LO moves its drain
by -60 to +56 mV (ss_cold). Gate sweeps of M1 at drain steps (scratch,
ss_cold) show that its coefficients do not follow the drain together:
over that swing g3 goes from -2.8 to 18.3 mA/V^3 (11.6 at the mean) and
g1 from 8.65 to 9.69 mS. One common factor gives every coefficient the
current's own drain dependence, so g3 moved only from 10.8 to 12.3 mA/V^3.

**Fix:** each coefficient of M1's gate cubic is a quadratic of its own in
the drain, c_j(w) = c_j + c_j_w1 w + c_j_w2 w^2, fitted from gate sweeps at
21 drain voltages over +-0.1 V about the mean common-source voltage
(M1_DRAIN in fagim.model, fit.fit_transconductor_drain). The model's IIP3
is then within 0.1 dB of the transistor two-tone at every corner (model
bench, schematic core, `signoff sim signoff/mixer.toml model --corner C
--schematic --samples 0`, listed below). Note that a cubic in w, fitted to
the same kind of sweep over +-80 mV, read 0.16 and 0.46 dB low at ss_hot
and ss_cold (scratch runs): the products are sensitive to the form of the
drain terms, and the own row model_iip3_agreement keeps watching them.

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Difference (dB) |
|---|---|---|---|
| tt | -5.45 | -5.45 | 0.002 |
| ss_hot | -6.15 | -6.17 | 0.014 |
| ff_cold | -5.38 | -5.29 | 0.094 |
| ss_cold | -7.16 | -7.12 | 0.040 |
