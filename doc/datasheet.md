# Fagim datasheet

Fagim is a double-balanced active downconversion mixer for the 2.4 GHz
low-IF receiver of a low-power IoT radio, in IHP SG13G2 with the kit's
`sg13_lv` devices. It takes a differential RF input from a 100 Ω source,
a differential LO at 300 mV peak, and gives a differential IF of 1–20 MHz
into 1 pF per side. Its switching quad sits at an inversion coefficient
near 1, which keeps the quad's flicker noise out of a 1 MHz IF.

Every figure below says where it comes from: *extracted* is the whole mixer
as transistors with every drawn block (the core `mixer_core`, the LO
buffer, the CMFB amplifier, the bias generator and the enable cell) from
its extracted layout, the two input networks from their schematics, and
estimated wire loads between the blocks; *extracted core* is the same with
the core alone extracted and the other blocks from their schematics (runs
made before those were drawn); *model* is the Verilog-A model
(`model/fagim.va`) fitted at that corner on the extracted netlist;
*estimate* is the frozen-LO-phase noise estimate (ngspice has no periodic
noise analysis). Runs:

- **A**: `bash .ci/run` on a clean clone of the commit that the README's CI
  section names: `signoff run` of every configuration in `signoff/`, every
  row at every corner. Extracted.
- **B**: `make twotone` (doc/runs/twotone.txt), the transistor two-tone,
  tree 4177970. Extracted.
- **C**: `make crossings` (doc/runs/crossings.txt), tree 4177970.
  Extracted.
- **D**: `make injection` (doc/runs/injection.txt), the noise estimate's
  transfers beside transient injections, tree 93c9cf0. Extracted core.
- **G**: `make model-records` (doc/runs/model_records.txt), the model,
  tree 6979178. Extracted core.
