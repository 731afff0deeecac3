# Frozen LO phases: the IF output cannot follow the LO

**Failure.** The first cut of the noise bench multiplied each frozen
phase's switched current by that phase's own differential output
impedance at the IF. Its quasi-static conversion gain came out 1.50 dB
above the transistor gain measured in the same bench (14.77 dB against
13.27 dB at tt), right at the 1.5 dB limit. Every noise source was
weighted in the same way.

**Cause.** At 20 MHz the differential output impedance of a frozen phase
is 2.23 kΩ at the LO peaks but only 1.19 kΩ at the crossings, where the
quad's drains load the outputs. The output, with 1 pF per side, cannot
follow the LO. The time-varying output admittance draws its phase average
times the slowly moving IF voltage. So the IF sees 1/⟨1/Z⟩ (1.85 kΩ), not
the impedance of each phase. Multiplying phase by phase gives the most
weight to the peaks, which is where the switched current is largest.

**Fix.** Each frozen transfer at its own frequency f is divided by that
phase's output impedance at f. By Norton, this gives the current the
source drives into the shorted outputs. That current then reaches the IF
through the phase-averaged admittance (`frozen.to_if_output`,
`frozen.averaged_impedance`). This also divides out the output network's
change from k·f_LO ± f_IF to f_IF for the sources ahead of the switches.
At tt the quasi-static gain is now 13.41 dB against 13.27 dB
(0.14 dB). nf_dsb_qs_db rose from 9.96 dB to 10.96 dB. The bench prints
the averaged impedance as `zout_if_ohm`.
