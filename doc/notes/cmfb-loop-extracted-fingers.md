# CMFB loop bench: no break point in the drawn amplifier

**Seen.** `signoff sim signoff/mixer.toml cmfb_loop --corner tt` on the
extracted `cmfb` stopped before simulating: "expected one MOS of cmfb with
its gate on VOCM, found 4 (X8, X26, X30, X40)".

**Cause.** The loop bench breaks the loop at the gate of the one device on
VOCM (fagim.netlist.split_gate). XM1 is drawn as four 6 µm fingers for the
common centroid, and the extraction lists each finger as a device of its own.
The four share drain NA and source NT, so together they are still the single
break point that the bench wants.

**Fix.** fagim.netlist.split_gate now moves the gates of every finger of
the input device onto VOCMG: fingers on one pair of drain and source nets
are one MOS, and two devices on VOCM with different drains still fail
(tests/test_netlist.py). The figures below came first, from
`signoff sim signoff/mixer.toml cmfb_loop --corner C --samples 0` on tree
2b8c744 with split_gate changed that way in a scratch copy, on the extracted
core and the extracted `cmfb`. The balanced case is the worse one at every
corner.

| Corner | Phase margin | Unity gain | DC gain |
|---|---|---|---|
| tt | 74.7 deg | 17.2 MHz | 63.3 dB |
| ss_hot | 79.0 deg | 11.3 MHz | 57.6 dB |
| ff_cold | 68.2 deg | 25.5 MHz | 67.0 dB |

With the same `cmfb` simulated as a schematic, tt gave 76.4 deg.

On main with the change, and with bias_gen, cmfb and enable extracted, tt
gave 75.5 deg and 63.4 dB of DC loop gain (the same command on tree 8facc5f).
