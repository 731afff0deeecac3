"""Variants of the top subcircuit `fagim` for benches that must reach inside it.

The frozen-LO-phase benches drive the LO buffer's pair gates at DC, which
the coupling capacitors of lo_input keep from the LO pins, and the
common-mode loop bench breaks the loop at the gate of the cmfb amplifier's
input device. Both derive their top from cells/fagim.spice itself, and the
loop bench its amplifier from the cmfb that the sign-off gives, so that
they can never drift from the circuit that the other benches simulate:
`expose` adds inner nets of a subcircuit as ports, `split` moves one
instance's pin onto a net of its own, `split_gate` does so for the gate of
the one MOS on a port, and `replace_cell` points an instance at such a
variant. Each edit fails loudly where the text it expects is not there.
"""
import re

from fagim.flatten import KIT_DEVICES


class NetlistError(Exception):
    """The top netlist does not have the shape that a derived bench needs."""


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from None


def _join(text):
    """SPICE lines with their '+' continuations joined, and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the file")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckt(text, name):
    """The lines of subcircuit `name`: header, body, .ends."""
    lines = _join(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt {name}, found {len(starts)}")
    k = starts[0]
    for j in range(k + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[j]):
            return lines[k:j + 1]
        if re.match(r"(?i)\.subckt\b", lines[j]):
            break
    raise NetlistError(f".subckt {name} has no .ends")


def _nets(lines):
    nets = set()
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].lower() == "x":
            nets.update(w.upper() for w in words[1:-1] if "=" not in w)
        elif words[0][0].lower() in "rcvil":
            nets.update(w.upper() for w in words[1:3])
    return nets


def expose(text, name, new_name, nets):
    """Subcircuit `name` renamed `new_name`, with the inner `nets` appended to its ports."""
    lines = subckt(text, name)
    header = lines[0].split()
    ports = {w.upper() for w in header[2:]}
    inner = _nets(lines)
    for net in nets:
        if net.upper() in ports:
            raise NetlistError(f"{net} is already a port of {name}")
        if net.upper() not in inner:
            raise NetlistError(f"{name} has no net {net}")
    out = [" ".join([header[0], new_name, *header[2:], *nets])] + lines[1:-1] + [f".ends {new_name}"]
    return "\n".join(out) + "\n"


def split(text, instance, net, new_net):
    """The text (continuations joined, comments dropped) with the pin of
    `instance` on `net` moved to `new_net`."""
    lines = _join(text)
    hits = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise NetlistError(f"expected one instance {instance}, found {len(hits)}")
    words = lines[hits[0]].split()
    pins = [k for k, w in enumerate(words[1:-1], 1) if w.upper() == net.upper()]
    if len(pins) != 1:
        raise NetlistError(f"instance {instance} has {len(pins)} pins on {net}, expected one")
    words[pins[0]] = new_net
    lines[hits[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def _gate(words):
    """The index of the gate among a MOS line's words, or None for any other
    element: an M element, or an instance of one of the kit's MOS."""
    letter = words[0][0].lower()
    if letter == "m":
        if len(words) < 6:
            raise NetlistError(f"MOS {words[0]} has fewer than four pins and a model")
        return 2
    if letter != "x":
        return None
    pins = [w for w in words[1:] if "=" not in w]
    if len(pins) < 2:
        raise NetlistError(f"instance {words[0]} names no cell")
    device = KIT_DEVICES.get(pins[-1].lower())
    if device is None or device[0] != "mos":
        return None
    if len(pins) - 1 != len(device[1]):
        raise NetlistError(f"{words[0]} has {len(pins) - 1} pins, a {pins[-1]} has {len(device[1])}")
    return 2


def split_gate(text, name, new_name, port, new_port):
    """Subcircuit `name` renamed `new_name`, with the gate of the one MOS
    whose gate is its port `port` moved onto `new_port`, appended to its
    ports; every other line as it was (continuations joined, comments
    dropped). The MOS may be drawn as fingers, each a device of its own in
    an extraction: fingers on one pair of drain and source nets are one MOS."""
    lines = subckt(text, name)
    ports = [w.upper() for w in lines[0].split()[2:]]
    if port.upper() not in ports:
        raise NetlistError(f"{port} is not a port of {name}")
    if new_port.upper() in ports or new_port.upper() in _nets(lines):
        raise NetlistError(f"{name} already has a net {new_port}")
    found, ends = [], set()
    for line in lines[1:-1]:
        words = line.split()
        k = _gate(words)
        if k is not None and words[k].upper() == port.upper():
            found.append(words[0])
            ends.add(frozenset((words[k - 1].upper(), words[k + 1].upper())))
    if len(ends) != 1:
        names = ", ".join(found) if found else "none"
        raise NetlistError(f"expected one MOS of {name} with its gate on {port}, found {len(ends)} ({names})")
    moved = "\n".join(lines)
    for device in found:
        moved = split(moved, device, port, new_port)
    return expose(moved, name, new_name, [new_port])


def replace_cell(text, instance, cell, new_cell, nets):
    """The text (continuations joined, comments dropped) with `instance`, an
    instance of `cell`, made an instance of `new_cell` with `nets` appended
    to its pins."""
    lines = _join(text)
    hits = [k for k, line in enumerate(lines) if line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise NetlistError(f"expected one instance {instance}, found {len(hits)}")
    words = lines[hits[0]].split()
    if words[0][0].lower() != "x" or len(words) < 2 or "=" in words[-1]:
        raise NetlistError(f"{instance} is not a subcircuit instance without parameters")
    if words[-1].lower() != cell.lower():
        raise NetlistError(f"{instance} is an instance of {words[-1]}, not {cell}")
    lines[hits[0]] = " ".join([*words[:-1], *nets, new_cell])
    return "\n".join(lines) + "\n"
