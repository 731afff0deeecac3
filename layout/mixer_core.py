# mixer_core: gm + bleeders + quad + loads + R_D of Fagim, drawn with the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer_core.py
# writes build/gds/mixer_core.gds (make gds). A script for this array alone:
# each row is one SG13_dev nmos/pmos PCell whose fingers share diffusion; the
# script wires the finger columns to Metal2 bands over the row, the bands to
# Metal3 trunks, and the gates to Metal1 buses above and below the row.
# Units are um; x = 0 is the core's axis of symmetry.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403  (box, row, ring, ... and ly, ROOT)

top = begin("mixer_core")

GM = dict(cell="nmos", wf=7.5, l=0.2)     # M1, M2
QUAD = dict(cell="nmos", wf=6.25, l=0.2)  # M3-M6
BLEED = dict(cell="pmos", wf=2.0, l=1.0)  # XB1, XB2
STEER = dict(cell="pmos", wf=8.0, l=1.0)  # M9, M10, XBS1, XBS2
FIXED = dict(cell="pmos", wf=8.0, l=2.0)  # M7, M8

# ---------------------------------------------------------------------------
# gm row: M1 (A, drain CSP) and M2 (B, drain CSN), 8 fingers each, as
# two-finger units (source, drain, source) in the order D A B B A A B B A D.
# Common centroid, so a gradient moves M1 and M2 alike (isolation). Every
# unit ends on a VSS source, so the row ends are VSS and the VSS-tied end
# dummies are shorted and dropped by LVS; every drain column is inside the
# row, so M1 and M2 get equal drain areas (DR-14).
GM_COLS = ("VSS VSS CSP VSS CSN VSS CSN VSS CSP VSS CSP VSS CSN VSS CSN VSS CSP VSS VSS").split()
GM_GATES = ("VSS GP GP GN GN GN GN GP GP GP GP GN GN GN GN GP GP VSS").split()

# Quad rows: pair 1 (M3 OUTP/LOP, M4 OUTN/LON, sources CSP) and pair 2 (M5
# OUTN/LOP, M6 OUTP/LON, sources CSN), 3 fingers of each device in a row.
# Within a pair the fingers alternate drains OUTP/OUTN about shared CSP (or
# CSN) sources; pair 1 lies left in the lower row and right in the upper,
# pair 2 the other way: a cross-quad centroid for each pair. The upper row is
# the lower with OUTP<->OUTN and CSP<->CSN exchanged, so OUTP and OUTN get the
# same drain columns (6 each) and two end dummies each. Each end dummy is
# tied wholly to the output that it abuts, so LVS drops it.
Q1_COLS = ("OUTP OUTP CSP OUTN CSP OUTP CSP OUTN CSN OUTP CSN OUTN CSN OUTP OUTP").split()
SWAP = {"OUTP": "OUTN", "OUTN": "OUTP", "CSP": "CSN", "CSN": "CSP", "VDD": "VDD"}
Q2_COLS = [SWAP[n] for n in Q1_COLS]


def quad_gates(cols):  # M3, M5 take LOP; M4, M6 take LON (cells/quad.spice)
    gates = []
    for a, b in zip(cols, cols[1:]):
        pair = {a, b}
        if len(pair) == 1:
            gates.append(a)  # end dummy
        else:
            gates.append("LOP" if pair in ({"OUTP", "CSP"}, {"OUTN", "CSN"}) else "LON")
    return gates


# PMOS rows: two-finger units with their VDD sources outside, so each drain
# column serves two fingers and the row ends are VDD (the VDD-tied end
# dummies are shorted). Every order below turns into itself with OUTP<->OUTN
# and CSP<->CSN exchanged when mirrored about x = 0, so the OUTP trunk sees
# the picture that the OUTN trunk sees, and CSP what CSN sees.
#
# Bleeder row: 7 units of XB1 (CSP) and 7 of XB2 (CSN), 2u x 1u fingers.
# The XB1 and XB2 centroids lie 1/7 unit (0.39 um) apart, the least an odd
# count allows under that mirror.
BLEED_UNITS = "B1 B2 B2 B1 B1 B2 B2 B1 B1 B2 B2 B1 B1 B2".split()