- **H**: `make noise-corners` (doc/runs/noise_corners.txt), the noise
  estimate over the corners and crossings, tree fbedbb0. Extracted core.

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %; VSS is the substrate |
| RFP, RFN | in | RF, 2.40–2.4835 GHz, from a 100 Ω differential source; AC coupled on chip (1 pF MIM) |
| LOP_IN, LON_IN | in | LO, 20 MHz below the channel, 300 mV differential peak EMF from 2 × 50 Ω; AC coupled on chip |
| IFP, IFN | out | IF, differential, 1–20 MHz; common mode set on chip (0.73 V at tt, run A), load 1 pF per side |
| IREF | in | 20 µA reference current into the pin (sunk to VSS by the bias generator's diode, which stays on the pin while EN is low) |
| EN | in | power-down, CMOS level (VSS or VDD), high = on; draws only gate leakage (0.02–0.37 nA at the four corners with EN low, run A) |

While EN is low, IFP and IFN are held at VDD, each through a 1 µm PMOS.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08–1.32 V |
| temperature | −20 to 85 °C |
| process corners judged | tt (1.2 V, 27 °C), ss_hot (1.08 V, 85 °C, slow passives), ff_cold (1.32 V, −20 °C, fast passives), ss_cold (1.08 V, −20 °C, slow passives); crossings in run C |
| reference current | 20 µA (±20 % recorded in run C) |
| RF source | 100 Ω differential; every input power is the available power |
| LO | 2.42 GHz for the figures below (RF 2.44 GHz, IF 20 MHz), 300 mV differential peak |
| IF load | 1 pF per side |

## Results

| figure | specification | value | corner | source | run |
|---|---|---|---|---|---|
| Conversion gain, 2.44 GHz → 20 MHz | ≥ 12 dB at tt | 13.09 dB | tt | extracted | A |
| Conversion gain | ≥ 9 dB every corner | 11.30 dB least; 13.94, 14.30 dB | ss_hot; ff_cold, ss_cold | extracted | A |
| DSB noise figure, 1 MHz IF | ≤ 14 dB at tt | 10.20 dB | tt | estimate | A |
| DSB noise figure, stretch | ≤ 11 dB (gates nothing) | 10.20 dB, met | tt | estimate | A |
| DSB noise figure over the corners and crossings | — | 8.55–12.25 dB | ff_cold_wcs to ss_hot_bcs | estimate, extracted core | H |
| IIP3, tones at 2.44 and 2.445 GHz | ≥ −8 dBm every corner | −7.01 dBm least; −5.23, −6.03, −5.05 dBm | ss_cold; tt, ss_hot, ff_cold | model | A |
| IIP3 of the transistors, same tones | — | −7.06 dBm least; −5.23, −6.03, −5.06 dBm | ss_cold; tt, ss_hot, ff_cold | extracted | B |
| Model gain against the transistors | ≤ 1 dB every corner | 0.09 dB largest | ss_cold | model, extracted | A |
| LO-to-IF isolation, worst of 10 mismatch samples | ≥ 35 dB every corner | 39.91 dB | ff_cold | extracted | A |
| CMFB phase margin | ≥ 50° every corner | 69.7° least | ff_cold | extracted | A |
| Power, LO buffer and IREF included | ≤ 5 mW at tt | 3.49 mW | tt | extracted | A |
| Start-up after a 1 µs supply ramp | ≤ 5 µs | 0 µs | every corner | extracted | A |
| Input 1 dB compression point | — | −15.8 dBm; −16.0, −16.8 dBm (the output swings past the loads' fit range there) | tt; ss_hot, ss_cold | model, extracted core | G |
| Quad inversion coefficient, balanced LO | (≈ 1) | 0.96 | tt | extracted | C |
| LO at the quad gates, differential peak | — | 0.345–0.388 V | every corner | extracted | A |
| Drawn area, five blocks (see Layout) | — | 14894 µm²; the core 3994 µm² (49.5 × 80.6 µm) | — | layout | A |

![conversion gain over the corners](img/gain_corners.png)

## Power-down

EN low turns every bias path off: the reference diode stays on IREF, the
mirrors' gate lines and the other bias lines go to their off rails, the
strings of the LO clamp, its twin and VOCMREF open at their VDD ends, and
IFP and IFN are held at VDD. Raising EN with the LO running brings the
mixer back. The wake-up time runs from EN crossing half the supply to the
output common mode within 10 mV and the IF within 0.5 dB of their settled
values (power_down bench, which starts the transient at the .op with EN
low).

| corner | supply current with EN low (reference excluded) | wake-up time | source | run |
|---|---|---|---|---|
| tt | 0.034 µA | 0.186 µs | extracted | A |
| ss_hot | 0.082 µA | 0.230 µs | extracted | A |
| ff_cold | 0.027 µA | 0.148 µs | extracted | A |
| ss_cold | 0.0005 µA | 0.264 µs | extracted | A |
| ss_cold_hv | 0.0011 µA | 0.234 µs | extracted | C |
| ff_hot_lv | 1.55 µA | 0.148 µs | extracted | C |
| ss_hot_bcs | 0.082 µA | 0.184 µs | extracted | C |
| ss_cold_bcs | 0.0005 µA | 0.206 µs | extracted | C |
| ff_cold_wcs | 0.027 µA | 0.198 µs | extracted | C |

The project's own limits are 1 µA at the four corners above (10 µA as the
aim at ff_hot_lv) and 2 µs (1 µs as the aim) for the wake-up. Most of the
off current at the hot corners is the transconductor's leakage, drawn
through the quad and the output holds. `make crossings` also runs
`startup_en`, which holds EN low through the supply ramp and then wakes
the mixer twice, with EN low for 200 ns between.

## Design points for a new user

**The quad at IC ≈ 1, with bleeders.** M1 and M2 carry 0.75 mA each, and
PMOS bleeders from VDD put half of it straight into the common-source
nodes, so the quad and the loads carry the other half. Each quad device
is 37.5 µm × 0.2 µm (L_eff 0.141 µm) and carries a quarter of its side's
current at the balanced LO: an inversion coefficient near 1 (0.96
at tt and 1.02 at ff_cold, run C). In moderate inversion the quad's flicker-noise
gain falls against its conversion gain while the common-source
capacitance stays small (C. Enz, "Low-power Radio Design for the IoT",
9. Mixers, "LO Gain" and "Input Referred DSB Noise"). Half the quad is
half the gate capacitance, so the LO buffer runs at 1.0 mA instead of
1.8 mA. The bleeders cost the common-source node some of its bandwidth:
it passes 0.77 of M1's current at 2.44 GHz instead of 0.86
(doc/notes/current-bleeding.md).

**Linearity is set at the output.** At the −37 dBm tones each output swings
inside a window of the four-high stack (M1, the quad, the loads): the
load PMOS's and the switches' drain conductances bend with the output
voltage, and the common-mode feedback answers the transconductor's
even-order beat through the steered loads and bleeders. Gain and IIP3
trade dB for dB through R_D (3.1 kΩ): gain + IIP3 is about 7.9 dB at tt
and 7.2 dB at ss_cold on the transistors (runs A and B), and the quad's
V_DS at the LO peak sets it at ss_cold. The output common mode must stay
in its window: a VOCMREF 90 mV low (the planted fault) takes the model's
IIP3 under −8 dBm at three corners. The model carries each of these
(doc/notes/model-*.md).

![two-tone fundamental and third-order product against input power](img/im3_power.png)

**Noise.** At tt (estimate, run A) the loads make 3.87 of F − 1 (2.96
thermal, 0.91 flicker), the transconductor 2.40, the quad 1.79 (0.74 and
1.05), the bleeders 0.91 (thermal), R_D 0.48; the LO buffer, the bias
generator and the CMFB amplifier make less than 0.0001 each, their noise
reaching the output in common mode: at the first frozen phase they make
46 % and 36 % of the density on each common-source node and under 1e-7 of
it across the outputs (the noise runs of run A, read by source). The figure is 10.20 dB. Over the
corners and crossings (run H, on the extracted core alone, where tt gave
10.09 dB) the estimate runs from 8.5 dB (ff_cold with slow passives) to
12.3 dB (ss_hot with fast passives):

| corner | NF estimate | corner | NF estimate |
|---|---|---|---|
| tt | 10.09 dB | ss_cold_hv | 8.71 dB |
| tt, 85 °C | 11.75 dB | ff_hot_lv | 11.96 dB |
| ss_hot | 12.18 dB | ss_hot_bcs | 12.25 dB |
| ff_cold | 8.77 dB | ss_cold_bcs | 9.26 dB |
| ss_cold | 9.18 dB | ff_cold_wcs | 8.55 dB |

A transient injection with the LO running reads the quad gate's transfer
1.5 dB above the estimate (run D); scaled by it, the estimate at tt would
be 10.25 dB on the extracted core (doc/notes/noise-gate-transfer-bled-core.md).

![noise shares by block](img/noise_shares.png)

**Common-mode feedback.** A symmetrical OTA drives the steered quarter of
the loads and of the bleeders from VOCM, the centre tap of R_D, with a
1.73 pF Miller capacitor and a 2.5 kΩ nulling resistor from PCM to VOCM.
The loop is broken at the amplifier's input gate, where every path of the
loop passes (doc/cmfb-loop.md).

![CMFB loop gain and phase](img/cmfb_loop.png)

**LO drive and RF frequency.** The model's gain and IIP3 against the LO
drive (the transistor buffer rerun at each drive, the model refitted) and
across 2.40–2.48 GHz (the LO 20 MHz below, its waveform at the quad gates
kept as at 2.42 GHz), run G.

**Compression.** The model's gain falls 1 dB at −15.8 dBm at tt (−16.0 at
ss_hot, −16.8 at ss_cold, run G). There each output swings 0.23–0.29 V
peak, past the ±0.15 V over which the loads are fitted; beyond it the model
carries the loads on with their edge slope, so the figure leans on that
(p1db_within_fit = 0 in the record). At ss_cold with 0.2 V of LO drive the
model's fit of M1's drain missed its bound, so that point is missing from
the LO-drive plot.

