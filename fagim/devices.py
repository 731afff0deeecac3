"""The core's devices, found by their terminal nets, with fingers merged.

mixer_core reaches the benches in two forms: the schematic (subcircuits gm,
quad and load, one instance a transistor with ng fingers) and the extracted
layout (one flat subcircuit in which every finger is a device of its own,
renumbered). A bench that needs a device's current, its operating point or
its noise cannot use instance names, which exist in one form only. Here a
device of the core is named by what it does, read from the nets on its
terminals (mixer_core's own net names):

    gm        NMOS, gate GP or GN, drain CSP or CSN, source VSS
    quad      NMOS, gate LOP or LON, source CSP or CSN, drain OUTP or OUTN
    fixed     PMOS load, gate VBP, source VDD, drain OUTP or OUTN
    steered   PMOS load, gate PCM, source VDD, drain OUTP or OUTN
    bleed     PMOS bleeder, gate VBB, source VDD, drain CSP or CSN
    bleed_steered  PMOS bleeder, gate PCM, source VDD, drain CSP or CSN
    rd        resistor between OUTP or OUTN and VOCM
    dummy     a transistor whose drain, gate and source share one net

and fingers with the same gate and the same pair of drain and source nets
are one transistor (a Group): their currents, transconductances and noise
densities add, and a formula for a whole transistor is applied to the
group, never finger by finger. A MOS is symmetric and an extraction may
list its source first: a device is turned round where its drain sits on a
net that the role gives the source (`flipped`), so that a group's fingers
all face the same way.

Nothing here runs a simulator.
"""
from fagim import flatten

CORE = "mixer_core"
# The nets of mixer_core that the roles read: its ports, and the two
# common-source nets, which the layout labels.
NETS = ("vdd", "vss", "gp", "gn", "lop", "lon", "outp", "outn", "vbp", "pcm", "vocm", "vbb", "csp", "csn")

# role: (kit device kind, model prefix, gate nets, source nets, drain nets)
MOS_ROLES = {
    "gm": ("nmos", ("gp", "gn"), ("vss",), ("csp", "csn")),
    "quad": ("nmos", ("lop", "lon"), ("csp", "csn"), ("outp", "outn")),
    "fixed": ("pmos", ("vbp",), ("vdd",), ("outp", "outn")),
    "steered": ("pmos", ("pcm",), ("vdd",), ("outp", "outn")),
    "bleed": ("pmos", ("vbb",), ("vdd",), ("csp", "csn")),
    "bleed_steered": ("pmos", ("pcm",), ("vdd",), ("csp", "csn")),
}
ROLE_ORDER = ("gm", "quad", "fixed", "steered", "bleed", "bleed_steered", "rd", "dummy")


class DeviceError(Exception):
    """A core device that fits no role, or a core that lacks one."""


class Group:
    """One transistor (or resistor) of the core: its fingers, facing one way.

    role: one of ROLE_ORDER; d, g, s: flattened nets of drain, gate and
    source as the role faces them (a resistor: d and s are its ends, g is
    None); fingers: the leaves; flipped: the paths of fingers whose drain
    and source the netlist lists the other way round.
    """

    def __init__(self, role, model, d, g, s):
        self.role = role
        self.model = model
        self.d, self.g, self.s = d, g, s
        self.fingers = []
        self.flipped = set()

    @property
    def key(self):
        return (self.role, self.model, self.d, self.g, self.s)

    def sign(self, leaf):
        """+1 for a finger as the group faces, -1 for one turned round."""
        return -1 if leaf.path in self.flipped else 1

    def __repr__(self):
        return f"Group({self.role}, d={self.d}, g={self.g}, s={self.s}, {len(self.fingers)} fingers)"


def core_nets(subckts, top, path, top_nodes):
    """mixer_core's instance path inside `top` (instantiated as `path` on
    `top_nodes`) and its nets by their own names, flattened as
    flatten.flatten names them."""
    core_path, flat = cell_nets(subckts, top, path, top_nodes, CORE)
    return core_path, {net: flat(net) for net in list(subckts[CORE].ports) + list(NETS)}


