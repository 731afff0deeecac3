# mixer_core: gm + quad + load of Fagim, drawn with the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer_core.py
# writes build/gds/mixer_core.gds (make gds). A script for this array alone:
# each row is one SG13_dev nmos/pmos PCell whose fingers share diffusion; the
# script wires the finger columns to Metal2 bands over the row, the bands to
# Metal3 trunks, and the gates to Metal1 buses above and below the row.
# Units are um; x = 0 is the core's axis of symmetry.
import os
import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"  # makes the SG13_dev library's PCells available
ly.dbu = 0.001
top = ly.create_cell("mixer_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "NWell": (31, 0)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def g(v):  # onto the 5 nm grid
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, g(x), g(y)))


def pcell(name, **params):  # one PCell at a time, parameters as strings
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert cell is not None, name
    return cell


def via1(x, y):  # a Via1 with its Metal1 and Metal2 enclosures (0.05 endcaps in y)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def steps(lo, hi, pitch, size):  # centres of as many cuts as fit in [lo, hi], centred
    n = max(1, int((hi - lo - size) / pitch + 1e-6) + 1)
    first = (lo + hi) / 2 - (n - 1) * pitch / 2
    return [g(first + i * pitch) for i in range(n)]  # on the grid, so cuts stay 0.19 um


# ---------------------------------------------------------------------------
# Device rows. Finger geometry of the kit's PCells: column j (source/drain
# contacts, a 0.16 um Metal1 strip over the whole finger width) has its centre
# at x0 + 0.15 + j*pitch; finger j's poly starts at x0 + 0.34 + j*pitch.
NMOS = dict(cell="nmos", wf=7.5, l=0.2, pitch=0.58)   # gm and quad fingers
PMOS = dict(cell="pmos", wf=8.0, l=1.0, pitch=1.38)   # load fingers

BAND_GAP = 0.25  # Metal2 band spacing: M2.e asks 0.24 beside lines over 0.39 um


