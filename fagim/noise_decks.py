"""The noise bench's ngspice decks: the settling run and the measured
transient, the kit check, the DC sweeps and Newton runs of the frozen-phase
drive, and the operating point, .ac and .noise runs at each frozen phase."""
import math
import os
import re

from fagim import ngspice, transient
from fagim.noise_design import (BenchError, C_LOAD, Design, FEED_H, F_IF, F_IF_GAIN, F_LO, F_RF, IREF, KMAX,
                                LO_EMF_PEAK, MARKER, RF_DBM, R_SOURCE, SETTLE_RELTOL, SETTLE_STOP,
                                SETTLE_TMAX, SOLVE_STEP, SWEEP_ITC, T_STOP)


def environment():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
    env = {k: os.environ[k] for k in need}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            raise BenchError(f"{k} names no file: {env[k]}")
    if not os.path.isdir(env["SIGNOFF_DIR"]):
        raise BenchError(f"SIGNOFF_DIR is no folder: {env['SIGNOFF_DIR']}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp"] = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    env["root"] = os.getcwd()
    return env


OUR_FILES = re.compile(r"^(settle\.(sp|log|raw)|tran\.(sp|log|dat)|check(\.sp|\.log|_.*\.raw)|solve_.*|sweep\d\.dat|"
                       r"noise_\d+\.(sp|log)|noise_\d+_.*\.raw|op_\d+\.raw|ac_\d+\.dat)$")


def clean(folder):
    """Remove what an earlier run of this bench left in the run folder."""
    for name in os.listdir(folder):
        if OUR_FILES.match(name):
            os.remove(os.path.join(folder, name))


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def deck_head(env, design, title):
    return [f"* {title} (written by fagim.noise)",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {design.top_file}",
            f"VDD vdd 0 dc {env['vdd']:.6g}",
            f"IREF vdd iref dc {IREF}",
            f"VEN en 0 dc {env['vdd']:.6g}",
            "xdut vdd 0 rfp rfn lop_in lon_in ifp ifn iref en fagim",
            f"CLP ifp 0 {C_LOAD}",
            f"CLN ifn 0 {C_LOAD}",
            f"RRP rfp_s rfp {R_SOURCE:g}",
            f"RRN rfn_s rfn {R_SOURCE:g}",
            f"RLP lop_s lop_in {R_SOURCE:g}",
            f"RLN lon_s lon_in {R_SOURCE:g}"]


def rf_peak():
    """Per-side EMF peak of RF_DBM available from the 2 x R_SOURCE source."""
    p = 10 ** (RF_DBM / 10) * 1e-3
    return math.sqrt(8 * 2 * R_SOURCE * p) / 2


TRAN_VECTORS = ["ifp", "ifn", "pcm", "lop", "lon", "lpg", "lng", "rfp", "rfn"]


def running_sources():
    """The RF tone and the LO, both at phase 0 at t = 0."""
    a = rf_peak()
    return [f"VRP rfp_s 0 dc 0 sin(0 {a:.6g} {F_RF:.6g})",
            f"VRN rfn_s 0 dc 0 sin(0 {-a:.6g} {F_RF:.6g})",
            f"VLP lop_s 0 dc 0 sin(0 {LO_EMF_PEAK:g} {F_LO:.6g})",
            f"VLN lon_s 0 dc 0 sin(0 {-LO_EMF_PEAK:g} {F_LO:.6g})"]


def settle_deck(env, design):
    """The settling run: from the operating point (the LO at zero) with the
    LO and the RF tone running for SETTLE_STOP, at a coarser step; it writes
    every node voltage of its last few points to settle.raw."""
    lines = deck_head(env, design, "Fagim noise bench: settling with the LO running, coarse")
    lines.append(transient.KLU)
    lines += running_sources()
    lines += [".control",
              "set filetype=ascii",
              f"option reltol={SETTLE_RELTOL:g}",
              f"tran 10p {SETTLE_STOP:.6g} {SETTLE_STOP - 1e-9:.6g} {SETTLE_TMAX:.6g}",
              "write settle.raw all",
              f"echo {MARKER}",
              ".endc", ".end"]
    return lines


def settled_state(raw):
    """.ic lines that start the measured transient at the settling run's
    last point (t = SETTLE_STOP, where the LO and the RF tone are at phase
    0 as at t = 0): every node voltage but those held by ideal sources and
    the models' internal nodes."""
    try:
        return transient.settled_state(raw, SETTLE_STOP, Design.AC_GROUND)
    except transient.BenchError as err:
        raise BenchError(str(err)) from None


