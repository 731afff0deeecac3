# Current bleeding: quieter loads, a lighter quad and LO drive

**Starting point.** On the extracted core as signed off (CI on af1589b) the
DSB noise estimate at tt was 11.19 dB. Of F − 1 = 12.15 the loads made
7.24, M1/M2 2.38, the quad 2.15 and R_D 0.36. The LO buffer took 2.08 mA
of the 3.87 mA, to drive 4 × 0.17 pF of quad gates. Both the loads' noise
and the buffer's current scale with the current that the quad and the
loads carry, so we took half of M1's current past them.

**What was built.** Per side a PMOS bleeder from VDD into the
common-source node carries β ≈ 0.5 of M1's 0.75 mA: a fixed part of
14 units of 2u × 1u on VBB (0.28 mA, a diode unit in bias_gen) and a
steered quarter of 4 × 8u × 1u on PCM, the steered loads' unit. The quad
is half as wide (37.5u a device, IC ≈ 1 at 0.19 mA), the loads carry
0.37 mA with their fixed part at L = 2u, and the LO buffer runs at 1.0 mA
into 860 Ω. R_D went from 2.9 to 3.1 kΩ for gain.

## Trials

Each trial is one bench at one corner on the schematic core with the
drawn core's wiring as estimates (45 fF on CSP and CSN, 93 fF on OUTP and
OUTN), so the figures compare with each other and not exactly with the
extracted ones. On that basis the design as signed off gives 13.03 dB of
gain and 11.03 dB NF at tt (12.78 and 11.19 dB extracted).

| trial | change | gain tt | NF tt | loads | bleed | quad | power |
|---|---|---|---|---|---|---|---|
| 0 | as signed off | 13.03 dB | 11.03 dB | 7.01 | | 1.91 | 4.66 mW |
| 1 | β = 0.5, bleeder 2u × 0.5u units, loads L = 1u | 13.01 | 10.45 | 4.57 | 1.09 | 1.60 | 3.44 |
| 3 | bleeder 2u × 1u units, fixed loads L = 2u | 13.09 | 9.96 | 3.56 | 0.89 | 1.62 | 3.44 |
| 5 | R_D 3.1 kΩ, quad 6 × 6.25u, LO 1.0 mA | 13.59 | 9.86 | 3.54 | 0.90 | 1.40 | 3.51 |

Shares are of F − 1. In trial 5 the loads split into 2.70 thermal and
0.85 flicker, the quad into 0.59 and 0.80, and the bleeders are all
thermal (the balanced quad moves their low-frequency noise to the odd LO
harmonics).

The load cell gave one more figure for the fixed loads' L = 2u: at L = 1u,
flicker was 40 % of a load's noise at 1 MHz. No run is named for it. At a
fixed V_SDsat a load's flicker falls as 1/(W L), and from trial 1 to trial 3
the loads' share fell from 4.57 to 3.56.

**The bleeder's own noise.** Its thermal noise at f_LO ± f_IF converts as
M1's does. A PMOS at V_SD ≈ 0.9 V makes more drain noise than the plan's
γ assumed. An .noise of the 14 units alone at 0.28 mA (tt, V_SD 0.88 V)
gives, as S_i/4kT at 2.44 GHz: 2.05 mS with 2u × 0.5u units, 2.01 mS with
4u × 1u, 1.48 mS with 2u × 1u (V_ov ≈ 0.4 V), and 1.09 mS with 2u × 2u,
whose VBB of 0.16 V at tt leaves its IREF sink no room at ss_cold. A
source resistor did not help (1.93 mS with 712 Ω under 4u × 1u): at
2.44 GHz the gate-source capacitance bypasses it. We took 2u × 1u. The
plan gave the bleeders 0.6 of F − 1; they take 0.90, of which the steered
quarter is about a third.

**Longer loads and the CMFB.** Trial 2 drew the steered loads and the
steered bleeders at L = 2u as well. That put four times the gate area on
PCM, and the CMFB's phase margin at tt fell from 80 to 46 degrees (the
bench as it then was, broken at PCM). The steered parts stay at L = 1u
and only the fixed loads are long.

## The common-source loss (review DR-20)

An .ac of the whole mixer at its operating point (schematic core with the
wiring estimates) injects 1 A at 2.44 GHz into CSP and takes the part that
leaves through the quad's two drains. The quad gates are balanced, or
one switch is on (the buffer's pair gates 0.3 V apart at DC, which also
lifts the gate common mode and CSP to 0.52-0.54 V). The quad is resized at
each β for IC ≈ 1 and the loads and bleeders with it.

