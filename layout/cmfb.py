# cmfb: the common-mode feedback amplifier of Fagim, drawn with the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cmfb.py
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403  (box, row, ring, ... and ly, ROOT)

LAYERS.update({"Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
               "TopVia1": (125, 0), "TopMetal1": (126, 0)})

top = begin("cmfb")

PAIR = dict(cell="nmos", wf=6.0, l=1.0)   # XM1, XM2
PMIR = dict(cell="pmos", wf=2.0, l=1.0)   # XM3, XM4, XM6, XM7
NMIR = dict(cell="nmos", wf=1.0, l=2.0)   # XM8, XM9

# ---------------------------------------------------------------------------
# Input pair row: XM1 (A, drain NA, gate VOCM) and XM2 (B, drain NB, gate
# VOCMREF) as two-finger units on NT sources in the order D A B B A D, so
# the two share a centroid. Each drain column lies inside the row, two for
# each device. The end dummies sit on NT.
PAIR_UNITS = "A B B A".split()
PAIR_DRAIN = {"A": "NA", "B": "NB"}
PAIR_GATE = {"A": "VOCM", "B": "VOCMREF"}

# PMOS mirrors: four rows of two-finger units on VDD sources, 2u fingers.
# A rows hold XM6 and XM3 (gates NA), B rows XM7 and XM4 (gates NB), stacked
# A B B A, and each upper row reverses the order of its twin below. Each of
# the four devices then has one unit left and one right of the axis, in two
# rows placed alike about the middle, so all four share the centroid. The NA
# bands face the NB bands across the two gate-bus gaps, each band with the
# VDD band on its other side, so NA and NB see the same neighbours.
PMIR_DRAIN = {"3": "NA", "6": "PCM", "4": "NB", "7": "NC"}
PMIR_GATE = {"3": "NA", "6": "NA", "4": "NB", "7": "NB"}
PMIR_ROWS = [("6 3", ["PCM", "VDD", "NA"], "NA", "top"),
             ("7 4", ["NB", "VDD", "NC"], "NB", "bot"),
             ("4 7", ["NC", "VDD", "NB"], "NB", "top"),
             ("3 6", ["NA", "VDD", "PCM"], "NA", "bot")]

# NMOS mirror row: XM9 (drain PCM) and XM8 (diode NC), 1u fingers in the
# order 9 8 8 9 about the NC drain, sources VSS, end dummies on PCM.
NMIR_COLS = "PCM PCM VSS NC VSS PCM PCM".split()
NMIR_GATES = "PCM NC NC NC NC PCM".split()


def unit_nets(units, drain, gate, end):
    """Columns and gates of two-finger units (end, drain, end) with one
    dummy finger at each row end."""
    cols = [end, end] + [n for u in units for n in (drain[u], end)] + [end]
    gates = [end] + [gate[u] for u in units for _ in (0, 1)] + [end]
    return cols, gates


PAIR_COLS, PAIR_GATES = unit_nets(PAIR_UNITS, PAIR_DRAIN, PAIR_GATE, "NT")
PMIR_NETS = [unit_nets(order.split(), PMIR_DRAIN, PMIR_GATE, "VDD") for order, *_ in PMIR_ROWS]


# The sizes of cells/cmfb.spice, finger by finger, and its row-end dummies.
WANT, ENDS, DEVICES = cell_devices("cmfb")
OTHER = {k: (pins, par) for k, (pins, _, par) in DEVICES.items()}
XM5 = ("sg13_lv_nmos", "VBN", ("NT", "VSS"), 4.0, 1.0)
XSPC = ("sg13_lv_pmos", "EN", ("PCM", "VDD"), 1.0, 0.13)
ROWS = [(PAIR_COLS, PAIR_GATES, PAIR)] + [(c, gt, PMIR) for c, gt in PMIR_NETS] + [(NMIR_COLS, NMIR_GATES, NMIR)]
_drawn, _ends = drawn_devices(ROWS, {XM5: 1, XSPC: 1})
assert _drawn == WANT, (sorted(_drawn.items()), sorted(WANT.items()))
assert sorted(_ends) == sorted(ENDS), "row-end dummies differ from cells/cmfb.spice"
assert OTHER["XRZ"] == (["PCM", "NZ", "VSS"], {"w": "1u", "l": "9.5u", "b": "0"}), OTHER["XRZ"]
assert OTHER["XCC"] == (["NZ", "VOCM"], {"w": "34u", "l": "34u"}), OTHER["XCC"]


