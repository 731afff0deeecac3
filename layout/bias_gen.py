# bias_gen: the IREF mirrors, replicas, reference strings and power-down switches.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403

top = begin("bias_gen")

# We stack every device group as one PCell row (or one resistor string) in a
# single column, NMOS and the strings in a substrate-tie ring, PMOS above in
# an n-well ring. Every signal band, gate bus and string tap runs out on
# Metal2 to the right, into a channel of vertical Metal3 trunks, one a net.
# Rows never share a height, so the Metal2 runs never cross each other.

MIRROR = dict(cell="nmos", wf=2.0, l=4.0)     # XM0, XM1, XM3, XMB2
MIRROR2 = dict(cell="nmos", wf=2.345, l=4.0)  # XM2
PAIR = dict(cell="nmos", wf=2.0, l=1.0)       # XMXB, XMXO
TAIL = dict(cell="nmos", wf=4.0, l=1.0)       # XMQB2
SHORT = dict(cell="nmos", wf=4.0, l=0.2)      # XMQS2, XM7
QUAD = dict(cell="nmos", wf=7.5, l=0.2)       # XMQ
LOREP = dict(cell="nmos", wf=0.89, l=0.13)    # XM9
GATEN = dict(cell="nmos", wf=2.0, l=0.13)     # XSGN
PULL = dict(cell="nmos", wf=1.0, l=0.5)       # NMOS pulls
PMIR = dict(cell="pmos", wf=8.0, l=1.0)       # XM4, XM5, XM6
FEED = dict(cell="pmos", wf=7.5, l=1.0)       # XM11
FIXED = dict(cell="pmos", wf=8.0, l=2.0)      # XM8
BLEED = dict(cell="pmos", wf=2.0, l=1.0)      # XMB1
GATEP = dict(cell="pmos", wf=2.0, l=0.13)     # XSGP
PULLP = dict(cell="pmos", wf=1.0, l=0.13)     # PMOS pulls
STRING = dict(cell="pmos", wf=8.0, l=0.13)    # XSRA, XSRO

# IREF mirror array
# Two 2u fingers a unit, one PCell a row, end dummies on the outer drains.
# Rows bottom to top [M0 M1] [M3 MB2] [M2 M2] [MB2 M3] [M1 M0]: each unit's
# two fingers lie point-symmetric about the array's centre, so a gradient in
# x or y leaves every copy's ratio to M0 alone. M2 (2.345u fingers, 1.17 units)
# takes the middle row in the same orientation: its centroid is the array's
# too, and a row of its own keeps its wider fingers in one PCell.
def pair_row(a, b):
    return [a, a, "VSS", b, b]


MIRROR_ROWS = [("IREF", "PB"), ("VOCMREF", "VBB"), ("VBP", "VBP"), ("VBB", "VOCMREF"), ("PB", "IREF")]


def mirror_gates(a, b):
    return [a, "IREF" if a == "IREF" else "NG", "IREF" if b == "IREF" else "NG", b]


# PMOS mirrors from PB
# XM4 (A), XM5 (B) and XM6 (C) as two-finger units with VDD outside, in two
# alike rows of B A C B B C A B: each row is mirror-symmetric, so every
# centroid sits on the array's axis.
PMIR_UNITS = "B A C B B C A B".split()
PMIR_DRAIN = {"A": "PB", "B": "VGCM", "C": "VLOCM"}
PMIR_COLS = ["VDD", "VDD"] + [n for u in PMIR_UNITS for n in (PMIR_DRAIN[u], "VDD")] + ["VDD"]
PMIR_GATES = ["VDD"] + ["PB"] * (2 * len(PMIR_UNITS)) + ["VDD"]