def row(kind, x0, y0, cols, gates, bands, sides, dummy_sides, cell):
    """One row: cols are the nets of the ng+1 contact columns, gates the nets
    of the ng fingers, bands the Metal2 band nets bottom to top, sides the
    side ('top'/'bot') of each gate net's Metal1 bus, dummy_sides the side of
    the left and right dummy's gate contact. Returns where things are."""
    p, wf, l = kind["pitch"], kind["wf"], kind["l"]
    ng = len(gates)
    assert len(cols) == ng + 1
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(g(x0), g(y0)))))
    colx = [x0 + 0.15 + j * p for j in range(ng + 1)]
    polyx = [x0 + 0.34 + l / 2 + j * p for j in range(ng)]
    H = wf

    # Metal2 bands over the fingers, a Via1 stack on every column of the net.
    n = len(bands)
    h = g((H - 0.2 - (n - 1) * BAND_GAP) / n)
    band_y = {}
    for i, net in enumerate(bands):
        lo = y0 + 0.1 + i * (h + BAND_GAP)
        band_y.setdefault(net, []).append((lo, lo + h))
        box("Metal2", x0, lo, x0 + 0.3 + ng * p, lo + h)
        ys = steps(lo + 0.05, lo + h - 0.05, 0.42, 0.19)  # V1.b: 0.22 between cuts
        for j, cnet in enumerate(cols):
            if cnet == net:
                for y in ys:
                    box("Via1", colx[j] - 0.095, y - 0.095, colx[j] + 0.095, y + 0.095)
                # widen the 0.16 um strip to 0.21 um where the cuts land (V1.c)
                box("Metal1", colx[j] - 0.105, ys[0] - 0.145, colx[j] + 0.105, ys[-1] + 0.145)

    # Gate contacts: a poly head beyond the diffusion, the contact 0.25 um out
    # (Cnt.e asks 0.14), the Metal1 bus 0.2 um clear of the column strips.
    def contact_y(side):
        return (y0 + H + 0.25, y0 + H + 0.41) if side == "top" else (y0 - 0.41, y0 - 0.25)

    def head(j, side):
        c0, c1 = contact_y(side)
        half = 0.15 if l < 0.3 else l / 2  # a 0.2 um gate widens to 0.3 um for its contact
        hy0, hy1 = (y0 + H + 0.1, y0 + H + 0.48) if side == "top" else (y0 - 0.48, y0 - 0.1)
        box("GatPoly", polyx[j] - l / 2, y0 + H / 2, polyx[j] + l / 2, hy1 if side == "top" else hy0)
        box("GatPoly", polyx[j] - half, hy0, polyx[j] + half, hy1)
        xs = [polyx[j]] if l < 0.6 else [polyx[j] - 0.17, polyx[j] + 0.17]
        for x in xs:
            box("Cont", x - 0.08, c0, x + 0.08, c1)
        return xs[0] - 0.08, xs[-1] + 0.08

    buses = {}
    for j, net in enumerate(gates):
        if j in (0, ng - 1):  # the end dummies: gate tied to the outer column
            side = dummy_sides[0 if j == 0 else 1]
            xa, xb = head(j, side)
            c0, c1 = contact_y(side)
            c0, c1 = (c0, c1 + 0.04) if side == "top" else (c0 - 0.04, c1)  # as the buses
            outer = colx[0] if j == 0 else colx[-1]
            box("Metal1", min(outer - 0.08, xa), c0 - 0.05, max(outer + 0.08, xb), c1 + 0.05)
            # the outer strip runs on to the contact's Metal1
            box("Metal1", outer - 0.08, y0 + H / 2, outer + 0.08, c1 + 0.05 if side == "top" else c0 - 0.05)
            assert cols[0 if j == 0 else -1] == net == cols[1 if j == 0 else -2], "dummy not tied to its net"
            continue
        side = sides[net]
        xa, xb = head(j, side)
        lo, hi = buses.get(net, (xa, xb))
        buses[net] = (min(lo, xa), max(hi, xb))
    bus = {}
    for net, (xa, xb) in buses.items():
        ya = y0 + H + 0.2 if sides[net] == "top" else y0 - 0.5
        bus[net] = (xa - 0.05, ya, xb + 0.05, ya + 0.3)  # 0.3 um tall: no M1.e
        box("Metal1", *bus[net])
    return dict(x0=x0, x1=x0 + 0.3 + ng * p, y0=y0, y1=y0 + H, bands=band_y, bus=bus, colx=colx)