def centred(kind, ng):
    return -(0.3 + ng * (kind["l"] + 0.38)) / 2


def single(kind, x0, y0, w, l, side):
    """One device with one finger and its gate contacted on one side: the
    PCell, a poly head, the contacts and a Metal1 pad. Returns the left and
    right columns' x, the pad and the top of the diffusion."""
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=1)
    activ = cell.dbbox(ly.layer(*LAYERS["Activ"]))
    assert abs(activ.width() - (0.68 + l)) < 1e-6 and abs(activ.height() - w) < 1e-6, activ
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(g(x0), g(y0)))))
    px = x0 + 0.34 + l / 2
    half = 0.15 if l < 0.3 else l / 2
    if side == "top":
        hy0, hy1, c0, c1, pad = y0 + w + 0.1, y0 + w + 0.48, y0 + w + 0.25, y0 + w + 0.41, y0 + w + 0.2
    else:
        hy0, hy1, c0, c1, pad = y0 - 0.48, y0 - 0.1, y0 - 0.41, y0 - 0.25, y0 - 0.5
    box("GatPoly", px - l / 2, y0 + w / 2, px + l / 2, hy1 if side == "top" else hy0)
    box("GatPoly", px - half, hy0, px + half, hy1)
    xs = [px] if l < 0.6 else [px - 0.17, px + 0.17]
    for x in xs:
        box("Cont", x - 0.08, c0, x + 0.08, c1)
    # at least 0.4 um wide: M1.d asks 0.09 um2
    xa, xb = min(xs[0] - 0.13, px - 0.2), max(xs[-1] + 0.13, px + 0.2)
    box("Metal1", xa, pad, xb, pad + 0.3)
    return dict(cols=(x0 + 0.15, x0 + 0.53 + l), gate=px, pad=(xa, pad, xb, pad + 0.3), y1=y0 + w)


