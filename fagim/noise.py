"""Command bench `noise`: frozen-LO-phase estimate of Fagim's DSB noise figure at a 1 MHz IF.

ngspice has no periodic noise analysis, so the figure is an estimate
(quasi-static), built as the architecture's "Frozen-phase noise estimate"
lays it out:

1. A transient of the whole mixer with the LO running and the -40 dBm RF
   tone (which gives the transistor conversion gain at the 20 MHz IF). The
   operating point has the LO at zero, and the running LO moves the
   circuit's averages (M1/M2 see more V_DS, the CMFB must move PCM, the M1
   gate bias follows its 20 kOhm and 1 pF), which takes some 150 ns to
   settle at ss_hot (design note "Noise bench: settling after the LO
   starts"). So a settling run at a coarser step (20 ps, reltol 1e-3) goes
   from the operating point for 150 ns, three IF periods, after which the
   LO and the RF tone are both at phase 0 again; the measured transient
   (5 ps) starts from its last state (.ic of every node) and runs 80 ns,
   the window's 121 LO periods after 73.
   Once the cycle-averaged output common mode and PCM have settled (their
   averages over the last two spans of 60 LO periods within 2 mV), the
   quad-gate voltages V(LOP), V(LON) are taken at 32 LO phases, averaged
   over the last 121 LO periods.
2. At each phase the LO buffer's pair gates, behind lo_input (whose
   coupling capacitors block DC), are driven at DC through 10 H feeds, so
   that lo_input stays in the circuit above DC, to reproduce both quad-gate
   voltages. The running LO also moves the quad-gate common mode at
   2*f_LO through capacitive currents, which no DC gate voltage gives: a DC
   current drawn from the buffer's tail stands for them (design note
   "Frozen LO phases: the quad-gate common mode"). The worst residual and
   the quad's steering at the extreme phases are printed and checked.
3. At each phase .ac gives the signed transfer from a unit current across
   each noise source (drain-source of each MOS, the ends of each resistor,
   the 100 Ohm source and the LO source terminations) to V(IFP) - V(IFN),
   and .noise at 1 MHz gives each source's density, split by the model's
   own labels into its flicker and white parts. Sources ahead of the
   switches (gm, the bleeders from VDD into the common-source nodes, on
   VBB or steered on PCM, rf_input, the signal source) are also taken at
   k*f_LO -+ f_IF, k <= 7. Each transfer is taken to the IF output through
   the phase-averaged output admittance (design note "Frozen LO phases:
   the IF output cannot follow the LO"). fagim.frozen combines them:
   F_DSB = total output noise / the signal source's k = +-1 part, the
   source at 290 K. nf_dsb_qs_db is that quasi-static figure; nf_dsb_db
   adds the quad's common-source-capacitance flicker path, with C_CS from
   the simulated netlist's operating point. qs_gain_db, the quasi-static
   conversion gain, must agree with the transistor one within 1.5 dB.
   Each share of F - 1 by block (share_<block>: gm, quad, load, rd, lo,
   bias_gen, cmfb, rf_input, core_other, bleed where the core has
   bleeders, source_harmonics, ccs) is printed with its thermal part, the
   white densities through c_0 and the sidebands (the models' shot noise
   counted with them), and its flicker part, through c_0 alone
   (share_<block>_thermal, share_<block>_flicker; they add to the share).
4. Before the figure is trusted: one rppd alone gives 4kT/R, one MOS makes
   drain noise, and in the mixer every resistor and every MOS that carries
   current makes noise.

The bench's code lies in four modules beside this one: fagim.noise_design
(the plan's constants, the sources and their blocks, the noise vectors'
owners), fagim.noise_decks (every deck), fagim.noise_drive (the frozen-phase
drive and the results read back) and fagim.noise_estimate (the arithmetic);
fagim.frozen holds the formulas.

It runs from the project root with the sign-off's environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP),
writes only in SIGNOFF_DIR, prints `name = number` figures and exits
non-zero when a simulation fails or a check misses.
"""
import math
import os
import sys

import numpy as np

from fagim import flatten, frozen, ngspice, tones
from fagim.noise_design import (BenchError, Design, GAIN_AGREEMENT_DB, MARKER, PHASES, RESIDUAL_LIMIT,
                                SHARE_IF_PRESENT, SHARE_ORDER, STEERING_LIMIT)
from fagim.noise_decks import (clean, environment, noise_deck, selfcheck_deck, settle_deck, settled_state,
                               transient_deck, write)
from fagim.noise_drive import Phases, analyse_transient, check_kit_noise, solve_drive
from fagim.noise_estimate import estimate


def share_lines(full):
    """The `share_<name> = ` lines of a noise factor (frozen.NoiseFactor),
    each followed by its thermal and flicker parts, `share_<name>_thermal`
    and `share_<name>_flicker`, which add to it. Every name of SHARE_ORDER
    is printed (0 where it has no noise) but those of SHARE_IF_PRESENT,
    which are printed only where the design has such sources; names
    outside SHARE_ORDER follow, sorted."""
    names = [n for n in SHARE_ORDER if n not in SHARE_IF_PRESENT or n in full.parts]
    lines = []
    for name in names + sorted(set(full.parts) - set(SHARE_ORDER)):
        thermal, flicker = full.parts.get(name, (0.0, 0.0))
        lines += [f"share_{name} = {full.shares.get(name, 0.0):.4f}",
                  f"share_{name}_thermal = {thermal:.4f}",
                  f"share_{name}_flicker = {flicker:.4f}"]
    return lines


