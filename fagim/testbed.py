"""The whole mixer as transistors in the test bed of benches/testbed.inc:
the decks, runs and figures of its conversion (the conversion bench, and the
model bench's transistor runs) and of its two-tone (the two-tone bench and
the model bench).

The conversion: the RF source at -40 dBm available from 2 x 50 Ohm. A
coarse settling run starts from the converged operating point (LO and RF at
zero) and runs 150 ns, in which the common-mode loop follows the running
LO. The measured transient starts from its last state and runs another
100 ns: the figures come from its last 50 ns (1 IF period, 121 LO and 122
RF periods), and the run fails if the cycle-averaged output common mode or
PCM still drift between its two halves, or if either operating point came
from ngspice's transient fallback. Some figures need device currents (the
share of the load current in the steered PMOS, the loads' V_SDsat for the
headroom margin, the quad's and M1's currents at the operating point): the
core reaches the decks as the schematic or as the extracted layout, whose
devices are renumbered fingers, so the decks name the devices that
fagim.devices finds by their terminal nets and sum each transistor's
fingers.

The two-tone: IIP3 at -40 and -37 dBm available per tone, and the slope of
the third-order product between them.
"""
import math
import os
import re

import numpy as np

from fagim import devices, ngspice, tones
from fagim.transient import (F_IF, F_LO, F_RF, KLU, BenchError, check_operating_point, check_settled,
                             logged_value, measure_tran, settle_and_measure, settle_control, settled_state, window)

TOP = os.path.join("cells", "fagim.spice")
TESTBED = os.path.join("benches", "testbed.inc")
# fagim's instance in the test bed: xdut on these nets.
TOP_NODES = ["vdd", "0", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "iref", "en"]
RF_EMF = 8.944e-3         # V, differential peak EMF: -40 dBm available from 100 Ohm
NAMES = ["vdd", "idd", "ifp", "ifn", "rfp", "rfn", "lop", "lon", "vocm", "vocmref", "pcm", "csp", "csn",
         "ifix", "isteer"]
QUAD_VDS_MIN = 0.1        # V: least quad V_DS at the LO peak (architecture, operating point)
PMOS_EXTRA = 0.05         # V: PMOS V_SD above V_SDsat
# Quad device: W = 37.5 um, L_eff = 0.2 - 0.059 um; sEKV specific current of
# SG13G2 nMOS, 708 nA per square (sEKV Design in IHP SG13G2, parameter table).
QUAD_ISPEC = 708e-9 * 37.5 / 0.141


def iref_lines():
    """The test bed's parameters that the sign-off sets (`--at iref=...` as
    SIGNOFF_IREF, `--at lo_emf=...` as SIGNOFF_LO_EMF), after the test
    bed's own defaults, which they replace."""
    lines = []
    for name, pattern in (("iref", r"[0-9.]+(e-?[0-9]+)?[munp]?"), ("lo_emf", r"[0-9.]+(e-?[0-9]+)?m?")):
        value = os.environ.get("SIGNOFF_" + name.upper())
        if value is None:
            lines.append(f"* the test bed's {name}")
            continue
        if not re.fullmatch(pattern, value.strip().lower()):
            raise BenchError(f"SIGNOFF_{name.upper()} is {value!r}, not a {'current' if name == 'iref' else 'voltage'}")
        lines.append(f".param {name}={value.strip()}")
    return lines


def testbed(title, root, header, netlist, rf_emf):
    """The head of a deck of the whole mixer in the test bed."""
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".param rf_emf={rf_emf:g} rf2_emf=0",
            f".include {os.path.join(root, TESTBED)}",
            KLU,
            *iref_lines()]