| β | quad device | balanced | one switch on |
|---|---|---|---|
| 0 | 75u | 0.858 | 0.841 |
| 0.4 | 45u | 0.799 | 0.779 |
| 0.5 | 37.5u | 0.773 | 0.751 |
| 0.6 | 30u | 0.729 | 0.704 |

At β = 0.5 the node passes 10 % less of M1's current (0.9 dB), which the
noise figures above already carry. Beyond 0.5 the loss grows faster than
the loads' share falls.

## The bleeders and the CMFB's range (review DR-18)

The quad and the loads carry I_M1 − I_bleed, so an error of M1's current
against the fixed parts would land on the steered loads alone, doubled.
The steered quarter of the bleeder shares it: with the steered bleeder
and the steered load each a quarter of their branch, the steered load
absorbs half of the error in half of the current, and its share moves as
it did without bleeding.

## Gain against IIP3

The output still sets IIP3 (doc/notes/iip3-output-limit.md), and the
least IIP3 is at ss_cold, where the gain is highest. Trial 4 (β = 0.5,
R_D 3.1 kΩ, quad 5 × 7.5u, LO 0.9 mA into 860 Ω) gave 13.54 dB at tt and
−7.34 dBm at ss_cold (transistor two-tone, 14.98 dB there). What moved
IIP3 at ss_cold, one change at a time from trial 4:

| change | IIP3 ss_cold |
|---|---|
| none | −7.34 dBm |
| R_L 780 Ω (gate CM 30 mV up) | −7.86 |
| R_L 950 Ω (gate CM 40 mV down) | −7.18 |
| VOCMREF 20 mV up | −7.25 |
| quad 45u (IC 0.81) | −7.15 |
| the last three together | −7.00 |
| and the LO at 1.0 mA into 860 Ω | −6.95 |
| fixed loads ideal (diagnostic) | −6.73 |
| fixed bleeders ideal (diagnostic) | −7.16 |

The quad's V_DS at the LO peak matters most, the loads a little, the
bleeders not at all. We kept the quad at IC ≈ 1 (6 × 6.25u, as wide as
5 × 7.5u) rather than 0.81 and took the rest: trial 5 gives −7.12 dBm at
ss_cold and −5.45 dBm at tt.

## On the drawn core

Drawn and extracted (tree 0d45fce, one bench at one corner, extracted
core), the common-source nets carry 63 fF of wiring each instead of the
45 fF estimated, since the bleeder rows lengthen their trunks:

| figure | value | aim |
|---|---|---|
| gain, tt | 13.19 dB | at least 13.3 dB |
| NF estimate, tt | 10.09 dB | at most 10.5 dB |
| loads' share of F − 1 | 3.79 (2.89 thermal, 0.90 flicker) | at most 3.6 |
| bleeders' share | 0.91 | 0.6 (plan's budget) |
| power, tt | 3.51 mW | at most 4.0 mW |
| transistor IIP3, ss_cold | −7.04 dBm | at least −7 dBm |

Three aims are missed by little, and they pull against each other: gain
and IIP3 trade dB for dB through R_D, so 0.11 dB more gain at tt costs
the 0.04 dB that IIP3 lacks at ss_cold. What was tried after the drawing
(schematic core with 63 fF and 104 fF of wiring estimates, which reads
0.22 dB more gain and 0.15 dB less NF than the extraction):

| change | result |
|---|---|
| LO tail 1.1 mA (extracted) | gain tt 13.19 dB, LO 0.426 V; IIP3 ss_cold −7.34 dBm (the gate CM 43 mV lower takes M1 into triode there) |
| LO tail 1.2 mA into 790 Ω (extracted) | gain tt 13.27 dB, 3.70 mW; IIP3 ss_cold −7.35 dBm |
| steered loads 8 × 8u × 2u | loads 3.30; CMFB phase margin at ff_cold 54 deg (from 67) |
| fixed loads 24 × 8u × 3u | loads 3.15; load margin at tt 40 mV lower (V_SDsat up), which ss_hot_bcs does not have |
| fixed loads 36 × 8u × 3u (W/L kept) | loads 3.45, NF 0.10 dB lower; IIP3 ss_cold −7.03 dBm; about 1000 µm² more array |
| loads degenerated, I R_S = 42 mV (tt) | loads 2.38 and R_S 0.33, NF 9.48 dB; the least load margin is 36 mV (ss_hot_bcs, 10 samples), so no room for it |

The 36-finger loads would bring the loads' share just under 3.6 on the
drawn core for a quarter more area and a tenth of a dB of NF; we left the
array as drawn. The three aims stand in signoff/pending with these
figures.
