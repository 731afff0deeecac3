"""Figures of the core-alone bench (python3 -m fagim.core_gain runs after
benches/core.sp under signoff/core.toml): the drawn core's conversion gain
with the mixer's own bias and common-mode feedback, its LO swing and its
output common mode, after the common mode has settled; and, from the
extracted netlist that the run simulated (cells.spice in its folder), the
wiring capacitance on each common-source and output net and the balance of
each pair (design review DR-14)."""
import math
import os

from fagim import tones
from fagim.wiring import balance as pair_balance, capacitors, totals
from fagim.transient import F_IF, F_LO, F_RF, check_settled, main, window

PAIRS = (("csp", "csn"), ("outp", "outn"))


def wiring(path):
    """Capacitance (F) of the plain capacitors of subcircuit mixer_core on
    each of its nets, from the extracted netlist."""
    return totals(capacitors(path, "mixer_core"))


def balance(total):
    """Each pair's wiring capacitance (fF) and its imbalance (%), from the
    larger to the smaller; a net with none fails (no extraction)."""
    out = {}
    for a, b in PAIRS:
        out.update(pair_balance(total, a, b, a[:-1]))
    return out


NAMES = ["ifp", "ifn", "rfp", "rfn", "lop", "lon", "pcm", "vocm", "vocmref"]


def measure(folder, log):
    t, w = tones.read_wrdata(os.path.join(folder, "core.dat"), NAMES)
    t0, t1 = window(t)
    cm = (w["ifp"] + w["ifn"]) / 2
    drifts = check_settled(t, {"output common mode": cm, "PCM": w["pcm"]})
    v_if = tones.phasor(t, w["ifp"] - w["ifn"], F_IF, t0, t1)
    v_rf = tones.phasor(t, w["rfp"] - w["rfn"], F_RF, t0, t1)
    figures = {
        "gain_db": 20 * math.log10(abs(v_if) / abs(v_rf)),
        "lo_amp_v": abs(tones.phasor(t, w["lop"] - w["lon"], F_LO, t0, t1)),
        "out_cm_v": tones.mean(t, cm, t0, t1),
        "vocm_err_mv": (tones.mean(t, w["vocm"], t0, t1) - tones.mean(t, w["vocmref"], t0, t1)) * 1e3,
        "cm_drift_mv": drifts["output common mode"],
    }
    figures.update(balance(wiring(os.path.join(folder, "cells.spice"))))
    return figures


if __name__ == "__main__":
    main(measure)
