"""The noise bench's view of the circuit: its plan (frequencies, phases,
windows, limits), each noise source with the nodes it sits across and the
block it is counted in, and the owner of each noise vector that ngspice
writes. Nothing here runs a simulator."""
import bisect
import os

from fagim import devices, flatten, ngspice


F_LO = 2.42e9            # Hz, LO
F_RF = 2.44e9            # Hz, RF tone of the conversion gain
F_IF = 1e6               # Hz, the noise IF
F_IF_GAIN = F_RF - F_LO  # 20 MHz, the conversion-gain IF
PHASES = 32
KMAX = 7                 # LO harmonics of the sidebands taken
LO_EMF_PEAK = 0.15       # V per side: 300 mV differential peak EMF
RF_DBM = -40.0           # available from the 100 Ohm differential source
R_SOURCE = 50.0          # Ohm per side
C_LOAD = "1p"            # per output
IREF = "20u"
WINDOW_PERIODS = 121     # LO periods of the figure window: 50 ns, 122 RF periods, one IF period
# The LO starts at the operating point, where it is at zero; the running LO
# moves the circuit's averages (at ss_hot M1/M2 draw 6.5 % more, PCM must
# fall 39 mV, the M1 gate bias follows with 33 ns), which takes the CMFB
# loop some 150 ns (design note "Noise bench: settling after the LO
# starts"). A coarse settling run covers that; the measured transient starts
# from its last state.
SETTLE_STOP = 3 * WINDOW_PERIODS / F_LO  # s, 150 ns: the LO and the RF tone both back at phase 0
SETTLE_TMAX = 20e-12     # s, the settling run's largest step (the measured run's is 5 ps)
SETTLE_RELTOL = 1e-3     # the settling run's reltol (the sign-off's is 1e-4)
SETTLED_PERIODS = 73     # LO periods of the measured transient before its window (30 ns): it takes up
#                          the difference between the settling run's coarser state and its own
T_STOP = (SETTLED_PERIODS + WINDOW_PERIODS) / F_LO  # s, 80.2 ns; the window starts at LO phase 0
DRIFT_PERIODS = 60       # LO periods of each of the two averages compared for settling
DRIFT_LIMIT = 2e-3       # V: settled when the two averages differ by less
RESIDUAL_LIMIT = 5e-3    # V, the frozen phases' miss of the quad-gate voltages
STEERING_LIMIT = 0.90    # of the tail current, in one device of each pair at the extreme phase
GAIN_AGREEMENT_DB = 1.5  # quasi-static against transistor conversion gain
FEED_H = "10"            # H, DC feeds of the pair gates: 63 MOhm at 1 MHz against lo_input's 10 kOhm
SWEEP_ITC = 100e-6       # A, the tail current of the second DC sweep
SOLVE_ITERATIONS = 6     # Newton iterations of the frozen-phase drive, at most
SOLVE_TOLERANCE = 0.2e-3  # V
SOLVE_STEP = (1e-3, 5e-6)  # finite-difference steps of (half-drive, tail current)
SOLVE_LIMIT = (0.05, 200e-6)  # largest Newton step of each
ROUNDING = 1e-16         # an output density this far below its run's total is rounding
MISMATCH_SHARE = 1e-4    # a source compared through two outputs makes at least this share of each
MISMATCH_LIMIT = 0.05    # its density read through the two may differ this much
MARKER = "fagim-deck-end"

# Blocks by the subcircuit that holds a device (the deepest one listed wins).
BLOCKS = {
    "fagim": "core_other", "mixer_core": "core_other",
    "gm": "gm", "quad": "quad",
    "load": lambda leaf: "rd" if leaf.kind in ("res", "r") else "load",
    "rf_input": "rf_input", "lo_buffer": "lo", "lo_input": "lo",
    "bias_gen": "bias_gen", "cmfb": "cmfb", "enable": "enable",
}
# The blocks that may reach the bench as their extracted layouts.
DRAWN = ["mixer_core", "lo_buffer", "cmfb", "bias_gen", "enable"]
# Ahead of the switches, taken at their own frequencies: the transconductor,
# the bleeders from VDD into its drains (the common-source nodes), the RF
# input network and the signal source.
AHEAD = {"gm", "bleed", "rf_input", "source"}
SHARE_ORDER = ["gm", "quad", "load", "rd", "lo", "bias_gen", "cmfb", "enable", "rf_input", "core_other",
               "bleed", "source_harmonics", "ccs"]
