"""Drawing helpers shared by the block scripts in layout/: one klayout.db
layout, its top cell, boxes on the 5 nm grid, the kit's PCells made one at a
time, MOS rows with Metal2 bands and gate buses, Metal3 trunks and straps,
and tie rings. Units are um. A script calls begin(name) first and save() last."""
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ly = db.Layout()
ly.technology_name = "sg13g2"  # makes the SG13_dev library's PCells available
ly.dbu = 0.001
top = None


def begin(name):
    global top
    top = ly.create_cell(name)
    return top


def save():
    out = os.path.join(ROOT, "build", "gds", top.name + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    print("wrote", out, "%.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))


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
# at x0 + 0.15 + j*pitch; finger j's poly starts at x0 + 0.34 + j*pitch, and
# the pitch is l + 0.38.

BAND_GAP = 0.25  # Metal2 band spacing: M2.e asks 0.24 beside lines over 0.39 um


def row(kind, x0, y0, cols, gates, bands, sides, dummy_sides):
    """One row: cols are the nets of the ng+1 contact columns, gates the nets
    of the ng fingers, bands the Metal2 band nets bottom to top, sides the
    side ('top', 'bot' or 'both') of each gate net's Metal1 bus, dummy_sides
    the side of the left and right dummy's gate contact. Returns where
    things are."""
    wf, l = kind["wf"], kind["l"]
    p = l + 0.38
    ng = len(gates)
    assert len(cols) == ng + 1
    cell = pcell(kind["cell"], w="%gu" % (wf * ng), l="%gu" % l, ng=ng)
    activ = cell.dbbox(ly.layer(*LAYERS["Activ"]))
    assert abs(activ.width() - (0.3 + ng * p)) < 1e-6 and abs(activ.height() - wf) < 1e-6, \
        "PCell geometry is not what the script assumes: %s" % activ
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
        for side in (("bot", "top") if sides[net] == "both" else (sides[net],)):
            xa, xb = head(j, side)
            lo, hi = buses.get((net, side), (xa, xb))
            buses[(net, side)] = (min(lo, xa), max(hi, xb))
    bus = {}
    for (net, side), (xa, xb) in buses.items():
        ya = y0 + H + 0.2 if side == "top" else y0 - 0.5
        bus[(net, side)] = (xa - 0.05, ya, xb + 0.05, ya + 0.3)  # 0.3 um tall: no M1.e
        box("Metal1", *bus[(net, side)])
    return dict(x0=x0, x1=x0 + 0.3 + ng * p, y0=y0, y1=y0 + H, bands=band_y, bus=bus,
                colx=colx, polyx=polyx)


def extend_bus(r, net, side, x):
    """Run a gate bus on to x in Metal1 and land a Via1 + Via2 there for a
    Metal3 strap."""
    xa, ya, xb, yb = r["bus"][(net, side)]
    box("Metal1", min(xa, x - 0.3), ya, max(xb, x + 0.3), yb)
    yc = (ya + yb) / 2
    box("Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    box("Metal2", x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
    box("Via2", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    box("Metal3", x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
    return yc


def bus_to_strap(r, net, side, x):
    """Take a gate bus out to a Metal3 strap at x on Metal2: a Via1 between
    the two outermost fingers on that end, then Metal2 over the end dummy's
    gate tie, which blocks the Metal1 way."""
    xa, ya, xb, yb = r["bus"][(net, side)]
    yc = (ya + yb) / 2
    xv = (r["polyx"][1] + r["polyx"][2]) / 2 if x < xa else (r["polyx"][-2] + r["polyx"][-3]) / 2
    box("Via1", xv - 0.095, yc - 0.095, xv + 0.095, yc + 0.095)
    box("Metal2", min(xv - 0.15, x - 0.3), yc - 0.15, max(xv + 0.15, x + 0.3), yc + 0.15)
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


def tie_contacts(x1, y1, x2, y2, ptap):
    """Activ and Metal1 of one tie strip (pSD over a substrate tie; an n-well
    tie is bare Activ in the n-well)."""
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    if ptap:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)  # pSD.c1


def ring(x1, y1, x2, y2, w, ptap):
    """A tie ring of Activ, Cont and Metal1. Contacts 0.2 um apart (Cnt.b1)."""
    for a in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        tie_contacts(*a, ptap)
    offs = [0.12, 0.48]  # two rows of contacts across the 0.8 um ring
    for yb in (y1, y2 - w):
        for x in steps(x1 + 0.12, x2 - 0.12, 0.36, 0.16):
            for o in offs:
                box("Cont", x - 0.08, yb + o, x + 0.08, yb + o + 0.16)
    for xb in (x1, x2 - w):
        for y in steps(y1 + w + 0.2, y2 - w - 0.2, 0.36, 0.16):
            for o in offs:
                box("Cont", xb + o, y - 0.08, xb + o + 0.16, y + 0.08)


def crossbar(x1, x2, y, w):
    """A 0.8 um n-well tie across a ring from side to side at y (its foot)."""
    tie_contacts(x1, y, x2, y + w, ptap=False)
    for x in steps(x1 + w + 0.2, x2 - w - 0.2, 0.36, 0.16):
        for o in (0.12, 0.48):
            box("Cont", x - 0.08, y + o, x + 0.08, y + o + 0.16)


def ring_vias(xl, xr, lo, hi):
    """Via1 columns from a band's ends onto a 0.8 um ring's left and right sides."""
    for xb in (xl, xr):
        for x in (xb + 0.18, xb + 0.62):  # 0.25 um apart (V1.b)
            for y in steps(lo + 0.05, hi - 0.05, 0.48, 0.19):
                box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def fingers(cols, gates, kind):  # {(model, gate, drain/source pair, wf, l): fingers}, dummies left out
    found = {}
    for a, gate, b in zip(cols, gates, cols[1:]):
        if not a == b == gate:
            key = ("sg13_lv_" + kind["cell"], gate, tuple(sorted((a, b))), kind["wf"], kind["l"])
            found[key] = found.get(key, 0) + 1
    return found


def drawn_devices(rows, extra=None):
    """The fingers and the row-end dummies of (cols, gates, kind) rows, as
    cell_devices gives a cell's, to compare the drawing with the netlist;
    `extra` holds devices drawn outside the rows."""
    drawn, ends = dict(extra or {}), []
    for cols, gates, kind in rows:
        for k, v in fingers(cols, gates, kind).items():
            k = (k[0], k[1], k[2], round(k[3], 4), k[4])
            drawn[k] = drawn.get(k, 0) + v
        ends += dummies(cols, gates, kind)
    return drawn, ends


def dummies(cols, gates, kind):  # (model, net, wf, l) of each shorted end finger
    return [("sg13_lv_" + kind["cell"], gate, kind["wf"], kind["l"])
            for a, gate, b in zip(cols, gates, cols[1:]) if a == b == gate]


def spice_lines(name):  # a cell's lines, continuations joined, comments dropped
    lines = []
    for raw in open(os.path.join(ROOT, "cells", name + ".spice")):
        text = raw.split("$")[0].strip()
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    return lines


def um(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def cell_devices(name):
    """What cells/NAME.spice holds, as the block scripts check their drawing
    against it: its MOS finger by finger, {(model, gate, (drain, source)
    sorted, finger width, l): fingers}; its row-end dummies, whose terminals
    share one net, as (model, net, w, l); and every other instance by its
    upper-case name, (pins, model, parameters)."""
    want, ends, other = {}, [], {}
    for line in spice_lines(name):
        f = line.split()
        if f[0][0] not in "xX":
            continue
        par = dict(x.split("=") for x in f if "=" in x)
        pins = [w for w in f[1:] if "=" not in w]
        model = pins.pop()
        if model.startswith("sg13_lv_"):
            ng = int(par.get("ng", "1"))
            d, gate, s = pins[:3]
            if d == gate == s:
                assert ng == 1, line
                ends.append((model, d, um(par["w"]), um(par["l"])))
                continue
            key = (model, gate, tuple(sorted((d, s))), round(um(par["w"]) / ng, 4), um(par["l"]))
            want[key] = want.get(key, 0) + ng
        else:
            other[f[0].upper()] = (pins, model, par)
    return want, ends, other
