"""Command bench `lo_buffer` of signoff/lo_buffer.toml (python3 -m
fagim.lo_buffer_figures): the LO buffer alone, in the test bed of
benches/lo_buffer.sp, at each corner.

It prints the LO swing that the buffer gives the quad at 2.42 GHz, the
tail's copy of the VBN diode, and the balance of the wiring capacitance
that the extraction puts on LOP and LON. The tail copy needs device
currents, and the extraction renumbers the devices, so the deck names the
fingers that this module finds by their terminal nets in the netlist that
the sign-off gives (as fagim.conversion does for the core).
"""
import os
import sys

from fagim import flatten, tones
from fagim.transient import F_LO, BenchError, check_operating_point, emit, environment, logged_value, run_deck
from fagim.wiring import balance as pair_balance, subckt_capacitors, totals

BLOCK = "lo_buffer"
TESTBED = os.path.join("benches", "lo_buffer.sp")
STOP = 40e-9              # s
TMAX = 10e-12             # s, the transient's largest step
PERIODS = 24              # LO periods in each of the two windows compared
DRIFT_LIMIT = 1e-3        # V: most that the LO amplitude may move between them


def mos_fingers(subckt, gate, drain, source):
    """The MOS instances of a subcircuit with this gate and these two
    channel nets, in either order (the extraction lists some fingers
    source first), with their models."""
    found = []
    for letter, name, nodes, model, _ in subckt.elements:
        if letter != "x" or flatten.KIT_DEVICES.get(model, ("",))[0] != "mos":
            continue
        d, g, s, _ = nodes
        if g == gate and {d, s} == {drain, source}:
            found.append((name, model))
    return found


def read_block(path):
    try:
        subckts = flatten.read_subckts([path])
    except flatten.NetlistError as err:
        raise BenchError(str(err)) from None
    if BLOCK not in subckts:
        raise BenchError(f"{path} defines no subcircuit {BLOCK}")
    return subckts[BLOCK]


def current_lines(name, fingers, instance="xdut"):
    """Control lines that set `name` to the fingers' channel currents
    summed, a few a line. psp103 gives ids in the direction of conduction,
    whichever terminal the netlist lists first, so the magnitudes add."""
    if not fingers:
        raise BenchError(f"no transistor of {BLOCK} was found for {name}")
    terms = [f"abs(@n.{instance}.{finger}.n{model}[ids])" for finger, model in fingers]
    lines = [f"let {name} = 0"]
    for k in range(0, len(terms), 6):
        lines.append(f"let {name} = {name} + " + " + ".join(terms[k:k + 6]))
    return lines


def wiring(subckt):
    """Capacitance (F) of the block's plain capacitors on each of its nets."""
    return totals(subckt_capacitors(subckt))


def balance(total):
    """LOP's and LON's wiring capacitance (fF) and their imbalance (%),
    larger over smaller; a side with none fails."""
    return pair_balance(total, "lop", "lon", "lo")


def deck(root, header, netlist, tail, diode):
    lines = ["lo_buffer: the LO buffer alone drives the quad at 2.42 GHz (written by fagim.lo_buffer_figures)",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(root, TESTBED)}",
             ".save v(lop) v(lon)",
             ".control",
             "op"]
    lines += current_lines("itail", tail) + current_lines("idiode", diode)
    lines += ['echo "op: tail_a $&itail diode_a $&idiode"',
              f"tran {TMAX:g} {STOP:g} 0 {TMAX:g}",
              "wrdata lo_buffer.dat v(lop) v(lon)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lo_swing(t):
    """The differential LO amplitude over the last PERIODS LO periods, and
    how far it moved from the PERIODS before; fails if it still moves."""
    t, w = t
    span = PERIODS / F_LO
    t1 = float(t[-1])
    late = abs(tones.phasor(t, w["lop"] - w["lon"], F_LO, t1 - span, t1))
    early = abs(tones.phasor(t, w["lop"] - w["lon"], F_LO, t1 - 2 * span, t1 - span))
    if abs(late - early) > DRIFT_LIMIT:
        raise BenchError(f"the LO amplitude still moves by {(late - early) * 1e3:.2f} mV between the last two "
                         f"{span * 1e9:.1f} ns windows")
    cm = tones.mean(t, (w["lop"] + w["lon"]) / 2, t1 - span, t1)
    return late, (late - early) * 1e3, cm


def measure(folder, log, subckt):
    wave = tones.read_wrdata(os.path.join(folder, "lo_buffer.dat"), ["lop", "lon"])
    amplitude, drift_mv, cm = lo_swing(wave)
    tail, diode = logged_value(log, "tail_a"), logged_value(log, "diode_a")
    if not (tail > 0 and diode > 0):
        raise BenchError(f"the tail and diode currents read {tail:g} A and {diode:g} A")
    figures = {"lo_amp_v": amplitude, "lo_drift_mv": drift_mv, "lo_cm_v": cm,
               "tail_ma": tail * 1e3, "diode_ua": diode * 1e6, "tail_ratio": tail / diode}
    total = wiring(subckt)
    if any(letter == "c" for letter, *_ in subckt.elements):
        figures.update(balance(total))
    else:
        print(f"note: {BLOCK} has no capacitors here (a schematic): no wiring figures", file=sys.stderr)
    return figures


def main():
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        subckt = read_block(netlist)
        tail = mos_fingers(subckt, "vbn", "tail", "vss")
        diode = mos_fingers(subckt, "vbn", "d10", "vss")
        log = run_deck(folder, "lo_buffer", deck(root, header, netlist, tail, diode))
        check_operating_point(log)
        emit(measure(folder, log, subckt))
    except (BenchError, tones.WaveformError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