def transient_deck(env, design, start):
    """The measured transient, from the settled state `start` (.ic lines)."""
    node = {"ifp": "ifp", "ifn": "ifn", "pcm": design.pcm, "lop": design.lop, "lon": design.lon,
            "lpg": design.lpg, "lng": design.lng, "rfp": "rfp", "rfn": "rfn"}
    save = [f"v({node[k]})" for k in TRAN_VECTORS]
    lines = deck_head(env, design, "Fagim noise bench: transient with the LO running, from the settled state")
    lines.append(transient.KLU)
    lines += running_sources()
    lines += ["* the settling run's last state (settle.sp)"] + start
    lines += [".save " + " ".join(save),
              ".control",
              f"tran 2p {T_STOP:.9g} 0 5p",
              "wrdata tran.dat " + " ".join(save),
              f"echo {MARKER}",
              ".endc", ".end"]
    return lines


def selfcheck_deck(env):
    return ["* Fagim noise bench: the kit's resistor and transistor make noise (written by fagim.noise)",
            f".include {env['SIGNOFF_HEADER']}",
            "* one rppd alone (an R_D half), no DC current",
            "XRT rt 0 0 rppd w=1u l=5u b=0",
            "IRT 0 rt dc 0 ac 0",
            "* one NMOS finger of the quad, saturated, drain fed through a noiseless 10 H",
            f"VDM vd 0 dc {env['vdd']:.6g}",
            "LDM vd dm 10",
            "VGM gm 0 dc 0.6",
            "XMT dm gm 0 0 sg13_lv_nmos w=7.5u l=0.2u ng=1",
            "CDM dm 0 1n",
            "IMT 0 dm dc 0 ac 0",
            ".control",
            "set filetype=ascii",
            "set numdgt=10",
            "op",
            "echo fagim-point 0",
            "print @n.xmt.nsg13_lv_nmos[ids] @n.xmt.nsg13_lv_nmos[gm]",
            f"noise v(rt) irt lin 1 {F_IF:g} {F_IF:g} 1",
            "write check_rppd.raw all",
            "alter @irt[acmag] = 1",
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "echo fagim-point 1",
            "print real(v(rt)) imag(v(rt))",
            "alter @irt[acmag] = 0",
            f"noise v(dm) imt lin 1 {F_IF:g} {F_IF:g} 1",
            "write check_mos.raw all",
            "alter @imt[acmag] = 1",
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "echo fagim-point 2",
            "print real(v(dm)) imag(v(dm))",
            f"echo {MARKER}",
            ".endc", ".end"]


def frozen_head(env, design, title, vcm):
    lines = deck_head(env, design, title)
    lines += ["VRP rfp_s 0 dc 0 ac 0",
              "VRN rfn_s 0 dc 0 ac 0 180",
              "VLP lop_s 0 dc 0",
              "VLN lon_s 0 dc 0",
              "* DC drive of the LO buffer's pair gates behind lo_input, through feeds",
              "* that leave lo_input's coupling and bias in the circuit above DC",
              f"VCM cm 0 dc {vcm:.9g}",
              "VDH vdh 0 dc 0",
              "EP drvp cm vdh 0 1",
              "EN drvn cm vdh 0 -1",
              f"LDP drvp {design.lpg} {FEED_H}",
              f"LDN drvn {design.lng} {FEED_H}",
              "* the common-mode current of the running LO, drawn from the buffer's tail",
              f"ITC {design.tail} 0 dc 0"]
    return lines


def sweep_deck(env, design, vcm):
    lines = frozen_head(env, design, "Fagim noise bench: frozen-phase drive, DC sweeps", vcm)
    lines += [".control", "set filetype=ascii",
              "op", "write solve_op.raw all",
              "dc vdh -0.3 0.3 0.002",
              f"wrdata sweep0.dat v({design.lop}) v({design.lon})",
              f"alter @itc[dc] = {SWEEP_ITC:g}",
              "dc vdh -0.3 0.3 0.002",
              f"wrdata sweep1.dat v({design.lop}) v({design.lon})",
              f"echo {MARKER}", ".endc", ".end"]
    return lines


def newton_deck(env, design, vcm, drives, nodeset):
    lines = frozen_head(env, design, "Fagim noise bench: frozen-phase drive, one Newton step", 0.0)
    lines += nodeset
    lines += [".control", "set numdgt=10"]
    dv, di = SOLVE_STEP
    point = 0
    for j, (vdh, itc) in enumerate(drives):
        for ddv, ddi in ((0, 0), (dv, 0), (0, di)):
            lines += [f"alter @vcm[dc] = {vcm[j]:.9g}",
                      f"alter @vdh[dc] = {vdh + ddv:.9g}",
                      f"alter @itc[dc] = {itc + ddi:.9g}",
                      "op",
                      f"echo fagim-point {point}",
                      f"print v({design.lop}) v({design.lon})"]
            point += 1
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return lines


