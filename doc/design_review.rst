Fagim design review record
==========================

One table of every finding of the reviews of the plan: DR-1 to DR-11 (the
first review), the three cases of the second reading, DR-12 to DR-17
(the review of the layout and model plan), DR-18 to DR-22 (the review of
the plan beyond the specification), and two faults found while building
the bleeders (the CMFB's break point and the drawn core's common-source
coupling), two found while building the power-down switches and five
found while drawing the LO buffer, the CMFB amplifier and the bias
generator. Each row
gives the case that failed or would have failed, its severity, the fix or
the reason for none, and the bench, test or recorded run that covers it. The first review gave
no severities; those of DR-1 to DR-11 and of the three cases are the
project's, by what the case would have broken (high: a row of the
specification; medium: a figure that a row rests on; low: a check's
trustworthiness or CI's time).

Runs named below:

- **A**: ``bash .ci/run`` on a clean clone (``signoff run`` of every
  configuration in ``signoff/``), on the commit that the README's CI
  section names; every whole-mixer bench on the extracted blocks (core, LO
  buffer, CMFB amplifier, bias generator, enable cell).
- **B**: ``make twotone`` (doc/runs/twotone.txt), extracted core.
- **C**: ``make crossings`` (doc/runs/crossings.txt), extracted core.
- **D**: ``make injection`` (doc/runs/injection.txt), extracted core, tt.
- **E**: ``signoff sim signoff/mixer.toml conversion --corner
  tt,ss_hot,ff_cold,ss_cold --samples 0`` on tree 21e339e, extracted core.
- **F**: the model bench (``fagim.model``) and the planted model fault in
  run A: the model fitted on the extracted core at each corner against the
  transistor conversion and two-tone on the same netlist.
- **G**: ``make model-records`` (doc/runs/model_records.txt), the model
  fitted on the extracted core.
- **H**: ``make noise-corners`` (doc/runs/noise_corners.txt), the noise
  estimate at the four corners, the crossings and tt at 85 C.
- **T**: the trials of doc/notes/current-bleeding.md, one bench at one
  corner on the schematic core with the drawn core's wiring as estimates.
