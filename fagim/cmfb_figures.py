"""Figures of the cmfb-alone bench (python3 -m fagim.cmfb_figures runs after
benches/cmfb.sp under signoff/cmfb.toml), from the extracted netlist that the
run simulated (cells.spice in its folder): the wiring capacitance on the
input pair's drains NA and NB and their balance, and VOCM's capacitance to
the substrate, most of it the Miller capacitor's Metal5 bottom plate."""
import os

from fagim import flatten
from fagim.transient import BenchError, main

CELL = "cmfb"


def capacitors(path):
    """(node, node, F) of each plain capacitor of subcircuit cmfb."""
    try:
        subckts = flatten.read_subckts([path])
    except flatten.NetlistError as err:
        raise BenchError(str(err)) from None
    if CELL not in subckts:
        raise BenchError(f"{path} defines no subcircuit {CELL}")
    found = []
    for letter, _, nodes, value, where in subckts[CELL].elements:
        if letter != "c":
            continue
        try:
            found.append((nodes[0], nodes[1], flatten.spice_value(value)))
        except flatten.NetlistError as err:
            raise BenchError(f"{where}: {err}") from None
    return found


def figures(caps):
    """NA's and NB's wiring capacitance (fF), the larger over the smaller
    (%), and VOCM's capacitance to VSS (fF). A drain with none fails, as
    does a VOCM with none to VSS: neither is an extracted netlist."""
    total = {}
    for a, b, c in caps:
        for node in (a, b):
            total[node] = total.get(node, 0.0) + c
    na, nb = total.get("na", 0.0), total.get("nb", 0.0)
    if not (na > 0 and nb > 0):
        raise BenchError("no wiring capacitance on NA or NB: not an extracted netlist")
    vocm = sum(c for a, b, c in caps if {a, b} == {"vocm", "vss"})
    if not vocm > 0:
        raise BenchError("no capacitance from VOCM to VSS: not an extracted netlist")
    return {"na_ff": na * 1e15, "nb_ff": nb * 1e15,
            "pair_imbalance_pct": (max(na, nb) / min(na, nb) - 1) * 100,
            "vocm_substrate_ff": vocm * 1e15}


def measure(folder, log):
    return figures(capacitors(os.path.join(folder, "cells.spice")))


if __name__ == "__main__":
    main(measure)
