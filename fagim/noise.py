"""Command bench `noise`: frozen-LO-phase estimate of Fagim's DSB noise figure at a 1 MHz IF.

ngspice has no periodic noise analysis, so the figure is an estimate
(quasi-static), built as the architecture's "Frozen-phase noise estimate"
lays it out:

1. A transient of the whole mixer with the LO running and the -40 dBm RF
   tone (which gives the transistor conversion gain at the 20 MHz IF). The
   operating point has the LO at zero, and the running LO moves the
   circuit's averages (M1/M2 see more V_DS, the CMFB must move PCM, the M1
   gate bias follows its 20 kOhm and 1 pF), which takes some 150 ns to
   settle at ss_hot (design note "Noise bench: settling after the LO
   starts"). So a settling run at a coarser step (20 ps, reltol 1e-3) goes
   from the operating point for 150 ns, three IF periods, after which the
   LO and the RF tone are both at phase 0 again; the measured transient
   (5 ps) starts from its last state (.ic of every node) and runs 80 ns,
   the window's 121 LO periods after 73.
   Once the cycle-averaged output common mode and PCM have settled (their
   averages over the last two spans of 60 LO periods within 2 mV), the
   quad-gate voltages V(LOP), V(LON) are taken at 32 LO phases, averaged
   over the last 121 LO periods.
2. At each phase the LO buffer's pair gates, behind lo_input (whose
   coupling capacitors block DC), are driven at DC through 10 H feeds, so
   that lo_input stays in the circuit above DC, to reproduce both quad-gate
   voltages. The running LO also moves the quad-gate common mode at
   2*f_LO through capacitive currents, which no DC gate voltage gives: a DC
   current drawn from the buffer's tail stands for them (design note
   "Frozen LO phases: the quad-gate common mode"). The worst residual and
   the quad's steering at the extreme phases are printed and checked.
3. At each phase .ac gives the signed transfer from a unit current across
   each noise source (drain-source of each MOS, the ends of each resistor,
   the 100 Ohm source and the LO source terminations) to V(IFP) - V(IFN),
   and .noise at 1 MHz gives each source's density, split by the model's
   own labels into its flicker and white parts. Sources ahead of the
   switches (gm, the bleeders from VDD into the common-source nodes, on
   VBB or steered on PCM, rf_input, the signal source) are also taken at
   k*f_LO -+ f_IF, k <= 7. Each transfer is taken to the IF output through
   the phase-averaged output admittance (design note "Frozen LO phases:
   the IF output cannot follow the LO"). fagim.frozen combines them:
   F_DSB = total output noise / the signal source's k = +-1 part, the
   source at 290 K. nf_dsb_qs_db is that quasi-static figure; nf_dsb_db
   adds the quad's common-source-capacitance flicker path, with C_CS from
   the simulated netlist's operating point. qs_gain_db, the quasi-static
   conversion gain, must agree with the transistor one within 1.5 dB.
   Each share of F - 1 by block (share_<block>: gm, quad, load, rd, lo,
   bias_gen, cmfb, rf_input, core_other, bleed where the core has
   bleeders, source_harmonics, ccs) is printed with its thermal part, the
   white densities through c_0 and the sidebands (the models' shot noise
   counted with them), and its flicker part, through c_0 alone
   (share_<block>_thermal, share_<block>_flicker; they add to the share).
4. Before the figure is trusted: one rppd alone gives 4kT/R, one MOS makes
   drain noise, and in the mixer every resistor and every MOS that carries
   current makes noise.

It runs from the project root with the sign-off's environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP),
writes only in SIGNOFF_DIR, prints `name = number` figures and exits
non-zero when a simulation fails or a check misses.
"""
import bisect
import math
import os
import re
import sys

import numpy as np

from fagim import devices, flatten, frozen, ngspice, tones, transient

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


# ---------------------------------------------------------------- the decks

def environment():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} not set")
    env = {k: os.environ[k] for k in need}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            raise BenchError(f"{k} names no file: {env[k]}")
    if not os.path.isdir(env["SIGNOFF_DIR"]):
        raise BenchError(f"SIGNOFF_DIR is no folder: {env['SIGNOFF_DIR']}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp"] = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    env["root"] = os.getcwd()
    return env


OUR_FILES = re.compile(r"^(settle\.(sp|log|raw)|tran\.(sp|log|dat)|check(\.sp|\.log|_.*\.raw)|solve_.*|sweep\d\.dat|"
                       r"noise_\d+\.(sp|log)|noise_\d+_.*\.raw|op_\d+\.raw|ac_\d+\.dat)$")


def clean(folder):
    """Remove what an earlier run of this bench left in the run folder."""
    for name in os.listdir(folder):
        if OUR_FILES.match(name):
            os.remove(os.path.join(folder, name))


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def deck_head(env, design, title):
    return [f"* {title} (written by fagim.noise)",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {design.top_file}",
            f"VDD vdd 0 dc {env['vdd']:.6g}",
            f"IREF vdd iref dc {IREF}",
            f"VEN en 0 dc {env['vdd']:.6g}",
            "xdut vdd 0 rfp rfn lop_in lon_in ifp ifn iref en fagim",
            f"CLP ifp 0 {C_LOAD}",
            f"CLN ifn 0 {C_LOAD}",
            f"RRP rfp_s rfp {R_SOURCE:g}",
            f"RRN rfn_s rfn {R_SOURCE:g}",
            f"RLP lop_s lop_in {R_SOURCE:g}",
            f"RLN lon_s lon_in {R_SOURCE:g}"]


def rf_peak():
    """Per-side EMF peak of RF_DBM available from the 2 x R_SOURCE source."""
    p = 10 ** (RF_DBM / 10) * 1e-3
    return math.sqrt(8 * 2 * R_SOURCE * p) / 2


TRAN_VECTORS = ["ifp", "ifn", "pcm", "lop", "lon", "lpg", "lng", "rfp", "rfn"]