# Steered row: the loads' and the bleeders' PCM parts share the 8u x 1u
# finger, so one row holds 2 units each of M9 (OUTP), M10 (OUTN), XBS1
# (CSP) and XBS2 (CSN); the loads in the middle, the bleeders outside. Each
# pair's centroids lie one unit apart (2.76 um).
STEER_UNITS = "S1 S2 M9 M10 M9 M10 S1 S2".split()

# Fixed rows: M7 (OUTP) and M8 (OUTN), 8u x 2u, in three alike rows of 8
# units (4 of each); their 2u length keeps them out of the steered row's
# PCell. The order 7 8 8 7 8 7 7 8 is both common centroid and
# mirror-symmetric, so no row needs another to balance it.
FIXED_UNITS = "M7 M8 M8 M7 M8 M7 M7 M8".split()

DRAIN = {"B1": "CSP", "B2": "CSN", "S1": "CSP", "S2": "CSN", "M7": "OUTP", "M8": "OUTN",
         "M9": "OUTP", "M10": "OUTN"}
GATE = {"B1": "VBB", "B2": "VBB", "S1": "PCM", "S2": "PCM", "M7": "VBP", "M8": "VBP",
        "M9": "PCM", "M10": "PCM"}


def unit_nets(units):
    return (["VDD", "VDD"] + [n for u in units for n in (DRAIN[u], "VDD")] + ["VDD"],
            ["VDD"] + [GATE[u] for u in units for _ in (0, 1)] + ["VDD"])


B_COLS, B_GATES = unit_nets(BLEED_UNITS)
S_COLS, S_GATES = unit_nets(STEER_UNITS)
F_COLS, F_GATES = unit_nets(FIXED_UNITS)
for units in (BLEED_UNITS, STEER_UNITS, FIXED_UNITS):
    cols = unit_nets(units)[0]
    assert cols[::-1] == [SWAP[n] for n in cols], "order is not mirror-symmetric"



# The sizes of cells/gm.spice, quad.spice and load.spice, finger by finger,
# with the nets that mixer_core gives them, and its row-end dummies.
def schematic():
    want, ends, resistors = {}, [], []
    for line in spice_lines("mixer_core"):
        f = line.split()
        if f[0][0] not in "xX":
            continue
        if f[-1] in ("gm", "quad", "load"):
            sub = spice_lines(f[-1])
            ports = next(s for s in sub if s.lower().startswith(".subckt")).split()[2:]
            net = dict(zip(ports, f[1:-1]))
            for s in sub:
                d = s.split()
                if d[0][0] not in "xX":
                    continue
                par = dict(x.split("=") for x in d if "=" in x)
                if d[5].startswith("sg13_lv_"):
                    ng = int(par.get("ng", "1"))
                    key = (d[5], net[d[2]], tuple(sorted((net[d[1]], net[d[3]]))), um(par["w"]) / ng, um(par["l"]))
                    want[key] = want.get(key, 0) + ng
                elif d[4] == "rppd":
                    resistors.append((par["w"], par["l"], par["b"]))
        elif f[5].startswith("sg13_lv_"):
            par = dict(x.split("=") for x in f if "=" in x)
            assert f[1] == f[2] == f[3] and par.get("ng", "1") == "1", line
            ends.append((f[5], f[1], um(par["w"]), um(par["l"])))
    return want, ends, resistors


WANT, ENDS, R_D = schematic()
ROWS = [(GM_COLS, GM_GATES, GM), (Q1_COLS, quad_gates(Q1_COLS), QUAD), (Q2_COLS, quad_gates(Q2_COLS), QUAD),
        (B_COLS, B_GATES, BLEED), (S_COLS, S_GATES, STEER)] + [(F_COLS, F_GATES, FIXED)] * 3
_drawn, _ends = drawn_devices(ROWS)
assert _drawn == WANT, (sorted(_drawn.items()), sorted(WANT.items()))
assert sorted(_ends) == sorted(ENDS), "row-end dummies differ from cells/mixer_core.spice"
assert len(set(R_D)) == 1 and len(R_D) == 2, R_D
R_W, R_L, R_B = R_D[0]
r_cell = pcell("rppd", w=R_W, l=R_L, b=R_B)


def centred(kind, ng):
    return -(0.3 + ng * (kind["l"] + 0.38)) / 2


