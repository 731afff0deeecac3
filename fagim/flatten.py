"""SPICE netlist reading and flattening for the frozen-LO-phase noise estimate.

The noise estimate needs every noise source of the mixer with the two nodes
it sits across, named as ngspice names them after it flattens the
hierarchy: an instance path such as `xdut.xcore.xquad.xm3` and nodes such as
`xdut.xcore.csp`. This module reads the subcircuits of the netlist that the
sign-off gives (and of cells/fagim.spice), expands one top instance, and
returns its leaf devices: the kit's MOS transistors, resistors and
capacitors, and plain R, C and L elements. Each leaf carries the chain of
subcircuit names above it, from which its block is found.

Everything is lower case, as in ngspice. Nothing here runs a simulator.
"""
import os
import re


class NetlistError(Exception):
    """A netlist that cannot be read or flattened."""


# Kit devices that are leaves here: their ports in order, the element that
# ngspice creates inside them (its noise and operating-point names start
# with it), and what they are. The names are those of the kit's libraries
# (sg13g2_moslv_mod.lib, resistors_mod.lib, capacitors_mod.lib).
KIT_DEVICES = {
    "sg13_lv_nmos": ("mos", ("d", "g", "s", "b"), "nsg13_lv_nmos"),
    "sg13_lv_pmos": ("mos", ("d", "g", "s", "b"), "nsg13_lv_pmos"),
    "rppd": ("res", ("1", "2", "bn"), "nr1"),
    "rsil": ("res", ("1", "2", "bn"), "nr1"),
    "rhigh": ("res", ("1", "2", "bn"), "nr1"),
    "cap_cmim": ("cap", ("plus", "minus"), None),
}


class Subckt:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.elements = []  # (letter, name, nodes, model or value, where)
        self.source = source


class Leaf:
    """A flattened leaf device.

    kind: "mos", "res", "cap" (kit devices), "r", "c", "l" (plain elements).
    path: the instance path (`xdut.xcore.xquad.xm3`) or, for a plain
    element, its flattened element name (`c.xdut.cwlop`).
    nodes: flattened node names, keyed by port name (d, g, s, b / 1, 2, bn /
    plus, minus / p, n).
    cells: the subcircuit names from the top down to the one that holds it.
    model: the kit device or plain element type; value: a plain element's
    value text.
    """

    def __init__(self, kind, path, nodes, cells, model, value=None):
        self.kind = kind
        self.path = path
        self.nodes = nodes
        self.cells = cells
        self.model = model
        self.value = value

    @property
    def ngspice_name(self):
        """The name ngspice gives the element that makes this device's noise."""
        if self.kind in ("r", "c", "l"):
            return self.path
        inner = KIT_DEVICES[self.model][2]
        if inner is None:
            return None
        return f"{inner[0]}.{self.path}.{inner}"

    def __repr__(self):
        return f"Leaf({self.kind}, {self.path}, {self.nodes})"


def spice_value(text):
    """A SPICE value such as 10f, 1.5p, 2meg, 3e-15 (units after the scale are ignored)."""
    scale = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
    t = (text or "").lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", t)
    if not m:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(m.group(1)) * (scale[m.group(2)] if m.group(2) else 1.0)