def running_sources():
    """The RF tone and the LO, both at phase 0 at t = 0."""
    a = rf_peak()
    return [f"VRP rfp_s 0 dc 0 sin(0 {a:.6g} {F_RF:.6g})",
            f"VRN rfn_s 0 dc 0 sin(0 {-a:.6g} {F_RF:.6g})",
            f"VLP lop_s 0 dc 0 sin(0 {LO_EMF_PEAK:g} {F_LO:.6g})",
            f"VLN lon_s 0 dc 0 sin(0 {-LO_EMF_PEAK:g} {F_LO:.6g})"]


def settle_deck(env, design):
    """The settling run: from the operating point (the LO at zero) with the
    LO and the RF tone running for SETTLE_STOP, at a coarser step; it writes
    every node voltage of its last few points to settle.raw."""
    lines = deck_head(env, design, "Fagim noise bench: settling with the LO running, coarse")
    lines += running_sources()
    lines += [".control",
              "set filetype=ascii",
              f"option reltol={SETTLE_RELTOL:g}",
              f"tran 10p {SETTLE_STOP:.6g} {SETTLE_STOP - 1e-9:.6g} {SETTLE_TMAX:.6g}",
              "write settle.raw all",
              f"echo {MARKER}",
              ".endc", ".end"]
    return lines


def settled_state(raw):
    """.ic lines that start the measured transient at the settling run's
    last point (t = SETTLE_STOP, where the LO and the RF tone are at phase
    0 as at t = 0): every node voltage but those held by ideal sources and
    the models' internal nodes."""
    try:
        return transient.settled_state(raw, SETTLE_STOP, Design.AC_GROUND)
    except transient.BenchError as err:
        raise BenchError(str(err)) from None


def transient_deck(env, design, start):
    """The measured transient, from the settled state `start` (.ic lines)."""
    node = {"ifp": "ifp", "ifn": "ifn", "pcm": design.pcm, "lop": design.lop, "lon": design.lon,
            "lpg": design.lpg, "lng": design.lng, "rfp": "rfp", "rfn": "rfn"}
    save = [f"v({node[k]})" for k in TRAN_VECTORS]
    lines = deck_head(env, design, "Fagim noise bench: transient with the LO running, from the settled state")
    lines += running_sources()
    lines += ["* the settling run's last state (settle.sp)"] + start
    lines += [".save " + " ".join(save),
              ".control",
              f"tran 2p {T_STOP:.9g} 0 5p",
              "wrdata tran.dat " + " ".join(save),
              f"echo {MARKER}",
              ".endc", ".end"]
    return lines


def selfcheck_deck(env):
    return ["* Fagim noise bench: the kit's resistor and transistor make noise (written by fagim.noise)",
            f".include {env['SIGNOFF_HEADER']}",
            "* one rppd alone (an R_D half), no DC current",
            "XRT rt 0 0 rppd w=1u l=5u b=0",
            "IRT 0 rt dc 0 ac 0",
            "* one NMOS finger of the quad, saturated, drain fed through a noiseless 10 H",
            f"VDM vd 0 dc {env['vdd']:.6g}",
            "LDM vd dm 10",
            "VGM gm 0 dc 0.6",
            "XMT dm gm 0 0 sg13_lv_nmos w=7.5u l=0.2u ng=1",
            "CDM dm 0 1n",
            "IMT 0 dm dc 0 ac 0",
            ".control",
            "set filetype=ascii",
            "set numdgt=10",
            "op",
            "echo fagim-point 0",
            "print @n.xmt.nsg13_lv_nmos[ids] @n.xmt.nsg13_lv_nmos[gm]",
            f"noise v(rt) irt lin 1 {F_IF:g} {F_IF:g} 1",
            "write check_rppd.raw all",
            "alter @irt[acmag] = 1",
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "echo fagim-point 1",
            "print real(v(rt)) imag(v(rt))",
            "alter @irt[acmag] = 0",
            f"noise v(dm) imt lin 1 {F_IF:g} {F_IF:g} 1",
            "write check_mos.raw all",
            "alter @imt[acmag] = 1",
            f"ac lin 1 {F_IF:g} {F_IF:g}",
            "echo fagim-point 2",
            "print real(v(dm)) imag(v(dm))",
            f"echo {MARKER}",
            ".endc", ".end"]


def frozen_head(env, design, title, vcm):
    lines = deck_head(env, design, title)
    lines += ["VRP rfp_s 0 dc 0 ac 0",
              "VRN rfn_s 0 dc 0 ac 0 180",
              "VLP lop_s 0 dc 0",
              "VLN lon_s 0 dc 0",
              "* DC drive of the LO buffer's pair gates behind lo_input, through feeds",
              "* that leave lo_input's coupling and bias in the circuit above DC",
              f"VCM cm 0 dc {vcm:.9g}",
              "VDH vdh 0 dc 0",
              "EP drvp cm vdh 0 1",
              "EN drvn cm vdh 0 -1",
              f"LDP drvp {design.lpg} {FEED_H}",
              f"LDN drvn {design.lng} {FEED_H}",
              "* the common-mode current of the running LO, drawn from the buffer's tail",
              f"ITC {design.tail} 0 dc 0"]
    return lines


def sweep_deck(env, design, vcm):
    lines = frozen_head(env, design, "Fagim noise bench: frozen-phase drive, DC sweeps", vcm)
    lines += [".control", "set filetype=ascii",
              "op", "write solve_op.raw all",
              "dc vdh -0.3 0.3 0.002",
              f"wrdata sweep0.dat v({design.lop}) v({design.lon})",
              f"alter @itc[dc] = {SWEEP_ITC:g}",
              "dc vdh -0.3 0.3 0.002",
              f"wrdata sweep1.dat v({design.lop}) v({design.lon})",
              f"echo {MARKER}", ".endc", ".end"]
    return lines


