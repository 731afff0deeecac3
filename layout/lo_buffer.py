# lo_buffer: the LO buffer of Fagim, drawn with the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lo_buffer.py
# writes build/gds/lo_buffer.gds. Units are um; x = 0 is the axis about which
# the LOP and LON wiring is mirror-symmetric.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403
from draw import g

top = begin("lo_buffer")

TAIL_UNIT = dict(cell="nmos", wf=4.0, l=1.0)   # XM3, XM10, XMQB
PAIR = dict(cell="nmos", wf=5.0, l=0.13)       # XM1, XM2
SINK = dict(cell="nmos", wf=1.0, l=0.13)       # XMSP, XMSN, XMD
QS = dict(cell="nmos", wf=4.0, l=0.2)          # XMQS
MX = dict(cell="nmos", wf=2.0, l=1.0)          # XMX, XMX2
SCS = dict(cell="nmos", wf=1.0, l=0.5)         # XSCS
MP = dict(cell="pmos", wf=8.0, l=1.0)          # XMPX, XMPY
SRR = dict(cell="pmos", wf=8.0, l=0.13)        # XSRR
SPX = dict(cell="pmos", wf=1.0, l=0.13)        # XSPX


def width(kind, ng):
    return 0.3 + ng * (kind["l"] + 0.38)


def mirrored(cols):
    swap = {"LOP": "LON", "LON": "LOP"}
    return [swap.get(n, n) for n in reversed(cols)]


# ---------------------------------------------------------------------------
# Tail array: 50 fingers of XM3 and the VBN diode XM10, all 4u/1u, in three
# rows of one finger pitch. The outer rows hold 20 tail fingers each as
# two-finger units (VSS TAIL VSS). The middle row holds 5 + 5 tail fingers
# and, in a short row of its own at the very centre, XM10, so the 50:1 copy
# shares one centroid. Every active finger has a neighbour of the same poly
# on both sides (an end dummy where a piece of diffusion ends).
FULL_COLS = ["VSS"] + ["VSS", "TAIL"] * 10 + ["VSS", "VSS"]
FULL_GATES = ["VSS"] + ["VBN"] * 20 + ["VSS"]
SIDE_COLS = ["VSS", "VSS", "TAIL", "VSS", "TAIL", "VSS", "TAIL", "TAIL"]
SIDE_GATES = ["VSS"] + ["VBN"] * 5 + ["TAIL"]
DIODE_COLS = ["D10", "D10", "VSS", "VSS"]
DIODE_GATES = ["D10", "VBN", "VSS"]

# Pair: two rows of two 2-finger units, XM1 (A: LPG, drain LON) and XM2 (B:
# LNG, drain LOP), A B below and B A above, a common centroid. Each row
# mirrored about x = 0 with LOP<->LON and LPG<->LNG exchanged is itself, and
# both drain columns of a row lie inside it. The sources (TAIL) end the rows,
# so the end dummies sit on TAIL.
P1_COLS = ["TAIL", "TAIL", "LON", "TAIL", "LOP", "TAIL", "TAIL"]
P1_GATES = ["TAIL", "LPG", "LPG", "LNG", "LNG", "TAIL"]
P2_COLS = ["TAIL", "TAIL", "LOP", "TAIL", "LON", "TAIL", "TAIL"]
P2_GATES = ["TAIL", "LNG", "LNG", "LPG", "LPG", "TAIL"]

# Clamp sinks: XMSP and XMSN single fingers interleaved P N N P P N N P P N
# about shared VSS sources; mirrored with LOP<->LON it is the same row, and
# the centroids lie 0.05 um either side of the axis. Five fingers a side is
# odd, so the drains end the row and the end dummies sit on LOP and LON.
SINK_COLS = ["LOP", "LOP", "VSS", "LON", "VSS", "LOP", "VSS", "LON", "VSS", "LOP", "VSS", "LON", "LON"]
SINK_GATES = ["LOP"] + ["VXN"] * 10 + ["LON"]
for cols in (P1_COLS, P2_COLS, SINK_COLS):
    assert mirrored(cols) == cols, "LO row is not mirror-symmetric"

