# The common-source path was added to the quad's direct flicker path in amplitude

**Seen.** Transient injections with the LO running (`make injection`; first
runs `signoff sim signoff/mixer.toml injection --corner tt` and `noise
--corner tt` on the extracted core, before the closing of the corners) gave
a gate-to-IF transfer of 1.49 V/V for a 1 MHz tone in series with one quad
switch's gate. The noise estimate used 2.56 V/V for the same source: the
frozen-phase direct path, 1.45 V/V, plus the common-source-capacitance path
f_LO C_CS |Z_out| = 1.12 V/V, added in amplitude (4.7 dB over the
transient). A load current (988 against 1028 Ohm) and an M1 current at
f_LO + 1 MHz (529 against 560 Ohm) agreed within 0.5 dB. A second transient
with 200 fF more on each common-source node (schematic) moved the gate
transfer by 0.9 dB, where the term predicted about 5 dB.

**Cause.** The term was the indirect mechanism of H. Darabi and A. A. Abidi
("Noise in RF-CMOS mixers: a simple physical model"): at each LO crossing
the charge C_CS v_n flows wholly through the switch that takes over, which
leaves 2 f_LO C_CS v_n at the output. That holds for abrupt switching. At an
inversion coefficient near 1 and 0.4 V of LO, the pair shares the current
smoothly over much of the period and the node follows the conducting
switches: the current that the node's capacitance draws leaves through both
switches in proportion to their transconductances, and the charge given at
one crossing is taken back at the next. Its average at the IF nearly
vanishes.

**Fix.** The path is now computed over the frozen phases as the switches see
it (frozen.common_source_weight): the gate noise moves the node by the
frozen transfer s(theta), the capacitance there (from the operating point at
each phase) draws 2 pi f_LO d(C s v_n)/d theta, and the frozen transfer from
a current at the node carries that to the output. It is added to the
switch's direct weight before c_0 is taken, so the two paths add with their
real phases. The estimate then reads 1.45 V/V against the transient's 1.49
(0.2 dB); the noise bench prints both paths (h_gate_direct_vv, h_gate_ccs_vv,
h_gate_estimate_vv), and doc/runs/injection.txt records them beside the
transients. The noise figure estimate at tt fell from 11.9 to 11.1 dB on the
extracted core.