def in_core(leaf):
    return CORE in leaf.cells


OPEN_OHM = 1e12   # a plain resistor this large stands for no connection


def is_open(leaf):
    """A plain resistor of a teraohm or more: what the extraction puts from a
    floating conductor (a resistor's body) to ground so that the matrix is
    not singular; no device, and no noise source worth a transfer."""
    if leaf.kind != "r" or leaf.value is None:
        return False
    return flatten.spice_value(leaf.value) >= OPEN_OHM


def role_of(leaf, nets):
    """The role of one leaf of the core and whether it is turned round
    (drain and source listed the other way): (role, flipped)."""
    name = {v: k for k, v in nets.items() if k in NETS}
    if leaf.kind == "mos":
        d, g, s = (leaf.nodes[p] for p in ("d", "g", "s"))
        if d == g == s:
            return "dummy", False
        kind = "pmos" if "pmos" in leaf.model else "nmos"
        for role, (want, gates, sources, drains) in MOS_ROLES.items():
            if want != kind or name.get(g) not in gates:
                continue
            if name.get(s) in sources and name.get(d) in drains:
                return role, False
            if name.get(d) in sources and name.get(s) in drains:
                return role, True
        raise DeviceError(f"{leaf.path} ({leaf.model}, d={d}, g={g}, s={s}) fits no role of the core")
    if is_open(leaf):
        return None, False
    if leaf.kind in ("res", "r"):
        a, b = (leaf.nodes["1"], leaf.nodes["2"]) if leaf.kind == "res" else (leaf.nodes["p"], leaf.nodes["n"])
        ends = {name.get(a), name.get(b)}
        if ends in ({"outp", "vocm"}, {"outn", "vocm"}):
            return "rd", name.get(a) == "vocm"
        raise DeviceError(f"{leaf.path} (resistor {a} to {b}) fits no role of the core")
    return None, False


def groups(leaves, nets):
    """The core's transistors and resistors as groups of fingers, by role:
    {role: [Group, ...]} in a fixed order (by drain, gate and source)."""
    found = {}
    for leaf in leaves:
        if not in_core(leaf):
            continue
        role, flipped = role_of(leaf, nets)
        if role is None:
            continue
        if leaf.kind == "mos":
            d, g, s = (leaf.nodes[p] for p in ("d", "g", "s"))
            if flipped:
                d, s = s, d
        else:
            a, b = (leaf.nodes["1"], leaf.nodes["2"]) if leaf.kind == "res" else (leaf.nodes["p"], leaf.nodes["n"])
            d, g, s = (b, None, a) if flipped else (a, None, b)
        group = Group(role, leaf.model, d, g, s)
        group = found.setdefault(group.key, group)
        group.fingers.append(leaf)
        if flipped:
            group.flipped.add(leaf.path)
    out = {role: [] for role in ROLE_ORDER}
    for key in sorted(found, key=lambda k: (ROLE_ORDER.index(k[0]), str(k[2]), str(k[3]), str(k[4]))):
        out[key[0]].append(found[key])
    return out


def check_core(found):
    """Fail unless the core has the transistors that the benches rely on:
    two gm devices, four quad switches in two pairs on the gm drains, fixed
    and steered loads on both outputs, and a bleeder and a steered bleeder
    on each common-source net."""
    roles = ("gm", "quad", "fixed", "steered", "bleed", "bleed_steered")
    counts = {role: len(found[role]) for role in roles}
    if counts != {"gm": 2, "quad": 4, "fixed": 2, "steered": 2, "bleed": 2, "bleed_steered": 2}:
        raise DeviceError("the core does not have 2 gm, 4 quad, 2 fixed, 2 steered, 2 bleed and 2 bleed_steered "
                          "transistors: " + ", ".join(f"{n} {r}" for r, n in counts.items()))
    pairs = {}
    for q in found["quad"]:
        pairs.setdefault(q.s, []).append(q)
    if len(pairs) != 2 or any(len(v) != 2 for v in pairs.values()):
        raise DeviceError("the quad's switches do not form two pairs on two common-source nets")
    if sorted(g.d for g in found["gm"]) != sorted(pairs):
        raise DeviceError("the gm transistors' drains are not the quad's common-source nets")
    for role in ("fixed", "steered"):
        if len({g.d for g in found[role]}) != 2:
            raise DeviceError(f"the {role} loads do not reach both outputs")
    for role in ("bleed", "bleed_steered"):
        if sorted(g.d for g in found[role]) != sorted(pairs):
            raise DeviceError(f"the {role} transistors' drains are not the two common-source nets")
    return pairs