# Rows bottom to top: (kind, columns, gates, bands, gate bus sides).
NROWS = [
    (PULL, "NG NG VSS VSS", "NG ENB VSS", ["NG", "VSS"], {"ENB": "top"}),
    (PULL, "VBN VBN VSS VSS", "VBN ENB VSS", ["VBN", "VSS"], {"ENB": "top"}),
    (PULL, "VGCM VGCM VSS VSS", "VGCM ENB VSS", ["VGCM", "VSS"], {"ENB": "top"}),
    (PULL, "VLOCM VLOCM VSS VSS", "VLOCM ENB VSS", ["VLOCM", "VSS"], {"ENB": "top"}),
    (PULL, "CSB CSB VSS VSS", "CSB ENB VSS", ["CSB", "VSS"], {"ENB": "top"}),
    (GATEN, "IREF IREF NG NG", "IREF EN NG", ["IREF", "NG"], {"EN": "top"}),
    # VLOCM replica
    (LOREP, "VLOCM VLOCM NL NL", "VLOCM VLOCM NL", ["VLOCM", "NL"], {"VLOCM": "top"}),
    # M1 + quad replica
    (SHORT, "CSR CSR VSS VSS", "CSR VGCM VSS", ["CSR", "VSS"], {"VGCM": "top"}),
    (QUAD, "VGCM VGCM CSR CSR", "VGCM VL CSR", ["VGCM", "CSR"], {"VL": "top"}),
    # LO common-mode twin; MXB and MXO share a source as a matched pair
    (TAIL, "CSB CSB VSS VSS", "CSB VBN VSS", ["CSB", "VSS"], {"VBN": "top"}),
    (SHORT, "CMB CMB CSB CSB", "CMB CMB CSB", ["CMB", "CSB"], {"CMB": "top"}),
    (PAIR, "CMB CMB VSS TAPO TAPO", "CMB CSB CSB TAPO", ["CMB", "VSS", "TAPO"], {"CSB": "top"}),
]
for a, b in MIRROR_ROWS:
    NROWS.append((MIRROR2 if a == "VBP" else MIRROR, pair_row(a, b), mirror_gates(a, b), [a, "VSS", b],
                  {"IREF": "top", "NG": "bot"}))

PROWS = [
    (PMIR, PMIR_COLS, PMIR_GATES, ["VGCM", "PB", "VDD", "VLOCM"], {"PB": "both"}),
    (PMIR, PMIR_COLS, PMIR_GATES, ["VGCM", "PB", "VDD", "VLOCM"], {"PB": "both"}),
    # XM11 beside the array, four units
    (FEED, "VDD VDD VBN VDD VBN VDD VBN VDD VBN VDD VDD", "VDD" + " PB" * 8 + " VDD", ["VBN", "VDD"], {"PB": "both"}),
    # XM8 and XMB1 are lone diodes, so each is one unit between dummies
    (FIXED, "VDD VDD VBP VDD VDD", "VDD VBP VBP VDD", ["VBP", "VDD"], {"VBP": "top"}),
    (BLEED, "VDD VDD VBB VBB", "VDD VBB VBB", ["VDD", "VBB"], {"VBB": "top"}),
    (GATEP, "IREF IREF NG NG", "IREF ENB NG", ["IREF", "NG"], {"ENB": "top"}),
    (PULLP, "PB PB VDD VDD", "PB EN VDD", ["PB", "VDD"], {"EN": "top"}),
    (PULLP, "VBP VBP VDD VDD", "VBP EN VDD", ["VBP", "VDD"], {"EN": "top"}),
    (PULLP, "VBB VBB VDD VDD", "VBB EN VDD", ["VBB", "VDD"], {"EN": "top"}),
    # XSRA and XSRO side by side, three fingers each, about shared VDD columns
    (STRING, "SA SA VDD SA VDD SO VDD SO SO", "SA ENB ENB ENB ENB ENB ENB SO", ["SA", "VDD", "SO"], {"ENB": "top"}),
]


def split(v):
    return v.split() if isinstance(v, str) else list(v)


# Strings, nodes from the VDD end. Every unit is one rppd PCell, side by
# side in the same orientation, joined head to head.
TWIN = ["SA"] + ["A%d" % i for i in range(1, 9)] + ["VL", "C1", "CMB"]
VOCM = ["SO", "O1", "O2", "O3", "TAPO", "P1", "P2", "P3", "P4", "VOCMREF"]
INNER = set(TWIN[1:9] + TWIN[10:11] + VOCM[1:4] + VOCM[5:9])  # joins with no tap


# Schematic against drawing
WANT, ENDS, DEVICES = cell_devices("bias_gen")
RES = [(pins[0], pins[1], par["w"], par["l"], par["b"], pins[2])
       for pins, model, par in DEVICES.values() if model == "rppd"]
