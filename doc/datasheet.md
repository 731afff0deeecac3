# Fagim datasheet

Fagim is a double-balanced active downconversion mixer for the 2.4 GHz
low-IF receiver of a low-power IoT radio, in IHP SG13G2 with the kit's
`sg13_lv` devices. It takes a differential RF input from a 100 Ω source,
a differential LO at 300 mV peak, and gives a differential IF of 1–20 MHz
into 1 pF per side. Its switching quad sits at an inversion coefficient
near 1, which keeps the quad's flicker noise out of a 1 MHz IF.

Every figure below says where it comes from: *extracted* is the whole mixer
as transistors with the core (`mixer_core`: transconductor, quad, loads,
R_D) from its extracted layout and the other blocks from their schematics
with estimated wire loads; *model* is the Verilog-A model
(`model/fagim.va`) fitted at that corner on the extracted core; *estimate*
is the frozen-LO-phase noise estimate (ngspice has no periodic noise
analysis). Runs:

- **A**: `bash .ci/run` on a clean clone of the commit that the README's CI
  section names: `signoff run` of `signoff/core.toml` and
  `signoff/mixer.toml`, every row at every corner.
- **B**: `make twotone` (doc/runs/twotone.txt), the transistor two-tone.
- **C**: `make crossings` (doc/runs/crossings.txt).
- **G**: `make model-records` (doc/runs/model_records.txt), the model.

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %; VSS is the substrate |
| RFP, RFN | in | RF, 2.40–2.4835 GHz, from a 100 Ω differential source; AC coupled on chip (1 pF MIM) |
| LOP_IN, LON_IN | in | LO, 20 MHz below the channel, 300 mV differential peak EMF from 2 × 50 Ω; AC coupled on chip |
| IFP, IFN | out | IF, differential, 1–20 MHz; common mode set on chip (0.72 V at tt, 0.59–0.83 V over the corners, run A), load 1 pF per side |
| IREF | in | 20 µA reference current into the pin (sunk to VSS by the bias generator's diode) |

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
| Conversion gain, 2.44 GHz → 20 MHz | ≥ 12 dB at tt | 12.78 dB | tt | extracted | A |
| Conversion gain | ≥ 9 dB every corner | 11.43 dB least; 13.60, 14.31 dB | ss_hot; ff_cold, ss_cold | extracted | A |
| DSB noise figure, 1 MHz IF | ≤ 14 dB at tt | 11.19 dB | tt | estimate | A |
| DSB noise figure, stretch | ≤ 11 dB (gates nothing) | 11.19 dB, missed by 0.19 dB | tt | estimate | A |
| IIP3, tones at 2.44 and 2.445 GHz | ≥ −8 dBm every corner | −6.21 dBm least; −5.19, −3.96, −5.78 dBm | ss_hot; tt, ff_cold, ss_cold | model | A |
| IIP3 of the transistors, same tones | — | −5.77 dBm least; −4.92, −3.86, −6.08 dBm | ss_hot; tt, ff_cold, ss_cold | extracted | A (and B) |
| Model gain against the transistors | ≤ 1 dB every corner | 0.11 dB largest | ss_cold | model, extracted | A |
| LO-to-IF isolation, worst of 10 mismatch samples | ≥ 35 dB every corner | 49.38 dB | ff_cold | extracted | A |
| CMFB phase margin | ≥ 50° every corner | 75.5° least | ff_cold | extracted | A |
| Power, LO buffer and IREF included | ≤ 5 mW at tt | 4.65 mW | tt | extracted | A |
| Start-up after a 1 µs supply ramp | ≤ 5 µs | 0 µs | every corner | extracted | A |
| Input 1 dB compression point | — | −16.0 dBm; −16.3, −16.9 dBm (the output swings past the loads' fit range there: see below) | tt; ss_hot, ss_cold | model | G |
| Quad inversion coefficient, balanced LO | (≈ 1) | 0.91–1.04 | every corner | extracted | A |
| LO at the quad gates, differential peak | — | 0.376–0.407 V | every corner | extracted | A |
| Core area (transconductor, quad, loads, R_D, dummies) | — | 3251.5 µm² (54.6 × 59.5 µm) | — | layout | A |

![conversion gain over the corners](img/gain_corners.png)

## Design points for a new user

**The quad at IC ≈ 1.** Each quad device is 75 µm × 0.2 µm (L_eff
0.141 µm) and carries half of its side's 0.75 mA at the balanced LO: an
inversion coefficient of 0.91–1.04 over the corners. In moderate inversion
the quad's flicker-noise gain falls against its conversion gain while the
common-source capacitance stays at about 0.24 pF (the model's fit, run A),
so the quad's share of F − 1 at a 1 MHz IF is 2.15 (C. Enz,
"Low-power Radio Design for the IoT", 9. Mixers, "LO Gain" and "Input
Referred DSB Noise").

**Linearity is set at the output.** At the −37 dBm tones each output swings
about ±56 mV inside a window of the four-high stack (M1, the quad, the
loads): the load PMOS's and the switches' drain conductances bend with the
output voltage, and the common-mode feedback answers the transconductor's
even-order beat through the steered loads. Gain and IIP3 trade dB for dB
through R_D (2.9 kΩ; 2.7 kΩ gave 12.8 dB and −6.3 dBm at tt, 3.6 kΩ 14.4 dB
and −8.2 dBm: doc/notes/iip3-output-limit.md). The output common mode
must stay in the middle of its window: a VOCMREF 0.17 V low (the planted
fault) takes IIP3 to −10.9 to −13.3 dBm (model, run A). The model carries
each of these (doc/notes/model-*.md), and its IIP3 stays within 0.44 dB of
the transistor two-tone at every corner (run A).

![two-tone fundamental and third-order product against input power](img/im3_power.png)

**Noise shares.** At tt (estimate, run A) the shares of F − 1 are: loads
7.24, transconductor 2.38, quad with its common-source path 2.15, R_D
0.36, the rest under 0.03; the loads' share is over the plan's budget of
4.0 (signoff/pending, noise-budget), and the noise figure is 11.19 dB.

![noise shares by block](img/noise_shares.png)

**Common-mode feedback.** A symmetrical OTA drives the steered quarter of
the load PMOS from VOCM, the centre tap of R_D, with a 1.73 pF Miller
capacitor from PCM to VOCM; the loop has 75.5° of phase margin at least
and more than 40 dB of gain at DC (doc/cmfb-loop.md).

![CMFB loop gain and phase](img/cmfb_loop.png)

**LO drive and RF frequency.** The model's gain and IIP3 against the LO
drive (the transistor buffer rerun at each drive, the model refitted) and
across 2.40–2.48 GHz (the LO 20 MHz below, its waveform at the quad gates
kept as at 2.42 GHz), run G. More LO drive buys gain and costs IIP3: from
200 to 400 mV the gain at tt rises from 11.7 to 13.0 dB and IIP3 falls from
−4.4 to −7.2 dBm; at ss_hot 400 mV gives −8.1 dBm, under the −8 dBm of the
specification, which holds at the 300 mV drive it states. Across the band
the gain moves 0.06 dB and IIP3 0.04 dB.

**Compression.** The model's gain falls 1 dB at −16.0 dBm at tt (−16.3 at
ss_hot, −16.9 at ss_cold, run G). There each output swings 0.22–0.29 V
peak, past the ±0.15 V over which the loads are fitted; beyond it the model
carries the loads on with their edge slope, so the figure leans on that and
is no more than the model's (p1db_within_fit = 0 in the record).

![gain and IIP3 against LO drive](img/gain_lo_drive.png)

![gain and IIP3 against RF frequency](img/rf_sweep.png)

## The drawn core

![the drawn core](img/mixer_core.png)

The core is a common-centroid array of unit fingers drawn by
`layout/mixer_core.py`; DRC clean and LVS matched by `signoff run
signoff/core.toml` (run A). Its extracted wiring is 321 fF in all.

## What the figures rest on

Every plot is drawn by `doc/plots.py` (`make plots`) from run A's folder
(`build/signoff/mixer/spec`) and from doc/runs/model_records.txt (run G);
each plot names its run in its corner. The model's figures come from a
behavioural model fitted at that corner on the extracted core; the model
bench fails where a fit misses its bound, and the own row
model_iip3_agreement holds its IIP3 within 1 dB of the transistors'.