def report(result, tr, kit, drives, extracted):
    full, qs = result["full"], result["qs"]
    blocks = ", ".join(extracted) if extracted else "none"
    print("nf_dsb_db is an estimate, quasi-static: frozen LO phases (32 phases, LO harmonics to k = 7) of the "
          f"netlist with these blocks as their extracted layouts: {blocks}; ngspice has no periodic noise analysis")
    print(f"nf_dsb_db = {full.figure_db:.3f}")
    print(f"nf_dsb_qs_db = {qs.figure_db:.3f}")
    print(f"qs_gain_db = {20 * math.log10(result['qs_gain']):.3f}")
    print(f"circuit_gain_db = {20 * math.log10(tr['gain']):.3f}")
    print(f"phase_residual_mv = {result['residual'][0] * 1e3:.3f}")
    print(f"steering_extreme_pct = {result['steering'][0] * 100:.2f}")
    print(f"lo_amp_v = {tr['lo_amp']:.4f}")
    print(f"settle_drift_mv = {tr['drift'] * 1e3:.3f}")
    print(f"tail_cm_current_ua = {np.max(np.abs(drives[:, 1])) * 1e6:.1f}")
    print(f"c_cs_ff = {np.mean(list(result['c_cs'].values())) * 1e15:.1f}")
    print(f"zout_if_ohm = {result['z_avg']:.1f}")
    print(f"rppd_noise_ratio = {kit[0]:.4f}")
    print(f"mos_noise_gamma = {kit[1]:.3f}")
    print(f"injection_mismatch_pct = {result['mismatch'] * 100:.3f}")
    for line in share_lines(full):
        print(line)
    for name, value in result["probes"].items():
        print(f"h_{name} = {value:.6g}")
    print("paths: every share but ccs is quasi-static, frozen LO phases: white noise through c_0 and, for gm, "
          "the bleeders, rf_input and the source, the sidebands k*f_LO -+ f_IF (k <= 7); flicker through c_0 "
          "alone. share_<block>_thermal is the white part (thermal, and the models' shot noise), "
          "share_<block>_flicker the flicker part; they add to share_<block>. share_ccs "
          "is the change that the quad's flicker through the common-source capacitance makes to its direct path, "
          "both over the frozen phases and summed before c_0 (frozen.common_source_weight). h_*: the transfers "
          "used, for the transient injections (make injection).")


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    clean(folder)
    temp_k = env["temp"] + 273.15
    design = Design(env["root"], env["SIGNOFF_NETLIST"])

    # 1. The settling run and the kit's self-check side by side; then the
    #    measured transient from the settled state.
    settle_log, check_log = ngspice.run_pair([write(folder, "settle.sp", settle_deck(env, design)),
                                              write(folder, "check.sp", selfcheck_deck(env))], folder, MARKER)
    start = settled_state(os.path.join(folder, "settle.raw"))
    tran_log = ngspice.run(write(folder, "tran.sp", transient_deck(env, design, start)), folder, MARKER)
    for log in (settle_log, tran_log):
        if f"TEMP = {env['temp']:.6f}" not in log:
            raise BenchError(f"the transient did not run at {env['temp']:g} C")
    ratio, gamma, misses = check_kit_noise(folder, check_log, temp_k)
    tr = analyse_transient(folder)
    targets = {"lop": tr["targets"]["lop"], "lon": tr["targets"]["lon"]}
    vcm = (tr["targets"]["lpg"] + tr["targets"]["lng"]) / 2

    # 2. The frozen-phase drive.
    drives, nodeset = solve_drive(env, design, targets, vcm)

    # 3. .ac and .noise at each phase, in two ngspice runs side by side.
    halves = [list(range(0, PHASES, 2)), list(range(1, PHASES, 2))]
    decks = [write(folder, f"noise_{h}.sp", noise_deck(env, design, vcm, drives, nodeset, p, f"half {h + 1} of 2"))
             for h, p in enumerate(halves)]
    prints = {}
    for log in ngspice.run_pair(decks, folder, MARKER):
        prints.update(ngspice.read_prints(log, "fagim-phase"))
    result = estimate(design, Phases(folder, design, prints, PHASES), targets, temp_k)
    report(result, tr, (ratio, gamma), drives, design.extracted)

    # 4. The checks.
    r, node, j = result["residual"]
    if r > RESIDUAL_LIMIT:
        misses.append(f"the frozen phases miss the transient's quad-gate voltage by {r * 1e3:.2f} mV "
                      f"(V({node}) at phase {j}; limit {RESIDUAL_LIMIT * 1e3:g} mV)")
    if result["steering"][0] < STEERING_LIMIT:
        misses.append(f"at the extreme LO phase the quad steers only {result['steering'][0] * 100:.1f} % of the "
                      f"tail into one device (pair on {result['steering'][1]}; limit {STEERING_LIMIT * 100:g} %)")
    diff_db = 20 * math.log10(result["qs_gain"] / tr["gain"])
    if abs(diff_db) > GAIN_AGREEMENT_DB:
        misses.append(f"the quasi-static conversion gain differs from the transistor one by {diff_db:+.2f} dB "
                      f"(limit {GAIN_AGREEMENT_DB} dB)")
    misses += result["misses"]
    for m in misses:
        print(f"noise bench: FAIL: {m}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, flatten.NetlistError, ngspice.SimulationError, frozen.EstimateError,
            tones.WaveformError) as err:
        print(f"noise bench: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
