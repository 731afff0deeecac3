"""Two of SG13G2's layout rules measured on a drawn cell: latch-up (LU.b)
and the spacing beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

    python3 layout/rules.py LAYOUT.gds [TOPCELL]

prints one line per rule with its worst figure and its count of violations,
then a verdict, and exits 0 when every rule is met, 1 on a violation, and 2
when a rule cannot be measured: a file that cannot be read, no top cell or
more than one with none named, or a layer that a rule needs and the cell
does not draw (Activ, pSD and NWell for LU.b, Metal1 for M1.e and M1.f).
Metal2 to TopMetal2 may be left undrawn; their lines then say so.

The rules, their values and the layers are those of the kit's design rules
(SG13G2 Layout Rules, 5.16 Metal1, 5.17 Metal(n), 5.25 TopMetal2, 7.2
Latch-up) and layer map; the layers are derived as the kit's KLayout deck
derives them:

    PWell  = cell extent - NWell - PWell.block - the 1 nm rim of DigiSub
    N+ FET = (Activ - pSD - nSD.block) & PWell      NMOS diffusion
    ptap   = Activ & pSD & PWell                    substrate tie

LU.b: "Max. space from any portion of N+Activ inside PWell to an pSD-PWell
tie is 20.00 um". Measured: the largest Euclidean distance from a point of
N+ FET to the nearest ptap,

    D = max over p in N+ FET of min over t in ptap of |p - t|,

by branch and bound over boxes of N+ FET (see farthest), to 0.1 database
unit; N+ FET must be Manhattan. A violation is an N+ FET shape with a point
farther than 20 um. The kit's deck checks less than its rule's text: it
flags an N+ FET shape only when no part of it touches the tie grown in 40
octagonal steps of 0.5 um, which reaches further than 20 um off the axes
and the diagonals (up to about 20 / cos 22.5 deg = 21.6 um). Run on test
drawings, the deck passed a 30 um N+ bar whose far end lies 31 um from its
tie, and a 0.5 um N+ square wholly 20.5 um from its tie at 22.5 deg, and
flagged a 1 um square wholly 20.1 um from its tie; this measure flags all
three.

Wide-metal spacing: "Min. space of Metal(n) lines if at least one line is
wider than w and the parallel run is more than c is s". The wide lines are
what an opening by w/2 keeps (shrink by w/2, grow back by w/2, as in the
kit's deck): the parts wider than w. An edge of the layer closer than s to
an edge of a wide line, the two edges facing each other across empty space
and the projection of one on the other longer than c (at least c plus one
database unit), is a violation; the count is of the separate marker areas,
so a pair of wide lines, found once from each side, counts once. The check
takes edges against edges, where the kit's deck takes polygons against
polygons with shielding. Run on test drawings (Metal1, Metal2, TopMetal2),
the deck flagged a narrow line closer than s to a wide one, but neither two
wide lines 0.2 um (TopMetal2: 4 um) apart nor, on Metal1, a 0.2 um notch
between two wide arms of one polygon; this check flags all of them.
TM2.bR leaves inductor areas (IND) out of the wide lines, as the deck does;
it is a recommended rule of the kit (the R), which the deck runs only with
recommended rules on. The worst figure of a spacing rule is the least spacing beside a wide line
over such a run, searched out to 4 s.
"""
import argparse
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

# GDS layer and datatype, from the kit's layer map.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: the farthest any part of N+ FET may lie from a substrate tie, um.
LU_B = 20.0

# How close LU.b's farthest distance is found, database units, and how
# many boxes its search may hold open before it gives up.
TOLERANCE = 0.1
MAX_BOXES = 1 << 20

# How far beside a wide line the least spacing is searched, in spacings.
SEARCH = 4


@dataclass(frozen=True)
class Spacing:
    """Least space s beside a line wider than w over a parallel run longer
    than c (um)."""
    rule: str
    layer: str
    s: float
    w: float
    c: float


# SG13G2 Layout Rules, 5.16, 5.17 (Mn.e, Mn.f for Metal2 to Metal5) and 5.25.
WIDE_SPACING = (
    Spacing("M1.e", "Metal1", 0.22, 0.30, 1.0),
    Spacing("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *(Spacing(f"M{n}.{k}", f"Metal{n}", s, w, c)
      for n in (2, 3, 4, 5)
      for k, s, w, c in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))),
    Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)

# Layers that a rule cannot go without.
REQUIRED = {"LU.b": ("Activ", "pSD", "NWell"), "M1.e": ("Metal1",), "M1.f": ("Metal1",)}


class CannotRun(Exception):
    """A file, cell or layer that leaves a rule unmeasured."""


