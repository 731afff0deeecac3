# enable: EN's inverter and the IF output holds of Fagim, drawn with the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/enable.py
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403  (box, pcell, label, ... and ly, ROOT)

top = begin("enable")


def place(kind, x0, y0, w, l, ng):
    """A PCell at (x0, y0); its column and finger centres."""
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    activ = cell.dbbox(ly.layer(*LAYERS["Activ"]))
    p = l + 0.38
    assert abs(activ.width() - (0.3 + ng * p)) < 1e-6 and abs(activ.height() - w / ng) < 1e-6, activ
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(g(x0), g(y0)))))
    return dict(cols=[x0 + 0.15 + j * p for j in range(ng + 1)],
                poly=[x0 + 0.34 + l / 2 + j * p for j in range(ng)], y0=y0, y1=y0 + w / ng)


def tie(x1, y1, x2, ptap):  # a 0.8 um tie strip with two rows of contacts
    tie_contacts(x1, y1, x2, y1 + 0.8, ptap)
    for x in steps(x1 + 0.2, x2 - 0.2, 0.36, 0.16):
        for o in (0.12, 0.48):
            box("Cont", x - 0.08, y1 + o, x + 0.08, y1 + o + 0.16)


# What cells/enable.spice holds, finger by finger: no dummies, nothing else.
WANT, ENDS, OTHER = cell_devices("enable")
assert not ENDS and not OTHER, (ENDS, OTHER)


DRAWN = {("sg13_lv_nmos", "EN", ("ENB", "VSS"), 0.74, 0.13): 1,
         ("sg13_lv_pmos", "EN", ("ENB", "VDD"), 1.12, 0.13): 1,
         ("sg13_lv_pmos", "EN", ("IFP", "VDD"), 1.0, 0.13): 1,
         ("sg13_lv_pmos", "EN", ("IFN", "VDD"), 1.0, 0.13): 1}
assert WANT == DRAWN, WANT

XW = 2.2  # half width of the tie strips

# Inverter
# XN0 and XP0 as the kit's sg13g2_inv_1 sizes them, sources left, drains
# (ENB) right. One poly line runs from gate to gate and a stub takes it to
# its contact at the left, clear of the drain link.
tie(-XW, 0.0, XW, ptap=True)
n0 = place("nmos", -0.405, 1.4, 0.74, 0.13, 1)
p0 = place("pmos", -0.405, 3.8, 1.12, 0.13, 1)
xs, xd = n0["cols"]
box("Metal1", xs - 0.08, 0.8, xs + 0.08, n0["y0"] + 0.1)
box("Metal1", xd - 0.08, n0["y1"] - 0.1, xd + 0.08, p0["y0"] + 0.1)
box("GatPoly", -0.065, n0["y1"], 0.065, p0["y0"])
YG = 2.95
box("GatPoly", -1.05, YG - 0.15, 0.065, YG + 0.15)
box("Cont", -0.98, YG - 0.08, -0.82, YG + 0.08)
box("Metal1", -1.1, YG - 0.15, -0.7, YG + 0.15)

# n-well tie between the inverter and the holds; each side's source strip
# runs onto it.
YT = 5.6
tie(-XW, YT, XW, ptap=False)
box("Metal1", xs - 0.08, p0["y1"] - 0.1, xs + 0.08, YT + 0.1)

# Output holds
# XHP and XHN share a two-finger PCell about their VDD source column, IFP
# left and IFN right, a mirror image of each other about x = 0. Their gates
# are contacted on top and EN reaches that bus by two Metal2 lines, one each
# side, so IFP and IFN see the same wiring.
h = place("pmos", -0.66, 7.2, 2.0, 0.13, 2)
box("Metal1", -0.08, YT + 0.7, 0.08, h["y0"] + 0.1)
for x in h["poly"]:
    box("GatPoly", x - 0.065, h["y1"], x + 0.065, h["y1"] + 0.48)
    box("GatPoly", x - 0.15, h["y1"] + 0.1, x + 0.15, h["y1"] + 0.48)
    box("Cont", x - 0.08, h["y1"] + 0.25, x + 0.08, h["y1"] + 0.41)
XE = 1.5
yb = h["y1"] + 0.35
box("Metal1", -XE - 0.15, yb - 0.15, XE + 0.15, yb + 0.15)
for x in (-XE, XE):
    box("Via1", x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
    box("Metal2", x - 0.15, YG - 0.15, x + 0.15, yb + 0.15)
box("Via1", -0.995, YG - 0.095, -0.805, YG + 0.095)
box("Metal2", -XE - 0.15, YG - 0.15, XE + 0.15, YG + 0.15)

# IFP and IFN leave upwards on Metal2 over the gate bus.
YO = yb + 1.0
for x in (h["cols"][0], h["cols"][2]):
    yv = (h["y0"] + h["y1"]) / 2
    via1(x, yv)
    box("Metal2", x - 0.15, yv - 0.145, x + 0.15, YO)

box("NWell", -XW - 0.4, p0["y0"] - 0.5, XW + 0.4, h["y1"] + 0.6)

# Port labels on metal in the top cell.
label("Metal1", "VSS", 0.0, 0.4)
label("Metal1", "VDD", 0.0, YT + 0.4)
label("Metal1", "ENB", xd, (n0["y1"] + p0["y0"]) / 2)
label("Metal2", "EN", -XE, (YG + yb) / 2)
label("Metal2", "IFP", h["cols"][0], YO - 0.2)
label("Metal2", "IFN", h["cols"][2], YO - 0.2)

save()
