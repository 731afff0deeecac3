"""Checks and figures shared by the transient benches of the whole mixer.

A bench deck writes its waveforms with `wrdata` into its run folder
($SIGNOFF_DIR); these functions read them back, and refuse figures from a
run whose operating point came from ngspice's transient fallback or whose
common mode has not settled in the window the figures come from.
"""
import os
import re
import sys

from fagim import tones

F_LO = 2.42e9
F_RF = 2.44e9
F_IF = F_RF - F_LO
WINDOW = 50e-9            # 1 IF period, 121 LO periods, 122 RF periods
SETTLE_CYCLES = 121       # LO periods in each of the two averages compared
DRIFT_LIMIT = 1e-3        # V: most that a cycle average may move between them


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
