"""Known-answer tests of layout.rules: LU.b and the wide-metal spacing on
small layouts drawn in memory."""
import json
import os
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from layout import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
RULE = {rule.rule: rule for rule in rules.WIDE_SPACING}


def drawing(*layers):
    """A layout of one top cell: each argument a (layer name, [boxes in um])
    pair, drawn in that order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, boxes in layers:
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return layout, cell


def mirrored(box):
    """A box mirrored about x = 0."""
    x1, y1, x2, y2 = box
    return (-x2, y1, -x1, y2)


def figure(result):
    """The number in a result's worst figure, in um."""
    return float(result.worst.split()[1])


# An n-well away from everything, so that LU.b has its layers.
WELL = ("NWell", [(100, 100, 110, 110)])


def nmos_and_tie(gap, left=False, tie_first=False):
    """N+ Activ 10 um x 1 um at x = 0..10 and a 2 um tie `gap` um to its
    right (or, mirrored, to its left): the N+ end far from the tie lies
    10 + gap from it."""
    nplus = (0, 0, 10, 1)
    tie = (10 + gap, 0, 12 + gap, 1)
    if left:
        nplus, tie = mirrored(nplus), mirrored(tie)
    activ = [tie, nplus] if tie_first else [nplus, tie]
    return drawing(("Activ", activ), ("pSD", [tie]), WELL)