# Replica and clamp: one short row per size, each with its end dummies.
QB_COLS, QB_GATES = ["CSS", "CSS", "VSS", "VSS"], ["CSS", "VBN", "VSS"]
QS_COLS, QS_GATES = ["CMR", "CMR", "CSS", "CSS"], ["CMR", "CMR", "CSS"]
MX_COLS, MX_GATES = ["CMR", "CMR", "VSS", "PX", "PX"], ["CMR", "CSS", "CSS", "PX"]
SCS_COLS, SCS_GATES = ["CSS", "CSS", "VSS", "VSS"], ["CSS", "ENB", "VSS"]
MD_COLS, MD_GATES = ["VSS", "VSS", "VXN", "VXN"], ["VSS", "VXN", "VXN"]

# PMOS: XMPX beside the four fingers of XMPY, so the 1:4 mirror shares a row.
MP_COLS = ["PX", "PX", "VDD", "VXN", "VDD", "VXN", "VDD", "VDD"]
MP_GATES = ["PX"] * 6 + ["VDD"]
SRR_COLS, SRR_GATES = ["VDD", "VDD", "SR", "VDD", "SR", "SR"], ["VDD", "ENB", "ENB", "ENB", "SR"]
SPX_COLS, SPX_GATES = ["VDD", "VDD", "PX", "PX"], ["VDD", "EN", "PX"]

ROWS = [(FULL_COLS, FULL_GATES, TAIL_UNIT)] * 2 + [(SIDE_COLS, SIDE_GATES, TAIL_UNIT),
        (SIDE_COLS[::-1], SIDE_GATES[::-1], TAIL_UNIT), (DIODE_COLS, DIODE_GATES, TAIL_UNIT),
        (P1_COLS, P1_GATES, PAIR), (P2_COLS, P2_GATES, PAIR), (SINK_COLS, SINK_GATES, SINK),
        (QB_COLS, QB_GATES, TAIL_UNIT), (QS_COLS, QS_GATES, QS), (MX_COLS, MX_GATES, MX),
        (SCS_COLS, SCS_GATES, SCS), (MD_COLS, MD_GATES, SINK), (MP_COLS, MP_GATES, MP),
        (SRR_COLS, SRR_GATES, SRR), (SPX_COLS, SPX_GATES, SPX)]


# The sizes of cells/lo_buffer.spice finger by finger, its row-end dummies
# and its resistors, every one over the substrate.
WANT, ENDS, DEVICES = cell_devices("lo_buffer")
RES = {k: (par["w"], par["l"], par["b"]) for k, (pins, model, par) in DEVICES.items() if model == "rppd"}
assert all(DEVICES[k][0][2] == "VSS" for k in RES), "an rppd not over the substrate"
_drawn, _ends = drawn_devices(ROWS)
assert _drawn == WANT, (sorted(_drawn.items()), sorted(WANT.items()))
assert sorted(_ends) == sorted(ENDS), (sorted(_ends), sorted(ENDS))
assert sorted(RES) == ["XRL1", "XRL2", "XRR", "XRS"], RES
assert RES["XRL1"] == RES["XRL2"], "R_L halves differ"


