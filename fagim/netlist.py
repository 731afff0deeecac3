"""Variants of the top subcircuit `fagim` for benches that must reach inside it.

The frozen-LO-phase benches drive the LO buffer's pair gates at DC, which
the coupling capacitors of lo_input keep from the LO pins, and the
common-mode loop bench breaks the loop at PCM. Both derive their top from
cells/fagim.spice itself, so that they can never drift from the circuit
that the other benches simulate: `expose` adds inner nets of the top as
ports, and `split` moves one instance's pin onto a net of its own, so that
a probe can be put between the two. Each edit fails loudly where the text
it expects is not there.
"""
import re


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