class Latchup(unittest.TestCase):
    def test_tie_just_inside_and_just_outside_20um(self):
        for gap, far, bad in ((9.9, 19.9, 0), (10.0, 20.0, 0), (10.1, 20.1, 1)):
            for left in (False, True):
                for tie_first in (False, True):
                    with self.subTest(gap=gap, left=left, tie_first=tie_first):
                        result = rules.latchup(*nmos_and_tie(gap, left, tie_first))
                        self.assertAlmostEqual(figure(result), far, delta=0.002)
                        self.assertEqual(result.violations, bad)

    def test_distance_is_euclidean(self):
        # The N+ corner (-1, -1) to the tie's corner (10.9, 14.9) is
        # 11.9 x 15.9 um: 19.860 um, where a square grow would give 15.9 and a
        # Manhattan one 27.8; and 20.140 um at (11.1, 15.1).
        for corner, far, bad in ((10.9, 19.860, 0), (11.1, 20.140, 1)):
            with self.subTest(corner=corner):
                x, y = corner, corner + 4
                tie = (x, y, x + 2, y + 2)
                result = rules.latchup(*drawing(("Activ", [(-1, -1, 0, 0), tie]), ("pSD", [tie]), WELL))
                self.assertAlmostEqual(figure(result), far, delta=0.002)
                self.assertEqual(result.violations, bad)

    def test_farthest_point_between_two_ties(self):
        # N+ from 0 to 30 um, ties ending at -4 and starting at 34 um: the
        # farthest point is x = 15, 19 um from both; either tie drawn first.
        ties = [(-6, 0, -4, 1), (34, 0, 36, 1)]
        for order in (ties, ties[::-1]):
            with self.subTest(order=order):
                result = rules.latchup(*drawing(("Activ", [(0, 0, 30, 1)] + order), ("pSD", order), WELL))
                self.assertAlmostEqual(figure(result), 19.0, delta=0.002)
                self.assertEqual(result.violations, 0)

    def test_ridge_between_parallel_ties(self):
        # A 100 um x 6 um N+ bar between tie strips 3 um below and 3 um
        # above it: every point of its mid-line is 6 um from both.
        ties = [(-1, -4, 101, -3), (-1, 9, 101, 10)]
        result = rules.latchup(*drawing(("Activ", [(0, 0, 100, 6)] + ties), ("pSD", ties), WELL))
        self.assertAlmostEqual(figure(result), 6.0, delta=0.002)
        self.assertEqual(result.violations, 0)

    def test_every_part_of_a_long_diffusion(self):
        # A 30 um N+ bar with a tie 1 um beyond one end: its far end is 31 um
        # away, a violation, though part of the bar lies near the tie.
        tie = (31, 0, 33, 1)
        result = rules.latchup(*drawing(("Activ", [(0, 0, 30, 1), tie]), ("pSD", [tie]), WELL))
        self.assertAlmostEqual(figure(result), 31.0, delta=0.002)
        self.assertEqual(result.violations, 1)

    def test_count_of_shapes_beyond_20um(self):
        # The 31 um bar above, and 200 um off it an N+ bar from 0 to 30 um
        # between ties ending at -10.1 and starting at 30.1 um, whose farthest
        # point, x = 10, 20.1 um from both, is neither an end nor the middle:
        # two shapes out, whichever is drawn first.
        far = [(0, 0, 30, 1), (31, 0, 33, 1)]
        between = [(0, 200, 30, 201), (-12.1, 200, -10.1, 201), (30.1, 200, 32.1, 201)]
        ties = [far[1]] + between[1:]
        for activ in (far + between, between + far):
            with self.subTest(first=activ[0]):
                result = rules.latchup(*drawing(("Activ", activ), ("pSD", ties), WELL))
                self.assertAlmostEqual(figure(result), 31.0, delta=0.002)
                self.assertEqual(result.violations, 2)
        result = rules.latchup(*drawing(("Activ", between), ("pSD", between[1:]), WELL))
        self.assertAlmostEqual(figure(result), 20.1, delta=0.002)
        self.assertEqual(result.violations, 1)

    def test_well_diffusion_neither_tie_nor_nmos(self):
        # P+ in an n-well 2 um from the N+ is no substrate tie; N+ in the
        # n-well (40 um away) and Activ under nSD.block or PWell.block are no
        # NMOS diffusion: the answer stays 19.9 um from the real tie.
        tie = (19.9, 0, 21.9, 1)
        well_pplus, well_nplus, blocked = (-3, 0, -2, 1), (-50, 0, -49, 1), (-80, 0, -79, 1)
        layout, cell = drawing(
            ("Activ", [(0, 0, 10, 1), tie, well_pplus, well_nplus, blocked, (-90, 0, -89, 1)]),
            ("pSD", [tie, well_pplus]),
            ("NWell", [(-4, -1, -1, 2), (-51, -1, -48, 2)]),
            ("nSD.block", [(-81, -1, -78, 2)]),
            ("PWell.block", [(-91, -1, -88, 2)]))
        result = rules.latchup(layout, cell)
        self.assertAlmostEqual(figure(result), 19.9, delta=0.002)
        self.assertEqual(result.violations, 0)

    def test_tie_in_a_placed_subcell(self):
        # The tie drawn at the origin of a subcell placed at (19.9, 0).
        layout, cell = drawing(("Activ", [(0, 0, 10, 1)]), WELL)
        child = layout.create_cell("tie")
        for name in ("Activ", "pSD"):
            child.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(0, 0, 2, 1))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(19.9, 0)))
        self.assertAlmostEqual(figure(rules.latchup(layout, cell)), 19.9, delta=0.002)

    def test_slanted_diffusion_fails(self):
        layout, cell = nmos_and_tie(5)
        slanted = db.DPolygon([db.DPoint(0, 5), db.DPoint(4, 5), db.DPoint(3, 6), db.DPoint(0, 6)])
        cell.shapes(layout.layer(*rules.LAYERS["Activ"])).insert(slanted)
        with self.assertRaisesRegex(rules.CannotRun, "not Manhattan"):
            rules.latchup(layout, cell)

    def test_no_tie_is_a_violation(self):
        well_pplus = (-3, 0, -2, 1)
        layout, cell = drawing(("Activ", [(0, 0, 10, 1), well_pplus]), ("pSD", [well_pplus]),
                               ("NWell", [(-4, -1, -1, 2)]))
        result = rules.latchup(layout, cell)
        self.assertEqual(result.worst, "no substrate tie")
        self.assertEqual(result.violations, 1)

    def test_missing_layer_fails(self):
        tie = (5, 0, 7, 1)
        for missing in ("Activ", "pSD", "NWell"):
            with self.subTest(missing=missing):
                layers = [("Activ", [(0, 0, 1, 1), tie]), ("pSD", [tie]), WELL]
                layout, cell = drawing(*[layer for layer in layers if layer[0] != missing])
                number = "{}/{}".format(*rules.LAYERS[missing])
                with self.assertRaisesRegex(rules.CannotRun, f"no {missing} \\({number}\\)"):
                    rules.latchup(layout, cell)

    def test_no_nmos_diffusion_fails(self):
        tie = (5, 0, 7, 1)
        with self.assertRaisesRegex(rules.CannotRun, "no N\\+ Activ"):
            rules.latchup(*drawing(("Activ", [tie]), ("pSD", [tie]), WELL))