# Shares printed only where the design has such sources (the bleeders).
SHARE_IF_PRESENT = {"bleed"}
# The core's roles (fagim.devices) by block: both bleeders, the one on VBB
# and the one that the CMFB steers from PCM, are the block "bleed".
ROLE_BLOCK = {"gm": "gm", "quad": "quad", "fixed": "load", "steered": "load", "rd": "rd",
              "bleed": "bleed", "bleed_steered": "bleed", "dummy": "core_other"}

# The models' noise components (psp103 and r3_cmc as the kit builds them,
# and ngspice's resistor). Those across the injected terminals are combined
# with their signed transfers; the others are small, sit across other
# terminals, and enter as the phase average of their frozen output density
# (after the switches) or as drain-source white noise (ahead of them).
MOS_ACROSS = {"idid", "ididedge", "igig", "flicker"}
MOS_OTHER = {"igs", "igd", "ibs", "ibd", "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjund", "rjuns"}
RES_ACROSS = {"body thermal noise", "body 1/f noise", "end 1 resistance thermal noise",
              "end 2 resistance thermal noise"}
RES_OTHER = {"end 1 parasitic shot noise", "end 2 parasitic shot noise"}
PLAIN_ACROSS = {"thermal", "1overf"}


class BenchError(Exception):
    """A check of the bench that missed, or an input it cannot use."""


def is_flicker(component):
    return "flicker" in component or "1/f" in component or "1overf" in component


def spice_number(text):
    """A SPICE value such as 10f, 1.5p, 2meg, 3e-15."""
    try:
        return flatten.spice_value(text)
    except flatten.NetlistError as err:
        raise BenchError(str(err)) from None


# ---------------------------------------------------------------- the circuit

class Source:
    """A noise source: a device or bench resistor, and the nodes its injected
    current sits across (it leaves node a and enters node b)."""

    def __init__(self, key, block, kind, a, b, inner):
        self.key = key      # its noise vectors are onoise_<key>... (kit devices: onoise_<letter>.<key>.<inner>_...)
        self.block = block
        self.kind = kind    # mos, res (kit), r (plain resistor)
        self.a = a
        self.b = b
        self.inner = inner  # the element inside a kit device whose components are the device's own

    @property
    def ahead(self):
        return self.block in AHEAD