drawn, ends = drawn_devices([(split(cols), split(gates), kind) for kind, cols, gates, *_ in NROWS + PROWS])
assert drawn == WANT, (sorted(set(drawn.items()) ^ set(WANT.items())))
assert sorted(ends) == sorted(ENDS), "row-end dummies differ from cells/bias_gen.spice"


def string_units(nodes):
    units = [r for r in RES if (r[0], r[1]) in zip(nodes, nodes[1:])]
    assert len(units) == len(nodes) - 1 and len({r[2:5] for r in units}) == 1, units
    assert all(r[5] == "VSS" for r in units), "an rppd not over the substrate"
    return units[0][2:5]


TWIN_UNIT, VOCM_UNIT = string_units(TWIN), string_units(VOCM)
XR1 = [r for r in RES if {r[0], r[1]} == {"NL", "VSS"}]
assert len(XR1) == 1 and len(RES) == len(TWIN) - 1 + len(VOCM) - 1 + 1, RES


# ---------------------------------------------------------------------------
# Connections into the channel, gathered while drawing: net -> [(kind, ...)]
conns = {}


def connect(net, *what):
    conns.setdefault(net, []).append(what)


def width(kind, n):
    return 0.3 + n * (kind["l"] + 0.38)


GAP = 1.4  # diffusion to diffusion between rows: 0.4 um between their buses


def place(spec, y0, rail):
    kind, cols, gates, bands, sides = spec
    cols, gates = split(cols), split(gates)
    x0 = -width(kind, len(gates)) / 2
    r = row(kind, x0, y0, cols, gates, bands, sides, ("bot", "bot") if "top" in sides.values() else ("top", "top"))
    for net, spans in r["bands"].items():
        for lo, hi in spans:
            if net == rail:
                box("Metal2", -RX, lo, RX, hi)
                ring_vias(-RX, RX - 0.8, lo, hi)
            else:
                connect(net, "band", lo, hi, r["x1"])
    for (net, side), (xa, ya, xb, yb) in r["bus"].items():
        if xb - xa < 0.36:  # a one-contact bus is under M1.d's 0.09 um2
            box("Metal1", (xa + xb) / 2 - 0.18, ya, (xa + xb) / 2 + 0.18, yb)
        connect(net, "gate", (ya + yb) / 2, max(xa + 0.13, xb - 0.13))
    return r


# ring half-width: the widest row or string, 1 um clear, a 0.8 um ring
RX = max(width(PMIR, len(PMIR_GATES)), um(XR1[0][3]) + 1.22) / 2 + 1.0 + 0.8


# Resistor strings
r_cells = {}


def rppd(w, l, b):
    key = (w, l, b)
    if key not in r_cells:
        c = pcell("rppd", w=w, l=l, b=b)
        heads = sorted((s.dbox for s in c.shapes(ly.layer(8, 0)).each()), key=lambda bx: bx.bottom)
        body = c.dbbox(ly.layer(128, 0))
        assert len(heads) == 2 and abs(body.height() - um(l)) < 1e-6 and abs(body.width() - um(w)) < 1e-6, \
            "rppd PCell geometry is not what the script assumes"
        r_cells[key] = (c, heads)
    return r_cells[key]


PITCH_R = 1.4  # 0.9 um PCell, 0.5 um between their blocking layers


def string(nodes, unit, y0):
    """One string of len(nodes) - 1 unit segments, left to right; returns its
    top. Joins alternate bottom and top heads; each named node goes out on a
    Metal2 level of its own below or above the string, the one farthest right
    nearest, so no level crosses another tap's stub."""
    cell, (hb, ht) = rppd(*unit)
    n = len(nodes) - 1
    xs = [-(n - 1) * PITCH_R / 2 - 0.25 + i * PITCH_R for i in range(n)]
    below = sum(1 for k, net in enumerate(nodes) if net not in INNER and k % 2 == 0)
    yb = y0 + 0.6 * below - hb.bottom  # room for the lower levels
    for x in xs:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(g(x), g(yb)))))
    bot_y = (yb + hb.bottom, yb + hb.top)
    top_y = (yb + ht.bottom, yb + ht.top)
    taps = []
    for k, net in enumerate(nodes):
        at_top = k % 2 == 1
        ys = top_y if at_top else bot_y
        if 0 < k < n:
            box("Metal1", xs[k - 1] + hb.left, ys[0], xs[k] + hb.right, ys[1])
            x = (xs[k - 1] + xs[k]) / 2 + 0.25
        else:
            x = xs[min(k, n - 1)] + 0.25
        if net not in INNER:
            taps.append((x, at_top, (ys[0] + ys[1]) / 2, net))
    for at_top in (False, True):
        side = sorted((t for t in taps if t[1] == at_top), key=lambda t: -t[0])
        for i, (x, _, yh, net) in enumerate(side):
            ylev = top_y[1] + 0.45 + i * 0.6 if at_top else bot_y[0] - 0.45 - i * 0.6
            via1(x, yh)
            box("Metal2", x - 0.15, min(yh, ylev) - 0.15, x + 0.15, max(yh, ylev) + 0.15)
            connect(net, "band", ylev - 0.15, ylev + 0.15, x)
    ntop = sum(1 for t in taps if t[1])
    return top_y[1] + 0.45 + 0.6 * max(ntop - 1, 0) + 0.15


