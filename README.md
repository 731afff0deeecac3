# Fagim

Fagim is a double-balanced active downconversion mixer for the 2.4 GHz
low-IF receiver of a low-power IoT radio, in IHP SG13G2 with the kit's
`sg13_lv` devices, at 1.2 V ±10 % from −20 to 85 °C. A pseudo-differential
common-source transconductor feeds a switching quad biased at an inversion
coefficient near 1, where the quad's flicker-noise gain falls against its
conversion gain while its common-source capacitance stays small (Enz,
"Low-power Radio Design for the IoT", 9. Mixers, "LO Gain" and "Input
Referred DSB Noise"): that keeps the quad's flicker noise out of a 1 MHz IF.
PMOS bleeders feed half of the transconductor's current into the
common-source nodes, so the quad and the loads carry the other half: the
quad is half as wide at the same inversion coefficient, and the loads and
the LO buffer make half the noise and draw half the current.
PMOS current-source loads with a centre-tapped differential resistor are
held by a common-mode feedback amplifier, which steers a quarter of both
the loads and the bleeders; a resistively loaded CML buffer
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
        │                            │ PCM (C_c + R_z to VOCM)
        │        quad M3–M6, IC ≈ 1  │                       │
 LOP_IN ┤├─┐ LPG  lo_buffer  LOP ─┐ ┌─ LON (DC-coupled)      │
 LON_IN ┤├─┴ LNG  (CML, R_L) ─────┴─┤ CSP         CSN ◄─ bleeders (VBB ∥ PCM)
  lo_input (VLOCM)                  │ gm: M1      M2         │
 RFP ─┤├─ GP ──────────────────────►┘                        │
 RFN ─┤├─ GN   rf_input (VGCM)          VSS                  │
 IREF ─► bias_gen ─► VGCM  VLOCM  VBN  VBP  VBB  VOCMREF ────┘
 EN ───► enable ─► ENB (switches in bias_gen, lo_buffer, cmfb; IF holds)
```

Cells: `gm` (with the bleeders), `quad`, `load` (with their row dummies,
`mixer_core`, the drawn array), `rf_input`, `cmfb`, `lo_buffer` (with the
LO common-mode clamp that keeps the four-high stack's window open at the
fast corners), `lo_input`, `bias_gen` (with the clamp's replica twin, the
bleeders' VBB diode and the VOCMREF string), `enable` (EN's inverter and
the IF output holds), and the top `fagim` with the estimated wire loads
between the blocks.

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %; VSS is the substrate |
| RFP, RFN | in | RF, 2.40–2.4835 GHz, from a 100 Ω differential source, AC coupled on chip |
| LOP_IN, LON_IN | in | LO, 300 mV differential peak EMF from 2 × 50 Ω, AC coupled on chip |
| IFP, IFN | out | IF, differential, 1–20 MHz into 1 pF per side; held at VDD while EN is low |
| IREF | in | 20 µA reference into an on-chip diode, which stays on the pin while EN is low |
| EN | in | power-down, CMOS level (VSS or VDD), high = on |

With EN low every bias line sits at its rail and the mixer draws
at most 0.082 µA from VDD at the four corners of CI (ss_hot, run A; the
reference excluded), and 1.55 µA at the hot, fast crossing at 1.08 V
(run C). Raising EN with the LO running brings the output common mode
within 10 mV and the IF within 0.5 dB of their settled values in 0.15 to
0.26 µs (run A; 0.15 to 0.23 µs at the crossings, run C).

## Results

Figures of the whole mixer as transistors. Source says what was simulated:
*extracted* is the whole mixer with every drawn block (`mixer_core`,
`lo_buffer`, `cmfb`, `bias_gen`, `enable`) from its extracted layout
(devices and wiring capacitance), the input networks `rf_input` and
`lo_input` from `cells/`, and the top's estimated wire loads between the
blocks; *extracted core* is the same with `mixer_core` alone extracted and
the other blocks from `cells/` with estimated wire loads (the runs made
before the other blocks were drawn); *estimate* is the quasi-static
frozen-LO-phase noise estimate (ngspice has no periodic noise analysis),
checked against transient injections with the LO running (run D); *model*
is `model/fagim.va` fitted on the extracted netlist. Runs:

- **A**: `bash .ci/run` on a clean clone (signoff run of every
  configuration; the rows and spec/table.md), on the commit that the CI
  section names. Extracted.
- **B**: `make twotone` (doc/runs/twotone.txt), tree 4177970. Extracted.
- **C**: `make crossings` (doc/runs/crossings.txt), tree 4177970. Extracted.
- **D**: `make injection` (doc/runs/injection.txt), tree 93c9cf0.
  Extracted core, before the power-down switches.
- **H**: `make noise-corners` (doc/runs/noise_corners.txt), tree fbedbb0.
  Extracted core, before the power-down switches.

Runs D and H stand for the noise estimate over the corners; at tt the
estimate moved from 10.09 dB on the extracted core to 10.20 dB with every
block extracted (noise bench, tree 4177970).

| figure | row | limit | value | corner | source | run |
|---|---|---|---|---|---|---|
| Voltage conversion gain, 2.44 GHz → 20 MHz | conv_gain_tt | ≥ 12 dB, tt | 13.09 dB | tt | extracted | A |
| Voltage conversion gain | conv_gain | ≥ 9 dB, every corner | 11.30 dB (least); 14.30 dB (most) | ss_hot; ss_cold | extracted | A |
| Voltage conversion gain at the crossings | — | (≥ 9 dB) | 10.15 dB (least) | ss, 85 °C, bcs passives | extracted | C |
| DSB noise figure, 1 MHz IF | nf_dsb | ≤ 14 dB, tt | 10.20 dB | tt | estimate | A, D |
| DSB noise figure, stretch | nf_dsb_stretch | ≤ 11 dB (gates nothing) | 10.20 dB, met with 0.80 dB | tt | estimate | A |
| DSB noise figure over the corners and crossings | — | — | 8.55–12.25 dB; 11.75 dB at tt and 85 °C | ff_cold_wcs to ss_hot_bcs | estimate, extracted core | H |
| IIP3 | iip3 | ≥ −8 dBm, every corner, from the model | −7.01 dBm (least); −5.23; −6.03; −5.05 dBm | ss_cold; tt; ss_hot; ff_cold | model | A |
| IIP3 of the transistors (two tones, −40 and −37 dBm) | — (stands beside iip3) | — | −5.23; −6.03; −5.06; −7.06 dBm | tt; ss_hot; ff_cold; ss_cold | extracted | B |
| IIP3 of the transistors at the crossings | — | — | −5.48 to −6.29 dBm | five crossings | extracted | C |
| LO-to-IF isolation, worst of 10 samples | lo_if_isolation | ≥ 35 dB, every corner | 39.91 dB | ff_cold, sample 4 | extracted | A |
| CMFB phase margin, worst of balanced and switched LO, loop broken at the amplifier's input | cmfb_phase_margin | ≥ 50°, every corner | 69.7° | ff_cold | extracted | A |
| CMFB loop gain at DC | cmfb_dc_gain (own) | ≥ 40 dB | 57.7 dB; 57.5 dB at the crossings | ss_hot; ss_hot_bcs | extracted | A, C |
| Power, LO buffer and IREF included | power | ≤ 5 mW, tt | 3.49 mW (3.99 mW with IREF 20 % high) | tt | extracted | A (C) |
| Model gain against the circuit | model_gain_error | ≤ 1 dB, every corner | 0.09 dB (largest) | ss_cold | model against extracted | A |
| Model IIP3 against the transistor two-tone | model_iip3_agreement (own) | ≤ 1 dB | 0.04 dB (largest) | ss_cold | model against extracted | A |
| Start-up after a 1 µs supply ramp | startup | ≤ 5 µs, every corner | 0 µs | all four, and the crossings | extracted | A, C |
| LO at the quad gates, differential peak | lo_swing (own) | ≥ 0.25 V | 0.345–0.388 V; 0.335 V least at the crossings | all four; ss_hot_bcs | extracted | A, C |
| Quad headroom at the LO peak, above 0.1 V, 10 samples | quad_headroom (own) | ≥ 0 mV | 190.7 mV (least) | tt, sample 5 | extracted | A |
| Load headroom, above V_SDsat + 50 mV, 10 samples | load_headroom (own) | ≥ 0 mV | 134.9 mV (least); 73.0 mV at the crossings | ss_hot, sample 4; ss_hot_bcs | extracted | A, C |
| Steered share of the load current, 10 samples | steered_share (own) | ≥ 0.10 | 0.179 (least); 0.124 at IREF +20 % | ss_cold, sample 7; ss_cold, sample 8 | extracted | A, C |
| Output common mode against VOCMREF, 10 samples | vocm_error (own) | ±10 mV | −4.2 to 5.4 mV | ff_cold, sample 4 (largest) | extracted | A |
| Quad inversion coefficient at the balanced LO | — | (≈ 1) | 0.96 at tt | tt | extracted | C |
| Supply current with EN low, reference excluded | off_current (own) | ≤ 1 µA at the four corners | 0.082 µA (largest); 0.0005–0.034 µA at the others | ss_hot | extracted | A |
| Supply current with EN low at the crossings | — | (≤ 10 µA at ff_hot_lv) | 1.55 µA (largest) | ff, 85 °C, 1.08 V | extracted | C |
| Wake-up from EN rising, LO running | wake_up (own) | ≤ 2 µs, every corner | 0.264 µs (longest); 0.148 µs (shortest) | ss_cold; ff_cold | extracted | A, C |
| Gain of the drawn core alone (core bench) | core_gain (own, core.toml) | ≥ 9 dB | 12.01 dB (least) | ss_hot | extracted core alone | A |

Against the plan's aims beyond the specification (every block extracted):
the noise figure at tt is 10.20 dB against 10.5 dB (11.75 dB at 85 °C
against 12 dB, run H on the extracted core), the power 3.49 mW against
4.0 mW (3.99 mW with IREF 20 % high against 5 mW), the gain at every
corner and crossing at least 10.15 dB against 10 dB, the LO at the quad
gates at least 0.335 V against 0.3 V, and the steered share at least 0.124
against 0.10, all met. Missed, each by little and each in
`signoff/pending` with its attempts: the gain at tt, 13.09 dB against
13.3 dB (11.82 dB with IREF 20 % low against 12 dB); the loads' share of
F − 1, 3.87 against 3.6; the transistor IIP3 at ss_cold, −7.06 dBm
against −7 dBm. Drawing the LO buffer, the CMFB amplifier and the bias
generator took 0.1 dB of gain at tt and 0.11 dB of noise figure. The LO-to-IF isolation lost about 9 dB of its margin
to the bleeders and the lighter quad (49.38 dB before them) and now misses
the project's 40 dB aim by 0.09 dB (39.91 dB in run A; 40.06 dB with the
core alone extracted), which stays open (doc/notes/isolation-aim.md).

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the IP's pins,
operating conditions and main curves. The aims of the plan still missed,
each with its figure, stand in `signoff/pending`, which `make test` prints;
none is a row of the specification.

## The drawn blocks

Every block with transistors is drawn with the kit's PCells, one short
klayout.db script a block in `layout/`, with its matching written beside
the code: dummies at every row end (tied wholly to the net they abut, so
that LVS drops them), substrate and n-well tie rings, every port and every
net that a bench probes labelled on metal. `make gds` writes
`build/gds/BLOCK.gds` (never committed), `make png` the pictures in
`doc/img/`, and `make rules` measures LU.b and the wide-metal spacing on
each block. Each block has a configuration of its own in `signoff/` with
zero DRC errors, an LVS match and rows on its extraction alone; the whole
mixer (`signoff/mixer.toml`) simulates all five extractions. The input
networks `rf_input` and `lo_input` (MIM capacitors and rppd) are not drawn
and stay schematics, as do the top's estimated wire loads between the
blocks (`cells/fagim.spice`).

| block | matching | area | extracted wiring | own rows (least or worst of tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| `mixer_core` | transconductor and quad in common centroid, bleeders and loads interleaved and mirror-symmetric, R_D halves matched | 3994 µm² (49.5 × 80.6 µm) | 451 fF | core_gain 12.01 dB (≥ 9 dB); CSP/CSN 0.51 %, OUTP/OUTN 0.47 % (≤ 2 %) |
| `lo_buffer` | pair cross-coupled in two rows, the 50-unit tail with the VBN diode's unit at its centroid, sinks interleaved on LOP/LON, R_L halves side by side | 2062 µm² (39.1 × 52.7 µm) | 184 fF | lo_swing 0.364 V (≥ 0.25 V); LOP/LON 0.59 % (≤ 2 %); tail_copy 49.25 (49 to 51) |
| `cmfb` | pair ABBA, PMOS mirrors in four rows about one centroid, NMOS mirror 9 8 8 9, C_c's bottom plate on VOCM | 2042 µm² (57.3 × 35.6 µm) | 101 fF | amplifier gain 35.8 dB (≥ 30 dB); NA/NB 1.80 % (≤ 2 %) |
| `bias_gen` | IREF mirror in a two-dimensional common centroid, PB mirrors interleaved in two rows, both strings in matched units | 6746 µm² (45.7 × 147.6 µm) | 676 fF | VBN feed 19.15–20.81 µA (18.4 to 21 µA); VOCMREF and VBP equal to the schematic's (±5 and ±3 mV); twin tap 9/11 within 1 % |
| `enable` | the two output holds mirror images about a shared VDD source | 50 µm² (5.2 × 9.6 µm) | 3.4 fF | EN to ENB 0.217 ns (≤ 2 ns) |

Areas and wiring are signoff's figures (BLOCK.area_um2, BLOCK.wiring_fF)
and the rows the block configurations' own, in run A. The bias generator
is drawn as one column beside a routing channel, so it is the largest
block; its area could shrink.

![the drawn core](doc/img/mixer_core.png) ![the LO buffer](doc/img/lo_buffer.png)
![the CMFB amplifier](doc/img/cmfb.png) ![the bias generator](doc/img/bias_gen.png)

The core is a common-centroid array of unit fingers: the transconductor
in two-finger units with VSS sources at the row ends, the quad
cross-coupled in two mirrored rows, then in one n-well the bleeders (their
CSP and CSN halves interleaved, two-finger units with the drains inside,
so that the common-source nets carry the least drain area), a row of the
PCM fingers (steered bleeders and steered loads), three rows of fixed
loads, and the R_D halves matched above them. Its bench biases the core
alone with the schematic `bias_gen` and `cmfb`. Drawing the other blocks
cost the LO at the quad gates 7 % (0.373 V against 0.399 V at tt, the
LO lines' wiring and the sink row's end dummies) and the gain 0.1 dB at
tt; the blocks' own notes in `doc/notes/` (layout-*, bias-gen-layout)
record what their first drawings missed.

## The model

`model/fagim.va` is the core as its equations, for OpenVAF: per side the
transconductor's i = c0 + c1 v + c2 v² + c3 v³, each coefficient a
quadratic in its drain voltage w; the bleeder's current into the
common-source node against that node and the steered gate; each quad
device by the EKV interpolation, forward minus reverse, with a DIBL term;
the loads' current against V_SD and the steered gate; R_D and the outputs'
capacitance; the CMFB amplifier as its transfer from VOCM to PCM. The
command bench `model` (`fagim.model`) fits every parameter at each corner
from sweeps of the netlist that the sign-off gives (every drawn block extracted),
each fit against a bound on its residual, compiles the model, runs it
behind the kit's `rf_input` with the LO buffer's own waveform at the quad
gates, and runs the transistor conversion and two-tone on the same netlist
beside it. The notes `doc/notes/model-*.md` record what each part of the
model is there for.

## Use

    make run        # the conversion bench at tt: gain, power, LO swing, headroom
    make test       # Python tests, make rules, signoff run on each configuration,
                    # then signoff/pending
    make gds        # the drawn blocks, build/gds/BLOCK.gds (CI builds them first)
    make png        # doc/img/BLOCK.png from each drawn block
    make rules      # LU.b and the wide-metal spacing, measured on every drawn block

Records too long for CI, each naming the tree it ran on and keeping every
figure, failures too: `make twotone` (the transistor two-tone at the four
corners, doc/runs/twotone.txt), `make crossings` (each block's shortest
bench and the power-down benches at the crossings of the specification's
ranges, and at IREF ±20 %, doc/runs/crossings.txt), `make injection` (the noise estimate's transfers
beside transient injections with the LO running, doc/runs/injection.txt),
`make model-records` (the model's gain and IIP3 against LO drive and RF
frequency, and its 1 dB compression point, doc/runs/model_records.txt),
`make noise-corners` (the noise estimate with its shares, thermal and
flicker apart, at the four corners, the crossings and tt at 85 °C,
doc/runs/noise_corners.txt).
`make plots PLOT_LABEL=...` draws the datasheet's plots from a sign-off
run's folder and those records (it needs matplotlib, which CI does not).

The project needs the sign-off command `signoff`, installed on the machine:
it runs the benches at every corner and holds each figure to the
specification's rows. Its last line decides: only **SIGNOFF PASS** is signed
off. It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with NumPy and the klayout module, and OpenVAF, which compiles
the model in its bench; `.ci/run` installs what a registry gives and calls
`make test`. CI's time on 8 cores: see the last section.

## Layout of the repository

- `cells/`: one subcircuit a file, the reasons for the sizes beside the devices.
- `layout/`: one script a drawn block (`mixer_core.py`, `lo_buffer.py`,
  `cmfb.py`, `bias_gen.py`, `enable.py`), the drawing helpers that they
  share (`draw.py`), the blocks' pictures (`png.py`) and the project's own
  rule measures (`rules.py`).
- `benches/`: ngspice decks; `benches/testbed.inc` is the whole-mixer test
  bed that the transient benches share; `benches/core.sp` the core alone,
  and `lo_buffer.sp`, `cmfb.sp`, `bias_gen.sp`, `enable.sp` each drawn
  block alone;
  `benches/crossings.toml` the configuration with the crossing corners,
  used by `make crossings` only.
- `fagim/`: measurement code: IF tones (`tones`), the whole mixer's
  transistor runs in the test bed (`testbed`), the transient benches'
  checks and figures (`transient`, `conversion`, `isolation`, `twotone`,
  `injection`, `power_down`, `bias_op`), the drawn blocks' own benches
  (`core_gain`, `lo_buffer_figures`, `cmfb_figures`, `bias_gen_figures`;
  the enable cell's is a plain deck), the devices of every block found by their
  terminal nets (`devices`, `flatten`), the frozen-LO-phase noise estimate
  (`noise` with `noise_design`, `noise_decks`, `noise_drive`,
  `noise_estimate`, and `frozen`, `ngspice`), the CMFB loop gain
  (`cmfb_loop`), the derived bench tops (`netlist`), and the model's fit
  (`fit`), bench (`model`) and records (`model_records`).
- `model/fagim.va`: the behavioural model of the core (OpenVAF), its
  parameters those of the fit.
- `signoff/`: `mixer.toml` (cells, the core's layout, benches, the
  project's own rows, the planted faults), `core.toml` (the drawn core
  alone: DRC, LVS, its own rows, the layout fault), `mixer.limits.toml`
  (the specification's rows, locked, an unchanged copy), `pending` (what
  is open).
- `tests/`: unit tests, their inputs in `tests/cases/`, planted faults in
  `tests/faults/`.
- `doc/datasheet.md`: the datasheet; `doc/plots.py` draws its plots.
- `doc/design_review.rst`: the review table; `doc/cmfb-loop.md`: the
  CMFB loop's derivation; `doc/notes/`: one note per design failure met,
  with its cause and fix; `doc/runs/`: recorded runs too long for CI;
  `doc/img/`: pictures made by committed scripts.

## References

- C. Enz, "Low-power Radio Design for the IoT", 9. Mixers (sections "LO
  Gain", "LO Gain G_0", "Input Referred DSB Noise").
- B. Razavi, "RF Mixers (II)".
- M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
  Devices Magazine, 2001 (the loop-gain probe of the CMFB bench).

## CI

`bash .ci/run` on a clean clone of commit 3ee416d with an empty HOME,
8 cores, nothing else running: 2339 s (39 min) of wall time and 295.1 CPU
minutes (17573 s user and 132 s system, `/usr/bin/time`), over the plan's
30 minutes (pending ci-time). `make
signoff` runs the five drawn blocks' configurations beside the mixer's, one
core each, and the mixer's at 12 jobs. `signoff run signoff/mixer.toml`
took 1793 s for its spec check (every whole-mixer bench on the five
extracted blocks, the mismatch rows over 10 samples at four corners, the
model bench at four corners with its transistor conversion and two-tone,
the noise bench and the power-down bench) and 523 s for its faults (the
swapped CMFB inputs caught by startup; the string switches on the wrong
polarity of EN caught by off_current; the VOCMREF string drawn at the wrong
length caught by iip3 from the model). The block configurations ran DRC,
LVS, the extraction and their own rows, and the core's its layout fault.
The extraction lists every finger and dummy as a device, which doubled the
cost of each whole-mixer run (doc/notes/bench-cpu-time.md). 386 unit
tests, one of them a listed expected failure (the power-down bench reports
an IF lost in LO ripple as not settled rather than as missing). Verdicts:
SIGNOFF PASS for mixer, core, lo_buffer, cmfb, bias_gen and enable. This
is run A of the results table and of the datasheet.