def extend_bus(r, net, x):
    """Run a gate bus on to x and land a Via1 + Via2 there for a Metal3 strap."""
    xa, ya, xb, yb = r["bus"][net]
    box("Metal1", min(xa, x - 0.3), ya, max(xb, x + 0.3), yb)
    yc = (ya + yb) / 2
    box("Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    box("Metal2", x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
    box("Via2", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    box("Metal3", x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
    return yc


def strap(x, ya, yb):  # a 0.6 um Metal3 strap between two bus ends
    box("Metal3", x - 0.3, ya - 0.15, x + 0.3, yb + 0.15)


def trunk(x, ya, yb, net, rows, w=1.0):
    """A Metal3 trunk from ya to yb, with Via2 arrays onto every band of net."""
    box("Metal3", x - w / 2, ya, x + w / 2, yb)
    for r in rows:
        for lo, hi in r["bands"].get(net, []):
            for y in steps(lo + 0.05, hi - 0.05, 0.48, 0.19):  # 0.29 um apart (V2.b1)
                for xv in steps(x - w / 2 + 0.05, x + w / 2 - 0.05, 0.48, 0.19):
                    box("Via2", xv - 0.095, y - 0.095, xv + 0.095, y + 0.095)


def ring(x1, y1, x2, y2, w, ptap):
    """A tie ring of Activ, Cont and Metal1 (pSD for substrate ties; an n-well
    tie is bare Activ in the n-well). Contacts 0.2 um apart (Cnt.b1)."""
    for a in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        box("Activ", *a)
        box("Metal1", *a)
        if ptap:
            box("pSD", a[0] - 0.03, a[1] - 0.03, a[2] + 0.03, a[3] + 0.03)  # pSD.c1
    offs = [0.12, 0.48]  # two rows of contacts across the 0.8 um ring
    for yb in (y1, y2 - w):
        for x in steps(x1 + 0.12, x2 - 0.12, 0.36, 0.16):
            for o in offs:
                box("Cont", x - 0.08, yb + o, x + 0.08, yb + o + 0.16)
    for xb in (x1, x2 - w):
        for y in steps(y1 + w + 0.2, y2 - w - 0.2, 0.36, 0.16):
            for o in offs:
                box("Cont", xb + o, y - 0.08, xb + o + 0.16, y + 0.08)


def ring_vias(xl, xr, lo, hi):
    """Via1 columns from a band's ends onto a 0.8 um ring's left and right sides."""
    for xb in (xl, xr):
        for x in (xb + 0.18, xb + 0.62):  # 0.25 um apart (V1.b)
            for y in steps(lo + 0.05, hi - 0.05, 0.48, 0.19):
                box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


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
# OUTN/LOP, M6 OUTP/LON, sources CSN), 5 fingers of each device in a row.
# Within a pair the fingers alternate drains OUTP/OUTN about shared CSP (or
# CSN) sources; pair 1 lies left in the lower row and right in the upper,
# pair 2 the other way: a cross-quad centroid for each pair. The upper row is
# the lower with OUTP<->OUTN and CSP<->CSN exchanged, so OUTP and OUTN get the
# same drain columns (11 each) and two end dummies each; within a pair the
# M3 and M4 centroids differ by 0.2 finger pitches (0.12 um). Each end dummy
# is tied wholly to the output that it abuts, so LVS drops it.
Q1_COLS = ("OUTP OUTP CSP OUTN CSP OUTP CSP OUTN CSP OUTP CSP OUTN "
           "CSN OUTP CSN OUTN CSN OUTP CSN OUTN CSN OUTP OUTP").split()
SWAP = {"OUTP": "OUTN", "OUTN": "OUTP", "CSP": "CSN", "CSN": "CSP"}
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


# Load rows (PMOS, one n-well): per row 16 two-finger units with VDD sources
# at their ends (so the VDD-tied end dummies are shorted): 6 of M7 (OUTP,
# VBP), 6 of M8 (OUTN, VBP), 2 of M9 (OUTP, PCM), 2 of M10 (OUTN, PCM).
# Fixed and steered parts of each side interleave (7 8 7 8 9 10 7 8 ...).
# The order turns into itself with OUTP and OUTN exchanged when mirrored
# about x = 0, so the OUTP trunk sees what the OUTN trunk sees; the upper row
# is the lower reversed, so each device's centroid over the two rows is the
# array's centre (within a row M7 and M8 lie one unit apart, opposite ways).
LOAD_UNITS = [7, 8, 7, 8, 9, 10, 7, 8, 7, 8, 9, 10, 7, 8, 7, 8]
DRAIN = {7: "OUTP", 8: "OUTN", 9: "OUTP", 10: "OUTN"}
GATE = {7: "VBP", 8: "VBP", 9: "PCM", 10: "PCM"}


def load_nets(units):
    return (["VDD", "VDD"] + [n for u in units for n in (DRAIN[u], "VDD")] + ["VDD"],
            ["VDD"] + [GATE[u] for u in units for _ in (0, 1)] + ["VDD"])


L1_COLS, L_GATES = load_nets(LOAD_UNITS)
L2_COLS, L2_GATES = load_nets(LOAD_UNITS[::-1])



def fingers(cols, gates):  # {(gate, drain/source pair): fingers}, dummies left out
    found = {}
    for a, gate, b in zip(cols, gates, cols[1:]):
        if not a == b == gate:
            key = (gate, tuple(sorted((a, b))))
            found[key] = found.get(key, 0) + 1
    return found


# The sizes of cells/gm.spice, quad.spice and load.spice, finger by finger.
_want = {("GP", ("CSP", "VSS")): 8, ("GN", ("CSN", "VSS")): 8}
assert fingers(GM_COLS, GM_GATES) == _want, fingers(GM_COLS, GM_GATES)
_q = {}
for c in (Q1_COLS, Q2_COLS):
    for k, v in fingers(c, quad_gates(c)).items():
        _q[k] = _q.get(k, 0) + v
assert _q == {("LOP", ("CSP", "OUTP")): 10, ("LON", ("CSP", "OUTN")): 10,
              ("LOP", ("CSN", "OUTN")): 10, ("LON", ("CSN", "OUTP")): 10}, _q
assert fingers(L1_COLS, L_GATES) == fingers(L2_COLS, L2_GATES) == {("VBP", ("OUTP", "VDD")): 12, ("VBP", ("OUTN", "VDD")): 12,
                                    ("PCM", ("OUTP", "VDD")): 4, ("PCM", ("OUTN", "VDD")): 4}

gm_cell = pcell("nmos", w="%gu" % (7.5 * len(GM_GATES)), l="0.2u", ng=len(GM_GATES))
q_cell = pcell("nmos", w="%gu" % (7.5 * (len(Q1_COLS) - 1)), l="0.2u", ng=len(Q1_COLS) - 1)
l_cell = pcell("pmos", w="%gu" % (8 * len(L_GATES)), l="1u", ng=len(L_GATES))
r_cell = pcell("rppd", w="1u", l="5.4u", b="0")


def centred(kind, ng):
    return -(0.3 + ng * kind["pitch"]) / 2


# Rows bottom to top. Gate buses sit 0.2-0.5 um beyond the diffusion, 0.4 um
# from the next row's. Bands: the CSP and CSN bands are alike placed (each
# beside VSS and a gate bus in the gm row; the quad's upper row swaps them).
gm = row(NMOS, centred(NMOS, 18), 2.0, GM_COLS, GM_GATES, ["CSP", "VSS", "CSN"],
         {"GP": "bot", "GN": "top"}, ("top", "bot"), gm_cell)
q1 = row(NMOS, centred(NMOS, 22), 10.9, Q1_COLS, quad_gates(Q1_COLS), ["OUTP", "CSP", "CSN", "OUTN"],
         {"LON": "bot", "LOP": "top"}, ("bot", "top"), q_cell)
q2 = row(NMOS, centred(NMOS, 22), 19.8, Q2_COLS, quad_gates(Q2_COLS), ["OUTP", "CSN", "CSP", "OUTN"],
         {"LON": "bot", "LOP": "top"}, ("bot", "top"), q_cell)

# Substrate ties: a ring round the NMOS rows, every N+ area within 8 um of it
# (LU.b asks 20 um). The gm row's VSS band runs out onto its sides.
PX = 9.83
ring(-PX, 0.0, PX, 29.4, 0.8, ptap=True)
for lo, hi in gm["bands"]["VSS"]:
    box("Metal2", -PX, lo, PX, hi)
    ring_vias(-PX, PX - 0.8, lo, hi)

# The quad's gate buses: LOP leaves both rows to the left (the left dummies
# take their gate contacts below), LON to the right; one Metal3 strap each.
yl1, yl2 = extend_bus(q1, "LOP", -8.0), extend_bus(q2, "LOP", -8.0)
strap(-8.0, yl1, yl2)
yr1, yr2 = extend_bus(q1, "LON", 8.0), extend_bus(q2, "LON", 8.0)
strap(8.0, yr1, yr2)

# Loads in one n-well with an n-well tie ring to VDD (LU.a: every P+ area
# within 20 um of it); R_D above the ring, in the same n-well.
# The upper row is the lower mirrored in y (VBP buses inside, PCM buses
# outside) with OUTP and OUTN bands exchanged, and the tie ring runs as
# close above it as below the lower row: each output has one band beside a
# VBP bus and one beside a PCM bus and the ring.
L1 = row(PMOS, centred(PMOS, 34), 32.4, L1_COLS, L_GATES, ["OUTP", "VDD", "OUTN"],
         {"VBP": "top", "PCM": "bot"}, ("bot", "top"), l_cell)
L2 = row(PMOS, centred(PMOS, 34), 41.8, L2_COLS, L2_GATES, ["OUTP", "VDD", "OUTN"],
         {"VBP": "bot", "PCM": "top"}, ("top", "bot"), l_cell)
NX = 26.91
ring(-NX, 30.6, NX, 51.6, 0.8, ptap=False)
box("NWell", -NX - 0.4, 30.2, NX + 0.4, 59.5)  # NW.e: 0.24 round the tie; R_D above
for r in (L1, L2):
    for lo, hi in r["bands"]["VDD"]:
        box("Metal2", -NX, lo, NX, hi)
        ring_vias(-NX, NX - 0.8, lo, hi)
# VBP leaves both load rows to the left, PCM to the right.
yv1, yv2 = extend_bus(L1, "VBP", -25.0), extend_bus(L2, "VBP", -25.0)
strap(-25.0, yv1, yv2)
yp1, yp2 = extend_bus(L1, "PCM", 25.0), extend_bus(L2, "PCM", 25.0)
strap(25.0, min(yp1, yp2), max(yp1, yp2))

# R_D: two rppd halves side by side, same orientation, over the n-well (so
# their third terminal is VDD, as in cells/load.spice), above the tie ring.
# Their lower heads take OUTP and OUTN from the trunks below; the upper
# heads join as VOCM.
YR = 52.7
XO = 1.1  # OUTP at -XO, OUTN at +XO: the axis of symmetry between them
for x in (-XO, XO):
    top.insert(db.DCellInstArray(r_cell.cell_index(), db.DTrans(db.DVector(g(x - 0.5), g(YR)))))
box("Metal1", -XO - 0.48, YR + 5.53, XO + 0.48, YR + 5.83)  # centre tap VOCM
label("Metal1", "VOCM", 0.0, YR + 5.68)

# Trunks (Metal3), each pair mirror-symmetric about x = 0 and of equal
# length, so OUTP/OUTN and CSP/CSN cross the same bands and see the same
# capacitance (DR-14).
rows = [gm, q1, q2, L1, L2]
cs_lo, cs_hi = gm["bands"]["CSP"][0][0], max(q2["bands"]["CSP"][0][1], q2["bands"]["CSN"][0][1])
trunk(-3.5, cs_lo, cs_hi, "CSP", rows)
trunk(3.5, cs_lo, cs_hi, "CSN", rows)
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
label("Metal1", "VDD", 0.0, 31.0)
label("Metal1", "GP", 0.0, (gm["bus"]["GP"][1] + gm["bus"]["GP"][3]) / 2)
label("Metal1", "GN", 0.0, (gm["bus"]["GN"][1] + gm["bus"]["GN"][3]) / 2)
label("Metal3", "LOP", -8.0, (yl1 + yl2) / 2)
label("Metal3", "LON", 8.0, (yr1 + yr2) / 2)
label("Metal3", "VBP", -25.0, (yv1 + yv2) / 2)
label("Metal3", "PCM", 25.0, (yp1 + yp2) / 2)
label("Metal3", "CSP", -3.5, (cs_lo + cs_hi) / 2)
label("Metal3", "CSN", 3.5, (cs_lo + cs_hi) / 2)
label("Metal3", "OUTP", -XO, 30.0)
label("Metal3", "OUTN", XO, 30.0)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = os.path.join(root, "build", "gds", "mixer_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote", out, "%.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