def read(netlist_paths, top, path, top_nodes):
    """Flatten `top` from the files and return (leaves, nets, groups)."""
    subckts = flatten.read_subckts(netlist_paths)
    _, nets = core_nets(subckts, top, path, top_nodes)
    leaves = flatten.flatten(subckts, top, path, top_nodes)
    return leaves, nets, groups(leaves, nets)


def let_sum(name, group, param):
    """ngspice control lines that set vector `name` to the sum over a
    group's fingers of |@finger[param]| (a transistor's current or gm), a
    few fingers a line."""
    terms = [f"abs(@{leaf.ngspice_name}[{param}])" for leaf in group.fingers]
    if not terms:
        raise DeviceError(f"{group!r} has no fingers")
    lines = [f"let {name} = 0"]
    for k in range(0, len(terms), 6):
        lines.append(f"let {name} = {name} + " + " + ".join(terms[k:k + 6]))
    return lines


def core_form(subckts):
    """'schematic' where mixer_core is built of subcircuits of the project
    (gm, quad, load), 'extracted layout' where it is one flat subcircuit of
    kit devices and plain elements, as the extraction writes it."""
    if CORE not in subckts:
        raise DeviceError(f"the netlist defines no subcircuit {CORE}")
    inner = [e for e in subckts[CORE].elements if e[0] == "x" and e[3] not in flatten.KIT_DEVICES]
    return "schematic" if inner else "extracted layout"


def drawn_forms(subckts, cells):
    """Each cell's form in the netlist: 'extracted layout' where its
    subcircuit is flat and holds the plain capacitors of its wiring (the
    cells/ schematics of the blocks hold none), else 'schematic'."""
    forms = {}
    for cell in cells:
        if cell not in subckts:
            raise DeviceError(f"the netlist defines no subcircuit {cell}")
        elements = subckts[cell].elements
        flat = all(e[0] != "x" or e[3] in flatten.KIT_DEVICES for e in elements)
        forms[cell] = "extracted layout" if flat and any(e[0] == "c" for e in elements) else "schematic"
    return forms