class Design:
    """What the bench needs to know of the circuit, all read from the netlist."""

    TOP_NODES = ["vdd", "0", "rfp", "rfn", "lop_in", "lon_in", "ifp", "ifn", "iref", "en"]
    # Nodes held by ideal sources in the bench decks: no current injected there.
    AC_GROUND = {"0", "vdd", "en", "rfp_s", "rfn_s", "lop_s", "lon_s", "cm", "vdh", "drvp", "drvn"}

    def __init__(self, root, netlist_path, top_file=None):
        # The top (fagim) is the project's own cells/fagim.spice unless a test names another.
        self.top_file = top_file or os.path.join(root, "cells", "fagim.spice")
        subckts = flatten.read_subckts([netlist_path, self.top_file])
        if "fagim" not in subckts:
            raise BenchError(f"{self.top_file} defines no subcircuit fagim")
        self.leaves = flatten.flatten(subckts, "fagim", "xdut", self.TOP_NODES)
        # The core's devices by their terminal nets, fingers merged into
        # transistors (fagim.devices): the same on the schematic and on the
        # extracted layout, where the core is one flat subcircuit.
        _, self.core_nets = devices.core_nets(subckts, "fagim", "xdut", self.TOP_NODES)
        self.form = devices.core_form(subckts)
        forms = devices.drawn_forms(subckts, DRAWN)
        forms["mixer_core"] = self.form
        self.extracted = [cell for cell in DRAWN if forms[cell] == "extracted layout"]
        self.groups = devices.groups(self.leaves, self.core_nets)
        in_group = {leaf.path: ROLE_BLOCK[g.role] for gs in self.groups.values() for g in gs for leaf in g.fingers}
        for leaf in self.leaves:
            if leaf.path in in_group:
                leaf.block = in_group[leaf.path]
            elif devices.in_core(leaf):
                leaf.block = "core_other"
            else:
                leaf.block = flatten.block_of(leaf, BLOCKS)
        top = subckts["fagim"]
        port = dict(zip(top.ports, self.TOP_NODES))

        def ports_of(child):
            found = [e for e in top.elements if e[0] == "x" and e[3] == child]
            if len(found) != 1:
                raise BenchError(f"{self.top_file}: expected one instance of {child} in fagim, found {len(found)}")
            mapped = {}
            for p, n in zip(subckts[child].ports, found[0][2]):
                mapped[p] = "0" if n == "0" else port.get(n, f"xdut.{n}")
            return mapped

        named = {}
        for child, wanted in (("lo_input", ("lpg", "lng")), ("cmfb", ("pcm",))):
            mapped = ports_of(child)
            for p in wanted:
                if p not in mapped:
                    raise BenchError(f"{child} has no port {p.upper()}")
                named[p] = mapped[p]
        self.lpg, self.lng = named["lpg"], named["lng"]
        self.lop, self.lon = self.core_nets["lop"], self.core_nets["lon"]
        self.pcm = named["pcm"]
        if (self.core_nets["outp"], self.core_nets["outn"]) != ("ifp", "ifn"):
            raise BenchError("mixer_core's OUTP/OUTN are not fagim's IF pins IFP/IFN")

        self.mos = [leaf for leaf in self.leaves if leaf.kind == "mos"]
        # Whole transistors, not fingers: the steering and the common-source
        # term are formulas for a whole switch.
        self.quad = self.groups["quad"]
        self.gm = self.groups["gm"]
        # The bleeders (none in the cells yet): PMOS from VDD into CSP and CSN.
        self.bleed = self.groups["bleed"] + self.groups["bleed_steered"]
        self.pairs = devices.check_core(self.groups)
        self.cs_nodes = sorted(self.pairs)
        if {g.g for g in self.quad} != {self.lop, self.lon}:
            raise BenchError("the quad's gates are not mixer_core's LOP and LON")
        try:
            pair = devices.named(subckts, self.leaves, "fagim", "xdut", self.TOP_NODES, "lo_pair")
        except devices.DeviceError as err:
            raise BenchError(str(err)) from None
        tails = {leaf.nodes["d" if leaf.path in pair.flipped else "s"] for leaf in pair.fingers}
        if {leaf.nodes["g"] for leaf in pair.fingers} != {self.lpg, self.lng} or len(tails) != 1:
            raise BenchError("the LO buffer has no pair on LPG/LNG with one tail node")
        self.tail = tails.pop()

        self.sources = []
        for leaf in self.leaves:
            if leaf.kind == "mos":
                self.sources.append(Source(leaf.path, leaf.block, "mos", leaf.nodes["d"], leaf.nodes["s"],
                                           flatten.KIT_DEVICES[leaf.model][2]))
            elif leaf.kind == "res":
                self.sources.append(Source(leaf.path, leaf.block, "res", leaf.nodes["1"], leaf.nodes["2"],
                                           flatten.KIT_DEVICES[leaf.model][2]))
            elif leaf.kind == "r" and not devices.is_open(leaf):
                self.sources.append(Source(leaf.path, leaf.block, "r", leaf.nodes["p"], leaf.nodes["n"], None))
        for name, a, b, block in (("rrp", "rfp_s", "rfp", "source"), ("rrn", "rfn_s", "rfn", "source"),
                                  ("rlp", "lop_s", "lop_in", "lo"), ("rln", "lon_s", "lon_in", "lo")):
            self.sources.append(Source(name, block, "r", a, b, None))

        # Wire and layout capacitors on the common-source nodes count in C_CS.
        self.caps_on_cs = {cs: 0.0 for cs in self.cs_nodes}
        for leaf in self.leaves:
            on = [cs for cs in self.cs_nodes if cs in leaf.nodes.values()]
            if on and leaf.kind == "c":
                for cs in on:
                    self.caps_on_cs[cs] += spice_number(leaf.value)
            elif on and leaf.kind == "cap":
                raise BenchError(f"{leaf.path}: a kit capacitor on a common-source node is not counted in C_CS")

        # Nodes to inject a unit current into, and which frequencies each needs.
        self.inject = {}
        for src in self.sources:
            for node in (src.a, src.b):
                if node in self.AC_GROUND:
                    continue
                need = self.inject.setdefault(node, set())
                need.add("if")
                if src.ahead:
                    need.add("sidebands")
        for node in ("ifp", "ifn"):
            self.inject.setdefault(node, set()).update({"if", "sidebands", "gain"})
        self.inject_nodes = sorted(self.inject)
        # What each .ac run writes: the differential IF output, the
        # common-source nodes (a second view of the sources, which sees those
        # ahead of the switches at every phase) and the differential RF pins.
        self.outputs = [("diff", "v(ifp)-v(ifn)")] + [(cs, f"v({cs})") for cs in self.cs_nodes] + \
            [("pins", "v(rfp)-v(rfn)")]
        self.noise_outputs = [("diff", "v(ifp,ifn)")] + [(cs, f"v({cs})") for cs in self.cs_nodes]