def vias(layer, xs, y):  # a row of 0.19 um cuts at y
    for x in xs:
        box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x0, x1, y, lo, hi):
    """Pads from metal lo to metal hi over x0..x1 at y, 0.4 um tall, with
    two cuts between each pair of layers."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
    xs = [x0 + 0.25, x1 - 0.25]
    for k in range(lo, hi + 1):
        box(names[k - 1], x0, y - 0.2, x1, y + 0.2)
        if k > lo:
            vias(cuts[names[k - 1]], xs, y)


# ---------------------------------------------------------------------------
# NMOS, bottom to top: the NMOS mirror, the tail and the input pair.
nmir = row(NMIR, centred(NMIR, 6), 1.6, NMIR_COLS, NMIR_GATES, ["VSS"], {"NC": "top"}, ("top", "top"))

# The 1u fingers leave room for one band (VSS). PCM's columns drop onto a
# Metal1 bar below the row and NC's column rises into its own gate bus.
NY0, NY1 = nmir["y0"], nmir["y1"]
cx = nmir["colx"]
box("Metal1", cx[0] - 0.08, NY0 - 0.5, cx[-1] + 0.08, NY0 - 0.2)
for j, net in enumerate(NMIR_COLS):
    if net == "PCM":
        box("Metal1", cx[j] - 0.08, NY0 - 0.25, cx[j] + 0.08, NY0 + 0.1)
box("Metal1", cx[3] - 0.08, NY1 - 0.1, cx[3] + 0.08, NY1 + 0.25)

# Tail under the pair's left end, its drain column right below the pair's
# outer NT column.
pair_x0 = centred(PAIR, len(PAIR_GATES))
tail = single("nmos", pair_x0, NY1 + 1.3, 4.0, 1.0, "bot")
pair = row(PAIR, pair_x0, tail["y1"] + 1.1, PAIR_COLS, PAIR_GATES, ["NA", "NT", "NB"],
           {"VOCM": "bot", "VOCMREF": "top"}, ("top", "bot"))
box("Metal1", tail["cols"][0] - 0.08, tail["y1"] - 0.1, tail["cols"][0] + 0.08, pair["y0"] + 0.1)

# Substrate ties round the NMOS rows, every N+ area within 8 um of them.
PX = 8.6
PY = pair["bus"][("VOCMREF", "top")][3] + 0.5 + 0.8
ring(-PX, 0.0, PX, PY, 0.8, ptap=True)
for lo, hi in nmir["bands"]["VSS"]:
    box("Metal2", -PX, lo, PX, hi)
    ring_vias(-PX, PX - 0.8, lo, hi)

# Tail source to the ring's left side on Metal2.
ts = tail["cols"][1]
t_lo, t_hi = tail["y1"] - 2.6, tail["y1"] - 1.4
box("Metal2", -PX, t_lo, ts + 0.2, t_hi)
for y in steps(t_lo + 0.05, t_hi - 0.05, 0.42, 0.19):
    box("Via1", ts - 0.095, y - 0.095, ts + 0.095, y + 0.095)
    for x in (-PX + 0.18, -PX + 0.62):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box("Metal1", ts - 0.105, t_lo, ts + 0.105, t_hi)

# ---------------------------------------------------------------------------
# PMOS rows in one n-well above. Buses and dummy ties lie on the gap side
# of each A/B pair of rows; the B rows face each other bare.
NY = PY + 1.2
y = NY + 0.8 + 1.0
pmir = []
for (order, bands, gate, side), (cols, gates) in zip(PMIR_ROWS, PMIR_NETS):
    if pmir:
        y = pmir[-1]["y1"] + (1.4 if side == "bot" else 0.8)
    pmir.append(row(PMIR, centred(PMIR, len(gates)), y, cols, gates, bands, {gate: side}, (side, side)))
# one pSD over the bare gap between the B rows (pSD.b: 0.31 um)
box("pSD", pmir[1]["x0"] - 0.18, pmir[1]["y1"], pmir[2]["x1"] + 0.18, pmir[2]["y0"])

# Power-down switch above the top row, its drain under the PCM trunk.
XP = 3.3
spc = single("pmos", XP - 0.15, pmir[-1]["y1"] + 1.0, 1.0, 0.13, "top")
NTOP = spc["pad"][3] + 0.5 + 0.8
NX = 6.1
ring(-NX, NY, NX, NTOP, 0.8, ptap=False)
box("NWell", -NX - 0.4, NY - 0.4, NX + 0.4, NTOP + 0.4)
for r in pmir:
    for lo, hi in r["bands"]["VDD"]:
        box("Metal2", -NX, lo, NX, hi)
        ring_vias(-NX, NX - 0.8, lo, hi)
ys = spc["y1"] - 0.5
via1(spc["cols"][0], ys)
box("Metal2", spc["cols"][0] - 0.15, ys - 0.3, spc["cols"][0] + 0.15, ys + 0.3)
box("Via2", XP - 0.095, ys - 0.095, XP + 0.095, ys + 0.095)
via1(spc["cols"][1], ys)
box("Metal2", spc["cols"][1] - 0.1, ys - 0.3, NX, ys + 0.3)
for x in (NX - 0.62, NX - 0.18):
    box("Via1", x - 0.095, ys - 0.095, x + 0.095, ys + 0.095)

# ---------------------------------------------------------------------------
# Trunks (Metal3). NA and NB mirror each other about x = 0 over the same
# span, from the pair's lowest band to the top PMOS row, and NC and PCM
# flank them alike, so every band and trunk that NA passes NB passes too.
XA = 1.3
na_lo, na_hi = pair["bands"]["NA"][0][0], pmir[-1]["y1"]
trunk(-XA, na_lo, na_hi, "NA", [pair] + pmir)
trunk(XA, na_lo, na_hi, "NB", [pair] + pmir)
for r, (_, _, gate, side) in zip(pmir, PMIR_ROWS):
    extend_bus(r, gate, side, -XA if gate == "NA" else XA)
nc_y = extend_bus(nmir, "NC", "top", -XP)
trunk(-XP, nc_y - 0.15, na_hi, "NC", pmir)
pcm_y = NY0 - 0.35
trunk(XP, pcm_y - 0.15, ys + 0.3, "PCM", pmir)
via1(XP, pcm_y)
box("Metal2", XP - 0.3, pcm_y - 0.15, XP + 0.3, pcm_y + 0.15)
box("Via2", XP - 0.095, pcm_y - 0.095, XP + 0.095, pcm_y + 0.095)

# ---------------------------------------------------------------------------
# Nulling resistor over the substrate right of the n-well, PCM at its foot.
# PCM leaves its trunk on Metal2 in the gap between the two rings.
XR = 9.5
r_cell = pcell("rppd", w="1u", l="9.5u", b="0")
body = r_cell.dbbox(ly.layer(128, 0))
assert abs(body.width() - 1.0) < 1e-6 and abs(body.height() - 9.5) < 1e-6, body
YR = PY + 0.65
top.insert(db.DCellInstArray(r_cell.cell_index(), db.DTrans(db.DVector(g(XR), g(YR)))))
foot, head = YR - 0.28, YR + 9.78
box("Metal2", XP - 0.3, foot - 0.15, XR + 1.0, foot + 0.15)
box("Via2", XP - 0.095, foot - 0.095, XP + 0.095, foot + 0.095)
vias("Via1", [XR + 0.25, XR + 0.75], foot)

# Miller capacitor: its Metal5 bottom plate (VOCM) reaches left on a tab to
# the pair's VOCM bus, and its top plate (NZ) goes out on TopMetal1 to a via
# stack on the resistor's head.
XM = 12.0
c_cell = pcell("cmim", w="34u", l="34u")
mim = c_cell.dbbox(ly.layer(36, 0))
plate = c_cell.dbbox(ly.layer(*LAYERS["Metal5"]))
assert abs(mim.width() - 34) < 1e-6 and abs(plate.left - mim.left + 0.6) < 1e-6, (mim, plate)
top.insert(db.DCellInstArray(c_cell.cell_index(), db.DTrans(db.DVector(g(XM + 0.6), g(0.6)))))

XV = 11.0
vocm_y = bus_to_strap(pair, "VOCM", "bot", XV)
box("Metal2", XV - 0.5, vocm_y - 0.15, XV + 0.5, vocm_y + 0.15)
box("Metal5", XV - 0.5, vocm_y - 0.5, XM + 0.2, vocm_y + 0.5)
for layer, pad in (("Via3", "Metal3"), ("Via4", "Metal4")):
    box(pad, XV - 0.5, vocm_y - 0.15, XV + 0.5, vocm_y + 0.15)
    vias(layer, [XV - 0.25, XV + 0.25], vocm_y)

stack(XR, XR + 1.0, head, 1, 5)
box("Metal5", XR, head - 0.5, XR + 1.0, head + 0.5)
box("TopVia1", XR + 0.29, head - 0.21, XR + 0.71, head + 0.21)
box("TopMetal1", XR - 0.4, head - 0.9, XM + 1.0, head + 0.9)

# ---------------------------------------------------------------------------
# Ports out: VOCMREF and VBN to the left on Metal2, EN to the right.
XL = -PX - 1.2
xa, ya, xb, yb = pair["bus"][("VOCMREF", "top")]
xv = (pair["polyx"][1] + pair["polyx"][2]) / 2
box("Metal1", xv - 0.3, ya, xa + 0.3, yb)  # over the A fingers' bare poly ends
pair["bus"][("VOCMREF", "top")] = (xv - 0.3, ya, xb, yb)
vocmref_y = bus_to_strap(pair, "VOCMREF", "top", XL)

xa, ya, xb, yb = tail["pad"]
vbn_y = (ya + yb) / 2
box("Via1", tail["gate"] - 0.095, vbn_y - 0.095, tail["gate"] + 0.095, vbn_y + 0.095)
box("Metal2", XL - 0.3, vbn_y - 0.15, tail["gate"] + 0.15, vbn_y + 0.15)
box("Via2", XL - 0.095, vbn_y - 0.095, XL + 0.095, vbn_y + 0.095)
box("Metal3", XL - 0.3, vbn_y - 0.15, XL + 0.3, vbn_y + 0.15)

xa, ya, xb, yb = spc["pad"]
en_y, XE = (ya + yb) / 2, NX + 1.3
box("Via1", spc["gate"] - 0.095, en_y - 0.095, spc["gate"] + 0.095, en_y + 0.095)
box("Metal2", spc["gate"] - 0.15, en_y - 0.15, XE + 0.3, en_y + 0.15)
box("Via2", XE - 0.095, en_y - 0.095, XE + 0.095, en_y + 0.095)
box("Metal3", XE - 0.3, en_y - 0.15, XE + 0.3, en_y + 0.15)

# Port and net labels on metal in the top cell.
YG = (PY + NY) / 2
label("Metal1", "VSS", 0.0, 0.4)
label("Metal1", "VDD", 0.0, NY + 0.4)
label("Metal3", "VOCM", XV, vocm_y)
label("Metal3", "VOCMREF", XL, vocmref_y)
label("Metal3", "VBN", XL, vbn_y)
label("Metal3", "EN", XE, en_y)
label("Metal3", "PCM", XP, YG)
label("Metal3", "NA", -XA, YG)
label("Metal3", "NB", XA, YG)
label("Metal3", "NC", -XP, YG)
label("Metal2", "NT", 0.0, sum(pair["bands"]["NT"][0]) / 2)
label("Metal2", "NZ", XR + 0.5, head)

save()
