"""Wiring capacitance of a drawn block from its extracted netlist (the
cells.spice that a sign-off run simulated): the plain capacitors of the
block's subcircuit, summed on each net, and the balance of a pair of nets
that the block's symmetry must keep equal."""
from fagim import flatten
from fagim.transient import BenchError


def capacitors(path, cell):
    """(node, node, F) of each plain capacitor of subcircuit `cell`."""
    try:
        subckts = flatten.read_subckts([path])
    except flatten.NetlistError as err:
        raise BenchError(str(err)) from None
    if cell not in subckts:
        raise BenchError(f"{path} defines no subcircuit {cell}")
    return subckt_capacitors(subckts[cell])


def subckt_capacitors(subckt):
    """(node, node, F) of each plain capacitor of a subcircuit as
    flatten.read_subckts gives it."""
    found = []
    for letter, _, nodes, value, where in subckt.elements:
        if letter != "c":
            continue
        try:
            found.append((nodes[0], nodes[1], flatten.spice_value(value)))
        except flatten.NetlistError as err:
            raise BenchError(f"{where}: {err}") from None
    return found


def totals(caps):
    """Capacitance (F) on each net."""
    total = {}
    for a, b, c in caps:
        for node in (a, b):
            total[node] = total.get(node, 0.0) + c
    return total


def balance(total, a, b, name):
    """The pair's wiring capacitance (fF) as A_ff and B_ff and their
    imbalance (%), larger over smaller, as NAME_imbalance_pct; a net with
    none fails, since a netlist without it is no extraction."""
    ca, cb = total.get(a, 0.0), total.get(b, 0.0)
    if not (ca > 0 and cb > 0):
        raise BenchError(f"no wiring capacitance on {a.upper()} or {b.upper()}: not an extracted netlist")
    return {f"{a}_ff": ca * 1e15, f"{b}_ff": cb * 1e15, f"{name}_imbalance_pct": (max(ca, cb) / min(ca, cb) - 1) * 100}
