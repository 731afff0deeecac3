"""Tests of fagim.noise_design: the circuit as the noise bench reads it
(sources, blocks, the cells in current use) and the owners of the noise
vectors of a .noise run."""
import os
import types
import unittest

from fagim import flatten, ngspice, noise_design
from tests.noise_cases import Unchanged, case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fake_design():
    """One kit MOS ahead of the switches, a capacitor with its series
    resistor, and the signal source's resistor, as in noise_*.raw."""
    m1 = flatten.Leaf("mos", "xdut.xm1", {"d": "xdut.cs", "g": "xdut.g", "s": "0", "b": "0"}, ["fagim", "gm"],
                      "sg13_lv_nmos")
    m1.block = "gm"
    c1 = flatten.Leaf("cap", "xdut.xc1", {"plus": "rfp", "minus": "xdut.g"}, ["fagim", "rf_input"], "cap_cmim")
    c1.block = "rf_input"
    sources = [noise_design.Source("xdut.xm1", "gm", "mos", "xdut.cs", "0", "nsg13_lv_nmos"),
               noise_design.Source("rrp", "source", "r", "rfp_s", "rfp", None)]
    return types.SimpleNamespace(sources=sources, leaves=[m1, c1])


class SplitNoise(Unchanged, unittest.TestCase):
    def setUp(self):
        super().setUp()
        self.design = fake_design()
        self.owners = noise_design.make_owners(self.design)

    def test_groups_of_a_good_file(self):
        parts, total = noise_design.split_noise(case("noise_ok.raw.txt"), self.design, self.owners)
        self.assertAlmostEqual(total / 35.01e-18, 1, delta=1e-12)
        m1 = parts["xdut.xm1"]
        # idid and igig white, both flicker entries flicker, rgate other
        self.assertAlmostEqual(m1["white"] / 20e-18, 1, delta=1e-12)
        self.assertAlmostEqual(m1["flicker"] / 5e-18, 1, delta=1e-12)
        self.assertAlmostEqual(m1["other"] / 1e-18, 1, delta=1e-12)
        self.assertAlmostEqual(parts["rrp"]["white"] / 9e-18, 1, delta=1e-12)
        self.assertEqual(parts["rrp"]["flicker"], 0.0)
        # the capacitor's series resistor is noise of its block, not of a source
        self.assertAlmostEqual(parts["other:rf_input"]["other"] / 1e-20, 1, delta=1e-12)

    def test_noise_of_no_source_is_kept_apart_by_its_label(self):
        # the capacitor's series resistor with 1/f noise: its thermal part
        # stays with the block's other noise, its 1/f part is flicker
        parts, total = noise_design.split_noise(case("noise_other_flicker.raw.txt"), self.design, self.owners)
        self.assertAlmostEqual(total / 35.05e-18, 1, delta=1e-12)
        self.assertAlmostEqual(parts["other:rf_input"]["other"] / 1e-20, 1, delta=1e-12)
        self.assertAlmostEqual(parts["other:rf_input"]["flicker"] / 4e-20, 1, delta=1e-12)
        self.assertEqual(parts["other:rf_input"]["white"], 0.0)
        self.assertAlmostEqual(parts["xdut.xm1"]["flicker"] / 5e-18, 1, delta=1e-12)

    def test_component_labels(self):
        # each label of the models, white, flicker or other: a swapped label fails here
        src = {kind: noise_design.Source("x", "gm", kind, "a", "b", None) for kind in ("mos", "res", "r")}
        for kind, component, group in (("mos", "idid", "white"), ("mos", "ididedge", "white"),
                                       ("mos", "igig", "white"), ("mos", "flicker", "flicker"),
                                       ("mos", "rgate", "other"), ("mos", "igs", "other"),
                                       ("res", "body thermal noise", "white"), ("res", "body 1/f noise", "flicker"),
                                       ("res", "end 1 resistance thermal noise", "white"),
                                       ("res", "end 2 parasitic shot noise", "other"),
                                       ("r", "thermal", "white"), ("r", "1overf", "flicker")):
            self.assertEqual(noise_design.component_group(src[kind], component), group, (kind, component))
        with self.assertRaisesRegex(noise_design.BenchError, "not known"):
            noise_design.component_group(src["r"], "shot")

    def test_parts_that_do_not_add_up_fail(self):
        with self.assertRaisesRegex(noise_design.BenchError, "add to"):
            noise_design.split_noise(case("noise_unbalanced.raw.txt"), self.design, self.owners)

    def test_unknown_component_fails(self):
        with self.assertRaisesRegex(noise_design.BenchError, "'ixyz' of xdut.xm1 is not known"):
            noise_design.split_noise(case("noise_unknown_component.raw.txt"), self.design, self.owners)

    def test_noise_of_a_device_not_in_the_netlist_fails(self):
        with self.assertRaisesRegex(noise_design.BenchError, "xm9.*belongs to no device"):
            noise_design.split_noise(case("noise_stranger.raw.txt"), self.design, self.owners)

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not a number"):
            noise_design.split_noise(case("noise_garbled.raw.txt"), self.design, self.owners)


class CurrentCells(unittest.TestCase):
    """The cells as they are, in both forms, and a core one port short."""

    def test_bleed_sources_in_both_forms(self):
        for cells in ("cells_all.spice", "cells_fingers.spice"):
            design = noise_design.Design(ROOT, case(cells))
            self.assertEqual(sorted(g.role for g in design.bleed),
                             ["bleed", "bleed", "bleed_steered", "bleed_steered"], cells)
            self.assertTrue(all(s.ahead for s in design.sources if s.block == "bleed"), cells)

    def test_a_core_without_vbb_under_the_cells_top_fails_on_its_ports(self):
        # an 11-port mixer_core under cells/fagim.spice's 12-node instance
        with self.assertRaisesRegex(Exception, "11 ports, its instance 12 nodes|12 nodes, the subcircuit 11"):
            noise_design.Design(ROOT, case("cells_eleven_ports.spice"))


if __name__ == "__main__":
    unittest.main()