# ---------------------------------------------------------------------------
# NMOS rows bottom to top: gm, then the two quad rows. Gate buses sit
# 0.2-0.5 um beyond the diffusion, 0.4 um from the next row's. Bands: the CSP
# and CSN bands are alike placed (each beside VSS and a gate bus in the gm
# row; the quad's upper row swaps them).
gm = row(GM, centred(GM, 18), 2.0, GM_COLS, GM_GATES, ["CSP", "VSS", "CSN"],
         {"GP": "bot", "GN": "top"}, ("top", "bot"))
q1 = row(QUAD, centred(QUAD, 14), 10.9, Q1_COLS, quad_gates(Q1_COLS), ["OUTP", "CSP", "CSN", "OUTN"],
         {"LON": "bot", "LOP": "top"}, ("bot", "top"))
q2 = row(QUAD, centred(QUAD, 14), 18.55, Q2_COLS, quad_gates(Q2_COLS), ["OUTP", "CSN", "CSP", "OUTN"],
         {"LON": "bot", "LOP": "top"}, ("bot", "top"))

# Substrate ties: a ring round the NMOS rows, every N+ area within 8 um of it
# (LU.b asks 20 um). The gm row's VSS band runs out onto its sides.
PX, PY = 8.3, 26.9
ring(-PX, 0.0, PX, PY, 0.8, ptap=True)
for lo, hi in gm["bands"]["VSS"]:
    box("Metal2", -PX, lo, PX, hi)
    ring_vias(-PX, PX - 0.8, lo, hi)

# The quad's gate buses: LOP leaves both rows to the left (the left dummies
# take their gate contacts below), LON to the right; one Metal3 strap each.
XLO = 6.6
yl1, yl2 = extend_bus(q1, "LOP", "top", -XLO), extend_bus(q2, "LOP", "top", -XLO)
strap(-XLO, yl1, yl2)
yr1, yr2 = extend_bus(q1, "LON", "bot", XLO), extend_bus(q2, "LON", "bot", XLO)
strap(XLO, yr1, yr2)

# PMOS rows in one n-well above, bottom to top: the bleeder row, the steered
# row and three fixed rows. The bleeders sit next to the quad, so the CSP
# and CSN trunks end at the steered row and never cross the fixed loads.
# Every PMOS gate is contacted at both ends, so each row has a bus of its
# own gate net on either side and the band pairs (OUTP/OUTN, CSP/CSN) at the
# bottom and top of a row see alike surroundings. An n-well tie crosses the
# ring between the steered and the fixed rows: without it the middle of the
# fixed rows lay 21.4 um from an n-well tie (LU.a asks 20 um), with it 14.4 um.
# The steered row has CSN's band beside OUTP's and CSP's beside OUTN's: the
# trunks couple each common-source net more to the output on its own side,
# and the bands turn most of that round.
NY = PY + 1.2  # n-well ring; its NWell starts 0.8 um above the substrate ring
yb = NY + 1.8
bleed = row(BLEED, centred(BLEED, len(B_GATES)), yb, B_COLS, B_GATES, ["CSP", "VDD", "CSN"],
            {"VBB": "both"}, ("bot", "top"))
ys = bleed["y1"] + 1.4
steer = row(STEER, centred(STEER, len(S_GATES)), ys, S_COLS, S_GATES, ["OUTP", "CSN", "VDD", "CSP", "OUTN"],
            {"PCM": "both"}, ("bot", "top"))
YBAR = steer["y1"] + 0.9
fixed = []
yf = YBAR + 0.8 + 0.9
for _ in range(3):
    fixed.append(row(FIXED, centred(FIXED, len(F_GATES)), yf, F_COLS, F_GATES, ["OUTP", "VDD", "OUTN"],
                     {"VBP": "both"}, ("bot", "top")))
    yf = fixed[-1]["y1"] + 1.4
NTOP = fixed[-1]["y1"] + 1.0 + 0.8
XS = fixed[0]["x1"] + 1.0  # gate straps, beside the widest row
NX = XS + 0.3 + 0.7 + 0.8
ring(-NX, NY, NX, NTOP, 0.8, ptap=False)
crossbar(-NX, NX, YBAR, 0.8)
for r in [bleed, steer] + fixed:
    for lo, hi in r["bands"]["VDD"]:
        box("Metal2", -NX, lo, NX, hi)
        ring_vias(-NX, NX - 0.8, lo, hi)

