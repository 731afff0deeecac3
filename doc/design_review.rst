# Review table

Each finding of the reviews of the plan, with the bench, test or recorded
run that shows it closed, or why it is still open. Figures are from the
schematic netlist; run A is `signoff run signoff/mixer.toml` at commit
ee151aa, run B `make twotone` (doc/runs/twotone.txt), run C
`signoff sim signoff/mixer.toml conversion --corner ff_cold --at vdd=1.08
--at temp=85` (the crossing fast, hot, low supply).

## First review (DR-1 … DR-11)

| finding | status | shown by |
|---|---|---|
| DR-1 LO buffer load against its common mode and swing | closed | `conversion` prints lo_amp_v; the own row lo_swing holds it at ≥ 0.25 V at every corner: 0.408–0.442 V (A), 0.389 V at the crossing (C). R_L is 430 Ω, not 390 Ω: the quad gate common mode is VDD − 0.39 V, 40 mV under the plan, for 0.2 dB more gain and 20 mV more headroom at the crossing (reasons in `cells/lo_buffer.spice`). Tail 1.79 mA at tt. |
| DR-2 headroom stack at hot and fast corners | closed at the corners and at one crossing; open for the other crossings | own rows quad_headroom and load_headroom on `conversion` (least V_DS and V_SD over the settled window, LO and IF running): ≥ 109 and ≥ 92 mV at the four corners (A), 74 and 69 mV at ff, 85 °C, 1.08 V (C). VOCMREF comes from a string that follows the LO common mode. Open (signoff/pending): the crossings of the other blocks (`crossings`); the plan's CS ≥ 0.25 V missed at the LO crossing at the slow corners (`cs-headroom`); the plan's 0.1 V quad criterion is under the model's V_DSsat (`quad-vdsat`). |
| DR-3 frozen LO phases blocked by the buffer's input caps | closed | `noise` drives the pair gates at DC behind lo_input, prints phase_residual_mv 0.091 (at most 5) and steering_extreme_pct 100 (at least 90) and fails otherwise; `cmfb_loop` prints residual_balanced_mv (~0) and steering_switched 1.0 and fails otherwise (A). |
| DR-4 flicker weighted at every LO sideband | closed | `tests/test_noise_frozen.py`: `test_flicker_through_a_balanced_switch_reaches_no_if` and `test_flicker_through_an_unbalanced_switch_reaches_the_if_through_c0_alone` (known answers). |
| DR-5 CMFB loop unstable or inaccurate | closed | `cmfb_loop`: phase margin 86.4–100.0°, DC loop gain 54.5–58.8 dB (own row cmfb_dc_gain ≥ 40 dB) over the four corners (A); `conversion`: vocm_err_mv −0.1 … 4.5 mV (own row vocm_error, ±10 mV) and steered_share 0.26–0.33 (own row steered_share ≥ 0.10) (A). The share at IREF ±20 % (0.22–0.31) and over 10 mismatch samples a corner (0.167–0.387) was run in scratch copies of the test bed on the LO path's first cut, before M1 and R_D changed (doc/notes/fixed-load-replica.md); it is not rerun on this circuit. |
| DR-6 start-up bench blind to a latched loop | closed | `startup` measures against VOCMREF and gives the run length when it never settles; the planted fault `tests/faults/cmfb_inputs_swapped.patch` fails the startup row at all four corners with 7 µs (A, faults). |
| DR-7 IIP3 tones overdrive the output; the model cannot see it | open: the model is not built | transistor two-tone at −40 and −37 dBm per tone, slope checked: −6.7 dBm at tt, −6.4 dBm at ss_hot, slopes 2.95 and 3.03 (B). The output sets the product (doc/notes/iip3-output-limit.md); the rule for the model stands in signoff/pending (`mixer:spec:iip3`). |
| DR-8 quad sized with drawn L | closed | `cells/quad.spice` sizes with L_eff (W·L_eff = 10.6 µm²); `conversion` prints quad_ic 0.93–1.10 at the balanced LO (A); `noise` prints shares by block, the C_CS term (share_ccs 2.0, C_CS 203 fF from the netlist's operating point) and nf_dsb_qs_db 10.9 dB beside nf_dsb_db 11.6 dB (A). The loads' and the quad's shares exceed the plan's budget (`noise-budget` in signoff/pending). |
| DR-9 power margin without the real buffer current | closed | power row 4.31 mW at tt (A): core 1.49 mA, buffer 1.79 mA, bias_gen 0.15 mA, cmfb 0.04 mA, IREF 0.02 mA; the 4.3 mW aim is missed by 0.01 mW. |
| DR-10 model leaves out the RF-side losses | open: the model is not built | signoff/pending (`model`, `mixer:spec:model_gain_error`). |
| DR-11 CI time and silent transient operating points | closed | `fagim/transient.py` fails a run whose log shows ngspice's transient fallback (`tests/test_transient.py`, `OperatingPoint`); conversion, isolation and two-tone figures come after the settling check (own row cm_settled); the noise and loop benches check the same in their own runs; CI's time is in the README. |

## Second review of the plan

Cases found by reading the plan and the specification; each was checked
with the shortest run that shows it.

| case | held for the plan? | status | shown by |
|---|---|---|---|
| 1. The IIP3 row passes on a model whose linear loads leave out the output's distortion | held: the output sets IIP3. Raising R_D from 2.7 to 3.6 kΩ moved the transistor IIP3 from −6.3 to −8.2 dBm at tt with the gain up 1.6 dB (doc/notes/iip3-output-limit.md) | not built yet (the model); R_D set at 2.9 kΩ | run B; the rule (loads as current against V_SD at the real output common mode, model bench failing where its IM3 disagrees with the transistor two-tone at tt and ss_hot) stands in the pending row `mixer:spec:iip3` |
| 2. Gain and isolation measured before the output common mode settles with the LO running | held for the plan (figures after ≈ 20 ns, common mode from .op) | fixed | conversion, isolation and the two-tone bench run 250–600 ns and take figures only after the cycle-averaged output common mode and PCM have settled with the LO running (fail above 1 mV between the last two windows; own row cm_settled); vocm_err_mv and steered_share come from that settled window (`tests/test_transient.py`, `Settling`) |
| 3. CMFB compensation at PCM needs about a nanofarad and cannot slew | held for the plan | fixed | `cells/cmfb.spice`: a 1.73 pF Miller capacitor from PCM to VOCM; the restated target (closed-loop f_u = gm1/2πC_c ≈ 23 MHz with the second pole ≥ 4 f_u) is in the cell and doc/notes/cmfb-unity-gain-target.md; start-up row 0 µs after the ramp at every corner and phase-margin row 86–100° (A) |