def resistor(name, x, y, turn=False):
    """An rppd PCell over the substrate, its body from (x, y) up, or with
    turn from (x, y) leftwards."""
    w, l, b = RES[name]
    cell = pcell("rppd", w=w, l=l, b=b)
    body = cell.dbbox(ly.layer(128, 0))
    assert abs(body.width() - um(w)) < 1e-6 and abs(body.height() - um(l)) < 1e-6, body
    trans = db.DTrans(db.DTrans.R90, db.DVector(g(x), g(y))) if turn else db.DTrans(db.DVector(g(x), g(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return um(w), um(l)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad3(x, y):  # a Via2 under a Metal3 landing
    via2(x, y)
    box("Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    box("Metal3", x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def bus_y(r, net, side):
    return (r["bus"][(net, side)][1] + r["bus"][(net, side)][3]) / 2


def gate_out(r, net, side, x):
    """A one-finger gate bus out on Metal2 to a Metal3 landing at x: the Via1
    sits on the bus over the finger's poly."""
    xa, ya, xb, yb = r["bus"][(net, side)]
    xv, yc = (xa + xb) / 2, (ya + yb) / 2
    box("Metal1", xv - 0.2, ya, xv + 0.2, yb)  # a lone contact's bus is under M1.d's 0.09 um2
    box("Via1", xv - 0.095, yc - 0.095, xv + 0.095, yc + 0.095)
    box("Metal2", min(xv - 0.15, x - 0.3), yc - 0.15, max(xv + 0.15, x + 0.3), yc + 0.15)
    via2(x, yc)
    box("Metal3", x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
    return yc


def diode_tie(r, j, net, side):
    """Join the end dummy j (tied to a drain column of net) to the gate bus
    of net on the same side: the diode's gate-drain link."""
    xa, ya, xb, yb = r["bus"][(net, side)]
    xd = r["polyx"][j]
    box("Metal1", min(xd, xa), ya, max(xd, xb), yb)


def band(r, net, k=0):
    return r["bands"][net][k]


def band_out(r, net, x, k=0):
    """Run band k of net on Metal2 from its row out to x."""
    lo, hi = band(r, net, k)
    box("Metal2", min(x, r["x0"]), lo, max(x, r["x1"]), hi)
    return lo, hi


def bridge(a, b, net):
    """Metal2 across the gap between row a (left) and row b (right) where
    both bands of net overlap."""
    (la, ha), (lb, hb) = band(a, net), band(b, net)
    lo, hi = max(la, lb), min(ha, hb)
    assert hi - lo >= 0.2, (net, la, ha, lb, hb)
    box("Metal2", a["x1"] - 0.1, lo, b["x0"] + 0.1, hi)


def side_vias(x_ring, lo, hi):  # Via1 columns from a band onto one 0.8 um ring side
    for x in (x_ring + 0.18, x_ring + 0.62):
        for y in steps(lo + 0.05, hi - 0.05, 0.48, 0.19):
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def to_ring(r, net, x_ring, k=0):
    """Band k of net out to a ring side (its left edge at x_ring)."""
    lo, hi = band_out(r, net, x_ring if x_ring < r["x0"] else x_ring + 0.8, k)
    side_vias(x_ring, lo, hi)


# ---------------------------------------------------------------------------
# Tail array, bottom to top. The VBN buses are below the rows, the dummies
# contacted above. XRS lies turned under the array, between the VBN strap
# and the D10 trunk.
X0 = -width(TAIL_UNIT, 22) / 2
XS = -X0 + 1.0            # VBN straps
PX = XS + 1.8             # substrate ring, outer edge
YT = [3.0, 8.4, 13.8]
t_bot = row(TAIL_UNIT, X0, YT[0], FULL_COLS, FULL_GATES, ["VSS", "TAIL"], {"VBN": "bot"}, ("top", "top"))
t_left = row(TAIL_UNIT, X0, YT[1], SIDE_COLS, SIDE_GATES, ["VSS", "TAIL"], {"VBN": "bot"}, ("top", "top"))
t_mid = row(TAIL_UNIT, -width(TAIL_UNIT, 3) / 2, YT[1], DIODE_COLS, DIODE_GATES, ["VSS", "D10"],
            {"VBN": "bot"}, ("top", "top"))
t_right = row(TAIL_UNIT, -X0 - width(TAIL_UNIT, 7), YT[1], SIDE_COLS[::-1], SIDE_GATES[::-1], ["VSS", "TAIL"],
              {"VBN": "bot"}, ("top", "top"))
t_top = row(TAIL_UNIT, X0, YT[2], FULL_COLS, FULL_GATES, ["VSS", "TAIL"], {"VBN": "bot"}, ("top", "top"))
assert abs(t_mid["polyx"][1]) < 1e-6, "XM10 is off the array's centre"
bridge(t_left, t_mid, "VSS")
bridge(t_mid, t_right, "VSS")
xa = t_left["bus"][("VBN", "bot")][2]
xb = t_right["bus"][("VBN", "bot")][0]
box("Metal1", xa - 0.1, t_mid["bus"][("VBN", "bot")][1], xb + 0.1, t_mid["bus"][("VBN", "bot")][3])

XRS_Y = 1.5
XD10 = -1.5
resistor("XRS", XD10 - 0.28, XRS_Y, turn=True)
x_vbn_head = XD10 - 0.28 - um(RES["XRS"][1]) - 0.28
for x in (XD10, x_vbn_head):
    via1(x, XRS_Y + 0.25)
box("Metal2", -XS - 0.3, XRS_Y + 0.1, x_vbn_head + 0.1, XRS_Y + 0.4)
pad3(-XS, XRS_Y + 0.25)
pad3(XD10, XRS_Y + 0.25)
trunk(XD10, XRS_Y + 0.1, band(t_mid, "D10")[1], "D10", [t_mid], w=0.6)

# ---------------------------------------------------------------------------
# Pair above the array. LPG's buses run below both rows and leave to the
# left, LNG's above and to the right, so each drain band lies next to its
# own gate's bus (LON beside LPG, LOP beside LNG) in both rows.
XP = -width(PAIR, 6) / 2
YP1 = YT[2] + 4.0 + 1.4
p1 = row(PAIR, XP, YP1, P1_COLS, P1_GATES, ["LON", "TAIL", "LOP"], {"LPG": "bot", "LNG": "top"}, ("top", "bot"))
p2 = row(PAIR, XP, p1["y1"] + 1.4, P2_COLS, P2_GATES, ["LON", "TAIL", "LOP"], {"LPG": "bot", "LNG": "top"},
         ("top", "bot"))
XG = 2.6
lpg = [extend_bus(r, "LPG", "bot", -XG) for r in (p1, p2)]
strap(-XG, *lpg)
lng = [extend_bus(r, "LNG", "top", XG) for r in (p1, p2)]
strap(XG, *lng)
trunk(0.0, band(t_top, "TAIL")[0], band(p2, "TAIL")[1], "TAIL", [t_top, p1, p2], w=0.6)

# Sinks above the pair. The VXN bus runs out in Metal1 over the row to both
# sides (the left end only keeps LOP's picture like LON's), so the dummies
# take their gate contacts below; the VSS sources drop past them to a
# Metal1 rail, which runs left to the ring. LON's band lies below LOP's:
# the pair rows give LON the larger share of their wiring (its lower band
# faces the tail array), and LOP's band under the VXN bus evens it out.
YS = p2["y1"] + 1.8
sink = row(SINK, -width(SINK, 12) / 2, YS, SINK_COLS, SINK_GATES, ["LON", "LOP"], {"VXN": "top"}, ("bot", "bot"))
for x, net in zip(sink["colx"], SINK_COLS):
    if net == "VSS":
        box("Metal1", x - 0.08, YS - 1.0, x + 0.08, YS + 0.5)
vss_cols = [x for x, n in zip(sink["colx"], SINK_COLS) if n == "VSS"]
box("Metal1", -PX, YS - 1.0, vss_cols[-1] + 0.08, YS - 0.7)
XV = 4.0
for x in (-XV, XV):
    extend_bus(sink, "VXN", "top", x)

# R_L halves: side by side in the same orientation, LOP at -XO and LON at
# +XO, over the substrate; the lower heads take the trunks, the upper heads
# go up on Metal2 to the n-well tie.
XO = 1.2
YR = sink["y1"] + 1.2
for x in (-XO, XO):
    resistor("XRL1" if x < 0 else "XRL2", x - 0.5, YR)
    for xv in (x - 0.24, x + 0.24):
        via1(xv, YR - 0.28)
        via2(xv, YR - 0.28)
    box("Metal2", x - 0.5, YR - 0.43, x + 0.5, YR - 0.13)
    box("Metal3", x - 0.5, YR - 0.43, x + 0.5, YR - 0.13)
R_TOP = YR + um(RES["XRL1"][1])
trunk(-XO, band(p1, "LON")[0], YR - 0.13, "LOP", [p1, p2, sink], w=0.6)
trunk(XO, band(p1, "LON")[0], YR - 0.13, "LON", [p1, p2, sink], w=0.6)

# Substrate ring round every NMOS row; the tail rows' VSS bands end on its
# sides.
PY = R_TOP + 0.61 + 0.4 + 0.8
ring(-PX, 0.0, PX, PY, 0.8, ptap=True)
for r in (t_bot, t_top):
    lo, hi = band(r, "VSS")
    box("Metal2", -PX, lo, PX, hi)
    ring_vias(-PX, PX - 0.8, lo, hi)
to_ring(t_left, "VSS", -PX)
to_ring(t_right, "VSS", PX - 0.8)
XT = 10.0
for x in (-XT, XT):
    trunk(x, band(t_bot, "TAIL")[0], band(t_top, "TAIL")[1], "TAIL",
          [t_bot, t_left if x < 0 else t_right, t_top])
vbn_l = [bus_to_strap(r, "VBN", "bot", -XS) for r in (t_bot, t_left, t_top)]
strap(-XS, XRS_Y + 0.25, vbn_l[-1])
vbn_r = [bus_to_strap(r, "VBN", "bot", XS) for r in (t_bot, t_right, t_top)]

# ---------------------------------------------------------------------------
# Replica and clamp, right of the pair: XMQS beside XMQB (their CSS bands
# meet), then XMX with XMX2, XSCS, and XMD level with the sinks. Trunks:
# CMR and CSS over XMQS, PX and ENB up to the n-well, VXN beside the rows.
XQ = 5.0
qs = row(QS, XQ, YP1, QS_COLS, QS_GATES, ["CMR", "CSS"], {"CMR": "top"}, ("top", "bot"))
diode_tie(qs, 0, "CMR", "top")
qb = row(TAIL_UNIT, XQ + 3.0, YP1, QB_COLS, QB_GATES, ["VSS", "CSS"], {"VBN": "bot"}, ("top", "top"))
bridge(qs, qb, "CSS")
to_ring(qb, "VSS", PX - 0.8)
strap(XS, vbn_r[0], gate_out(qb, "VBN", "bot", XS))
mx = row(MX, XQ, qs["y1"] + 1.6, MX_COLS, MX_GATES, ["CMR", "VSS", "PX"], {"CSS": "bot"}, ("top", "top"))
to_ring(mx, "VSS", PX - 0.8)
scs = row(SCS, XQ + 1.0, mx["y1"] + 1.4, SCS_COLS, SCS_GATES, ["CSS", "VSS"], {"ENB": "bot"}, ("top", "top"))
to_ring(scs, "VSS", PX - 0.8)
md = row(SINK, XQ, scs["y1"] + 1.4, MD_COLS, MD_GATES, ["VSS", "VXN"], {"VXN": "top"}, ("top", "top"))
diode_tie(md, 2, "VXN", "top")
to_ring(md, "VSS", PX - 0.8)
band_out(md, "VXN", XV - 0.3)

X_CMR, X_CSS, X_PX, X_ENB = XQ + 0.5, XQ + 1.6, XQ + 5.0, 13.7
y_css = bus_to_strap(mx, "CSS", "bot", X_CSS)
trunk(X_CSS, band(qs, "CSS")[0], band(scs, "CSS")[1], "CSS", [qs, scs], w=0.6)
trunk(X_CMR, band(qs, "CMR")[0], band(mx, "CMR")[1], "CMR", [qs, mx], w=0.6)
y_enb = gate_out(scs, "ENB", "bot", X_ENB)

# XRR outside the ring on the right: CMR at its foot, SR at its head level
# with XSRR's SR band.
XRR_X = PX + 2.4
Y_CMR = qs["y1"] + 0.4
y_head = 43.3
yr0 = y_head - 0.28 - um(RES["XRR"][1])
resistor("XRR", XRR_X - 0.25, yr0)
via1(XRR_X, yr0 - 0.28)
box("Metal2", PX + 0.6, yr0 - 0.43, XRR_X + 0.25, yr0 - 0.13)
X_CMR_OUT = PX + 1.0
pad3(X_CMR_OUT, yr0 - 0.28)
box("Metal3", X_CMR_OUT - 0.3, yr0 - 0.43, X_CMR_OUT + 0.3, Y_CMR + 0.15)
box("Metal2", X_CMR - 0.3, Y_CMR - 0.15, X_CMR_OUT + 0.3, Y_CMR + 0.15)
via2(X_CMR, Y_CMR)
via2(X_CMR_OUT, Y_CMR)

# ---------------------------------------------------------------------------
# PMOS in one n-well above: XSPX, the XMPX/XMPY row, XSRR. Their middle
# bands line up, so PX and VDD cross between rows on Metal2.
NY = PY + 1.2
YM = NY + 1.8
mp = row(MP, 3.0, YM, MP_COLS, MP_GATES, ["VXN", "VDD", "PX"], {"PX": "top"}, ("top", "top"))
diode_tie(mp, 0, "PX", "top")
srr = row(SRR, X_ENB + 0.7, YM, SRR_COLS, SRR_GATES, ["SR", "VDD", "SR"], {"ENB": "bot"}, ("top", "top"))
bridge(mp, srr, "VDD")
spx_y = band(mp, "PX")[0] - 0.6
spx = row(SPX, 0.4, spx_y, SPX_COLS, SPX_GATES, ["VDD", "PX"], {"EN": "bot"}, ("top", "top"))
bridge(spx, mp, "PX")
NXL, NXR = -3.0, srr["x1"] + 0.6 + 0.8
NTOP = mp["y1"] + 1.0 + 0.8
ring(NXL, NY, NXR, NTOP, 0.8, ptap=False)
box("NWell", NXL - 0.4, NY - 0.4, NXR + 0.4, NTOP + 0.4)
to_ring(srr, "VDD", NXR - 0.8)
to_ring(spx, "VDD", NXL)
y_en = gate_out(spx, "EN", "bot", -1.0)
enb_top = bus_to_strap(srr, "ENB", "bot", X_ENB)
trunk(X_ENB, y_enb - 0.15, enb_top + 0.15, "ENB", [], w=0.6)
lo, hi = band_out(srr, "SR", XRR_X + 0.25)
assert lo < y_head - 0.2 and y_head + 0.2 < hi
via1(XRR_X, y_head)
trunk(X_PX, band(mx, "PX")[0], band(mp, "PX")[1], "PX", [mx, mp], w=0.6)
trunk(XV, band(md, "VXN")[0], band(mp, "VXN")[1], "VXN", [md, mp], w=0.6)
# Its mirror image on the left, as far as the LO lines reach, so that LOP
# sees the VXN trunk that LON sees.
trunk(-XV, band(md, "VXN")[0], NY + 0.8, "VXN", [], w=0.6)
# R_L heads to VDD: Metal2 over the substrate ring to the n-well tie.
for x in (-XO, XO):
    via1(x, R_TOP + 0.28)
    via1(x, NY + 0.4)
    box("Metal2", x - 0.1, R_TOP + 0.13, x + 0.1, NY + 0.55)

# Labels
label("Metal1", "VSS", 0.0, 0.4)
label("Metal1", "VDD", 0.0, NY + 0.4)
label("Metal3", "LPG", -XG, sum(lpg) / 2)
label("Metal3", "LNG", XG, sum(lng) / 2)
label("Metal3", "VBN", -XS, (XRS_Y + vbn_l[-1]) / 2)
label("Metal3", "LOP", -XO, (YS + YR) / 2)
label("Metal3", "LON", XO, (YS + YR) / 2)
label("Metal3", "EN", -1.0, y_en)
label("Metal3", "ENB", X_ENB, (y_enb + enb_top) / 2)
label("Metal3", "TAIL", 0.0, (p1["y0"] + band(t_top, "TAIL")[1]) / 2)
label("Metal3", "D10", XD10, 6.0)
label("Metal2", "SR", (srr["x1"] + XRR_X) / 2, (lo + hi) / 2)
label("Metal3", "CMR", X_CMR_OUT, (yr0 + Y_CMR) / 2)
label("Metal3", "CSS", X_CSS, (qs["y1"] + mx["y0"]) / 2)
label("Metal3", "PX", X_PX, (scs["y0"] + md["y1"]) / 2)
label("Metal3", "VXN", XV, (sink["y1"] + PY) / 2)

save()
