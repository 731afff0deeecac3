"""Tests of fagim.flatten and of the noise bench's reading of the mixer's flatten."""
import os
import unittest

from fagim import flatten, noise_design

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


class Flatten(unittest.TestCase):
    def setUp(self):
        subckts = flatten.read_subckts([case("small.spice")])
        self.leaves = flatten.flatten(subckts, "top", "xdut", ["vdd", "0", "in", "out"])
        self.by_path = {leaf.path: leaf for leaf in self.leaves}

    def test_names_as_ngspice_flattens_them(self):
        m1 = self.by_path["xdut.xa.xm1"]
        self.assertEqual(m1.kind, "mos")
        # drain on the internal node MID of top, gate on the top's port IN, source on ground
        self.assertEqual(m1.nodes, {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"})
        self.assertEqual(m1.ngspice_name, "n.xdut.xa.xm1.nsg13_lv_nmos")
        m1b = self.by_path["xdut.xb.xm1"]
        self.assertEqual((m1b.nodes["d"], m1b.nodes["g"]), ("out", "xdut.mid"))

    def test_kit_resistor_capacitor_and_plain_elements(self):
        r1 = self.by_path["xdut.xa.xr1"]
        self.assertEqual((r1.kind, r1.nodes["1"], r1.nodes["2"]), ("res", "vdd", "xdut.mid"))
        self.assertEqual(r1.ngspice_name, "n.xdut.xa.xr1.nr1")
        c1 = self.by_path["xdut.xa.xc1"]
        self.assertEqual((c1.kind, c1.nodes["minus"]), ("cap", "xdut.xa.int"))
        rb = self.by_path["r.xdut.xa.rb"]
        self.assertEqual((rb.kind, rb.nodes, rb.value), ("r", {"p": "xdut.xa.int", "n": "0"}, "1k"))
        cw = self.by_path["c.xdut.cw"]
        self.assertEqual((cw.kind, cw.value), ("c", "10f"))

    def test_cells_above_each_leaf(self):
        self.assertEqual(self.by_path["xdut.xb.xr1"].cells, ["top", "stage"])
        self.assertEqual(self.by_path["c.xdut.cw"].cells, ["top"])
        blocks = {"stage": lambda leaf: "r" if leaf.kind == "res" else "s", "top": "t"}
        self.assertEqual(flatten.block_of(self.by_path["xdut.xa.xr1"], blocks), "r")
        self.assertEqual(flatten.block_of(self.by_path["xdut.xa.xm1"], blocks), "s")
        self.assertEqual(flatten.block_of(self.by_path["c.xdut.cw"], blocks), "t")
        with self.assertRaisesRegex(flatten.NetlistError, "no known block"):
            flatten.block_of(self.by_path["c.xdut.cw"], {"stage": "s"})

    def test_count(self):
        self.assertEqual(len(self.leaves), 2 * 4 + 1)


class Garbled(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaisesRegex(flatten.NetlistError, "cannot read netlist"):
            flatten.read_subckts([case("absent.spice")])

    def test_missing_ends(self):
        with self.assertRaisesRegex(flatten.NetlistError, "no .ends"):
            flatten.read_subckts([case("no_ends.spice")])

    def test_unknown_subcircuit(self):
        subckts = flatten.read_subckts([case("unknown_cell.spice")])
        with self.assertRaisesRegex(flatten.NetlistError, "missing_stage.*not defined"):
            flatten.flatten(subckts, "top", "xdut", ["vdd", "0", "in", "out"])

    def test_wrong_port_count(self):
        subckts = flatten.read_subckts([case("bad_ports.spice")])
        with self.assertRaisesRegex(flatten.NetlistError, "3 nodes, expected 4"):
            flatten.flatten(subckts, "top", "xdut", ["vdd", "0", "in", "out"])

    def test_element_the_estimate_cannot_read(self):
        with self.assertRaisesRegex(flatten.NetlistError, "element e1 .* reads only kit devices"):
            flatten.read_subckts([case("foreign_element.spice")])

    def test_defined_twice(self):
        with self.assertRaisesRegex(flatten.NetlistError, "defined twice"):
            flatten.read_subckts([case("small_leaf.spice"), case("small_leaf.spice")])


class MixerDesign(unittest.TestCase):
    """The bench reads what it needs from the project's own cells."""

    @classmethod
    def setUpClass(cls):
        cls.design = noise_design.Design(ROOT, case("cells_all.spice"))

    def test_nodes(self):
        d = self.design
        self.assertEqual((d.lop, d.lon, d.lpg, d.lng, d.pcm), ("xdut.lop", "xdut.lon", "xdut.lpg", "xdut.lng",
                                                            "xdut.pcm"))
        self.assertEqual(d.cs_nodes, ["xdut.xcore.csn", "xdut.xcore.csp"])
        self.assertEqual(d.tail, "xdut.xlobuf.tail")

    def test_pairs_and_blocks(self):
        d = self.design
        for cs, switches in d.pairs.items():
            self.assertEqual({g.s for g in switches}, {cs})
            self.assertEqual({g.g for g in switches}, {d.lop, d.lon})
        blocks = {s.key: s.block for s in d.sources}
        self.assertEqual(blocks["xdut.xcore.xgm.xm1"], "gm")
        self.assertEqual(blocks["xdut.xcore.xload.xm7"], "load")
        self.assertEqual(blocks["xdut.xcore.xload.xr1"], "rd")
        self.assertEqual(blocks["xdut.xloin.xr1"], "lo")
        self.assertEqual(blocks["xdut.xrfin.xr1"], "rf_input")
        self.assertEqual(blocks["rrp"], "source")
        self.assertTrue(all(s.ahead == (s.block in ("gm", "bleed", "rf_input", "source")) for s in d.sources))

    def test_every_noise_source_sits_across_two_nodes(self):
        d = self.design
        gm = [s for s in d.sources if s.block == "gm"]
        self.assertEqual(sorted(s.a for s in gm), d.cs_nodes)  # drain-source: drain on the common source
        self.assertTrue(all(s.b == "0" for s in gm))
        self.assertIn("sidebands", d.inject["xdut.xcore.csp"])
        self.assertIn("sidebands", d.inject["rfp"])
        self.assertEqual(d.inject["xdut.vbp"], {"if"})
        self.assertNotIn("vdd", d.inject)

    def test_no_wire_load_on_the_drawn_cores_schematic(self):
        # the extraction gives the wiring capacitance (tests.test_devices reads it)
        for cs in self.design.cs_nodes:
            self.assertEqual(self.design.caps_on_cs[cs], 0.0)


class Values(unittest.TestCase):
    def test_spice_numbers(self):
        for text, value in (("10f", 10e-15), ("1.5p", 1.5e-12), ("2meg", 2e6), ("3e-15", 3e-15), ("4k", 4e3),
                            ("25fF", 25e-15), ("7", 7.0)):
            self.assertAlmostEqual(noise_design.spice_number(text) / value, 1.0, delta=1e-12)
        with self.assertRaisesRegex(noise_design.BenchError, "cannot read the value"):
            noise_design.spice_number("{cw}")


if __name__ == "__main__":
    unittest.main()
