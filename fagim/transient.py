"""Checks and figures shared by the transient benches of the whole mixer.

A bench deck writes its waveforms with `wrdata` into its run folder
($SIGNOFF_DIR); these functions read them back, and refuse figures from a
run whose operating point came from ngspice's transient fallback or whose
common mode has not settled in the window the figures come from.

The conversion and isolation benches, and the model bench's transistor
runs, run twice. A coarse settling run goes from the operating point (the
LO at zero) until the common-mode loop has followed the running LO, and the
measured transient starts from its last state (.ic lines) and holds just
the two averages of the settling check, the later one being the figures'
window (design note "Bench CPU time").
"""
import math
import os
import re
import subprocess
import sys

from fagim import ngspice, tones

F_LO = 2.42e9
F_RF = 2.44e9
F_IF = F_RF - F_LO
WINDOW = 50e-9            # 1 IF period, 121 LO periods, 122 RF periods
SETTLE_CYCLES = 121       # LO periods in each of the two averages compared
DRIFT_LIMIT = 1e-3        # V: most that a cycle average may move between them
TMAX = 10e-12             # s, the measured transient's largest step

# Settling run
# It ends after 2 IF periods, where the LO and the RF tone are both back at
# phase 0 as at the measured run's start. Trapezoidal steps, because gear at
# 40 ps damps the LO at the quad gates and leaves the averages it rectifies
# some mV off.
SETTLE_STOP = 3 * WINDOW  # s, 150 ns
SETTLE_TMAX = 40e-12      # s
SETTLE_RELTOL = 1e-3
SETTLE_METHOD = "trap"
SETTLE_RAW = "settle.raw"
MEASURE_STOP = 2 * WINDOW  # s: the two averages that check_settled compares
# Sparse solver of the transient decks: KLU runs the mixer with its extracted
# blocks about a quarter faster, to the same figures. Never in a .noise
# deck, which it breaks.
KLU = ".option klu"
# Test-bed nodes held by its voltage sources (benches/testbed.inc): no .ic.
HELD = {"0", "vdd", "en", "rfp_s", "rfp_t", "rfn_s", "rfn_t", "lop_s", "lon_s"}


class BenchError(Exception):
    """A run that cannot give a trustworthy figure."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set: this runs after a signoff bench deck")
    return folder


def read_log(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise BenchError(f"cannot read the deck's log {path}: {err.strerror}") from None


def check_operating_point(log):
    """Fail where ngspice found the operating point only by its transient fallback."""
    if re.search(r"transient op|source stepping failed", log, re.I):
        raise BenchError("the operating point converged only by ngspice's transient fallback")
    if "Doing analysis" not in log:
        raise BenchError("the deck's log shows no analysis")


def logged_value(log, name):
    """A number the deck echoed as 'NAME VALUE' (echo lines carry no '=' so that signoff does not judge them)."""
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s+(\S+)", log)
    if not match:
        raise BenchError(f"the deck's log has no value for {name}")
    try:
        return float(match[1])
    except ValueError:
        raise BenchError(f"the deck's log gives {name} as {match[1]!r}, not a number") from None


def window(t):
    """The figures' window: the last WINDOW seconds of the run."""
    t1 = float(t[-1])
    return t1 - WINDOW, t1


def settle_control(stop=SETTLE_STOP, raw=SETTLE_RAW):
    """Control lines of the settling run. Only its last nanosecond is kept,
    every node voltage, for settled_state."""
    return ["set filetype=ascii",
            f"option reltol={SETTLE_RELTOL:g}",
            f"option method={SETTLE_METHOD}",
            f"tran {SETTLE_TMAX:g} {stop:g} {stop - 1e-9:g} {SETTLE_TMAX:g}",
            f"write {raw} all"]


def measure_tran(stop=MEASURE_STOP):
    return f"tran {TMAX:g} {stop:g} 0 {TMAX:g}"


def settled_state(raw, stop=SETTLE_STOP, held=HELD):
    """.ic lines for every node of the settling run's last point but those
    `held` by sources and the models' internal nodes (named with '#'),
    which the operating point under the .ic finds from the others."""
    try:
        plot, names, values = ngspice.read_raw(raw)
    except ngspice.SimulationError as err:
        raise BenchError(str(err)) from None
    if plot != "Transient Analysis" or "time" not in names:
        raise BenchError(f"{raw}: plot {plot!r}, expected the settling transient")
    last = values[-1]
    t_end = float(last[names.index("time")])
    if abs(t_end / stop - 1) > 1e-9:
        raise BenchError(f"{raw}: the settling run ends at {t_end:.6g} s, not at {stop:.6g} s")
    lines = []
    for name, value in zip(names, last):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node in held or "#" in node:
            continue
        if not math.isfinite(value):
            raise BenchError(f"{raw}: V({node}) is not finite at the end of the settling run")
        lines.append(f".ic v({node})={value:.10g}")
    if not lines:
        raise BenchError(f"{raw}: no node voltages")
    return lines


def environment():
    """The sign-off's header, netlist and run folder of a command bench."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[k]):
            raise BenchError(f"{k} names no file: {os.environ[k]}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def run_deck(folder, name, text):
    """Write NAME.sp in the run folder and run ngspice on it; its log."""
    for ending in (".log", ".dat", ".raw"):
        stale = os.path.join(folder, name + ending)
        if os.path.exists(stale):
            os.remove(stale)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    try:
        proc = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as err:
        raise BenchError(f"cannot start ngspice: {err.strerror}") from None
    try:
        with open(os.path.join(folder, name + ".log")) as handle:
            log = handle.read()
    except OSError:
        raise BenchError(f"ngspice wrote no log (exit {proc.returncode}): {proc.stdout.strip()[-300:]}") from None
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode}; see {folder}/{name}.log")
    return log


def settle_and_measure(folder, settle_text, measured, name):
    """The settling deck, then measured(start), the deck NAME from its last
    state (`start`, .ic lines). Both logs, the settling run's first; each
    must show an operating point that converged."""
    settle_log = run_deck(folder, "settle", settle_text)
    check_operating_point(settle_log)
    log = run_deck(folder, name, measured(settled_state(os.path.join(folder, SETTLE_RAW))))
    check_operating_point(log)
    return settle_log + log


def check_settled(t, waves, cycles=SETTLE_CYCLES):
    """Fail unless each named wave's average over the last `cycles` LO
    periods is within DRIFT_LIMIT of its average over the periods before.
    Returns the drifts in mV."""
    drifts = {}
    for name, y in waves.items():
        d = tones.drift(t, y, 1 / F_LO, float(t[-1]), cycles)
        drifts[name] = d * 1e3
        if abs(d) > DRIFT_LIMIT:
            raise BenchError(f"{name} still drifts by {d * 1e3:.2f} mV between the last two {cycles / F_LO * 1e9:.0f} ns windows")
    return drifts


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measure(folder, log) -> figures, print them, fail cleanly."""
    try:
        folder = run_folder()
        log = read_log(folder)
        check_operating_point(log)
        emit(measure(folder, log))
    except (BenchError, tones.WaveformError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