def beside(layer, wide, other, gap, length, right=True, wide_first=True, start=0.0):
    """A vertical line `wide` um wide and 20 um long at x = 0, and a line
    `other` um wide and `length` um long from y = start, `gap` um to its
    right (or left)."""
    line = (0, 0, wide, 20)
    neighbour = (wide + gap, start, wide + gap + other, start + length)
    if not right:
        line, neighbour = mirrored(line), mirrored(neighbour)
    return drawing((layer, [line, neighbour] if wide_first else [neighbour, line]))


class WideSpacing(unittest.TestCase):
    def check(self, rule, layout_cell, least, bad):
        result = rules.wide_spacing(*layout_cell, RULE[rule])
        self.assertAlmostEqual(figure(result), least, delta=0.0005)
        self.assertEqual(result.violations, bad)

    def test_metal1_just_under_and_over_in_both_orders(self):
        for gap, bad in ((0.215, 1), (0.22, 0), (0.225, 0)):
            for right in (True, False):
                for wide_first in (True, False):
                    with self.subTest(gap=gap, right=right, wide_first=wide_first):
                        self.check("M1.e", beside("Metal1", 1.0, 0.16, gap, 5, right, wide_first), gap, bad)

    def test_width_must_pass_the_limit(self):
        result = rules.wide_spacing(*beside("Metal1", 0.30, 0.16, 0.2, 5), RULE["M1.e"])
        self.assertEqual((result.worst, result.violations), ("no line wider than 0.3 um", 0))
        self.check("M1.e", beside("Metal1", 0.31, 0.16, 0.2, 5), 0.2, 1)

    def test_short_runs_do_not_count(self):
        self.check("M1.e", beside("Metal1", 1.0, 0.16, 0.2, 1.01), 0.2, 1)
        for name, layout_cell in (
                ("run of 1 um", beside("Metal1", 1.0, 0.16, 0.2, 1.0)),
                ("0.9 um past the end", beside("Metal1", 1.0, 0.16, 0.2, 10, start=19.1)),
                ("0.9 um before the start", beside("Metal1", 1.0, 0.16, 0.2, 10, start=-9.1))):
            with self.subTest(name):
                result = rules.wide_spacing(*layout_cell, RULE["M1.e"])
                self.assertEqual((result.worst, result.violations), ("nothing within 0.88 um", 0))

    def test_two_wide_lines_count_once(self):
        for right in (True, False):
            with self.subTest(right=right):
                self.check("M1.e", beside("Metal1", 1.0, 2.0, 0.2, 20, right), 0.2, 1)

    def test_notch_between_wide_arms(self):
        # One polygon: two 1 um arms 0.2 um apart, joined at the bottom.
        self.check("M1.e", drawing(("Metal1", [(0, 0, 2.2, 1), (0, 0, 1, 10), (1.2, 0, 2.2, 10)])), 0.2, 1)

    def test_metal3(self):
        self.check("M3.e", beside("Metal3", 0.40, 0.2, 0.235, 5), 0.235, 1)
        self.check("M3.e", beside("Metal3", 0.40, 0.2, 0.245, 5, right=False), 0.245, 0)
        result = rules.wide_spacing(*beside("Metal3", 0.39, 0.2, 0.235, 5), RULE["M3.e"])
        self.assertEqual((result.worst, result.violations), ("no line wider than 0.39 um", 0))

    def test_wide_and_long(self):
        # A 10.5 um line beside a 15 um run: 0.6 um (M2.f), not 0.24 (M2.e).
        for right in (True, False):
            with self.subTest(right=right):
                self.check("M2.f", beside("Metal2", 10.5, 0.2, 0.55, 15, right), 0.55, 1)
                self.check("M2.e", beside("Metal2", 10.5, 0.2, 0.55, 15, right), 0.55, 0)
                self.check("M2.f", beside("Metal2", 10.5, 0.2, 0.65, 15, right, False), 0.65, 0)
        self.check("M1.f", beside("Metal1", 10.5, 0.2, 0.55, 15), 0.55, 1)
        result = rules.wide_spacing(*beside("Metal2", 10.5, 0.2, 0.55, 9.9), RULE["M2.f"])
        self.assertEqual((result.worst, result.violations), ("nothing within 2.4 um", 0))
        result = rules.wide_spacing(*beside("Metal2", 10.0, 0.2, 0.55, 15), RULE["M2.f"])
        self.assertEqual((result.worst, result.violations), ("no line wider than 10 um", 0))

    def test_topmetal2(self):
        def pair(wide, gap, length, right=True):
            line, neighbour = (0, 0, wide, 60), (wide + gap, 2, wide + gap + 2, 2 + length)
            if not right:
                line, neighbour = mirrored(line), mirrored(neighbour)
            return drawing(("TopMetal2", [line, neighbour]))
        for right in (True, False):
            with self.subTest(right=right):
                self.check("TM2.bR", pair(6, 4.9, 55, right), 4.9, 1)
                self.check("TM2.bR", pair(6, 5.1, 55, right), 5.1, 0)
        result = rules.wide_spacing(*pair(6, 4.9, 50), RULE["TM2.bR"])
        self.assertEqual(result.violations, 0)
        result = rules.wide_spacing(*pair(5, 4.9, 55), RULE["TM2.bR"])
        self.assertEqual(result.worst, "no line wider than 5 um")
        layout, cell = pair(6, 4.9, 55)
        cell.shapes(layout.layer(*rules.LAYERS["IND"])).insert(db.DBox(-1, -1, 7, 61))
        result = rules.wide_spacing(layout, cell, RULE["TM2.bR"])
        self.assertEqual((result.worst, result.violations), ("no line wider than 5 um", 0))

    def test_undrawn_upper_metal_says_so(self):
        result = rules.wide_spacing(*beside("Metal1", 1.0, 0.16, 0.3, 5), RULE["M4.e"])
        self.assertEqual((result.worst, result.violations), ("no Metal4 drawn", 0))

    def test_missing_metal1_fails(self):
        for rule in ("M1.e", "M1.f"):
            with self.subTest(rule=rule):
                with self.assertRaisesRegex(rules.CannotRun, "no Metal1 \\(8/0\\)"):
                    rules.wide_spacing(*beside("Metal2", 1.0, 0.2, 0.3, 5), RULE[rule])


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, layout, name="cell.gds"):
        path = os.path.join(self.folder.name, name)
        layout.write(path)
        return path

    def core(self, gap):
        """An NMOS with its tie 10 + gap um away, and Metal1 beside it."""
        layout, cell = nmos_and_tie(gap)
        cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.DBox(0, 2, 10, 3))
        return layout

    def test_passing_cell(self):
        done = run(self.write(self.core(9.9)))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(len(lines), 2 + 1 + len(rules.WIDE_SPACING))
        self.assertRegex(lines[1], r"^LU\.b .*farthest 19\.900 um.*; 0 violations$")
        self.assertEqual(lines[-1], "rules: 0 violations: PASS")

    def test_violation_fails(self):
        done = run(self.write(self.core(10.1)))
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertRegex(done.stdout, r"LU\.b .*farthest 20\.100 um.*; 1 violation\n")
        self.assertTrue(done.stdout.endswith("rules: 1 violation: FAIL\n"))

    def test_missing_layer_fails(self):
        layout, cell = drawing(("Activ", [(0, 0, 1, 1)]), WELL, ("Metal1", [(0, 0, 1, 1)]))
        done = run(self.write(layout))
        self.assertEqual(done.returncode, 2)
        self.assertRegex(done.stdout, r"LU\.b +cannot run: no pSD \(14/0\) in cell top")
        self.assertIn("FAIL", done.stdout.splitlines()[-1])

    def test_unreadable_files_fail(self):
        garbage = os.path.join(self.folder.name, "garbage.gds")
        with open(garbage, "wb") as handle:
            handle.write(b"not a layout\n")
        whole = self.write(self.core(9.9), "whole.gds")
        with open(whole, "rb") as handle:
            data = handle.read()
        cut = os.path.join(self.folder.name, "cut.gds")
        with open(cut, "wb") as handle:
            handle.write(data[:len(data) // 2])
        for path in (garbage, cut, os.path.join(self.folder.name, "absent.gds")):
            with self.subTest(path=os.path.basename(path)):
                done = run(path)
                self.assertEqual(done.returncode, 2)
                self.assertIn(f"rules: cannot run: cannot read {path}", done.stderr)
                self.assertEqual(done.stdout, "")

    def test_top_cell_found_or_named(self):
        layout = self.core(9.9)
        layout.create_cell("spare")
        path = self.write(layout)
        done = run(path)
        self.assertEqual(done.returncode, 2)
        self.assertIn("2 top cells (spare, top): name the one to check", done.stderr)
        self.assertEqual(run(path, "top").returncode, 0)
        done = run(path, "nokit_core")
        self.assertEqual(done.returncode, 2)
        self.assertIn("has no cell nokit_core", done.stderr)


class KitTables(unittest.TestCase):
    """The figures typed into layout.rules against the kit's own tables."""

    def setUp(self):
        kit = os.environ.get("PDK_ROOT")
        self.assertTrue(kit, "PDK_ROOT is not set: the kit's tables cannot be read")
        self.tech = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech")

    def test_rule_values(self):
        # The deck reads a table of its own and the PCell library's; both.
        for table_path in (("drc", "rule_decks", "sg13g2_tech_default.json"),
                           ("..", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")):
            with open(os.path.join(self.tech, *table_path)) as handle:
                table = json.load(handle)["drc_rules"]
            with self.subTest(table=table_path[-1]):
                self.assertEqual(rules.LU_B, table["LU_b"])
            for rule in rules.WIDE_SPACING:
                family = "Mn" if rule.layer in ("Metal2", "Metal3", "Metal4", "Metal5") else rule.rule.split(".")[0]
                key = f"{family}_{rule.rule.split('.')[1]}"
                with self.subTest(table=table_path[-1], rule=rule.rule):
                    self.assertEqual((rule.s, rule.w, rule.c), (table[key], table[key + "_w"], table[key + "_cr"]))

    def test_layer_numbers(self):
        kit = {}
        for entry in ElementTree.parse(os.path.join(self.tech, "sg13g2.lyp")).getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if name and source:
                kit[name] = tuple(int(n) for n in source.split("@")[0].split("/"))
        for name, number in rules.LAYERS.items():
            with self.subTest(layer=name):
                self.assertEqual(kit[name if "." in name else name + ".drawing"], number)


if __name__ == "__main__":
    unittest.main()
