"""Loop gain of the output common-mode feedback (python3 -m fagim.cmfb_loop).

The loop is broken at the gate of the cmfb amplifier's input device, the
one MOS whose gate is the VOCM port: the bench derives a variant of the
cmfb that the sign-off gives (fagim.netlist.split_gate) with that gate on a
port of its own, VOCMG, and puts Tian's probe (Tian et al., "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, 2001) between
VOCM and VOCMG: a 0 V source in series, VPRB (VOCM to VOCMG), and a current
source IPRB into VOCMG. Every path of the loop passes through that gate,
the Miller capacitor's local loop (VOCM, pair, PCM, C_c, VOCM) included, so
T is the loop's own return ratio. Broken at PCM instead, that local loop
stays closed and T is not the phase margin of the loop. Two .ac runs at the
same operating point:

  voltage injection (VPRB ac 1):  T_v = -V(VOCM) / V(VOCMG)
  current injection (IPRB ac 1):  T_i = -I(VPRB) / (I(VPRB) + 1)

I(VPRB) flows from VOCM through the probe into VOCMG, so -I(VPRB) is the
current into the loop's driving side and I(VPRB) + 1 the current into the
gate. The loop gain is then T = (T_v T_i - 1) / (T_v + T_i + 2). T is
positive at low frequency for negative feedback.

The LO is held at DC behind lo_input, in two cases: the LO buffer's pair
gates both at VLOCM (balanced quad; the residual V(LOP) - V(LON) is
printed, at most 5 mV) and 0.3 V apart, the LO source's whole differential
peak EMF (quad fully switched; the quad-gate difference and the least share
of a common-source node's current in its on device are printed, the share
at least 90 %). The RF and LO pins sit on
their 50 Ohm source resistances, the outputs on 1 pF each.

Prints per case pm_CASE_deg, ugf_CASE_mhz, dc_gain_CASE_db, and the worst:
phase_margin_deg (least of the cases), ugf_mhz (of that case), dc_gain_db
(least of the cases). Exits non-zero if a simulation fails, its output
cannot be read, the operating point came from ngspice's transient fallback,
the quad is not switched as the case asks, the amplifier has not exactly
one MOS with its gate on VOCM, or a loop gain never crosses 0 dB.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from fagim import devices, flatten, netlist, tones

TOP = "cells/fagim.spice"
LO_SWITCHED_V = 0.3        # V: pair-gate difference of the switched case
RESIDUAL_MAX_MV = 5.0      # balanced case: most |V(LOP) - V(LON)| allowed
STEERING_MIN = 0.9         # switched case: least share in the on device
F_START, F_STOP, PER_DECADE = 1.0, 10e9, 50
CASES = {"balanced": 0.0, "switched": LO_SWITCHED_V}
AC_NAMES = ["va", "vb", "ib"]
TOP_NODES = ["vdd", "0", "rfp", "rfn", "lop_in", "lon_in", "ifp", "ifn", "iref", "en"]


class LoopError(Exception):
    """A run that cannot give a trustworthy loop gain."""


def tian(va, vb, i_probe):
    """Loop gain from the two injections at one break point.

    va, vb: voltages on the driving and the driven side of the probe under
    voltage injection; i_probe: the probe's current, from the driving side
    into the driven side, under a unit current injected into the driven
    side.
    """
    t_v = -np.asarray(va) / np.asarray(vb)
    t_i = -np.asarray(i_probe) / (np.asarray(i_probe) + 1.0)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def margins(f, t):
    """DC gain (dB, at the lowest frequency), unity-gain frequency (Hz) and
    phase margin (deg) of loop gain t(f).

    The phase is unwrapped from its value at the lowest frequency, where a
    negative-feedback loop has a positive real gain; the margin at a 0 dB
    crossing is 180 - |phase|. A loop with no gain at the lowest frequency,
    one with positive feedback there, and one that never crosses 0 dB fail.
    With several crossings, the least margin counts and its frequency is
    returned.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.size < 3 or t.shape != f.shape:
        raise LoopError("a loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopError("the loop gain has a value that is not finite")
    if not np.all(np.diff(f) > 0):
        raise LoopError("the frequencies do not rise")
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    logf = np.log10(f)
    crossings = []
    for k in np.nonzero(np.sign(mag[:-1]) != np.sign(mag[1:]))[0]:
        if mag[k] == mag[k + 1]:
            continue
        x = mag[k] / (mag[k] - mag[k + 1])
        fc = 10 ** (logf[k] + x * (logf[k + 1] - logf[k]))
        pc = phase[k] + x * (phase[k + 1] - phase[k])
        crossings.append((180.0 - abs(pc), fc))
    if mag[0] <= 0:
        raise LoopError(f"the loop gain at {f[0]:g} Hz is {mag[0]:.1f} dB: no gain to cross")
    if t[0].real <= 0:
        raise LoopError(f"the loop gain at {f[0]:g} Hz has phase {phase[0]:.0f} deg: positive feedback")
    if not crossings:
        raise LoopError(f"the loop gain never crosses 0 dB between {f[0]:g} and {f[-1]:g} Hz "
                        f"({mag[0]:.1f} dB at the lowest frequency)")
    pm, fc = min(crossings)
    return {"dc_gain_db": float(mag[0]), "ugf_hz": float(fc), "pm_deg": float(pm)}


def worst(cases):
    """The worst of per-case margins: least phase margin (with its unity-gain
    frequency) and least DC gain."""
    if not cases:
        raise LoopError("no case to judge")
    name = min(cases, key=lambda c: cases[c]["pm_deg"])
    return {
        "phase_margin_deg": cases[name]["pm_deg"],
        "ugf_mhz": cases[name]["ugf_hz"] / 1e6,
        "dc_gain_db": min(c["dc_gain_db"] for c in cases.values()),
        "worst_case": name,
    }


def read_ac(path, names):
    """An ngspice wrdata file of complex .ac vectors `names`: (f, {name: complex})."""
    try:
        f, data = tones.read_columns(path, names, per_vector=3, scale="frequency", least=3)
    except tones.WaveformError as err:
        raise LoopError(str(err)) from None
    return f, {n: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, n in enumerate(names)}


def logged(log, name):
    """A number that the deck echoed as 'NAME VALUE'."""
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s+(\S+)", log)
    if not match:
        raise LoopError(f"the deck's log has no value for {name}")
    try:
        value = float(match[1])
    except ValueError:
        raise LoopError(f"the deck's log gives {name} as {match[1]!r}, not a number") from None
    if not math.isfinite(value):
        raise LoopError(f"the deck's log gives {name} as {value}")
    return value


def top(root, cells):
    """The bench top: cmfb_loop, the cmfb of the netlist `cells` with its
    input device's gate on VOCMG, and fagim_loop, fagim with that variant
    and the LO buffer's pair gates, VLOCM, VOCM and VOCMG as ports."""
    amplifier = netlist.split_gate(netlist.read(cells), "cmfb", "cmfb_loop", "VOCM", "VOCMG")
    text = netlist.read(os.path.join(root, TOP))
    text = netlist.replace_cell(text, "xcmfb", "cmfb", "cmfb_loop", ["VOCMG"])
    return amplifier + netlist.expose(text, "fagim", "fagim_loop", ["LPG", "LNG", "VLOCM", "VOCM", "VOCMG"])


def steering_lines(cells, root):
    """Control lines that set steer_p and steer_n, the larger share of each
    quad pair's current in one switch. The switches are found by their
    terminal nets and their fingers summed (fagim.devices), so that this
    holds on the schematic and on the extracted core alike."""
    try:
        _, nets, found = devices.read([cells, os.path.join(root, TOP)], "fagim", "xdut", TOP_NODES)
        pairs = devices.check_core(found)
    except (devices.DeviceError, flatten.NetlistError) as err:
        raise LoopError(str(err)) from None
    lines = []
    for side, cs in (("p", nets["csp"]), ("n", nets["csn"])):
        a, b = pairs[cs]
        lines += devices.let_sum(f"ia_{side}", a, "ids") + devices.let_sum(f"ib_{side}", b, "ids")
        lines.append(f"let steer_{side} = max(ia_{side}, ib_{side}) / (ia_{side} + ib_{side})")
    return "\n".join(lines)


def deck(case, lo_diff, header, cells, top_path, steering):
    return f"""cmfb_loop {case}: common-mode loop gain of fagim, broken at the cmfb input gate (Tian's probe)
.include {header}
.include {cells}
.include {top_path}
VDD vdd 0 {{vdd}}
IREF vdd iref 20u
VEN en 0 {{vdd}}
xdut vdd 0 rfp rfn lop_in lon_in ifp ifn iref en lpg lng vlocm vocm vocmg fagim_loop
* RF and LO pins quiet on their 50 Ohm sources; 1 pF on each output.
RRP rfp 0 50
RRN rfn 0 50
RLP lop_in 0 50
RLN lon_in 0 50
CLP ifp 0 1p
CLN ifn 0 1p
* LO buffer pair gates held at DC around VLOCM, LPG - LNG = {lo_diff:g} V.
ELP lpg lpd vlocm 0 1
VLPD lpd 0 dc {lo_diff / 2:g}
ELN lng lnd vlocm 0 1
VLND lnd 0 dc {-lo_diff / 2:g}
* Tian's probe: 0 V in series from VOCM to the input device's gate, and a
* current into the gate.
VPRB vocm vocmg dc 0 ac 1
IPRB 0 vocmg dc 0 ac 0
.control
op
let residual_mv = 1000 * (v(xdut.lop) - v(xdut.lon))
{steering}
let vocm_err_mv = 1000 * (v(vocm) - v(xdut.vocmref))
let pcm_v = v(xdut.pcm)
echo "loop: residual_mv $&residual_mv steer_p $&steer_p steer_n $&steer_n vocm_err_mv $&vocm_err_mv pcm_v $&pcm_v"
ac dec {PER_DECADE} {F_START:g} {F_STOP:g}
wrdata vinj.dat v(vocm) v(vocmg) i(vprb)
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec {PER_DECADE} {F_START:g} {F_STOP:g}
wrdata iinj.dat v(vocm) v(vocmg) i(vprb)
.endc
.end
"""


def check_log(log):
    if re.search(r"transient op|source stepping failed", log, re.I):
        raise LoopError("the operating point converged only by ngspice's fallback")
    if re.search(r"^\s*error", log, re.I | re.M):
        line = re.search(r"^\s*error.*$", log, re.I | re.M)[0]
        raise LoopError(f"ngspice reports: {line.strip()}")
    if "Doing analysis" not in log:
        raise LoopError("the deck's log shows no analysis")


def run_case(folder, case, lo_diff, header, cells, steering):
    """Write and run one case's deck in its own folder; its figures."""
    sub = os.path.join(folder, case)
    os.makedirs(sub, exist_ok=True)
    for stale in ("vinj.dat", "iinj.dat", "loop.log"):
        if os.path.exists(os.path.join(sub, stale)):
            os.remove(os.path.join(sub, stale))
    with open(os.path.join(sub, "loop.sp"), "w") as handle:
        handle.write(deck(case, lo_diff, header, cells, os.path.join(folder, "top_loop.spice"), steering))
    proc = subprocess.run(["ngspice", "-b", "loop.sp", "-o", "loop.log"], cwd=sub,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        with open(os.path.join(sub, "loop.log")) as handle:
            log = handle.read()
    except OSError:
        raise LoopError(f"{case}: ngspice wrote no log (exit {proc.returncode}): {proc.stdout.strip()[-300:]}") from None
    if proc.returncode != 0:
        raise LoopError(f"{case}: ngspice exited with {proc.returncode}; see {sub}/loop.log")
    return measure_case(sub, log, lo_diff)


def measure_case(sub, log, lo_diff):
    """Figures of one case from its folder (vinj.dat, iinj.dat) and log:
    margins of the loop gain, and the quad's state that the case asks for."""
    case = os.path.basename(os.path.normpath(sub))
    check_log(log)
    f1, v = read_ac(os.path.join(sub, "vinj.dat"), AC_NAMES)
    f2, c = read_ac(os.path.join(sub, "iinj.dat"), AC_NAMES)
    if not np.array_equal(f1, f2):
        raise LoopError(f"{case}: the two injections were run at different frequencies")
    try:
        out = margins(f1, tian(v["va"], v["vb"], c["ib"]))
    except LoopError as err:
        raise LoopError(f"{case}: {err}") from None
    if lo_diff == 0:
        out["residual_mv"] = logged(log, "residual_mv")
        if abs(out["residual_mv"]) > RESIDUAL_MAX_MV:
            raise LoopError(f"{case}: the quad gates differ by {out['residual_mv']:.2f} mV, more than {RESIDUAL_MAX_MV} mV")
    else:
        out["quad_gates_mv"] = logged(log, "residual_mv")
        out["steering"] = min(logged(log, "steer_p"), logged(log, "steer_n"))
        if out["steering"] < STEERING_MIN:
            raise LoopError(f"{case}: the quad steers only {out['steering']:.3f} of its current, less than {STEERING_MIN}")
    out["vocm_err_mv"] = logged(log, "vocm_err_mv")
    return out


def figures(results):
    out = {}
    for case, r in results.items():
        out[f"pm_{case}_deg"] = r["pm_deg"]
        out[f"ugf_{case}_mhz"] = r["ugf_hz"] / 1e6
        out[f"dc_gain_{case}_db"] = r["dc_gain_db"]
        out[f"vocm_err_{case}_mv"] = r["vocm_err_mv"]
        if "residual_mv" in r:
            out[f"residual_{case}_mv"] = r["residual_mv"]
        if "steering" in r:
            out[f"quad_gates_{case}_mv"] = r["quad_gates_mv"]
            out[f"steering_{case}"] = r["steering"]
    w = worst(results)
    out["phase_margin_deg"] = w["phase_margin_deg"]
    out["ugf_mhz"] = w["ugf_mhz"]
    out["dc_gain_db"] = w["dc_gain_db"]
    return out


def env(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set: this runs as a signoff command bench")
    return value


def main():
    try:
        folder = env("SIGNOFF_DIR")
        header = env("SIGNOFF_HEADER")
        cells = env("SIGNOFF_NETLIST")
        for path in (header, cells):
            if not os.path.isfile(path):
                raise LoopError(f"{path} is missing")
        with open(os.path.join(folder, "top_loop.spice"), "w") as handle:
            handle.write(top(os.getcwd(), cells))
        steering = steering_lines(cells, os.getcwd())
        results = {case: run_case(folder, case, diff, header, cells, steering) for case, diff in CASES.items()}
        for name, value in figures(results).items():
            print(f"{name} = {value:.6g}")
    except (LoopError, netlist.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
