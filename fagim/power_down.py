"""Command bench `power_down` (python3 -m fagim.power_down): fagim with EN
low, then waking with the LO and the RF running.

One deck. An .op with EN low gives the supply current (the reference's 20 uA
comes from a supply of its own, so VDD carries the mixer alone) and the
current of every branch that a slip in the switches could leave on. The
transient then starts from that operating point with the LO and the RF tone
running, raises EN through a 100 ps edge at T_EN, and runs to T_STOP. The
wake-up time runs from EN crossing half the supply to the later of two
moments after which the output stays settled: the common mode, averaged
over one LO period, within 10 mV of its value over the last IF period, and
the IF amplitude, over one IF period centred on the moment, within 0.5 dB of
its value over the last IF period. The run fails where ngspice found the
operating point by its transient fallback, where the transient does not
start at that operating point, or where the output settles less than one IF
period before the end.
"""
import math
import os
import sys

import numpy as np

from fagim import devices, flatten, tones
from fagim.transient import (F_IF, F_LO, F_RF, KLU, WINDOW, BenchError, check_operating_point, check_settled, emit,
                             environment, logged_value, run_deck)

TOP = os.path.join("cells", "fagim.spice")
TOP_NODES = ["vdd", "0", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "iref", "en"]
RF_EMF = 8.944e-3         # V, differential peak EMF: -40 dBm available from 100 Ohm
LO_EMF = 0.3              # V, differential peak EMF of the LO
IREF = 20e-6
T_EN = 5e-9               # s, EN starts to rise
T_RISE = 100e-12          # s, EN edge at the pin
T_STOP = 350e-9           # s
CM_BAND = 10e-3           # V
IF_BAND_DB = 0.5
STEP = 2e-9               # s, grid of the moments tested for settling
NAMES = ["en", "ifp", "ifn", "rfp", "rfn", "pcm", "idd"]

# Branches that a slip in the switches could leave on: the blocks' devices
# by their terminal nets (fagim.devices.BLOCK_DEVICES), fingers summed, so
# that the schematic and the extracted blocks alike are read.
BRANCHES = ["lo_tail", "lo_pair", "vbn_diode", "clamp_string", "clamp_mirror", "clamp_sinks",
            "twin_string", "vocmref_string", "pb_diode", "vbn_feed", "vgcm_feed", "vlocm_feed",
            "vbp_diode", "vbb_diode", "cmfb_tail", "output_holds"]
# Branches of the core, by role (fagim.devices): the transconductor, the
# loads and the bleeders.
CORE_BRANCHES = {"gm": ["gm"], "loads": ["fixed", "steered"], "bleeders": ["bleed", "bleed_steered"]}


def branch_lines(subckts, leaves, found):
    """Control lines that echo each branch's current at the operating point, in nA."""
    lines = []
    groups = {}
    for name in BRANCHES:
        try:
            groups[name] = [devices.named(subckts, leaves, "fagim", "xdut", TOP_NODES, name)]
        except devices.DeviceError as err:
            raise BenchError(f"no device for the branch {name}: {err}") from None
    for name, roles in CORE_BRANCHES.items():
        groups[name] = [g for role in roles for g in found[role]]
        if not groups[name]:
            raise BenchError(f"the core has no devices for the branch {name}")
    for name, members in groups.items():
        lines.append(f"let br_{name} = 0")
        for k, group in enumerate(members):
            lines += devices.let_sum(f"br_{name}_{k}", group, "ids")
            lines.append(f"let br_{name} = br_{name} + 1e9 * br_{name}_{k}")
        lines.append(f'echo "branch: {name}_na $&br_{name}"')
    return lines


def branch_report(log):
    """The log's branch lines, one for each branch; fails where a branch is
    missing or its current is not a number (a let that ngspice refused)."""
    lines = [line for line in log.splitlines() if line.startswith("branch:")]
    values = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2:
            values.setdefault(words[1], words[2:])
    for name in BRANCHES + list(CORE_BRANCHES):
        if f"{name}_na" not in values:
            raise BenchError(f"the deck's log has no current for the branch {name}")
        text = " ".join(values[f"{name}_na"])
        try:
            float(text)
        except ValueError:
            raise BenchError(f"the deck's log gives the branch {name} as {text!r}, not a current") from None
    return lines


def deck(root, header, netlist, branches):
    lines = [
        "power_down: fagim off with EN low, then woken with the LO and RF running (written by fagim.power_down)",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, TOP)}",
        KLU,
        "VDD vdd 0 {vdd}",
        "* the reference from a supply of its own, so that VDD carries the mixer alone",
        "VDDR vddr 0 {vdd}",
        f"IREF vddr iref {IREF:g}",
        f"VEN en 0 pwl(0 0 {T_EN:g} 0 {T_EN + T_RISE:g} {{vdd}})",
        "xdut vdd 0 rfp rfn lop lon ifp ifn iref en fagim",
        "CLP ifp 0 1p",
        "CLN ifn 0 1p",
        f"VRP rfp_s 0 dc 0 sin(0 {RF_EMF / 2:g} {F_RF:g})",
        f"VRN rfn_s 0 dc 0 sin(0 {-RF_EMF / 2:g} {F_RF:g})",
        "RRP rfp_s rfp 50",
        "RRN rfn_s rfn 50",
        f"VLP lop_s 0 dc 0 sin(0 {LO_EMF / 2:g} {F_LO:g})",
        f"VLN lon_s 0 dc 0 sin(0 {-LO_EMF / 2:g} {F_LO:g})",
        "RLP lop_s lop 50",
        "RLN lon_s lon 50",
        ".save v(en) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.pcm) i(vdd) i(ven)",
        ".control",
        "op",
        "let off_ua = -1e6 * i(vdd)",
        "let en_na = 1e9 * i(ven)",
        "let out_v = (v(ifp) + v(ifn)) / 2",
        'echo "op: off_ua $&off_ua en_pin_na $&en_na out_v $&out_v"',
        *branches,
        f"tran 10p {T_STOP:g} 0 10p",
        "wrdata power_down.dat v(en) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.pcm) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_from(times, ok):
    """The first of `times` from which every later `ok` holds; None where the last does not."""
    if not ok[-1]:
        return None
    bad = np.nonzero(~ok)[0]
    return float(times[0]) if len(bad) == 0 else float(times[bad[-1] + 1])