# ---------------------------------------------------------------- the noise vectors' owners

def make_owners(design):
    """A function from a noise vector name (after 'onoise_') to (source key,
    component); for an element inside a kit device that is not its own noise
    element (a capacitor's series resistor), ('other:' + block, the rest of
    the name after the device, such as 'r1_thermal')."""
    plain = {s.key: s for s in design.sources if s.kind == "r"}
    kit = {s.key: s for s in design.sources if s.kind in ("mos", "res")}
    kit_paths = sorted((leaf.path for leaf in design.leaves if leaf.kind in ("mos", "res", "cap")),
                       key=len, reverse=True)
    block_of_path = {leaf.path: leaf.block for leaf in design.leaves}
    # The extraction's opens on floating conductors: no source of the design,
    # their noise (4kT/R at a teraohm) counted with the block's other noise.
    opens = {leaf.path: leaf.block for leaf in design.leaves if devices.is_open(leaf)}

    def owners(rest):
        for key, block in opens.items():
            if rest == key or rest.startswith(key + "_"):
                return "other:" + block, rest[len(key) + 1:]
        for key in plain:
            if rest == key:
                return key, ""
            if rest.startswith(key + "_"):
                return key, rest[len(key) + 1:]
        if len(rest) > 2 and rest[1] == ".":
            inner_path = rest[2:]
            for path in kit_paths:
                if inner_path.startswith(path + "."):
                    tail = inner_path[len(path) + 1:]
                    src = kit.get(path)
                    if src is not None and tail.startswith(src.inner + "_"):
                        return path, tail[len(src.inner) + 1:]
                    return "other:" + block_of_path[path], tail
        raise BenchError(f"the noise vector onoise_{rest} belongs to no device of the netlist")

    return owners


def component_group(src, component):
    """white, flicker or other, for a component of one of the design's sources."""
    if src.kind == "mos":
        across, other = MOS_ACROSS, MOS_OTHER
    elif src.kind == "res":
        across, other = RES_ACROSS, RES_OTHER
    else:
        across, other = PLAIN_ACROSS, set()
    if component in across:
        return "flicker" if is_flicker(component) else "white"
    if component in other:
        return "other"
    raise BenchError(f"the noise component {component!r} of {src.key} is not known to the bench")


def split_noise(path, design, owners):
    """Output densities (V^2/Hz) of one single-frequency .noise run at F_IF,
    by source key and group (white, flicker, other), and the run's total.
    Fails unless the parts add up to the total."""
    plot, names, values = ngspice.read_raw(path)
    if plot != "Noise Spectral Density Curves" or values.shape[0] != 1:
        raise BenchError(f"{path}: plot {plot!r} with {values.shape[0]} points, expected one noise density point")
    row = values[0]
    if "frequency" not in names or abs(row[names.index("frequency")] / F_IF - 1) > 1e-9:
        raise BenchError(f"{path}: not a noise density at {F_IF:g} Hz")
    if "onoise_spectrum" not in names:
        raise BenchError(f"{path}: no onoise_spectrum")
    spectrum = float(row[names.index("onoise_spectrum")]) ** 2
    vectors = [(name, float(v)) for name, v in zip(names, row)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    sorted_names = sorted({name for name, _ in vectors})

    def is_total(name):
        # A device's total has its components as NAME_component.
        i = bisect.bisect_left(sorted_names, name + "_")
        return i < len(sorted_names) and sorted_names[i].startswith(name + "_")

    by_key = {s.key: s for s in design.sources}
    result = {}
    total = 0.0
    for name, value in vectors:  # the model may repeat a component name (psp103's two "flicker")
        if is_total(name):
            continue
        key, component = owners(name[len("onoise_"):])
        if key.startswith("other:"):
            # noise of no source of the design, kept apart as flicker or not by its label
            group = "flicker" if is_flicker(component) else "other"
        else:
            group = component_group(by_key[key], component)
        result.setdefault(key, {"white": 0.0, "flicker": 0.0, "other": 0.0})[group] += value * value
        total += value * value
    if abs(total - spectrum) > 1e-6 * spectrum:
        raise BenchError(f"{path}: the sources' densities add to {total:.6g}, the run's total is {spectrum:.6g} V^2/Hz")
    return result, spectrum
