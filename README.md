# Fagim

Fagim is a double-balanced active downconversion mixer for the 2.4 GHz
low-IF receiver of a low-power IoT radio, in IHP SG13G2 with the kit's
`sg13_lv` devices, at 1.2 V ±10 % from −20 to 85 °C. A pseudo-differential
common-source transconductor feeds a switching quad biased at an inversion
coefficient near 1, where the quad's flicker-noise gain falls against its
conversion gain while its common-source capacitance stays small (Enz,
"Low-power Radio Design for the IoT", 9. Mixers, "LO Gain" and "Input
Referred DSB Noise"): that keeps the quad's flicker noise out of a 1 MHz IF.
PMOS current-source loads with a centre-tapped differential resistor are
held by a common-mode feedback amplifier; a resistively loaded CML buffer
drives the quad from the LO pins; a bias generator mirrors a 20 µA reference
and sets every common mode through replicas. RF 2.40–2.4835 GHz in from a
100 Ω differential source, a differential IF of 1–20 MHz out into 1 pF per
side. Every block is a hand-written SPICE subcircuit of kit devices in
`cells/`; the benches are plain ngspice decks in `benches/` and measurement
code in `fagim/`.

## Block diagram

```
 VDD ───┬──────────────┬────────────────────────────────────┬───────────
        │ load: fixed PMOS (VBP) ∥ steered PMOS (PCM), per side
 IFP ◄──┼── OUTP ──R_D/2──┬──R_D/2── OUTN ──► IFN           │
        │                 └ VOCM ──► cmfb ◄── VOCMREF       │
        │                            │ PCM (Miller C_c to VOCM)
        │        quad M3–M6, IC ≈ 1  │                       │
 LOP_IN ┤├─┐ LPG  lo_buffer  LOP ─┐ ┌─ LON (DC-coupled)      │
 LON_IN ┤├─┴ LNG  (CML, R_L) ─────┴─┤ CSP         CSN        │
  lo_input (VLOCM)                  │ gm: M1      M2         │
 RFP ─┤├─ GP ──────────────────────►┘                        │
 RFN ─┤├─ GN   rf_input (VGCM)          VSS                  │
 IREF ─► bias_gen ─► VGCM  VLOCM  VBN  VBP  VOCMREF ─────────┘
```

Cells: `gm`, `quad`, `load` (together with their row dummies, `mixer_core`,
the array that will be drawn), `rf_input`, `cmfb`, `lo_buffer`, `lo_input`,
`bias_gen`, and the top `fagim` with the estimated wire loads.

## Results

Figures of the whole mixer as transistors. Source says what was simulated:
*schematic* is the SPICE netlist of `cells/` with junction areas and
estimated wire loads (no block is drawn yet); *estimate* is the quasi-static
frozen-LO-phase noise estimate on that netlist (ngspice has no periodic
noise analysis). Run A is `signoff run signoff/mixer.toml` at commit
ee151aa (rows, spec/table.md); run B is `make twotone` at the same circuit
(doc/runs/twotone.txt); run C is `signoff sim signoff/mixer.toml
conversion --corner ff_cold --at vdd=1.08 --at temp=85` at the same circuit.

| figure | row | limit | value | corner | source | run |
|---|---|---|---|---|---|---|
| Voltage conversion gain, 2.44 GHz → 20 MHz | conv_gain_tt | ≥ 12 dB, tt | 13.2 dB | tt | schematic | A |
| Voltage conversion gain | conv_gain | ≥ 9 dB, every corner | 12.2 dB (least) | ss_hot | schematic | A |
| Voltage conversion gain at the crossing fast, hot, low supply | — | (≥ 9 dB) | 10.5 dB | ff, 85 °C, 1.08 V | schematic | C |
| DSB noise figure, 1 MHz IF | nf_dsb | ≤ 14 dB, tt | 11.6 dB (quasi-static part 10.9 dB) | tt | estimate | A |
| DSB noise figure, stretch | nf_dsb_stretch | ≤ 11 dB (gates nothing) | 11.6 dB, missed | tt | estimate | A |
| IIP3 | iip3 | ≥ −8 dBm, every corner, from the model | not measured: the model is not built (pending) | — | — | A |
| IIP3 of the transistors (two tones, −40 and −37 dBm) | — (stands beside iip3) | — | −6.7 dBm; −6.4 dBm | tt; ss_hot | schematic | B |
| LO-to-IF isolation, worst of 10 samples | lo_if_isolation | ≥ 35 dB, every corner | 41.5 dB | ff_cold, sample 6 | schematic | A |
| CMFB phase margin, worst of balanced and switched LO | cmfb_phase_margin | ≥ 50°, every corner | 86.4° | ff_cold | schematic | A |
| Power, LO buffer and IREF included | power | ≤ 5 mW, tt | 4.31 mW | tt | schematic | A |
| Model gain against the circuit | model_gain_error | ≤ 1 dB, every corner | not measured: the model is not built (pending) | — | — | A |
| Start-up after a 1 µs supply ramp | startup | ≤ 5 µs, every corner | 0 µs (inside 10 mV 0.56–0.87 µs after the ramp starts) | all four | schematic | A |
| LO at the quad gates, differential peak | lo_swing (own) | ≥ 0.25 V | 0.408–0.442 V | all four | schematic | A |
| Quad headroom at the LO peak, above 0.1 V | quad_headroom (own) | ≥ 0 mV | 109 mV (least); 74 mV at the crossing | tt; C | schematic | A, C |
| Load headroom, above V_SDsat + 50 mV | load_headroom (own) | ≥ 0 mV | 92 mV (least); 69 mV at the crossing | ff_cold; C | schematic | A, C |
| Steered share of the load current | steered_share (own) | ≥ 0.10 | 0.26–0.33 | all four | schematic | A |
| Quad inversion coefficient at the balanced LO | — | (≈ 1) | 0.93–1.10 | all four | schematic | A |

The verdict of run A is SIGNOFF OPEN: every row that is built is met, and
what stands open (the model's two rows, the drawn core, the datasheet, two
planted faults and the findings of the reviews) is listed in
`signoff/pending`, which `make test` prints.

## Use

    make run     # the conversion bench at tt: gain, power, LO swing, headroom
    make test    # Python tests, signoff run on each configuration, signoff/pending

`make twotone` runs the transistor two-tone (IIP3) at tt and ss_hot and
records it in doc/runs/twotone.txt; it is too long for CI.

The project needs the sign-off command `signoff`, installed on the machine:
it runs the benches at every corner and holds each figure to the
specification's rows. Its last line decides: only **SIGNOFF PASS** is signed
off. It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with NumPy; `.ci/run` installs what a registry gives and calls
`make test`. CI's time on 8 cores: see the last section.

## Layout of the repository

- `cells/`: one subcircuit a file, the reasons for the sizes beside the devices.
- `benches/`: ngspice decks; `benches/testbed.inc` is the whole-mixer test
  bed that the transient benches share.
- `fagim/`: measurement code: IF tones (`tones`), the transient benches'
  checks and figures (`transient`, `conversion`, `isolation`, `twotone`),
  the frozen-LO-phase noise estimate (`noise`, `frozen`, `flatten`,
  `ngspice`), the CMFB loop gain (`cmfb_loop`) and the derived bench tops
  (`netlist`).
- `signoff/`: `mixer.toml` (cells, benches, the project's own rows, the
  planted fault), `mixer.limits.toml` (the specification's rows, locked, an
  unchanged copy), `pending` (what is open).
- `tests/`: unit tests, their inputs in `tests/cases/`, planted faults in
  `tests/faults/`.
- `doc/design_review.rst`: the review table; `doc/notes/`: one note per design
  failure met, with its cause and fix; `doc/runs/`: recorded runs too long
  for CI.

## References

- C. Enz, "Low-power Radio Design for the IoT", 9. Mixers (sections "LO
  Gain", "LO Gain G_0", "Input Referred DSB Noise").
- B. Razavi, "RF Mixers (II)".
- M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
  Devices Magazine, 2001 (the loop-gain probe of the CMFB bench).

## CI

`bash .ci/run` on a clean clone with an empty HOME, 8 cores: 163 s (2 min
43 s) in all, of which the signoff run took 154 s for its spec check; verdict
SIGNOFF OPEN, with every open item on `signoff/pending`.