def newton_deck(env, design, vcm, drives, nodeset):
    lines = frozen_head(env, design, "Fagim noise bench: frozen-phase drive, one Newton step", 0.0)
    lines += nodeset
    lines += [".control", "set numdgt=10"]
    dv, di = SOLVE_STEP
    point = 0
    for j, (vdh, itc) in enumerate(drives):
        for ddv, ddi in ((0, 0), (dv, 0), (0, di)):
            lines += [f"alter @vcm[dc] = {vcm[j]:.9g}",
                      f"alter @vdh[dc] = {vdh + ddv:.9g}",
                      f"alter @itc[dc] = {itc + ddi:.9g}",
                      "op",
                      f"echo fagim-point {point}",
                      f"print v({design.lop}) v({design.lon})"]
            point += 1
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return lines


def op_params(design):
    """Operating-point quantities printed at each phase: drain current and
    gm of each MOS, and each capacitance at the common-source nodes."""
    params = []
    for leaf in design.mos:
        base = f"@{leaf.ngspice_name}"
        params += [f"{base}[ids]", f"{base}[gm]"]
        if leaf.nodes["s"] in design.cs_nodes:
            params += [f"{base}[css]", f"{base}[cgsol]", f"{base}[cjs]"]
        if leaf.nodes["d"] in design.cs_nodes:
            params += [f"{base}[cdd]", f"{base}[cgdol]", f"{base}[cjd]"]
    return params


def ac_plan(design):
    """The (node or 'emf', kind, frequencies) of each .ac run at a phase, in order."""
    lower = [k * F_LO - F_IF for k in range(1, KMAX + 1)]
    upper = [k * F_LO + F_IF for k in range(1, KMAX + 1)]
    plan = []
    for node in design.inject_nodes:
        need = design.inject[node]
        plan.append((node, "if", [F_IF]))
        if "sidebands" in need:
            plan.append((node, "lower", lower))
            plan.append((node, "upper", upper))
        if "gain" in need:
            plan.append((node, "gain_if", [F_IF_GAIN]))
            plan.append((node, "gain_rf", [F_RF]))
    plan.append(("emf", "rf", [F_RF]))
    return plan


def ac_command(freqs):
    if len(freqs) == 1:
        return f"ac lin 1 {freqs[0]:.10g} {freqs[0]:.10g}"
    return f"ac lin {len(freqs)} {freqs[0]:.10g} {freqs[-1]:.10g}"  # equally spaced by f_LO