def settle_deck(root, header, netlist, found, nets, probes=()):
    """The settling run, which also gives the operating point's figures.
    `probes`: more nodes of the test bed whose operating-point voltages the
    log gives, as 'op: NODE_v VALUE'."""
    fixed, steered = found["fixed"], found["steered"]
    quad = next(g for g in found["quad"] if g.s == nets["csp"] and g.g == nets["lop"])
    m1 = next(g for g in found["gm"] if g.g == nets["gp"])
    lines = testbed("conversion, settling: fagim with the LO running from its operating point "
                    "(written by fagim.testbed)", root, header, netlist, RF_EMF)
    lines += [".control", "op",
              "* Saturation voltage of the load PMOS at the operating point, for the margin:",
              "* the largest of their fingers'."]
    for name, group in (("vsdsat_fixed", fixed), ("vsdsat_steered", steered)):
        lines.append(f"let {name} = 0")
        for leaf in (f for g in group for f in g.fingers):
            lines.append(f"let {name} = max({name}, abs(@{leaf.ngspice_name}[vdss]))")
    lines += ['echo "op: vsdsat_fixed_v $&vsdsat_fixed vsdsat_steered_v $&vsdsat_steered"',
              "* One quad switch's current at the balanced LO (the operating point has the",
              "* LO at zero), for its inversion coefficient, and M1's."]
    lines += devices.let_sum("iquad", quad, "ids") + devices.let_sum("im1", m1, "ids")
    for k, node in enumerate(probes):
        lines += [f"let probe{k} = v({node})", f'echo "op: {node}_v $&probe{k}"']
    lines += ['echo "op: iquad_a $&iquad"', 'echo "op: im1_a $&im1"',
              *settle_control(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_deck(root, header, netlist, found, nets, start):
    """The measured transient, from the settled state `start` (.ic lines),
    with the core's devices named as the netlist names them."""
    fixed, steered = found["fixed"], found["steered"]
    loads = [leaf for g in fixed + steered for leaf in g.fingers]
    csp, csn = nets["csp"], nets["csn"]
    lines = testbed("conversion: fagim downconverts 2.44 GHz to a 20 MHz IF with the LO at 2.42 GHz "
                    "(written by fagim.testbed)", root, header, netlist, RF_EMF)
    lines += ["* the settling run's last state (settle.sp)", *start,
              ".save v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lop) v(xdut.lon) v(xdut.vocm)",
              f"+ v(xdut.vocmref) v(xdut.pcm) v({csp}) v({csn}) i(vdd)",
              "* the load transistors' fingers, found by their terminal nets"]
    lines += [f".save @{leaf.ngspice_name}[ids]" for leaf in loads]
    lines += [".control", measure_tran()]
    lines += devices.let_sum("ifix_p", fixed[0], "ids") + devices.let_sum("ifix_n", fixed[1], "ids")
    lines += devices.let_sum("isteer_p", steered[0], "ids") + devices.let_sum("isteer_n", steered[1], "ids")
    lines += ["let ifix = ifix_p + ifix_n", "let isteer = isteer_p + isteer_n",
              "wrdata conversion.dat v(vdd) i(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lop) v(xdut.lon) "
              f"v(xdut.vocm) v(xdut.vocmref) v(xdut.pcm) v({csp}) v({csn}) ifix isteer",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, root, header, netlist, found, nets, probes=()):
    """Both runs in the run folder; their logs, the settling run's (with the
    operating point's figures) first. The measured run leaves conversion.dat."""
    return settle_and_measure(folder, settle_deck(root, header, netlist, found, nets, probes),
                              lambda start: measured_deck(root, header, netlist, found, nets, start),
                              "conversion")


def conversion_measure(folder, log):
    t, w = tones.read_wrdata(os.path.join(folder, "conversion.dat"), NAMES)
    t0, t1 = window(t)
    out = w["ifp"] - w["ifn"]
    cm = (w["ifp"] + w["ifn"]) / 2
    drifts = check_settled(t, {"output common mode": cm, "PCM": w["pcm"]})
    v_if = tones.phasor(t, out, F_IF, t0, t1)
    v_rf = tones.phasor(t, w["rfp"] - w["rfn"], F_RF, t0, t1)
    lo = tones.phasor(t, w["lop"] - w["lon"], F_LO, t0, t1)
    vdd = tones.mean(t, w["vdd"], t0, t1)
    m = (t >= t0) & (t <= t1)
    quad_vds = np.minimum(w["ifp"], w["ifn"])[m] - np.maximum(w["csp"], w["csn"])[m]
    pmos_vsd = vdd - np.maximum(w["ifp"], w["ifn"])[m]
    vsdsat = max(logged_value(log, "vsdsat_fixed_v"), logged_value(log, "vsdsat_steered_v"))
    i_fix = tones.mean(t, w["ifix"], t0, t1)
    i_steer = tones.mean(t, w["isteer"], t0, t1)
    if not (i_fix > 0 and i_steer >= 0):
        raise BenchError(f"the load currents read {i_fix:g} A fixed and {i_steer:g} A steered")
    return {
        "gain_db": 20 * math.log10(abs(v_if) / abs(v_rf)),
        "if_mv": abs(v_if) * 1e3,
        "rf_pin_mv": abs(v_rf) * 1e3,
        "power_mw": -tones.mean(t, w["idd"], t0, t1) * vdd * 1e3,
        "lo_amp_v": abs(lo),
        "vocm_err_mv": (tones.mean(t, w["vocm"], t0, t1) - tones.mean(t, w["vocmref"], t0, t1)) * 1e3,
        "out_cm_v": tones.mean(t, cm, t0, t1),
        "steered_share": i_steer / (i_fix + i_steer),
        "quad_ic": logged_value(log, "iquad_a") / QUAD_ISPEC,
        "quad_margin_mv": (float(quad_vds.min()) - QUAD_VDS_MIN) * 1e3,
        "pmos_margin_mv": (float(pmos_vsd.min()) - vsdsat - PMOS_EXTRA) * 1e3,
        "cm_drift_mv": drifts["output common mode"],
        "pcm_drift_mv": drifts["PCM"],
    }


# ---------------------------------------------------------------- two-tone

F_IF1, F_IF2 = 20e6, 25e6          # 2.44 and 2.445 GHz against the 2.42 GHz LO
F_IM_LOW, F_IM_HIGH = 15e6, 30e6   # 2 f1 - f2 and 2 f2 - f1 at the IF
TWOTONE_WINDOW = 200e-9            # whole periods of 15, 20, 25 and 30 MHz,
                                   # and of the 5 MHz beat of the two tones
BEAT_CYCLES = 484                  # LO periods in 200 ns: the settling check's
                                   # averages span whole beats
TWOTONE_LEVELS = {"40": -40.0, "37": -37.0}
TWOTONE_NAMES = ["ifp", "ifn", "rfp", "rfn", "pcm"]


def iip3_dbm(p_in_dbm, fundamental, im3):
    """Input-referred third-order intercept from one level: the tones grow
    1 dB and the product 3 dB per dB of input, so they meet
    (fundamental/im3 in dB)/2 above the input level."""
    if not (fundamental > 0 and im3 > 0):
        raise BenchError(f"tone amplitudes must be positive, got {fundamental!r} and {im3!r}")
    return p_in_dbm + 20 * math.log10(fundamental / im3) / 2


def twotone_level(folder, tag):
    t, w = tones.read_wrdata(os.path.join(folder, f"twotone_{tag}.dat"), TWOTONE_NAMES)
    t1 = float(t[-1])
    t0 = t1 - TWOTONE_WINDOW
    out = w["ifp"] - w["ifn"]
    check_settled(t, {"output common mode": (w["ifp"] + w["ifn"]) / 2, "PCM": w["pcm"]}, BEAT_CYCLES)
    fund = min(abs(tones.phasor(t, out, f, t0, t1)) for f in (F_IF1, F_IF2))
    im3 = max(abs(tones.phasor(t, out, f, t0, t1)) for f in (F_IM_LOW, F_IM_HIGH))
    return fund, im3


def twotone_measure(folder, log):
    figures, products = {}, {}
    for tag, p_in in TWOTONE_LEVELS.items():
        fund, im3 = twotone_level(folder, tag)
        products[tag] = im3
        figures[f"iip3_{tag}_dbm"] = iip3_dbm(p_in, fund, im3)
        figures[f"im3_{tag}_uv"] = im3 * 1e6
    figures["im3_slope"] = 20 * math.log10(products["37"] / products["40"]) / (TWOTONE_LEVELS["37"] - TWOTONE_LEVELS["40"])
    figures["iip3_dbm"] = min(figures["iip3_40_dbm"], figures["iip3_37_dbm"])
    return figures


# The two-tone settles for 200 ns, after which the 5 MHz beat of the tones
# is back at phase 0 too, then measures the two averages of its settling
# check; the two levels run at once, one ngspice thread each.
TWOTONE = os.path.join("benches", "twotone.sp")
TWOTONE_SETTLE = 200e-9             # s
TWOTONE_STOP = 2 * TWOTONE_WINDOW   # s, 400 ns
MARKER = "testbed-deck-done"


def twotone_runs(root, header, net_path, folder):
    """The two-tone of benches/twotone.sp on the netlist given: its test bed
    and its saves, one deck a level (-40 and -37 dBm per tone), the two run
    at once (one ngspice thread each), and its figures (fagim.twotone). As
    in the conversion bench, each level first settles in a coarse run from
    the operating point, and the measured transient starts from its last
    state."""
    with open(os.path.join(root, TWOTONE)) as handle:
        lines = handle.read().splitlines()
    saves = [l for l in lines if l.startswith(".save")]
    if len(saves) != 1:
        raise BenchError(f"{TWOTONE}: expected one .save line, found {len(saves)}")
    probes = saves[0].split()[1:]
    heads, settle_decks = {}, []
    for tag, p_dbm in TWOTONE_LEVELS.items():
        emf = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (p_dbm / 10))
        heads[tag] = [f".include {header}", f".include {net_path}",
                      f".param rf_emf={emf:.6g} rf2_emf={emf:.6g}",
                      f".include {os.path.join(root, TESTBED)}", KLU,
                      *iref_lines()]
        text = "\n".join([
            f"twotone at {p_dbm:g} dBm per tone, settling (written by fagim.testbed)", *heads[tag],
            ".control", "op", *settle_control(TWOTONE_SETTLE, f"settle_{tag}.raw"),
            f"echo {MARKER}", ".endc", ".end"]) + "\n"
        settle_decks.append(write_deck(folder, f"settle_{tag}", text, (f"settle_{tag}.raw",)))
    logs = ngspice.run_pair(settle_decks, folder, MARKER)
    for log in logs:
        check_operating_point(log)

    decks = []
    for tag, p_dbm in TWOTONE_LEVELS.items():
        start = settled_state(os.path.join(folder, f"settle_{tag}.raw"), TWOTONE_SETTLE)
        text = "\n".join([
            f"twotone at {p_dbm:g} dBm per tone: benches/twotone.sp's level (written by fagim.testbed)",
            *heads[tag], "* the settling run's last state", *start, saves[0],
            ".control", measure_tran(TWOTONE_STOP), f"wrdata twotone_{tag}.dat {' '.join(probes)}",
            f"echo {MARKER}", ".endc", ".end"]) + "\n"
        decks.append(write_deck(folder, f"twotone_{tag}", text, (f"twotone_{tag}.dat",)))
    measured = ngspice.run_pair(decks, folder, MARKER)
    for log in measured:
        check_operating_point(log)
    return twotone_measure(folder, "\n".join(logs + measured))


def write_deck(folder, name, text, outputs):
    """NAME.sp in the run folder, with the outputs of an earlier run removed; its path."""
    for output in outputs:
        stale = os.path.join(folder, output)
        if os.path.exists(stale):
            os.remove(stale)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---------------------------------------------------------------- the model's operating point

# The LO of the model's runs: the harmonics of the buffer's LO at the quad
# gates, as the transistor conversion run measures them. The common mode's
# ripple at 2 f_LO (23-28 mV over the corners) moves the common-source nodes
# as the transistors' (66 mV against 67 mV at tt); without it the model's
# common-source ripple was 22 % low and its IIP3 0.9 and 1.35 dB high at tt
# and ss_hot (doc/notes/model-lo-ripple.md).
LO_DIFF = (1, 3)
LO_CM = (2,)


def op_probes():
    """Nodes of fagim whose operating-point values the model needs beside
    those that the conversion run saves."""
    return ["xdut.vgcm", "xdut.vbp", "xdut.vbn", "xdut.vbb"]


def model_operating_point(root, header, net_path, folder):
    """The conversion run for the model: its figures and the operating point
    that the model is fitted at."""
    _, nets, found = devices.read([net_path, os.path.join(root, TOP)], "fagim", "xdut", TOP_NODES)
    devices.check_core(found)
    bleeders = {role: len(found[role]) for role in ("bleed", "bleed_steered")}
    if bleeders != {"bleed": 2, "bleed_steered": 2}:
        raise BenchError("the model carries a bleeder on VBB and a steered one on PCM on each common-source "
                         f"net; the core has {bleeders['bleed']} and {bleeders['bleed_steered']}")
    log = simulate(folder, root, header, net_path, found, nets, probes=op_probes())
    figures = conversion_measure(folder, log)
    t, w = tones.read_wrdata(os.path.join(folder, "conversion.dat"), NAMES)
    t0, t1 = window(t)
    op = {
        "vdd": tones.mean(t, w["vdd"], t0, t1),
        "vgcm": logged_value(log, "xdut.vgcm_v"),
        "vbp": logged_value(log, "xdut.vbp_v"),
        "vbn": logged_value(log, "xdut.vbn_v"),
        "vbb": logged_value(log, "xdut.vbb_v"),
        "vocmref": tones.mean(t, w["vocmref"], t0, t1),
        "pcm": tones.mean(t, w["pcm"], t0, t1),
        "v_cs": (tones.mean(t, w["csp"], t0, t1) + tones.mean(t, w["csn"], t0, t1)) / 2,
        "out_cm": figures["out_cm_v"],
        "lo_cm": (tones.mean(t, w["lop"], t0, t1) + tones.mean(t, w["lon"], t0, t1)) / 2,
        "lo_amp": figures["lo_amp_v"],
    }
    op["lo_diff"], op["lo_cm_ripple"] = lo_harmonics(t, w["lop"], w["lon"], t0, t1)
    return figures, op


def lo_harmonics(t, lop, lon, t0, t1):
    """The buffer's LO at the quad gates as phasors of its differential
    harmonics LO_DIFF and its common-mode harmonics LO_CM, each turned so
    that the differential fundamental is a sine of phase 0 (a time shift:
    harmonic n turns n times as far)."""
    d, cm = lop - lon, (lop + lon) / 2
    h1 = tones.phasor(t, d, F_LO, t0, t1)
    if not abs(h1) > 0:
        raise BenchError("the LO at the quad gates has no fundamental")
    turn = -1j * abs(h1) / h1
    diff = {n: tones.phasor(t, d, n * F_LO, t0, t1) * turn ** n for n in LO_DIFF}
    ripple = {n: tones.phasor(t, cm, n * F_LO, t0, t1) * turn ** n for n in LO_CM}
    return diff, ripple