# VBB and VBP leave their rows to the left, PCM to the right, each bus on
# Metal2 to a Metal3 strap beside the rows.
vbb = [bus_to_strap(bleed, "VBB", side, -XS) for side in ("bot", "top")]
strap(-XS, *vbb)
pcm = [bus_to_strap(steer, "PCM", side, XS) for side in ("bot", "top")]
strap(XS, *pcm)
vbp = [bus_to_strap(r, "VBP", side, -XS) for r in fixed for side in ("bot", "top")]
strap(-XS, vbp[0], vbp[-1])

# R_D: two rppd halves side by side, same orientation, over the n-well (so
# their third terminal is VDD, as in cells/load.spice), above the tie ring.
# Their lower heads take OUTP and OUTN from the trunks below; the upper
# heads join as VOCM.
YR = NTOP + 1.1
RL = um(R_L)
XO = 1.1  # OUTP at -XO, OUTN at +XO: the axis of symmetry between them
for x in (-XO, XO):
    top.insert(db.DCellInstArray(r_cell.cell_index(), db.DTrans(db.DVector(g(x - 0.5), g(YR)))))
box("Metal1", -XO - 0.48, YR + RL + 0.13, XO + 0.48, YR + RL + 0.43)  # centre tap VOCM
label("Metal1", "VOCM", 0.0, YR + RL + 0.28)
box("NWell", -NX - 0.4, NY - 0.4, NX + 0.4, YR + RL + 1.2)  # NW.e: 0.24 round the tie; R_D above

# Trunks (Metal3), each pair mirror-symmetric about x = 0 and of equal
# length, so OUTP/OUTN and CSP/CSN cross the same bands and see the same
# capacitance (DR-14). The CSP/CSN trunks lie within the quad rows
# (x = +-4.2 um), outside the OUTP/OUTN trunks.
rows = [gm, q1, q2, bleed, steer] + fixed
XC = 3.2
cs_lo, cs_hi = gm["bands"]["CSP"][0][0], max(steer["bands"]["CSP"][0][1], steer["bands"]["CSN"][0][1])
trunk(-XC, cs_lo, cs_hi, "CSP", rows)
trunk(XC, cs_lo, cs_hi, "CSN", rows)
out_lo, out_hi = q1["bands"]["OUTP"][0][0], YR - 0.13
trunk(-XO, out_lo, out_hi, "OUTP", rows)
trunk(XO, out_lo, out_hi, "OUTN", rows)
for x in (-XO, XO):  # down from the trunk onto the resistor's lower head
    for xv in (x - 0.24, x + 0.24):
        via1(xv, YR - 0.28)
        box("Via2", xv - 0.095, YR - 0.375, xv + 0.095, YR - 0.185)
    box("Metal2", x - 0.5, YR - 0.43, x + 0.5, YR - 0.13)

# Port and net labels on metal in the top cell.
label("Metal1", "VSS", 0.0, 0.4)
label("Metal1", "VDD", 0.0, NY + 0.4)
label("Metal1", "GP", 0.0, (gm["bus"][("GP", "bot")][1] + gm["bus"][("GP", "bot")][3]) / 2)
label("Metal1", "GN", 0.0, (gm["bus"][("GN", "top")][1] + gm["bus"][("GN", "top")][3]) / 2)
label("Metal3", "LOP", -XLO, (yl1 + yl2) / 2)
label("Metal3", "LON", XLO, (yr1 + yr2) / 2)
label("Metal3", "VBB", -XS, sum(vbb) / 2)
label("Metal3", "PCM", XS, sum(pcm) / 2)
label("Metal3", "VBP", -XS, (vbp[0] + vbp[-1]) / 2)
label("Metal3", "CSP", -XC, (cs_lo + cs_hi) / 2)
label("Metal3", "CSN", XC, (cs_lo + cs_hi) / 2)
label("Metal3", "OUTP", -XO, (PY + NY) / 2)
label("Metal3", "OUTN", XO, (PY + NY) / 2)

save()
