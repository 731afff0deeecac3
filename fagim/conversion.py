"""Command bench `conversion` (python3 -m fagim.conversion): fagim
downconverts 2.44 GHz to a 20 MHz IF with the LO at 2.42 GHz.

The whole mixer as transistors in the test bed of benches/testbed.inc, with
the RF source at -40 dBm available from 2 x 50 Ohm. A coarse settling run
starts from the converged operating point (LO and RF at zero) and runs
150 ns, in which the common-mode loop follows the running LO. The measured
transient starts from its last state and runs another 100 ns: the figures
come from its last 50 ns (1 IF period, 121 LO and 122 RF periods), and the
run fails if the cycle-averaged output common mode or PCM still drift
between its two halves, or if either operating point came from ngspice's
transient fallback.

A command bench and not a plain deck, because some figures need device
currents: the share of the load current in the steered PMOS, the loads'
V_SDsat for the headroom margin, and the quad's and M1's currents at the
operating point. The core reaches the bench as the schematic or as the
extracted layout, whose devices are renumbered fingers; the deck therefore
names the devices that fagim.devices finds by their terminal nets in the
netlist that the sign-off gives, and sums each transistor's fingers.

It runs from the project root with the sign-off's environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), once a corner and mismatch
sample; the header carries the corner and the sample's seed.
"""
import math
import os
import re
import sys

import numpy as np

from fagim import devices, flatten, tones
from fagim.transient import (F_IF, F_LO, F_RF, BenchError, check_settled, emit, environment, logged_value,
                             measure_tran, settle_and_measure, settle_control, window)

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
            *iref_lines()]


def settle_deck(root, header, netlist, found, nets, probes=()):
    """The settling run, which also gives the operating point's figures.
    `probes`: more nodes of the test bed whose operating-point voltages the
    log gives, as 'op: NODE_v VALUE'."""
    fixed, steered = found["fixed"], found["steered"]
    quad = next(g for g in found["quad"] if g.s == nets["csp"] and g.g == nets["lop"])
    m1 = next(g for g in found["gm"] if g.g == nets["gp"])
    lines = testbed("conversion, settling: fagim with the LO running from its operating point "
                    "(written by fagim.conversion)", root, header, netlist, RF_EMF)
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
                    "(written by fagim.conversion)", root, header, netlist, RF_EMF)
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


def measure(folder, log):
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


def main():
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        _, nets, found = devices.read([netlist, os.path.join(root, TOP)], "fagim", "xdut", TOP_NODES)
        devices.check_core(found)
        log = simulate(folder, root, header, netlist, found, nets)
        emit(measure(folder, log))
    except (BenchError, tones.WaveformError, devices.DeviceError, flatten.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