![gain and IIP3 against LO drive](img/gain_lo_drive.png)

![gain and IIP3 against RF frequency](img/rf_sweep.png)

## Layout

Every block with transistors is drawn, DRC clean and LVS matched by its
own `signoff run signoff/BLOCK.toml` (run A); the input networks are not
drawn. The figures are signoff's BLOCK.area_um2 and BLOCK.wiring_fF and
the block benches' own.

| block | size | area | extracted wiring |
|---|---|---|---|
| core (`mixer_core`) | 49.5 × 80.6 µm | 3994 µm² | 451 fF; 63 fF on each common-source net, 104 fF on each output |
| LO buffer (`lo_buffer`) | 39.1 × 52.7 µm | 2062 µm² | 184 fF; 10.8 fF on each of LOP and LON |
| CMFB amplifier (`cmfb`) | 57.3 × 35.6 µm | 2042 µm² | 101 fF; 16.6 fF from VOCM to the substrate, most of it C_c's bottom plate (12.7 fF estimated from its Metal5 before drawing) |
| bias generator (`bias_gen`) | 45.7 × 147.6 µm | 6746 µm² | 676 fF |
| enable cell (`enable`) | 5.2 × 9.6 µm | 50 µm² | 3.4 fF |
| all five | | 14894 µm² | 1416 fF |

![the drawn core](img/mixer_core.png) ![the LO buffer](img/lo_buffer.png)
![the CMFB amplifier](img/cmfb.png) ![the bias generator](img/bias_gen.png)
![the enable cell](img/enable.png)

## What the figures rest on

Every plot is drawn by `doc/plots.py` (`make plots`) from run A's folder
(`build/signoff/mixer/spec`) and from doc/runs/model_records.txt (run G);
each plot names its run in its corner. The model's figures come from a
behavioural model fitted at that corner on the extracted netlist; the model
bench fails where a fit misses its bound, and the own row
model_iip3_agreement holds its IIP3 within 1 dB of the transistors'.