@dataclass
class Result:
    rule: str
    what: str          # what is measured, with its limit
    worst: str         # the worst figure found, or why there is none
    violations: int

    def line(self):
        return f"{self.rule:<7} {self.what}: {self.worst}; {self.violations} violation{'s' * (self.violations != 1)}"


def read(path, top=None):
    """The layout in `path` and its top cell: the one named, or the only one."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CannotRun(f"cannot read {path}: {err}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CannotRun(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}): name the one to check")
    return layout, tops[0]


def shapes(layout, cell, name):
    """The cell's shapes on layer `name`, flattened (empty if not drawn)."""
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def drawn(layout, cell, rule):
    """The layers `rule` needs, each drawn in the cell, by name."""
    out = {}
    for name in REQUIRED[rule]:
        out[name] = shapes(layout, cell, name)
        if out[name].is_empty():
            layer, datatype = LAYERS[name]
            raise CannotRun(f"no {name} ({layer}/{datatype}) in cell {cell.name}")
    return out


def um(layout, value):
    """`value` in um as database units."""
    return int(round(value / layout.dbu))


# ---------------------------------------------------------------- LU.b

def segments(region):
    """The boundary of `region` as rows x1, y1, x2, y2."""
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()], dtype=float)


# The halves of a box (left, right, bottom, top) by the indices ix, iy of
# their corners on the box's 3 x 3 grid of corners, edge midpoints and centre.
HALVES = (([0, 1], [0, 2]), ([1, 2], [0, 2]), ([0, 2], [0, 1]), ([0, 2], [1, 2]))