- **P**: the trials of doc/notes/power-down.md, the .op with EN low and the
  conversion and power_down benches at one or two corners, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1 LO buffer load against its common mode and swing
     - tt, tail 1.5 mA, R_L 190 Ohm: gate CM 1.06 V and 0.26 V of LO
     - medium
     - R_L 430 Ohm, tail 1.8 mA (cells/lo_buffer.spice); the gate CM is
       clamped lower at the fast corners (DR-12)
     - own row lo_swing (at least 0.25 V) on conversion at every corner,
       A; 0.335 V least at the crossings, C; the drawn buffer alone gives
       0.364 V least (lo_buffer.toml's lo_swing, ss_hot), A
   * - DR-2 headroom of the four-high stack at hot and fast corners
     - ss_hot and ff/85 C/1.08 V with +-0.1 V of IF: the window closes
     - high
     - +-0.05 V of swing; VOCMREF from a string that follows the LO CM;
       the quad gate CM follows an M1 + quad replica. The plan's CS >= 0.25
       V is missed at the slow corners (pending cs-headroom) and its 0.1 V
       quad criterion is under V_DSsat (pending quad-vdsat)
     - own rows quad_headroom and load_headroom at every corner and over
       10 mismatch samples, A; at the crossings, C
   * - DR-3 frozen LO phases blocked by the buffer's input capacitors
     - noise bench at every phase, cmfb_loop switched: every phase is the
       balanced one
     - high
     - lo_input is a cell of its own; frozen-phase decks drive the pair
       gates at DC and check the residual and the steering
     - noise prints phase_residual_mv (at most 5) and
       steering_extreme_pct (at least 90); cmfb_loop prints
       residual_balanced_mv and steering_switched, and both fail
       otherwise, A
   * - DR-4 flicker density weighted at every LO sideband
     - the quad's flicker through its pulse-train transfer reads 3x high
     - medium
     - densities split into flicker and white; flicker through c_0 alone
     - tests/test_noise_frozen.py, the balanced- and unbalanced-switch
       known answers
   * - DR-5 CMFB loop unstable or inaccurate
     - a 1 % split error moves VOCM 20-110 mV; a faster loop is unstable
     - high
     - symmetrical OTA with a 1.73 pF Miller capacitor and a 2.5 kOhm
       nulling resistor; steered share at least 10 % everywhere
       (doc/cmfb-loop.md)
     - cmfb_phase_margin and own row cmfb_dc_gain at every corner, A;
       own rows steered_share and vocm_error at every corner over 10
       mismatch samples, A; at the crossings and IREF +-20 % with samples,
       C
   * - DR-6 start-up bench blind to a latched loop
     - the swapped-CMFB fault latches at a rail and "settles" at once
     - high
     - settle_us measured against VOCMREF; the run length if never in band
     - startup row at every corner, A; the planted fault
       cmfb_inputs_swapped fails it at every corner (faults check), A
   * - DR-7 IIP3 tones overdrive the output; the model cannot see it
     - -30/-25 dBm tones swing the outputs past their room; a linear-load
       model reports the transconductor alone
     - high
     - tones at -40/-37 dBm with the slope checked (2.7 to 3.3, or the
       bench fails); the model's loads as current against V_SD and PCM,
       the quad's full forward-minus-reverse EKV with DIBL
       (doc/notes/model-load-fit-span.md,
       doc/notes/model-switch-output-conductance.md)
     - transistor two-tone at the four corners, B (slopes 3.02-3.04), and
       at the crossings, C; the model bench's IIP3 beside the transistor
       two-tone at every corner, F (own row model_iip3_agreement)
   * - DR-8 quad sized with drawn L
     - W/L 600 at L 0.13 um: IC 0.55, flicker share 4.6
     - medium
     - sized with L_eff (W L_eff 10.6 um^2); the common-source term in the
       noise figure (DR-17)
     - conversion prints quad_ic (0.91-1.04 at the four corners before the
       bleeders, E; 0.96 and 1.02 with them at tt and ff_cold, C); noise prints
       the shares and nf_dsb_qs_db beside nf_dsb_db, A
   * - DR-9 power counted without the real buffer current
     - 1.8 mA buffer with a 1.7 mA core: 4.6-4.8 mW
     - medium
     - core 1.5 mA, buffer 1.8 mA; the LO clamp adds its sinks (0.12 mA a
       side at tt). With the bleeders the buffer runs at 1.0 mA
     - power row at tt, A; 3.99 mW at IREF +20 %, C
   * - DR-10 model without the RF-side losses its gain row compares
     - a DC-fitted model reads 0.7-1.3 dB high
     - high
     - the kit's rf_input elements and the top's gate wire loads in front
       of the model; the common-source capacitance and M1's gate
       capacitance from an .ac of the core at 2.44 GHz; M1's drain
       conductance (doc/notes/model-switch-output-conductance.md)
     - model_gain_error at every corner, F: 0.11 dB at most (ss_cold)
   * - DR-11 CI time and silent transient operating points
     - a transient-fallback .op leaves the CM loop to settle for
       microseconds
     - low
     - benches fail on ngspice's fallback and take figures after a
       settling check
     - tests/test_transient.py; own row cm_settled, A; CI's time in the
       README, A
   * - Second reading, case 1: an IIP3 row passes on a model with linear
       loads
     - R_D 2.7 to 3.6 kOhm moves the transistor IIP3 from -6.3 to -8.2 dBm
       at tt with 1.6 dB more gain (doc/notes/iip3-output-limit.md)
     - high
     - R_D 2.9 kOhm, 3.1 kOhm with the bleeders; the model's loads as
       current against V_SD (and the steered gate), and its bench held
       within 1 dB of the transistor two-tone by the own row
       model_iip3_agreement
     - B; F: model against transistors at every corner
       (model_iip3_agreement)
   * - Second reading, case 2: gain and isolation taken before the output
       CM settles
     - figures after 20 ns with the CM still moving
     - medium
     - figures only after the cycle-averaged CM and PCM settle (at most
       1 mV between the last two windows)
     - own row cm_settled, A; tests/test_transient.py
   * - Second reading, case 3: CMFB compensation at PCM cannot slew
     - about 1 nF at PCM
     - medium
     - 1.73 pF Miller capacitor PCM to VOCM (doc/notes/cmfb-unity-gain-target.md)
     - startup and cmfb_phase_margin rows, A
   * - DR-12 IIP3 without margin at ff_cold; the model checked at the easy
       corners only
     - two-tone -7.85 dBm at ff_cold and -8.63 dBm at ff/-20 C/1.32 V/wcs
       (schematic, before the fix)
     - high
     - LO common-mode clamp in lo_buffer and its twin in bias_gen:
       the gate CM falls where the supply leaves M1 more than it needs, and
       VOCMREF follows half of it (doc/notes/iip3-fast-corner-headroom.md).
       The model bench compares its IIP3 with a transistor two-tone at
       every corner; at ff_cold that took the CMFB's answer to the
       transconductor's even-order beat into the model
       (doc/notes/model-cmfb-even-order.md)
     - B: -5.23, -6.03, -5.06 and -7.06 dBm at tt, ss_hot, ff_cold and
       ss_cold with every block extracted (the -7 dBm aim is missed at
       ss_cold by 0.06 dB: pending iip3-aim); C at the crossings (-5.48 to
       -6.29 dBm); iip3 from the model and model_iip3_agreement, F
   * - DR-13 the extracted core breaks the noise and conversion benches
     - the noise bench stops without 4 quad and 2 gm transistors; the
       common-source term per finger grows 10 times; device currents by
       instance name
     - high
     - fagim.devices finds the core's transistors by their terminal nets
       and merges fingers; conversion is a command bench that names the
       netlist's own devices; cmfb_loop's steering likewise
     - tests/test_devices.py (a 10-finger switch gives the same
       common-source term and shares as one device; both forms give the
       same transistors); every whole-mixer row on the extracted core, A
   * - DR-14 rail-tied end dummies against shared diffusion fail LVS
     - single-finger ABBA leaves CSP at both row ends
     - high
     - two-finger gm units with VSS sources at the row ends; quad dummies
       tied wholly to the output they abut (layout/mixer_core.py). The
       extraction gives those dummies the output's diffusion again, 40 fF
       a side, and the LO buffer's sink-row dummies LOP's and LON's alike
       (pending extraction-dummy-area)
     - LVS of the core and the layout fault m1_drain_on_csn, A
       (core.toml); own rows cs_cap_balance and out_cap_balance (CSP/CSN
       0.51 %, OUTP/OUTN 0.47 %), A
   * - DR-15 the planned model fault is caught by no model row
     - an M1 replica slip moves model and transistors together
     - medium
     - tests/faults/vocmref_string_length.patch: the VOCMREF string's
       nine units drawn 5.435u for 4.435u in layout/bias_gen.py, which LVS
       does not see (resistor bodies are not compared); the output common
       mode falls about 90 mV and the model, fitted at it, gives IIP3
       -8.93 dBm at ss_hot (extracted, one corner by hand; first built on
       the schematic XRO2: -8.27, -9.33, -9.29 dBm at tt, ss_hot, ss_cold)
     - the fault fails the iip3 row (faults check), A
   * - DR-16 nothing holds the core-alone bench's output CM
     - about 5 kOhm of CM resistance: 2 % of current error moves the
       outputs 150 mV
     - medium
     - benches/core.sp biases the core with the schematic bias_gen, cmfb
       and rf_input
     - own row core_gain at tt, ss_hot and ff_cold (signoff/core.toml), A
   * - DR-17 the noise estimate added the common-source path in amplitude
     - gate-to-IF transfer: estimate 2.56 V/V, transient with the LO
       running 1.49 V/V (doc/notes/noise-common-source-amplitude-sum.md)
     - medium
     - the path computed over the frozen phases with the node's own
       transfer, added to the direct path before c_0
       (frozen.common_source_weight)
     - D: on the core with the bleeders the load (1296 against 1228 Ohm)
       and M1 at f_LO + 1 MHz (610 against 581 Ohm) agree within 0.5 dB,
       the gate does not (1.000 against 1.192 V/V, the estimate 1.5 dB
       low: pending noise-estimate-gate,
       doc/notes/noise-gate-transfer-bled-core.md); before them all three
       within 0.3 dB; tests/test_noise_frozen.py (known answer, smooth
       charge sharing leaves nothing at the IF)
   * - DR-18 a bleeder mirrored from IREF breaks the steered share
     - beta 0.5: M1's error lands doubled on the steered loads; ss_hot
       worst sample 0.05, at IREF +20 % about -0.07 (PCM at its rail)
     - high
     - a steered quarter of each bleeder on PCM, the steered load's unit,
       so that the CMFB shares M1's error between the steered load and
       the steered bleeder (cells/gm.spice, doc/notes/current-bleeding.md)
     - own row steered_share at every corner over 10 samples, A; at
       ss_hot and ss_cold with IREF +20 % over 10 samples, 0.154 least
       (T) and C
   * - DR-19 power-down with VBN at VSS turns the LO clamp fully on
     - EN low at tt: the sinks draw about 2.3 mA
     - high
     - series PMOS at the VDD ends of R_R, RA and RO1, matched in the clamp
       and its twin, CSS and CSB pulled to VSS (cells/lo_buffer.spice,
       cells/bias_gen.spice, doc/notes/power-down.md)
     - own row off_current on the power_down bench's .op at every corner,
       with each branch printed: 0.082 uA largest (ss_hot), A; 1.55 uA at
       ff_hot_lv, C; the fault en_polarity_string_switches (bias_gen's
       string switches on EN, drawn and in the cell) caught by off_current
       (35.2 uA at tt by hand; every corner in the faults check), A
   * - DR-20 a narrower quad lowers the common-source pole
     - half the quad current: the node passes 0.78 of M1's current, not
       0.89
     - medium
     - an .ac of the core at 2.44 GHz for beta 0, 0.4, 0.5 and 0.6 in the
       note (0.858, 0.799, 0.773, 0.729 at the balanced LO); beta 0.5,
       the bleeders drawn with shared drains beside CSP and CSN
     - T; noise shares and conversion gain on the extracted core, A
   * - DR-21 the degeneration trial decided where it cannot fail
     - I R_S = 0.1 V leaves -24 mV of load margin at ss_hot_bcs
     - medium
     - trial at tt (I R_S 42 mV: loads 3.54 to 2.38 of F - 1, with 0.33
       from R_S); the least load margin without it is 36 mV (ss_hot_bcs,
       10 samples), too little for a useful I R_S, so no degeneration
     - load_headroom over 10 samples at ss_hot_bcs and ff_hot_lv, T and
       C; at IREF +-20 %, C
   * - DR-22 the power-down bench and the drawn blocks overrun CI's time
     - a wake-up transient of 175 s a corner, its fault as long again; with
       every block extracted the conversion run at tt took 112 s against
       55 s with the core alone
     - medium
     - the off current and its fault from an .op with EN low that fails on
       ngspice's transient fallback; the wake-up transient starts at that
       operating point and ends 350 ns after it (doc/notes/power-down.md).
       The drawn blocks' configurations run beside the mixer's, one core
       each, the mixer's at 12 jobs so that its faults run their corners in
       one round (make signoff), and the transient decks take the KLU
       solver, the same figures in 82 s at tt; a 20 ps step and a shorter
       isolation window were tried and rejected
       (doc/notes/bench-cpu-time.md). CI still takes 2339 s against
       the 30 minutes (pending ci-time)
     - CI's time in the README, A
   * - CMFB phase margin read at PCM (found while building)
     - the Miller capacitor's local loop stays closed at a PCM break: af1589b
       reads 75-101 deg there and 42.3 deg at ff_cold with the loop broken at
       the pair's gate, confirmed by a closed-loop step (29 % overshoot)
     - high
     - cmfb_loop breaks the loop at the input pair's gate; a 2.5 kOhm
       nulling resistor in series with C_c and a 2u x 2u NMOS mirror in
       cmfb (doc/notes/cmfb-phase-margin-break-point.md)
     - cmfb_phase_margin at every corner, A; tests/test_netlist.py,
       tests/test_cmfb_loop.py
   * - Clamp sinks left on by a mirror's leakage (found while building)
     - first .op with EN low, tt: MX2's leakage, copied twentyfold through
       the clamp's mirrors, put 86 nA into the sinks (0.12 uA in all)
     - low
     - PX pulled to VDD with EN low (cells/lo_buffer.spice,
       doc/notes/power-down.md)
     - own row off_current, A; branch clamp_sinks in the power_down log
   * - String switches moved VOCMREF (found while building)
     - 8u series switches dropped 5-7 mV, the output common mode 2 mV
       lower at tt and ss_cold
     - low
     - 3 x 8u switches and RA, RO1, R_R 0.17u shorter
       (doc/notes/power-down.md)
     - conversion at tt and ss_cold against the design before the
       switches, P; vocm_error and quad_headroom, A
   * - Common-source nets coupled to one output (found while building)
     - first drawing with bleeders: CSP 12.9 fF to OUTP and 7.1 fF to OUTN
       with balanced totals
     - low
     - steered row's bands reordered (OUTP, CSN, VDD, CSP, OUTN): 3.5 fF
       of difference left, from the mirrored trunks
       (doc/notes/layout-cs-output-coupling.md)
     - own rows cs_cap_balance and out_cap_balance, A; lo_if_isolation, A
   * - Benches named the other blocks' devices by instance (found while drawing)
     - the power-down branches, bias_op's clamp currents and the CMFB loop's
       break point stop on the extracted blocks, whose devices are
       renumbered fingers ("no device xdut.xcmfb.xm5"; "expected one MOS
       ... found 4")
     - high
     - fagim.devices.BLOCK_DEVICES names each device by its terminal nets
       in the block's own (labelled) names, fingers summed; the switches by
       their channel alone, so that a polarity slip is still read;
       split_gate moves every finger of the CMFB's input device;
       bias_op a command bench
       (doc/notes/benches-on-drawn-blocks.md)
     - tests/test_devices.py, tests/test_bias_op.py, tests/test_netlist.py,
       tests/test_power_down.py; power_down, cmfb_loop and the noise bench
       on the extracted blocks, A
   * - Faults planted in a cell no longer reach the drawn block (found while drawing)
     - the VOCMREF string and the swapped CMFB inputs patched only in
       cells/: the whole mixer simulates the extraction, so neither row
       could fail
     - high
     - each fault patches the drawing too (the swapped inputs, the EN
       polarity slip on bias_gen's string switches) or the drawing alone
       (the VOCMREF string's unit length, which LVS cannot see), and is
       rebuilt by make gds; tests/test_startup.py checks that the swap still
       applies to both
       (doc/notes/benches-on-drawn-blocks.md)
     - faults check of signoff/mixer.toml, A
   * - Segmented strings carry a head per unit (found while drawing)
     - bias_gen's strings cut into 1/11 and 1/9 of their lengths: ten
       more heads of 140 Ohm, 7 % on the twin's string
     - medium
     - units sized on resistance, 11 x 3.13u and 9 x 4.435u; the heads do
       not track the sheet over the corners, VOCMREF moves 3.2 mV at
       ss_hot (doc/notes/bias-gen-layout.md)
     - bias_gen.toml's rows vocmref_level and twin_tap; conversion and
       vocm_error on the extracted bias generator, A
   * - LO lines 4 % apart in the first drawing (found while drawing)
     - LOP 10.64 fF against LON 11.06 fF: the pair and sink rows are
       mirror-symmetric but their bands are stacked alike
     - low
     - the sink row's LON band moved under LOP's and the VXN bus given a
       track of its own: 0.59 % (doc/notes/layout-lo-line-balance.md)
     - lo_buffer.toml's row lo_cap_balance, A
   * - First DRC runs of the drawn blocks (found while drawing)
     - M1.d on one-contact gate buses (0.078 um2 against 0.09) in the LO
       buffer and the bias generator; pSD.b between facing PMOS rows in the
       LO buffer and the CMFB amplifier
     - low
     - one-contact buses widened; one pSD box over each gap
       (doc/notes/bias-gen-layout.md, layout-lo-buffer-first-drc.md,
       layout-cmfb-psd-gap.md)
     - DRC of each block's configuration, A