# ---------------------------------------------------------------------------
# Substrate section, bottom to top: XR1 along x, the two strings, the NMOS rows.
Y_RING = 0.0
y = 0.8 + 1.2

# XR1 turned along x: its VSS head on the ring's left side, NL out right.
cell, (hb, ht) = rppd(*XR1[0][2:5])
rl = um(XR1[0][3])
xr = -rl / 2
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(g(xr + rl), g(y)))))
# R90 takes the PCell's (u, v) to (tx - v, y + u)
tx = xr + rl
box("Metal1", -RX + 0.4, y + ht.left, tx - ht.bottom, y + ht.right)  # left head to the ring
xn, yc = tx - (hb.top + hb.bottom) / 2, y + (hb.left + hb.right) / 2
via1(xn, yc)
connect("NL", "band", yc - 0.145, yc + 0.145, xn)
y += 0.7 + 1.2

y = string(TWIN, TWIN_UNIT, y) + 1.0
y = string(VOCM, VOCM_UNIT, y) + 1.0 + 0.5
for spec in NROWS:
    r = place(spec, y, "VSS")
    y = r["y1"] + GAP
PY = y - GAP + 1.8
ring(-RX, Y_RING, RX, PY, 0.8, ptap=True)

# n-well section
NY = PY + 1.2
y = NY + 1.8
for spec in PROWS:
    r = place(spec, y, "VDD")
    y = r["y1"] + GAP
NTOP = y - GAP + 1.0 + 0.8
ring(-RX, NY, RX, NTOP, 0.8, ptap=False)
box("NWell", -RX - 0.4, NY - 0.4, RX + 0.4, NTOP + 0.4)

# ---------------------------------------------------------------------------
# Channel: one Metal3 trunk a net, packed into slots by height.
def span(net):
    ys = []
    for c in conns[net]:
        ys += [c[1], c[2]] if c[0] == "band" else [c[1] - 0.15, c[1] + 0.15]
    return min(ys), max(ys)


slots = []  # per slot: list of (lo, hi)
where = {}
for net in sorted(conns, key=lambda n: span(n)[0]):
    lo, hi = span(net)
    for i, used in enumerate(slots):
        if all(hi + 0.5 < a or lo - 0.5 > b for a, b in used):
            used.append((lo, hi))
            where[net] = i
            break
    else:
        slots.append([(lo, hi)])
        where[net] = len(slots) - 1
X_CH = RX + 1.2
trunk_x = {net: X_CH + 1.0 * i for net, i in where.items()}

for net, items in conns.items():
    x = trunk_x[net]
    lo, hi = span(net)
    box("Metal3", x - 0.3, lo, x + 0.3, hi)
    for c in items:
        if c[0] == "band":
            _, a, b, x0 = c
            box("Metal2", x0, a, x + 0.3, b)
            for yv in steps(a + 0.05, b - 0.05, 0.48, 0.19):
                box("Via2", x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
        else:
            _, yv, xv = c
            box("Via1", xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
            box("Metal2", xv - 0.145, yv - 0.15, x + 0.3, yv + 0.15)
            box("Via2", x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
    label("Metal3", net, x, (lo + hi) / 2)

# Rails
label("Metal1", "VSS", 0.0, Y_RING + 0.4)
label("Metal1", "VDD", 0.0, NTOP - 0.4)

save()
