"""Figures of the cmfb-alone bench (python3 -m fagim.cmfb_figures runs after
benches/cmfb.sp under signoff/cmfb.toml), from the extracted netlist that the
run simulated (cells.spice in its folder): the wiring capacitance on the
input pair's drains NA and NB and their balance, and VOCM's capacitance to
the substrate, most of it the Miller capacitor's Metal5 bottom plate."""
import os

from fagim import wiring
from fagim.transient import BenchError, main

CELL = "cmfb"


def capacitors(path):
    """(node, node, F) of each plain capacitor of subcircuit cmfb."""
    return wiring.capacitors(path, CELL)


def figures(caps):
    """NA's and NB's wiring capacitance (fF), the larger over the smaller
    (%), and VOCM's capacitance to VSS (fF). A drain with none fails, as
    does a VOCM with none to VSS: neither is an extracted netlist."""
    out = wiring.balance(wiring.totals(caps), "na", "nb", "pair")
    vocm = sum(c for a, b, c in caps if {a, b} == {"vocm", "vss"})
    if not vocm > 0:
        raise BenchError("no capacitance from VOCM to VSS: not an extracted netlist")
    out["vocm_substrate_ff"] = vocm * 1e15
    return out


def measure(folder, log):
    return figures(capacitors(os.path.join(folder, "cells.spice")))


if __name__ == "__main__":
    main(measure)