def _logical_lines(path, seen=None):
    """Lines of a SPICE file with comments dropped and '+' continuations
    joined, following .include lines relative to the including file."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        raise NetlistError(f"{path}: included twice (an include loop?)")
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as err:
        raise NetlistError(f"cannot read netlist {path}: {err.strerror}") from None
    lines = []
    for number, line in enumerate(raw, 1):
        text = line.split(";")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0] + " " + stripped[1:], lines[-1][1])
            continue
        lines.append((stripped, f"{path}:{number}"))
    out = []
    for text, where in lines:
        words = text.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise NetlistError(f"{where}: cannot read the include line {text!r}")
            name = words[1].strip("'\"")
            target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            out.extend(_logical_lines(target, seen))
        else:
            out.append((text, where))
    return out


def read_subckts(paths):
    """All subcircuits defined in the files, by lower-case name.

    Fails on a subcircuit defined twice, a missing .ends, or an element
    line that cannot be read.
    """
    subckts = {}
    for path in paths:
        current = None
        for text, where in _logical_lines(path):
            # Parameters such as w={a*b} or w='2*x' may hold spaces: hide
            # them before splitting.
            text = re.sub(r"\{[^}]*\}|'[^']*'", lambda m: m.group(0).replace(" ", ""), text)
            words = text.lower().split()
            head = words[0]
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt {words[1]} inside .subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = [w for w in words[2:] if "=" not in w and w != "params:"]
                current = Subckt(words[1], ports, where)
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if current.name in subckts:
                    raise NetlistError(f"{where}: subcircuit {current.name} defined twice "
                                       f"(first at {subckts[current.name].source})")
                subckts[current.name] = current
                current = None
                continue
            if head.startswith("."):
                if head in (".end",):
                    continue
                if current is not None and head not in (".param",):
                    raise NetlistError(f"{where}: {head} inside subcircuit {current.name} is not understood here")
                continue
            if current is None:
                continue  # top-level elements of a cell file are not part of any cell
            current.elements.append(_element(words, where))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def _element(words, where):
    letter = words[0][0]
    plain = [w for w in words[1:] if "=" not in w]
    if letter == "x":
        if len(plain) < 2:
            raise NetlistError(f"{where}: instance {words[0]} has no nodes or no subcircuit")
        return ("x", words[0], plain[:-1], plain[-1], where)
    if letter in "rcl":
        if len(plain) < 2:
            raise NetlistError(f"{where}: element {words[0]} needs two nodes")
        value = plain[2] if len(plain) > 2 else None
        return (letter, words[0], plain[:2], value, where)
    if letter in "mnqdjbevifgh":
        raise NetlistError(f"{where}: element {words[0]} ({letter}) in a cell: the noise estimate reads only "
                           "kit devices (X) and R, C, L elements")
    raise NetlistError(f"{where}: element {words[0]} is not understood")


def flatten(subckts, top, path, nodes):
    """Leaf devices of subcircuit `top` instantiated as `path` with its
    ports connected to `nodes` (flattened names; '0' is ground)."""
    leaves = []
    _expand(subckts, top, path, nodes, [], leaves)
    return leaves


def _expand(subckts, name, path, nodes, cells, leaves):
    if name not in subckts:
        raise NetlistError(f"subcircuit {name} (instance {path}) is not defined in the netlist")
    sub = subckts[name]
    if len(nodes) != len(sub.ports):
        raise NetlistError(f"instance {path} of {name} has {len(nodes)} nodes, the subcircuit {len(sub.ports)} ports")
    if len(cells) > 20:
        raise NetlistError(f"instance {path}: hierarchy deeper than 20 levels (a loop?)")
    here = dict(zip(sub.ports, nodes))
    chain = cells + [name]

    def node(n):
        if n == "0":
            return "0"
        return here.get(n, f"{path}.{n}")

    for letter, ename, enodes, model, where in sub.elements:
        mapped = [node(n) for n in enodes]
        if letter == "x":
            child = f"{path}.{ename}"
            if model in KIT_DEVICES:
                kind, ports, _ = KIT_DEVICES[model]
                if len(mapped) != len(ports):
                    raise NetlistError(f"{where}: {ename} is a {model} with {len(mapped)} nodes, expected {len(ports)}")
                leaves.append(Leaf(kind, child, dict(zip(ports, mapped)), chain, model))
            else:
                _expand(subckts, model, child, mapped, chain, leaves)
        else:
            flat = f"{letter}.{path}.{ename}"
            leaves.append(Leaf(letter, flat, {"p": mapped[0], "n": mapped[1]}, chain, letter, model))


def block_of(leaf, blocks):
    """The block of a leaf: the deepest subcircuit above it that is a key of
    `blocks` (a dict from subcircuit name to block name, or to a function
    of the leaf that gives the block name)."""
    for cell in reversed(leaf.cells):
        if cell in blocks:
            rule = blocks[cell]
            return rule(leaf) if callable(rule) else rule
    raise NetlistError(f"device {leaf.path} lies in no known block (cells {' > '.join(leaf.cells)})")