def farthest(nplus, tie, limit):
    """Branch and bound over boxes of `nplus`: the largest distance from a
    point of `nplus` to the boundary of `tie` (they do not overlap), that
    point, and the number of shapes of `nplus` with a point farther than
    `limit` (database units, to TOLERANCE).

    The distance to each boundary segment s is convex, so over a box it is
    largest at a corner, and no point of the box lies farther from the tie
    than min over s of max over the corners of d_s. Each box is measured at
    its corners, edge midpoints and centre (points of `nplus`, which give
    the farthest point found) and halved across x or y, whichever leaves
    the smaller bound on its worse half, or across its longer side where
    the two are equal: that settles at once a ridge between two parallel
    tie edges, where the distance does not change along the ridge. Halves
    that can neither beat the farthest point found nor decide whether their
    shape passes `limit` are dropped."""
    shape, box = [], []
    for number, polygon in enumerate(nplus.merged().each()):
        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
            if not piece.is_box():
                raise CannotRun(f"N+ Activ that is not Manhattan at {piece.bbox()}: not measured")
            shape.append(number)
            box.append((piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top))
    shape, box = np.array(shape), np.array(box, dtype=float)
    seg = segments(tie)
    dx, dy = seg[:, 2] - seg[:, 0], seg[:, 3] - seg[:, 1]
    length2 = dx * dx + dy * dy
    far = np.full(shape.max() + 1, -1.0)
    best, at = -1.0, None
    block = max(1, (1 << 21) // (9 * len(seg)))
    while len(box):
        bound = np.empty((len(box), len(HALVES)))
        for k in range(0, len(box), block):
            x0, y0, x1, y1 = box[k:k + block].T
            gx = np.stack((x0, (x0 + x1) / 2, x1), axis=1)[:, :, None, None]   # [box, ix, iy, segment]
            gy = np.stack((y0, (y0 + y1) / 2, y1), axis=1)[:, None, :, None]
            px, py = gx - seg[:, 0], gy - seg[:, 1]
            t = np.clip((px * dx + py * dy) / length2, 0.0, 1.0)
            d = np.sqrt((px - t * dx) ** 2 + (py - t * dy) ** 2)
            near = d.min(axis=3)
            reach = near.reshape(len(x0), 9).max(axis=1)
            np.maximum.at(far, shape[k:k + block], reach)
            i = int(np.argmax(reach))
            if reach[i] > best:
                ix, iy = divmod(int(np.argmax(near[i])), 3)
                best, at = reach[i], (gx[i, ix, 0, 0], gy[i, 0, iy, 0])
            for half, (ix, iy) in enumerate(HALVES):
                bound[k:k + block, half] = d[:, ix][:, :, iy].max(axis=(1, 2)).min(axis=1)
        by_x, by_y = np.maximum(bound[:, 0], bound[:, 1]), np.maximum(bound[:, 2], bound[:, 3])
        x0, y0, x1, y1 = box.T
        across_x = np.where(np.abs(by_x - by_y) > TOLERANCE, by_x < by_y, x1 - x0 >= y1 - y0)
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        first = np.where(across_x[:, None], np.stack((x0, y0, xm, y1), 1), np.stack((x0, y0, x1, ym), 1))
        second = np.where(across_x[:, None], np.stack((xm, y0, x1, y1), 1), np.stack((x0, ym, x1, y1), 1))
        upper = np.concatenate((np.where(across_x, bound[:, 0], bound[:, 2]),
                                np.where(across_x, bound[:, 1], bound[:, 3])))
        shape, box = np.concatenate((shape, shape)), np.concatenate((first, second))
        keep = (upper > best + TOLERANCE) | ((far[shape] <= limit) & (upper > limit + TOLERANCE))
        shape, box = shape[keep], box[keep]
        if len(box) > MAX_BOXES:
            raise CannotRun(f"LU.b's search over N+ FET did not settle ({len(box)} boxes open)")
    return best, at, int(np.sum(far > limit))


def latchup(layout, cell):
    """LU.b: the farthest point of N+ FET from a substrate tie."""
    layer = drawn(layout, cell, "LU.b")
    activ, psd, nwell = layer["Activ"], layer["pSD"], layer["NWell"]
    digisub = shapes(layout, cell, "DigiSub")
    extent = db.Region(cell.bbox())
    pwell = extent - nwell - shapes(layout, cell, "PWell.block") - (digisub - digisub.sized(-1))
    nplus = (activ - psd - shapes(layout, cell, "nSD.block")) & pwell
    tie = activ & psd & pwell
    what = f"N+ Activ in PWell to a pSD-PWell tie (at most {LU_B:g} um)"
    if nplus.is_empty():
        raise CannotRun(f"no N+ Activ in PWell in cell {cell.name}: nothing to measure")
    if tie.is_empty():
        return Result("LU.b", what, "no substrate tie", nplus.merged().count())
    reach, (x, y), count = farthest(nplus, tie, um(layout, LU_B))
    worst = f"farthest {reach * layout.dbu:.3f} um at ({x * layout.dbu:.3f}, {y * layout.dbu:.3f})"
    return Result("LU.b", what, worst, count)


# ---------------------------------------------------------------- spacing

def wide_spacing(layout, cell, rule):
    """Spacing beside the lines of `rule.layer` wider than rule.w over a
    parallel run longer than rule.c."""
    what = f"{rule.layer} beside lines wider than {rule.w:g} um over a run above {rule.c:g} um (at least {rule.s:g} um)"
    if rule.rule in REQUIRED:
        metal = drawn(layout, cell, rule.rule)[rule.layer]
    else:
        metal = shapes(layout, cell, rule.layer)
        if metal.is_empty():
            return Result(rule.rule, what, f"no {rule.layer} drawn", 0)
    lines = metal - shapes(layout, cell, "IND") if rule.layer == "TopMetal2" else metal
    half = um(layout, rule.w / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.rule, what, f"no line wider than {rule.w:g} um", 0)

    def pairs(distance):
        return metal.edges().separation_check(
            wide.edges(), um(layout, distance), False, db.Edges.Euclidian, None, um(layout, rule.c) + 1, None)

    near = list(pairs(SEARCH * rule.s).each())
    if not near:
        return Result(rule.rule, what, f"nothing within {SEARCH * rule.s:g} um", 0)
    least = min(near, key=lambda pair: pair.distance())
    at = least.bbox().center()
    worst = f"least {least.distance() * layout.dbu:.3f} um at ({at.x * layout.dbu:.3f}, {at.y * layout.dbu:.3f})"
    return Result(rule.rule, what, worst, pairs(rule.s).polygons().merged().count())


# ---------------------------------------------------------------- command

def checks():
    """Each rule's name and its measure, in the order printed."""
    yield "LU.b", latchup
    for rule in WIDE_SPACING:
        yield rule.rule, lambda layout, cell, rule=rule: wide_spacing(layout, cell, rule)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing of SG13G2 on a drawn cell.")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("top", nargs="?", help="the cell to check (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = read(args.layout, args.top)
    except CannotRun as err:
        print(f"rules: cannot run: {err}", file=sys.stderr)
        return 2
    print(f"{args.layout}, cell {cell.name}")
    violations, unmeasured = 0, 0
    for name, measure in checks():
        try:
            result = measure(layout, cell)
        except CannotRun as err:
            print(f"{name:<7} cannot run: {err}")
            unmeasured += 1
            continue
        print(result.line())
        violations += result.violations
    if unmeasured:
        print(f"rules: {unmeasured} rule{'s' * (unmeasured != 1)} not measured, {violations} violations: FAIL")
        return 2
    print(f"rules: {violations} violation{'s' * (violations != 1)}: {'FAIL' if violations else 'PASS'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