def wake(t, w, vdd):
    """Wake-up figures from the transient: EN's crossing, the settled common
    mode and IF amplitude over the last IF period, and the wake-up time."""
    en_up = np.nonzero(w["en"] >= vdd / 2)[0]
    if len(en_up) == 0:
        raise BenchError("EN never rises in the run")
    k = en_up[0]
    if k == 0:
        raise BenchError("EN is high from the start of the run")
    t_en = float(np.interp(vdd / 2, w["en"][k - 1:k + 1], t[k - 1:k + 1]))
    t1 = float(t[-1])
    t0 = t1 - WINDOW
    out = w["ifp"] - w["ifn"]
    cm = (w["ifp"] + w["ifn"]) / 2
    cm_end = tones.mean(t, cm, t0, t1)
    amp_end = abs(tones.phasor(t, out, F_IF, t0, t1))
    if not amp_end > 0:
        raise BenchError("no IF at the end of the run")
    period = 1 / F_LO
    moments = np.arange(t_en, t1 - WINDOW / 2, STEP)
    cm_ok = np.array([abs(tones.mean(t, cm, c - period / 2, c + period / 2) - cm_end) <= CM_BAND
                      for c in moments])
    amp = np.array([abs(tones.phasor(t, out, F_IF, c - WINDOW / 2, c + WINDOW / 2)) if c >= WINDOW / 2 else 0.0
                    for c in moments])
    with np.errstate(divide="ignore"):
        if_ok = np.abs(20 * np.log10(amp / amp_end)) <= IF_BAND_DB
    t_cm = settled_from(moments, cm_ok)
    t_if = settled_from(moments, if_ok)
    if t_cm is None or t_if is None:
        raise BenchError("the output has not settled at the end of the run")
    t_wake = max(t_cm, t_if)
    if t1 - t_wake < WINDOW:
        raise BenchError(f"the output settles {(t1 - t_wake) * 1e9:.1f} ns before the end of the run, "
                         f"less than one IF period")
    return {"t_en": t_en, "cm_end": cm_end, "amp_end": amp_end, "cm_us": (t_cm - t_en) * 1e6,
            "if_us": (t_if - t_en) * 1e6, "wake_us": (t_wake - t_en) * 1e6}


def measure(folder, log, vdd):
    t, w = tones.read_wrdata(os.path.join(folder, "power_down.dat"), NAMES)
    off_ua = logged_value(log, "off_ua")
    # The transient's first point is its own operating point, with EN low.
    start_ua = -w["idd"][0] * 1e6
    if abs(start_ua - off_ua) > 0.01 * abs(off_ua) + 1e-3:
        raise BenchError(f"the transient starts at {start_ua:.4g} uA, not at the operating point's {off_ua:.4g} uA")
    figures = wake(t, w, vdd)
    t1 = float(t[-1])
    drifts = check_settled(t, {"output common mode": (w["ifp"] + w["ifn"]) / 2, "PCM": w["pcm"]},
                           cycles=int(WINDOW * F_LO) // 2)
    v_rf = tones.phasor(t, w["rfp"] - w["rfn"], F_RF, t1 - WINDOW, t1)
    return {
        "off_current_ua": off_ua,
        "off_out_v": logged_value(log, "out_v"),
        "en_pin_na": logged_value(log, "en_pin_na"),
        "wake_us": figures["wake_us"],
        "wake_cm_us": figures["cm_us"],
        "wake_if_us": figures["if_us"],
        "gain_db": 20 * math.log10(figures["amp_end"] / abs(v_rf)),
        "out_cm_v": figures["cm_end"],
        "cm_drift_mv": drifts["output common mode"],
    }


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise BenchError("not run by the sign-off: SIGNOFF_VDD not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None


def main():
    try:
        header, netlist, folder = environment()
        vdd = supply()
        root = os.getcwd()
        paths = [netlist, os.path.join(root, TOP)]
        subckts = flatten.read_subckts(paths)
        leaves, _, found = devices.read(paths, "fagim", "xdut", TOP_NODES)
        devices.check_core(found)
        log = run_deck(folder, "power_down", deck(root, header, netlist, branch_lines(subckts, leaves, found)))
        check_operating_point(log)
        for line in branch_report(log):
            print(line)
        emit(measure(folder, log, vdd))
    except (BenchError, tones.WaveformError, devices.DeviceError, flatten.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