# ---------------------------------------------------------------------------
# Devices of the other blocks, named by what they do and found as the core's
# are, by their terminal nets in the block's own names (its ports and the
# nets that its layout labels), fingers merged: (cell, kind, gate nets,
# source nets, drain nets). A device whose drain sits on a source net is
# taken turned round. The switches are named by their channel alone (gate
# nets None), so that a switch on the wrong polarity of EN is still found
# and its current read.
BLOCK_DEVICES = {
    "lo_tail": ("lo_buffer", "nmos", {"vbn"}, {"vss"}, {"tail"}),
    "lo_pair": ("lo_buffer", "nmos", {"lpg", "lng"}, {"tail"}, {"lop", "lon"}),
    "vbn_diode": ("lo_buffer", "nmos", {"vbn"}, {"vss"}, {"d10"}),
    "clamp": ("lo_buffer", "nmos", {"css"}, {"vss"}, {"cmr"}),
    "clamp_copy": ("lo_buffer", "nmos", {"css"}, {"vss"}, {"px"}),
    "clamp_string": ("lo_buffer", "pmos", None, {"vdd"}, {"sr"}),
    "clamp_mirror": ("lo_buffer", "pmos", {"px"}, {"vdd"}, {"vxn"}),
    "clamp_sinks": ("lo_buffer", "nmos", {"vxn"}, {"vss"}, {"lop", "lon"}),
    "twin_string": ("bias_gen", "pmos", None, {"vdd"}, {"sa"}),
    "vocmref_string": ("bias_gen", "pmos", None, {"vdd"}, {"so"}),
    "pb_diode": ("bias_gen", "pmos", {"pb"}, {"vdd"}, {"pb"}),
    "vbn_feed": ("bias_gen", "pmos", {"pb"}, {"vdd"}, {"vbn"}),
    "vgcm_feed": ("bias_gen", "pmos", {"pb"}, {"vdd"}, {"vgcm"}),
    "vlocm_feed": ("bias_gen", "pmos", {"pb"}, {"vdd"}, {"vlocm"}),
    "vbp_diode": ("bias_gen", "pmos", {"vbp"}, {"vdd"}, {"vbp"}),
    "vbb_diode": ("bias_gen", "pmos", {"vbb"}, {"vdd"}, {"vbb"}),
    "twin_clamp": ("bias_gen", "nmos", {"csb"}, {"vss"}, {"cmb"}),
    "vocmref_pull": ("bias_gen", "nmos", {"csb"}, {"vss"}, {"tapo"}),
    "cmfb_tail": ("cmfb", "nmos", {"vbn"}, {"vss"}, {"nt"}),
    "cmfb_pair": ("cmfb", "nmos", {"vocm", "vocmref"}, {"nt"}, {"na", "nb"}),
    "output_holds": ("enable", "pmos", None, {"vdd"}, {"ifp", "ifn"}),
}


def cell_nets(subckts, top, path, top_nodes, cell):
    """The instance path of the one instance of `cell` in `top` and a
    function from the cell's own net names to flattened ones."""
    if top not in subckts or cell not in subckts:
        raise DeviceError(f"the netlist defines no subcircuit {top if top not in subckts else cell}")
    sub = subckts[top]
    here = dict(zip(sub.ports, top_nodes))
    found = [e for e in sub.elements if e[0] == "x" and e[3] == cell]
    if len(found) != 1:
        raise DeviceError(f"expected one instance of {cell} in {top}, found {len(found)}")
    _, name, nodes, _, _ = found[0]
    inst = f"{path}.{name}"
    if len(nodes) != len(subckts[cell].ports):
        raise DeviceError(f"{cell} has {len(subckts[cell].ports)} ports, its instance {len(nodes)} nodes")
    ports = dict(zip(subckts[cell].ports, nodes))

    def flat(net):
        if net in ports:
            n = ports[net]
            return "0" if n == "0" else here.get(n, f"{path}.{n}")
        return f"{inst}.{net}"
    return inst, flat


def named(subckts, leaves, top, path, top_nodes, name):
    """The fingers of the device `name` of BLOCK_DEVICES as a Group, on the
    schematic or the extracted block alike; fails where there are none."""
    cell, kind, gates, sources, drains = BLOCK_DEVICES[name]
    inst, flat = cell_nets(subckts, top, path, top_nodes, cell)
    s_set, d_set = ({flat(n) for n in nets} for nets in (sources, drains))
    g_set = None if gates is None else {flat(n) for n in gates}
    group = Group(name, "sg13_lv_" + kind, None, None, None)
    for leaf in leaves:
        if leaf.kind != "mos" or not leaf.path.startswith(inst + ".") or kind not in leaf.model:
            continue
        d, g, s = (leaf.nodes[p] for p in ("d", "g", "s"))
        if (g_set is not None and g not in g_set) or d == s:
            continue
        if s in s_set and d in d_set:
            group.fingers.append(leaf)
        elif d in s_set and s in d_set:
            group.fingers.append(leaf)
            group.flipped.add(leaf.path)
    if not group.fingers:
        gate = "any gate" if gates is None else f"its gate on {'/'.join(sorted(gates))}"
        raise DeviceError(f"{cell} has no {kind.upper()} with {gate} "
                          f"between {'/'.join(sorted(sources))} and {'/'.join(sorted(drains))} ({name})")
    return group
