# Noise estimate: the quad gate's transfer on the bled core

**Seen.** `make injection` on the core with the bleeders (tree fbedbb0,
extracted core, tt) checks the noise estimate's frozen-phase transfers
against transient injections with the LO running:

| source | estimate | transient | difference |
|---|---|---|---|
| 1 MHz in series with one quad gate | 1.000 V/V | 1.192 V/V | estimate 1.5 dB low |
| 1 MHz across the fixed load on IFP | 1296 Ω | 1228 Ω | estimate 0.5 dB high |
| M1 at f_LO + 1 MHz | 610 Ω | 581 Ω | estimate 0.4 dB high |

Before the bleeders (tree 21e339e) the same three agreed within 0.3 dB
(gate 1.483 against 1.529 V/V). The gate's transfer is the one that
carries the quad's flicker noise to the IF, so the quad's flicker share
(0.94 of F − 1) may read low.

**Cause, as far as it is known.** The quad carries half the current, so
its transconductance at the LO crossing halved while the capacitance on
the common-source node fell only from 0.24 to 0.20 pF. The node's time
constant against the LO period grew about 1.6 times. The frozen-phase
estimate takes each phase as settled, and the common-source path that it
adds (frozen.common_source_weight) reads 0.001 V/V here. The transient
shows a part of the gate's transfer that follows the node's own dynamics
at the crossings, which a quasi-static estimate does not carry. This has
not been shown by a run that isolates it.

**Not fixed.** The estimate is not mended here. Scaled by the transient's
ratio, the quad's flicker share would rise from 0.94 to 1.34 and the noise
figure at tt from 10.09 to 10.25 dB, inside the plan's 10.5 dB and the
stretch row's 11 dB. The load and M1 transfers err on the pessimistic
side. The miss stands in signoff/pending (noise-estimate-gate) until the
estimate carries the node's dynamics.