def op_params(design):
    """Operating-point quantities printed at each phase: drain current and
    gm of each MOS, and each capacitance at the common-source nodes."""
    params = []
    for leaf in design.mos:
        base = f"@{leaf.ngspice_name}"
        params += [f"{base}[ids]", f"{base}[gm]"]
        if leaf.nodes["s"] in design.cs_nodes:
            params += [f"{base}[css]", f"{base}[cgsol]", f"{base}[cjs]"]
        if leaf.nodes["d"] in design.cs_nodes:
            params += [f"{base}[cdd]", f"{base}[cgdol]", f"{base}[cjd]"]
    return params


def ac_plan(design):
    """The (node or 'emf', kind, frequencies) of each .ac run at a phase, in order."""
    lower = [k * F_LO - F_IF for k in range(1, KMAX + 1)]
    upper = [k * F_LO + F_IF for k in range(1, KMAX + 1)]
    plan = []
    for node in design.inject_nodes:
        need = design.inject[node]
        plan.append((node, "if", [F_IF]))
        if "sidebands" in need:
            plan.append((node, "lower", lower))
            plan.append((node, "upper", upper))
        if "gain" in need:
            plan.append((node, "gain_if", [F_IF_GAIN]))
            plan.append((node, "gain_rf", [F_RF]))
    plan.append(("emf", "rf", [F_RF]))
    return plan


def ac_command(freqs):
    if len(freqs) == 1:
        return f"ac lin 1 {freqs[0]:.10g} {freqs[0]:.10g}"
    return f"ac lin {len(freqs)} {freqs[0]:.10g} {freqs[-1]:.10g}"  # equally spaced by f_LO


def noise_deck(env, design, vcm, drives, nodeset, phase_list, tag):
    lines = frozen_head(env, design, f"Fagim noise bench: frozen LO phases, {tag}", 0.0)
    index = {node: m for m, node in enumerate(design.inject_nodes)}
    for node, m in index.items():
        lines.append(f"IINJ{m} 0 {node} dc 0 ac 0")
    lines += nodeset
    outs = " ".join(expr for _, expr in design.outputs)
    params = op_params(design)
    lines += [".control", "set filetype=ascii", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite"]
    for j in phase_list:
        vdh, itc = drives[j]
        lines += [f"alter @vcm[dc] = {vcm[j]:.9g}",
                  f"alter @vdh[dc] = {vdh:.9g}",
                  f"alter @itc[dc] = {itc:.9g}",
                  "op",
                  f"write op_{j}.raw all",
                  f"echo fagim-phase {j}"]
        for k in range(0, len(params), 8):
            lines.append("print " + " ".join(params[k:k + 8]))
        for i, (name, expr) in enumerate(design.noise_outputs):
            lines += [f"noise {expr} vrp lin 1 {F_IF:g} {F_IF:g} 1",
                      f"write noise_{j}_{i}.raw all",
                      "destroy all"]
        current = None
        for node, kind, freqs in ac_plan(design):
            if node != current:
                if current is not None and current != "emf":
                    lines += [f"alter @iinj{index[current]}[acmag] = 0", "destroy all"]
                if node == "emf":
                    lines += ["alter @vrp[acmag] = 1", "alter @vrn[acmag] = 1"]
                else:
                    lines.append(f"alter @iinj{index[node]}[acmag] = 1")
                current = node
            # (single-frequency runs apart: a two-point linear sweep drops its last point)
            lines += [ac_command(freqs), f"wrdata ac_{j}.dat {outs}"]
        lines += ["alter @vrp[acmag] = 0", "alter @vrn[acmag] = 0", "destroy all"]
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return lines


# ---------------------------------------------------------------- reading results

def nodesets(raw):
    """.nodeset lines for every node voltage of an operating point: they
    start each later operating point near the solution, so that the many
    .ac and .noise runs do not each search from scratch."""
    plot, names, values = ngspice.read_raw(raw)
    if plot != "Operating Point":
        raise BenchError(f"{raw}: plot {plot!r}, expected the operating point")
    out = []
    for name, value in zip(names, values[0]):
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node in Design.AC_GROUND or "#" in node:
                continue
            out.append(f".nodeset v({node})={value:.9g}")
    if not out:
        raise BenchError(f"{raw}: no node voltages")
    return out
