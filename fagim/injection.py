"""Command bench `injection` (python3 -m fagim.injection): transient
injections with the LO running, against which the frozen-phase transfers
of the noise estimate are checked (make injection).

Three runs of the whole mixer in the test bed of benches/testbed.inc, RF
quiet, LO at 300 mV differential peak, each with one small tone where a
noise source of one dominant class sits:

  gate  GATE_V at 1 MHz in series with the gate of the quad switch on CSP
        driven by LOP (all its fingers), as its flicker noise would be;
  load  LOAD_A at 1 MHz across the fixed load PMOS on OUTP (VDD to IFP);
  gm    GM_A at f_LO + 1 MHz across M1 (CSP to VSS), as its white noise
        near the LO would be;

and a fourth run with no tone, which gives the 1 MHz residual of the
circuit itself. Each transfer is the 1 MHz phasor of V(IFP) - V(IFN) over
the last 1 us (2420 LO periods, so the LO and its harmonics fall out), per
volt or per ampere of the tone, after the common mode has settled. The
noise bench prints the frozen-phase transfers of the same sources (h_*).

The tones go into a copy of the netlist that the sign-off gives: the
switch's fingers are found by their terminal nets (fagim.devices) and
their gate pins moved onto a net of their own, in whichever subcircuit
holds them (the schematic's quad, or the extracted core); the M1 tone is
a current source between CSP and VSS inside mixer_core.
"""
import math
import os
import re
import subprocess
import sys

from fagim import devices, flatten, tones
from fagim.transient import F_LO, BenchError, check_operating_point, check_settled, emit

TOP = os.path.join("cells", "fagim.spice")
TESTBED = os.path.join("benches", "testbed.inc")
TOP_NODES = ["vdd", "0", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "iref", "en"]
F_TONE = 1e6              # Hz, the IF of the noise figure
SETTLE = 250e-9           # s, the common-mode loop settles with the LO running
WINDOW = 1e-6             # s, one period of 1 MHz, 2420 LO periods
GATE_V = 1e-3             # V: small against the LO, large against the run's residual
LOAD_A = 1e-6             # A: ~2 mV at the output
GM_A = 1e-6               # A
CASES = ("none", "gate", "load", "gm")
MARKER = "fagim-injection-end"


def subckt_bounds(lines, name):
    """First and last line index (the .subckt and .ends lines) of subcircuit `name`."""
    start = [k for k, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(start) != 1:
        raise BenchError(f"the netlist has {len(start)} definitions of subcircuit {name}, expected one")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"(?i)\s*\.ends\b", lines[k]):
            return start[0], k
    raise BenchError(f"subcircuit {name} has no .ends")


def move_gates(text, fingers, tone):
    """The netlist text with the gate pin of each finger moved onto
    GATE_NET_inj inside the subcircuit that holds it, and a voltage source
    `tone` from that net to the gate net added there."""
    lines = text.splitlines()
    by_cell = {}
    for leaf in fingers:
        by_cell.setdefault(leaf.cells[-1], []).append(leaf.path.rsplit(".", 1)[1])
    for cell, names in by_cell.items():
        first, last = subckt_bounds(lines, cell)
        gates = set()
        for name in names:
            hits = [k for k in range(first + 1, last) if lines[k].split() and lines[k].split()[0].lower() == name]
            if len(hits) != 1:
                raise BenchError(f"subcircuit {cell} has {len(hits)} lines of instance {name}, expected one")
            words = lines[hits[0]].split()
            gates.add(words[2])
            words[2] = f"{words[2]}_inj"
            lines[hits[0]] = " ".join(words)
        for k, gate in enumerate(sorted(gates)):
            lines.insert(last, f"VINJ{k} {gate}_inj {gate} {tone}")
    return "\n".join(lines) + "\n"


def add_to_core(text, line):
    lines = text.splitlines()
    _, last = subckt_bounds(lines, devices.CORE)
    lines.insert(last, line)
    return "\n".join(lines) + "\n"