def noise_deck(env, design, vcm, drives, nodeset, phase_list, tag):
    lines = frozen_head(env, design, f"Fagim noise bench: frozen LO phases, {tag}", 0.0)
    index = {node: m for m, node in enumerate(design.inject_nodes)}
    for node, m in index.items():
        lines.append(f"IINJ{m} 0 {node} dc 0 ac 0")
    lines += nodeset
    outs = " ".join(expr for _, expr in design.outputs)
    params = op_params(design)
    lines += [".control", "set filetype=ascii", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite"]
    for j in phase_list:
        vdh, itc = drives[j]
        lines += [f"alter @vcm[dc] = {vcm[j]:.9g}",
                  f"alter @vdh[dc] = {vdh:.9g}",
                  f"alter @itc[dc] = {itc:.9g}",
                  "op",
                  f"write op_{j}.raw all",
                  f"echo fagim-phase {j}"]
        for k in range(0, len(params), 8):
            lines.append("print " + " ".join(params[k:k + 8]))
        for i, (name, expr) in enumerate(design.noise_outputs):
            lines += [f"noise {expr} vrp lin 1 {F_IF:g} {F_IF:g} 1",
                      f"write noise_{j}_{i}.raw all",
                      "destroy all"]
        current = None
        for node, kind, freqs in ac_plan(design):
            if node != current:
                if current is not None and current != "emf":
                    lines += [f"alter @iinj{index[current]}[acmag] = 0", "destroy all"]
                if node == "emf":
                    lines += ["alter @vrp[acmag] = 1", "alter @vrn[acmag] = 1"]
                else:
                    lines.append(f"alter @iinj{index[node]}[acmag] = 1")
                current = node
            # (single-frequency runs apart: a two-point linear sweep drops its last point)
            lines += [ac_command(freqs), f"wrdata ac_{j}.dat {outs}"]
        lines += ["alter @vrp[acmag] = 0", "alter @vrn[acmag] = 0", "destroy all"]
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return lines


# ---------------------------------------------------------------- reading results

def nodesets(raw):
    """.nodeset lines for every node voltage of an operating point: they
    start each later operating point near the solution, so that the many
    .ac and .noise runs do not each search from scratch."""
    plot, names, values = ngspice.read_raw(raw)
    if plot != "Operating Point":
        raise BenchError(f"{raw}: plot {plot!r}, expected the operating point")
    out = []
    for name, value in zip(names, values[0]):
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node in Design.AC_GROUND or "#" in node:
                continue
            out.append(f".nodeset v({node})={value:.9g}")
    if not out:
        raise BenchError(f"{raw}: no node voltages")
    return out


def read_ac(folder, design, j):
    """Transfers at phase j: {(node, kind): {output: complex array over its frequencies}}."""
    path = os.path.join(folder, f"ac_{j}.dat")
    blocks = ngspice.read_wrdata_blocks(path, len(design.outputs))
    plan = ac_plan(design)
    if len(blocks) != len(plan):
        raise BenchError(f"{path}: {len(blocks)} AC blocks, expected {len(plan)}")
    out = {}
    for (node, kind, freqs), (f, data) in zip(plan, blocks):
        if len(f) != len(freqs) or np.max(np.abs(np.asarray(f) / np.asarray(freqs) - 1)) > 1e-6:
            raise BenchError(f"{path}: the block of {node} ({kind}) is at {list(f)} Hz, expected {freqs}")
        out[(node, kind)] = {o: data[:, i] for i, (o, _) in enumerate(design.outputs)}
    return out


KIND_POINTS = {"if": 1, "lower": KMAX, "upper": KMAX, "gain_if": 1, "gain_rf": 1, "rf": 1}


def transfer(ac, node, kind, output):
    """V(output) per unit current into node; zero into an AC ground."""
    if node in Design.AC_GROUND:
        return np.zeros(KIND_POINTS[kind], complex)
    return ac[(node, kind)][output]


def source_transfer(ac, src, kind, output):
    """Signed transfer of a source's current (leaving a, entering b) to an output."""
    return transfer(ac, src.b, kind, output) - transfer(ac, src.a, kind, output)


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


def read_sweeps(folder):
    out = []
    for name in ("sweep0.dat", "sweep1.dat"):
        v, w = tones.read_wrdata(os.path.join(folder, name), ["lop", "lon"])
        out.append((v, w["lop"], w["lon"]))
    return out


# ---------------------------------------------------------------- the steps

def initial_drive(sweeps, targets):
    """First guess of (half-drive vdh, tail current itc) at each phase from
    two DC sweeps of vdh, at itc = 0 and SWEEP_ITC."""
    (v0, p0, n0), (v1, p1, n1) = sweeps
    d0 = p0 - n0
    if not np.all(np.diff(d0) > 0):
        raise BenchError("V(LOP) - V(LON) does not rise with the pair-gate drive at every point of the DC sweep")
    out = []
    for lop, lon in zip(targets["lop"], targets["lon"]):
        vdh = float(np.interp(lop - lon, d0, v0))
        cm0 = float(np.interp(vdh, v0, (p0 + n0) / 2))
        cm1 = float(np.interp(vdh, v1, (p1 + n1) / 2))
        if cm1 == cm0:
            raise BenchError("the tail current does not move the quad-gate common mode")
        out.append([vdh, SWEEP_ITC * ((lop + lon) / 2 - cm0) / (cm1 - cm0)])
    return np.array(out)


def solve_drive(env, design, targets, vcm):
    """Newton iterations on (vdh, itc) at each phase until both quad-gate
    voltages match the transient's within SOLVE_TOLERANCE, or
    SOLVE_ITERATIONS have run (the noise runs' own operating points give
    the residual that is checked)."""
    folder = env["SIGNOFF_DIR"]
    ngspice.run(write(folder, "solve_sweep.sp", sweep_deck(env, design, float(np.mean(vcm)))), folder, MARKER)
    nodeset = nodesets(os.path.join(folder, "solve_op.raw"))
    drives = initial_drive(read_sweeps(folder), targets)
    keys = (f"v({design.lop})", f"v({design.lon})")
    for iteration in range(SOLVE_ITERATIONS):
        name = f"solve_{iteration}.sp"
        log = ngspice.run(write(folder, name, newton_deck(env, design, vcm, drives, nodeset)), folder, MARKER)
        groups = ngspice.read_prints(log, "fagim-point")
        worst = 0.0
        new = drives.copy()
        for j in range(PHASES):
            vals = []
            for k in range(3):
                g = groups.get(3 * j + k, {})
                if keys[0] not in g or keys[1] not in g:
                    raise BenchError(f"{name}: no quad-gate voltages printed for phase {j}")
                vals.append(np.array([g[keys[0]], g[keys[1]]]))
            target = np.array([targets["lop"][j], targets["lon"][j]])
            worst = max(worst, float(np.max(np.abs(vals[0] - target))))
            jac = np.column_stack([(vals[1] - vals[0]) / SOLVE_STEP[0], (vals[2] - vals[0]) / SOLVE_STEP[1]])
            new[j] = drives[j] + frozen.drive_step(target, vals[0], jac, SOLVE_LIMIT)
        if worst <= SOLVE_TOLERANCE:
            break
        drives = new
    return drives, nodeset


def check_settled(drifts):
    """Fail on the signal whose cycle average moved most, if it moved more
    than DRIFT_LIMIT between the last two spans of DRIFT_PERIODS LO periods."""
    name = max(drifts, key=lambda k: abs(drifts[k]))
    if abs(drifts[name]) > DRIFT_LIMIT:
        raise BenchError(f"the cycle-averaged {name} still moves {drifts[name] * 1e3:.2f} mV between the last two "
                         f"spans of {DRIFT_PERIODS} LO periods (limit {DRIFT_LIMIT * 1e3:g} mV): not settled")
    return name, drifts[name]


def analyse_transient(folder):
    t, v = tones.read_wrdata(os.path.join(folder, "tran.dat"), TRAN_VECTORS)
    if t[-1] < T_STOP * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, before {T_STOP:g} s")
    period = 1 / F_LO
    settled = check_settled({"output common mode": tones.drift(t, (v["ifp"] + v["ifn"]) / 2, period, T_STOP,
                                                               DRIFT_PERIODS),
                             "PCM": tones.drift(t, v["pcm"], period, T_STOP, DRIFT_PERIODS)})
    t0 = T_STOP - WINDOW_PERIODS * period
    out_if = tones.phasor(t, v["ifp"] - v["ifn"], F_IF_GAIN, t0, T_STOP)
    pins = tones.phasor(t, v["rfp"] - v["rfn"], F_RF, t0, T_STOP)
    if abs(pins) == 0:
        raise BenchError("no RF voltage across the input pins in the transient")
    targets = {k: frozen.phase_average(t, v[k], F_LO, t0, WINDOW_PERIODS, PHASES) for k in ("lop", "lon", "lpg", "lng")}
    return {"gain": abs(out_if) / abs(pins), "targets": targets, "drift": settled[1],
            "lo_amp": abs(tones.phasor(t, v["lop"] - v["lon"], F_LO, t0, T_STOP))}


def check_kit_noise(folder, log, temp_k):
    """One rppd alone gives 4kT/R within 5 %; one NMOS makes white drain
    noise between 0.25 and 4 times 4kT*gm, and flicker noise."""
    prints = ngspice.read_prints(log, "fagim-point")
    try:
        ids = prints[0]["@n.xmt.nsg13_lv_nmos[ids]"]
        gm = prints[0]["@n.xmt.nsg13_lv_nmos[gm]"]
        z_r = complex(prints[1]["real(v(rt))"], prints[1]["imag(v(rt))"])
        z_m = complex(prints[2]["real(v(dm))"], prints[2]["imag(v(dm))"])
    except KeyError as err:
        raise BenchError(f"check.log: {err.args[0]} was not printed") from None
    kt4 = 4 * frozen.BOLTZMANN * temp_k

    def parts(name, prefix, across):
        plot, names, values = ngspice.read_raw(os.path.join(folder, name))
        white = flick = 0.0
        for vec, v in zip(names, values[0]):
            comp = vec[len(prefix) + 1:] if vec.startswith(prefix + "_") else None
            if comp in across:
                if is_flicker(comp):
                    flick += v * v
                else:
                    white += v * v
        return white, flick

    w_r, _ = parts("check_rppd.raw", "onoise_n.xrt.nr1", RES_ACROSS)
    ratio = w_r / (kt4 * z_r.real) if z_r.real > 0 else float("nan")
    w_m, f_m = parts("check_mos.raw", "onoise_n.xmt.nsg13_lv_nmos", MOS_ACROSS)
    gamma = w_m / abs(z_m) ** 2 / (kt4 * gm) if abs(z_m) > 0 and gm > 0 else float("nan")
    misses = []
    if not abs(ratio - 1) <= 0.05:
        misses.append(f"one rppd alone makes {ratio:.3f} x 4kT/R (R = {z_r.real:.1f} Ohm), not within 5 %")
    if not (ids > 1e-6 and f_m > 0 and 0.25 <= gamma <= 4):
        misses.append(f"one NMOS at {ids * 1e6:.0f} uA makes white drain noise {gamma:.3g} x 4kT*gm and flicker "
                      f"{f_m:.3g} V^2/Hz: not the noise of a transistor")
    return ratio, gamma, misses


def crossings(v_diff):
    """Phase indices nearest the two zero crossings of the differential LO."""
    v = np.asarray(v_diff, float)
    n = len(v)
    out = []
    for j in range(n):
        a, b = v[j], v[(j + 1) % n]
        if (a <= 0 < b) or (a >= 0 > b):
            out.append(j if abs(a) <= abs(b) else (j + 1) % n)
    if len(out) != 2:
        raise BenchError(f"the differential LO crosses zero {len(out)} times in a period, not twice")
    return out


class Phases:
    """What the noise runs gave at the frozen phases."""

    def __init__(self, folder, design, prints, n):
        owners = make_owners(design)
        self.n = n
        self.lo = {"lop": np.zeros(n), "lon": np.zeros(n)}
        self.ops, self.noise, self.ac = [], [], []
        self.spectrum = {o: np.zeros(n) for o, _ in design.noise_outputs}
        params = [p.lower() for p in op_params(design)]
        for j in range(n):
            plot, names, values = ngspice.read_raw(os.path.join(folder, f"op_{j}.raw"))
            if plot != "Operating Point":
                raise BenchError(f"op_{j}.raw holds {plot!r}, not an operating point")
            volts = dict(zip(names, values[0]))
            for key, node in (("lop", design.lop), ("lon", design.lon)):
                if f"v({node})" not in volts:
                    raise BenchError(f"op_{j}.raw has no V({node})")
                self.lo[key][j] = volts[f"v({node})"]
            printed = prints.get(j)
            if printed is None:
                raise BenchError(f"the operating point of phase {j} was not printed")
            for p in params:
                if p not in printed:
                    raise BenchError(f"phase {j}: {p} was not printed")
            self.ops.append(printed)
            runs = {}
            for i, (o, _) in enumerate(design.noise_outputs):
                runs[o], self.spectrum[o][j] = split_noise(os.path.join(folder, f"noise_{j}_{i}.raw"), design, owners)
            self.noise.append(runs)
            self.ac.append(read_ac(folder, design, j))

    def op(self, leaf, param):
        return np.array([self.ops[j][f"@{leaf.ngspice_name}[{param}]".lower()] for j in range(self.n)])

    def densities(self, key, output):
        """White, flicker and other output densities of one source, over phases."""
        out = {g: np.zeros(self.n) for g in ("white", "flicker", "other")}
        found = False
        for j in range(self.n):
            d = self.noise[j][output].get(key)
            if d is not None:
                found = True
                for g in out:
                    out[g][j] = d[g]
        return out if found else None

    def z_diff(self, kind):
        """Differential output impedance: V(IFP) - V(IFN) per ampere into IFP and out of IFN."""
        return np.array([self.ac[j][("ifp", kind)]["diff"] - self.ac[j][("ifn", kind)]["diff"]
                         for j in range(self.n)])

    def h(self, src, kind, output):
        """A source's transfers over phases, shape (phases, frequencies of kind)."""
        return np.array([source_transfer(self.ac[j], src, kind, output) for j in range(self.n)])


def group_op(ph, group, param):
    """An operating-point quantity of a whole transistor over the phases:
    the magnitudes of its fingers' values, added (currents and
    transconductances of fingers in parallel)."""
    return sum(np.abs(ph.op(leaf, param)) for leaf in group.fingers)


def merged_weight(finger_weights):
    """The weight of fingers in parallel, over the phases, from theirs (all
    facing one way): their noise is independent and their transfer is one,
    so the magnitudes add in power and the phase is their common one."""
    w = np.array(finger_weights, complex)
    if w.ndim != 2 or len(w) == 0:
        raise BenchError("a transistor needs at least one finger's weight over the phases")
    mag = np.sqrt(np.sum(np.abs(w) ** 2, axis=0))
    total = np.sum(w, axis=0)
    unit = np.where(np.abs(total) > 0, total / np.where(np.abs(total) > 0, np.abs(total), 1), 0)
    return mag * unit


def switch_common_source(finger_weights, finger_flicker, h_cs, c_cs, h_cs_out):
    """The common-source-capacitance flicker path of one whole switch, over
    the phases (frozen.common_source_weight), and the output density that
    it adds to the switch's direct path: |c_0(direct + path)|^2 -
    |c_0(direct)|^2, which is negative where the two paths oppose.

    finger_weights: the fingers' direct flicker weights at the IF output
    (all facing one way); finger_flicker: their flicker drain-current
    densities (A^2/Hz); h_cs: the transfer of the switch's drain current to
    its common-source node (V/A); c_cs: the capacitance at that node (F);
    h_cs_out: the IF output per unit current into the node, taken to the IF
    output. All over the phases. The fingers' densities add and their
    weights add in power: a whole switch, whose charge weight is
    C * h_cs * sqrt(S)."""
    direct = merged_weight(finger_weights)
    u = np.asarray(c_cs) * np.asarray(h_cs) * np.sqrt(np.sum(finger_flicker, axis=0))
    path = frozen.common_source_weight(u, h_cs_out, F_LO)
    added = abs(frozen.coefficient(direct + path, 0)) ** 2 - abs(frozen.coefficient(direct, 0)) ** 2
    return added, path


def weights(src, ph, dens, s_w, s_f, z, floor):
    """The white and flicker weights p = H*sqrt(S) of one source over the
    phases, taken to the IF output (frozen.to_if_output): at f_IF, and for
    a source ahead of the switches at each sideband k*f_LO -+ f_IF too."""
    z_if, z_low, z_up, z_avg = z
    h_if = ph.h(src, "if", "diff")[:, 0]
    if src.ahead:
        w0 = frozen.to_if_output(h_if * np.sqrt(s_w), z_if, z_avg)
        f0 = frozen.to_if_output(h_if * np.sqrt(s_f), z_if, z_avg)
        h_low, h_up = ph.h(src, "lower", "diff"), ph.h(src, "upper", "diff")
        low = [frozen.to_if_output(h_low[:, k] * np.sqrt(s_w), z_low[:, k], z_avg) for k in range(KMAX)]
        up = [frozen.to_if_output(h_up[:, k] * np.sqrt(s_w), z_up[:, k], z_avg) for k in range(KMAX)]
    else:
        w0 = frozen.to_if_output(frozen.weight_from_output(dens["white"], h_if, floor), z_if, z_avg)
        f0 = frozen.to_if_output(frozen.weight_from_output(dens["flicker"], h_if, floor), z_if, z_avg)
        low = up = [w0] * KMAX
    return w0, f0, low, up


def averaged_noise(design, ph):
    """The noise left to the phase average of its frozen output density, by
    block, as (white, flicker) output densities: the models' other
    components of each source after the switches (gate and junction
    resistances, shot noise: white; ahead of the switches they are taken
    with the drain noise), and the elements inside kit devices that are not
    their own noise sources (a capacitor's series resistor, the
    extraction's opens), white or flicker by their labels."""
    other = {}

    def add(block, white, flicker):
        w, f = other.get(block, (0.0, 0.0))
        other[block] = (w + white, f + flicker)

    for src in design.sources:
        dens = ph.densities(src.key, "diff")
        if dens is not None and not src.ahead and np.any(dens["other"] > 0):
            add(src.block, float(np.mean(dens["other"])), 0.0)
    for j in range(ph.n):
        for key, d in ph.noise[j]["diff"].items():
            if key.startswith("other:"):
                add(key.split(":", 1)[1], (d["white"] + d["other"]) / ph.n, d["flicker"] / ph.n)
    return other


def with_common_source(other, ccs):
    """The extra paths of nf_dsb_db: those of `other` and the quad's
    common-source-capacitance path, which carries its flicker alone."""
    return dict(other, ccs=(0.0, ccs))


def estimate(design, ph, targets, temp_k):
    """The noise figures, the shares and the checks, from the frozen phases."""
    n = ph.n
    misses = []
    result = {"residual": frozen.worst_residual(targets, ph.lo)}

    # Steering at the two extreme phases, worst pair.
    worst = (2.0, None)
    for j in frozen.extreme_phases(targets["lop"] - targets["lon"]):
        pairs = {f"{cs} at phase {j}": tuple(group_op(ph, g, "ids")[j] for g in groups)
                 for cs, groups in design.pairs.items()}
        s = frozen.steering(pairs)
        if s[0] < worst[0]:
            worst = s
    result["steering"] = worst

    z_if = ph.z_diff("if")[:, 0]
    z_avg = frozen.averaged_impedance(z_if)
    z = (z_if, ph.z_diff("lower"), ph.z_diff("upper"), z_avg)
    floor = {o: ROUNDING * ph.spectrum[o] for o, _ in design.noise_outputs}
    floor_all = np.sum(list(floor.values()), axis=0)
    outputs = [o for o, _ in design.noise_outputs]

    by_block, source, flicker_weight, densities = {}, [], {}, {}
    mismatch, compared = 0.0, 0
    for src in design.sources:
        dens = {o: ph.densities(src.key, o) for o in outputs}
        if dens["diff"] is None:
            raise BenchError(f"{src.key} is in no .noise run")
        if src.ahead:
            # Ahead of the switches the model's other components (mostly the
            # gate resistance's) reach the drain through g_m at 1 MHz and at
            # the RF alike: taken as white drain-source noise.
            for o in outputs:
                dens[o]["white"] = dens[o]["white"] + dens[o]["other"]
        h = {o: ph.h(src, "if", o)[:, 0] for o in outputs}
        try:
            s_w = frozen.density([dens[o]["white"] for o in outputs], [h[o] for o in outputs], floor_all)
            s_f = frozen.density([dens[o]["flicker"] for o in outputs], [h[o] for o in outputs], floor_all)
            w0, f0, low, up = weights(src, ph, dens["diff"], s_w, s_f, z, floor["diff"])
        except frozen.EstimateError as err:
            raise BenchError(f"noise source {src.key}: {err}") from None
        densities[src.key] = (s_w, s_f)
        flicker_weight[src.key] = f0
        # The injected current against the model's own source: the density
        # seen through the IF output and through a common-source node, where
        # the source makes at least MISMATCH_SHARE of both outputs' noise.
        total = {o: dens[o]["white"] + dens[o]["flicker"] for o in outputs}
        for o in outputs[1:]:
            both = (total["diff"] >= MISMATCH_SHARE * ph.spectrum["diff"]) & \
                (total[o] >= MISMATCH_SHARE * ph.spectrum[o]) & (np.abs(h["diff"]) > 0) & (np.abs(h[o]) > 0)
            if np.any(both):
                a = total["diff"][both] / np.abs(h["diff"][both]) ** 2
                b = total[o][both] / np.abs(h[o][both]) ** 2
                mismatch = max(mismatch, float(np.max(np.abs(a / b - 1))))
                compared += int(np.sum(both))
        item = frozen.source_noise(w0, low, up, f0, KMAX)
        if src.block == "source":
            source.append(item)
        else:
            by_block.setdefault(src.block, []).append(item)
    other = averaged_noise(design, ph)
    result["mismatch"] = mismatch
    if compared == 0:
        misses.append("no source is seen by both the IF output and a common-source node: the injected "
                      "currents cannot be checked against the model's noise sources")
    elif mismatch > MISMATCH_LIMIT:
        misses.append(f"a source's density read through two outputs differs by {mismatch * 100:.2f} % "
                      f"(limit {MISMATCH_LIMIT * 100:g} %): the injected current is not where the model's noise is")

    # Every resistor and every MOS that carries current makes noise.
    for src in design.sources:
        s_w = densities[src.key][0]
        if src.kind in ("res", "r") and not np.all(s_w > 0):
            misses.append(f"the resistor {src.key} makes no thermal noise at some phase")
        if src.kind == "mos":
            leaf = next(leaf for leaf in design.mos if leaf.path == src.key)
            if np.any((np.abs(ph.op(leaf, "ids")) > 1e-6) & ~(s_w > 0)):
                misses.append(f"the transistor {src.key} carries current and makes no drain noise at some phase")

    # The common-source-capacitance flicker path of each switch, at the LO crossings.
    mid = crossings(targets["lop"] - targets["lon"])
    c_phase, c_cs = {}, {}
    for cs in design.cs_nodes:
        c = np.full(n, design.caps_on_cs[cs])
        for leaf in design.mos:
            if leaf.nodes["s"] == cs:
                c = c + sum(ph.op(leaf, p) for p in ("css", "cgsol", "cjs"))
            if leaf.nodes["d"] == cs:
                c = c + sum(ph.op(leaf, p) for p in ("cdd", "cgdol", "cjd"))
        c_phase[cs] = c
        c_cs[cs] = float(np.mean(c[mid]))
    by_path = {src.key: src for src in design.sources}
    ccs = 0.0
    for switch in design.quad:
        first = switch.fingers[0]
        h_cs = switch.sign(first) * ph.h(by_path[first.path], "if", switch.s)[:, 0]
        h_cs_out = frozen.to_if_output(np.array([transfer(ph.ac[j], switch.s, "if", "diff")[0] for j in range(n)]),
                                       z_if, z_avg)
        added, _ = switch_common_source([switch.sign(f) * flicker_weight[f.path] for f in switch.fingers],
                                        [densities[f.path][1] for f in switch.fingers], h_cs, c_phase[switch.s],
                                        h_cs_out)
        ccs += added
    result["c_cs"] = c_cs
    result["qs"] = frozen.noise_factor(by_block, source, extra=other, t_sim=temp_k)
    result["full"] = frozen.noise_factor(by_block, source, extra=with_common_source(other, ccs), t_sim=temp_k,
                                         signed={"ccs"})

    # Quasi-static conversion gain, RF at f_LO + 20 MHz, IF at 20 MHz.
    emf = [ph.ac[j][("emf", "rf")] for j in range(n)]
    result["qs_gain"] = frozen.conversion_gain(np.array([e["diff"][0] for e in emf]), ph.z_diff("gain_if")[:, 0],
                                               ph.z_diff("gain_rf")[:, 0], np.array([e["pins"][0] for e in emf]))
    result["z_avg"] = abs(z_avg)
    result["probes"] = probe_transfers(design, ph, z, c_phase)
    result["misses"] = misses
    return result


def probe_transfers(design, ph, z, c_phase):
    """The frozen-phase transfers to the IF output that the estimate uses
    for one source of each dominant class, for comparison with transient
    injections with the LO running (make injection):

    gate: a voltage in series with the gate of the switch on CSP driven by
      LOP, at f_IF (V/V): the direct path |c_0(gm H)|, the
      common-source-capacitance path |c_0| of frozen.common_source_weight
      for a gate voltage, and |c_0| of their sum, which the estimate uses;
    load: a current across the fixed load on IFP at f_IF (Ohm), |c_0(H)|;
    gm: a current across M1 at f_LO + f_IF (Ohm), |c_-1(H)|.
    Every transfer is taken to the IF output as the estimate takes it."""
    z_if, z_low, z_up, z_avg = z
    by_path = {src.key: src for src in design.sources}

    def h(group, kind, output="diff"):
        finger = group.fingers[0]
        return group.sign(finger) * ph.h(by_path[finger.path], kind, output)[:, 0]

    nets = design.core_nets
    switch = next(g for g in design.quad if g.s == nets["csp"] and g.g == nets["lop"])
    load = next(g for g in design.groups["fixed"] if g.d == nets["outp"])
    m1 = next(g for g in design.gm if g.g == nets["gp"])
    gm = group_op(ph, switch, "gm")
    direct = frozen.to_if_output(gm * h(switch, "if"), z_if, z_avg)
    h_cs_out = frozen.to_if_output(np.array([transfer(ph.ac[j], switch.s, "if", "diff")[0] for j in range(ph.n)]),
                                   z_if, z_avg)
    path = frozen.common_source_weight(c_phase[switch.s] * gm * h(switch, "if", switch.s), h_cs_out, F_LO)
    return {
        "gate_direct_vv": abs(frozen.coefficient(direct, 0)),
        "gate_ccs_vv": abs(frozen.coefficient(path, 0)),
        "gate_estimate_vv": abs(frozen.coefficient(direct + path, 0)),
        "load_ohm": abs(frozen.coefficient(frozen.to_if_output(h(load, "if"), z_if, z_avg), 0)),
        "gm_usb_ohm": abs(frozen.coefficient(frozen.to_if_output(h(m1, "upper"), z_up[:, 0], z_avg), -1)),
    }


def share_lines(full):
    """The `share_<name> = ` lines of a noise factor (frozen.NoiseFactor),
    each followed by its thermal and flicker parts, `share_<name>_thermal`
    and `share_<name>_flicker`, which add to it. Every name of SHARE_ORDER
    is printed (0 where it has no noise) but those of SHARE_IF_PRESENT,
    which are printed only where the design has such sources; names
    outside SHARE_ORDER follow, sorted."""
    names = [n for n in SHARE_ORDER if n not in SHARE_IF_PRESENT or n in full.parts]
    lines = []
    for name in names + sorted(set(full.parts) - set(SHARE_ORDER)):
        thermal, flicker = full.parts.get(name, (0.0, 0.0))
        lines += [f"share_{name} = {full.shares.get(name, 0.0):.4f}",
                  f"share_{name}_thermal = {thermal:.4f}",
                  f"share_{name}_flicker = {flicker:.4f}"]
    return lines


def report(result, tr, kit, drives, form):
    full, qs = result["full"], result["qs"]
    print("nf_dsb_db is an estimate, quasi-static: frozen LO phases (32 phases, LO harmonics to k = 7) of the "
          f"netlist with the core as its {form}; ngspice has no periodic noise analysis")
    print(f"nf_dsb_db = {full.figure_db:.3f}")
    print(f"nf_dsb_qs_db = {qs.figure_db:.3f}")
    print(f"qs_gain_db = {20 * math.log10(result['qs_gain']):.3f}")
    print(f"circuit_gain_db = {20 * math.log10(tr['gain']):.3f}")
    print(f"phase_residual_mv = {result['residual'][0] * 1e3:.3f}")
    print(f"steering_extreme_pct = {result['steering'][0] * 100:.2f}")
    print(f"lo_amp_v = {tr['lo_amp']:.4f}")
    print(f"settle_drift_mv = {tr['drift'] * 1e3:.3f}")
    print(f"tail_cm_current_ua = {np.max(np.abs(drives[:, 1])) * 1e6:.1f}")
    print(f"c_cs_ff = {np.mean(list(result['c_cs'].values())) * 1e15:.1f}")
    print(f"zout_if_ohm = {result['z_avg']:.1f}")
    print(f"rppd_noise_ratio = {kit[0]:.4f}")
    print(f"mos_noise_gamma = {kit[1]:.3f}")
    print(f"injection_mismatch_pct = {result['mismatch'] * 100:.3f}")
    for line in share_lines(full):
        print(line)
    for name, value in result["probes"].items():
        print(f"h_{name} = {value:.6g}")
    print("paths: every share but ccs is quasi-static, frozen LO phases: white noise through c_0 and, for gm, "
          "the bleeders, rf_input and the source, the sidebands k*f_LO -+ f_IF (k <= 7); flicker through c_0 "
          "alone. share_<block>_thermal is the white part (thermal, and the models' shot noise), "
          "share_<block>_flicker the flicker part; they add to share_<block>. share_ccs "
          "is the change that the quad's flicker through the common-source capacitance makes to its direct path, "
          "both over the frozen phases and summed before c_0 (frozen.common_source_weight). h_*: the transfers "
          "used, for the transient injections (make injection).")


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    clean(folder)
    temp_k = env["temp"] + 273.15
    design = Design(env["root"], env["SIGNOFF_NETLIST"])

    # 1. The settling run and the kit's self-check side by side; then the
    #    measured transient from the settled state.
    settle_log, check_log = ngspice.run_pair([write(folder, "settle.sp", settle_deck(env, design)),
                                              write(folder, "check.sp", selfcheck_deck(env))], folder, MARKER)
    start = settled_state(os.path.join(folder, "settle.raw"))
    tran_log = ngspice.run(write(folder, "tran.sp", transient_deck(env, design, start)), folder, MARKER)
    for log in (settle_log, tran_log):
        if f"TEMP = {env['temp']:.6f}" not in log:
            raise BenchError(f"the transient did not run at {env['temp']:g} C")
    ratio, gamma, misses = check_kit_noise(folder, check_log, temp_k)
    tr = analyse_transient(folder)
    targets = {"lop": tr["targets"]["lop"], "lon": tr["targets"]["lon"]}
    vcm = (tr["targets"]["lpg"] + tr["targets"]["lng"]) / 2

    # 2. The frozen-phase drive.
    drives, nodeset = solve_drive(env, design, targets, vcm)

    # 3. .ac and .noise at each phase, in two ngspice runs side by side.
    halves = [list(range(0, PHASES, 2)), list(range(1, PHASES, 2))]
    decks = [write(folder, f"noise_{h}.sp", noise_deck(env, design, vcm, drives, nodeset, p, f"half {h + 1} of 2"))
             for h, p in enumerate(halves)]
    prints = {}
    for log in ngspice.run_pair(decks, folder, MARKER):
        prints.update(ngspice.read_prints(log, "fagim-phase"))
    result = estimate(design, Phases(folder, design, prints, PHASES), targets, temp_k)
    report(result, tr, (ratio, gamma), drives, design.form)

    # 4. The checks.
    r, node, j = result["residual"]
    if r > RESIDUAL_LIMIT:
        misses.append(f"the frozen phases miss the transient's quad-gate voltage by {r * 1e3:.2f} mV "
                      f"(V({node}) at phase {j}; limit {RESIDUAL_LIMIT * 1e3:g} mV)")
    if result["steering"][0] < STEERING_LIMIT:
        misses.append(f"at the extreme LO phase the quad steers only {result['steering'][0] * 100:.1f} % of the "
                      f"tail into one device (pair on {result['steering'][1]}; limit {STEERING_LIMIT * 100:g} %)")
    diff_db = 20 * math.log10(result["qs_gain"] / tr["gain"])
    if abs(diff_db) > GAIN_AGREEMENT_DB:
        misses.append(f"the quasi-static conversion gain differs from the transistor one by {diff_db:+.2f} dB "
                      f"(limit {GAIN_AGREEMENT_DB} dB)")
    misses += result["misses"]
    for m in misses:
        print(f"noise bench: FAIL: {m}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, flatten.NetlistError, ngspice.SimulationError, frozen.EstimateError,
            tones.WaveformError) as err:
        print(f"noise bench: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