def netlists(text, found, nets):
    """The netlist text for each case, and the tone's size (V or A)."""
    switch = next((g for g in found["quad"] if g.s == nets["csp"] and g.g == nets["lop"]), None)
    if switch is None:
        raise BenchError("the core has no quad switch on CSP driven by LOP")
    return {
        "none": (text, 1.0),
        "gate": (move_gates(text, switch.fingers, f"dc 0 sin(0 {GATE_V:g} {F_TONE:g})"), GATE_V),
        "load": (text, LOAD_A),
        "gm": (add_to_core(text, f"IINJM CSP VSS dc 0 sin(0 {GM_A:g} {F_LO + F_TONE:.10g})"), GM_A),
    }


def deck(root, header, netlist_path, case):
    extra = f"IINJL vdd ifp dc 0 sin(0 {LOAD_A:g} {F_TONE:g})" if case == "load" else "* no tone at the top"
    return "\n".join([
        f"injection {case}: fagim with the LO running and one small tone (written by fagim.injection)",
        f".include {header}",
        f".include {netlist_path}",
        ".param rf_emf=0 rf2_emf=0",
        f".include {os.path.join(root, TESTBED)}",
        extra,
        ".save v(ifp) v(ifn) v(xdut.pcm)",
        ".control",
        "op",
        f"tran 10p {SETTLE + WINDOW:.6g} 0 10p",
        f"wrdata {case}.dat v(ifp) v(ifn) v(xdut.pcm)",
        f"echo {MARKER}",
        ".endc", ".end"]) + "\n"


def start(folder, case):
    log = open(os.path.join(folder, f"{case}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", f"{case}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def measure(folder, case, size):
    with open(os.path.join(folder, f"{case}.log")) as handle:
        log = handle.read()
    check_operating_point(log)
    if MARKER not in log:
        raise BenchError(f"{case}: the run did not reach its end; see {folder}/{case}.log")
    t, w = tones.read_wrdata(os.path.join(folder, f"{case}.dat"), ["ifp", "ifn", "pcm"])
    t1 = float(t[-1])
    if t1 < (SETTLE + WINDOW) * (1 - 1e-6):
        raise BenchError(f"{case}: the transient stopped at {t1:g} s")
    check_settled(t, {"output common mode": (w["ifp"] + w["ifn"]) / 2, "PCM": w["pcm"]})
    v_if = tones.phasor(t, w["ifp"] - w["ifn"], F_TONE, t1 - WINDOW, t1)
    return abs(v_if) / size


def main():
    try:
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
        header, netlist_path, folder = (os.environ[k] for k in need)
        root = os.getcwd()
        _, nets, found = devices.read([netlist_path, os.path.join(root, TOP)], "fagim", "xdut", TOP_NODES)
        devices.check_core(found)
        with open(netlist_path) as handle:
            text = handle.read()
        sizes = {}
        for case, (net_text, size) in netlists(text, found, nets).items():
            path = os.path.join(folder, f"{case}_cells.spice")
            with open(path, "w") as handle:
                handle.write(net_text)
            with open(os.path.join(folder, f"{case}.sp"), "w") as handle:
                handle.write(deck(root, header, path, case))
            sizes[case] = size
        # two runs at a time, one thread each
        for pair in (CASES[:2], CASES[2:]):
            jobs = [start(folder, case) for case in pair]
            for proc, log in jobs:
                proc.wait()
                log.close()
            for case, (proc, _) in zip(pair, jobs):
                if proc.returncode != 0:
                    raise BenchError(f"{case}: ngspice exited with {proc.returncode}; see {folder}/{case}.log")
        h = {case: measure(folder, case, sizes[case]) for case in CASES}
        emit({"residual_1mhz_uv": h["none"] * 1e6,
              "h_gate_vv": h["gate"], "h_load_ohm": h["load"], "h_gm_usb_ohm": h["gm"]})
        for case in ("gate", "load", "gm"):
            if not h[case] > 0 or not math.isfinite(h[case]):
                raise BenchError(f"{case}: no 1 MHz output")
    except (BenchError, tones.WaveformError, devices.DeviceError, flatten.NetlistError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
