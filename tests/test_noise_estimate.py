"""Tests of fagim.noise_estimate: the averaged remainder, and the bleeders
(PMOS from VDD into CSP and CSN, on VBB and steered on PCM), which are the
block `bleed`, taken ahead of the switches like gm. Read from the cells and
from a core in the form of the extracted layout
(tests/cases/noise/core_fingers.spice)."""
import math
import os
import types
import unittest

import numpy as np

from fagim import frozen, noise_decks, noise_design, noise_estimate
from tests.noise_cases import case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bleed_design():
    return noise_design.Design(ROOT, case("cells_fingers.spice"))


class Averaged(unittest.TestCase):
    """The noise left to a phase average, white and flicker apart."""

    def test_white_and_flicker_by_block(self):
        n = 4
        load = noise_design.Source("xdut.xl", "load", "mos", "ifp", "vdd", "nsg13_lv_pmos")
        gm = noise_design.Source("xdut.xg", "gm", "mos", "xdut.cs", "0", "nsg13_lv_nmos")
        per_source = {"xdut.xl": {"white": np.full(n, 9.0), "flicker": np.full(n, 7.0),
                                  "other": np.array([1.0, 2.0, 3.0, 6.0])},
                      "xdut.xg": {"white": np.ones(n), "flicker": np.ones(n), "other": np.full(n, 50.0)}}
        inside = [{"diff": {"other:cmfb": {"white": 0.0, "flicker": 4.0 * (j + 1), "other": 1.0}}} for j in range(n)]
        ph = types.SimpleNamespace(n=n, noise=inside, densities=lambda key, output: per_source[key])
        design = types.SimpleNamespace(sources=[load, gm])
        other = noise_estimate.averaged_noise(design, ph)
        # the load's other components are white (mean 3); gm's go with its drain noise
        self.assertEqual(other, {"load": (3.0, 0.0), "cmfb": (1.0, 10.0)})

    def test_the_common_source_path_is_flicker(self):
        self.assertEqual(noise_estimate.with_common_source({"quad": (1.0, 2.0)}, -3.0),
                         {"quad": (1.0, 2.0), "ccs": (0.0, -3.0)})


class WithBleeders(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.design = bleed_design()
        cls.by_key = {s.key: s for s in cls.design.sources}

    def test_both_bleeders_are_the_block_bleed_ahead_of_the_switches(self):
        bleed = {s.key for s in self.design.sources if s.block == "bleed"}
        self.assertEqual(bleed, {f"xdut.xcore.x{k}" for k in range(40, 46)})
        for key in bleed:
            self.assertTrue(self.by_key[key].ahead, key)
        # the steered ones (gate PCM) are bleeders, not loads
        self.assertEqual(self.by_key["xdut.xcore.x44"].block, "bleed")
        self.assertEqual(self.by_key["xdut.xcore.x45"].block, "bleed")
        # and the loads, gm and quad keep their blocks
        loads = {s.key for s in self.design.sources if s.block == "load"}
        self.assertEqual(loads, {f"xdut.xcore.x{k}" for k in range(20, 26)})
        self.assertEqual(self.by_key["xdut.xcore.x0"].block, "gm")
        self.assertEqual(self.by_key["xdut.xcore.x4"].block, "quad")

    def test_groups_by_gate_and_node(self):
        shape = sorted((g.role, g.d, g.g, g.s, len(g.fingers), len(g.flipped)) for g in self.design.bleed)
        self.assertEqual(shape, [
            ("bleed", "xdut.xcore.csn", "xdut.vbb", "vdd", 2, 1),
            ("bleed", "xdut.xcore.csp", "xdut.vbb", "vdd", 2, 1),
            ("bleed_steered", "xdut.xcore.csn", "xdut.pcm", "vdd", 1, 0),
            ("bleed_steered", "xdut.xcore.csp", "xdut.pcm", "vdd", 1, 0)])

    def test_vbb_is_the_cores_twelfth_port(self):
        self.assertEqual(self.design.core_nets["vbb"], "xdut.vbb")

    def test_sources_sit_between_a_common_source_node_and_vdd(self):
        for k, cs in ((40, "csp"), (42, "csn"), (44, "csp"), (45, "csn")):
            src = self.by_key[f"xdut.xcore.x{k}"]
            self.assertEqual((src.a, src.b), (f"xdut.xcore.{cs}", "vdd"))
        # listed source first: the current across it the other way round
        self.assertEqual((self.by_key["xdut.xcore.x41"].a, self.by_key["xdut.xcore.x41"].b),
                         ("vdd", "xdut.xcore.csp"))

    def test_injected_at_the_sidebands_and_never_at_vdd(self):
        for cs in self.design.cs_nodes:
            self.assertIn("sidebands", self.design.inject[cs])
        self.assertNotIn("vdd", self.design.inject)
        # VBB carries bias_gen's diode, which is not ahead of the switches
        self.assertEqual(self.design.inject["xdut.vbb"], {"if"})

    def test_drain_capacitance_counts_in_c_cs(self):
        params = noise_decks.op_params(self.design)
        for name in ("n.xdut.xcore.x40.nsg13_lv_pmos", "n.xdut.xcore.x44.nsg13_lv_pmos"):
            for p in ("cdd", "cgdol", "cjd"):
                self.assertIn(f"@{name}[{p}]", params)
        # the finger listed source first has its common-source terminal as source
        for p in ("css", "cgsol", "cjs"):
            self.assertIn(f"@n.xdut.xcore.x41.nsg13_lv_pmos[{p}]", params)
        # the wiring on CS: the extracted 7.5f and 7.4f and the bleeders' 2f
        self.assertAlmostEqual(self.design.caps_on_cs["xdut.xcore.csp"], 9.5e-15 + 1.1e-15, delta=1e-20)
        self.assertAlmostEqual(self.design.caps_on_cs["xdut.xcore.csn"], 9.4e-15, delta=1e-20)

    def test_a_bleeder_is_weighed_at_the_sidebands_like_gm(self):
        # A fake set of phases: a square-wave transfer from every node, R_IF
        # at f_IF and R_SB at the sidebands k*f_LO -+ f_IF, output impedances
        # of one everywhere. A source ahead of the switches is taken at its
        # own frequencies: its k = +-1 part is (2/pi)^2 R_SB^2 S per side; one
        # after them through its IF transfer, (2/pi)^2 R_IF^2 S.
        n, r_if, r_sb, s_w = 64, 1000.0, 50.0, 4e-24
        switch = np.where(np.cos(frozen.phases(n)) >= 0, 1.0, -1.0)

        def transfer(src, kind, output):
            if kind == "if":
                return (r_if * switch)[:, None]
            return np.outer(switch, np.ones(noise_design.KMAX)) * r_sb

        ph = types.SimpleNamespace(h=transfer)
        z = (np.ones(n), np.ones((n, noise_design.KMAX)), np.ones((n, noise_design.KMAX)), 1.0)
        # the densities that the .noise run gives at the IF output
        dens = {"white": np.full(n, r_if ** 2 * s_w), "flicker": np.zeros(n)}
        parts = {}
        for key in ("xdut.xcore.x40", "xdut.xcore.x44", "xdut.xcore.x0", "xdut.xcore.x20"):  # bleeders, gm, load
            w0, f0, low, up = noise_estimate.weights(self.by_key[key], ph, dens, np.full(n, s_w), np.zeros(n), z, 0.0)
            parts[key] = frozen.source_noise(w0, low, up, f0, noise_design.KMAX)
        for key in ("xdut.xcore.x40", "xdut.xcore.x44"):
            bleeder = parts[key]
            self.assertAlmostEqual(bleeder.lower[0] / ((2 / math.pi) ** 2 * r_sb ** 2 * s_w), 1.0, delta=0.01)
            self.assertAlmostEqual(bleeder.upper[0] / ((2 / math.pi) ** 2 * r_sb ** 2 * s_w), 1.0, delta=0.01)
            self.assertAlmostEqual(bleeder.white0, 0.0, delta=1e-40)
            self.assertEqual(bleeder.flicker, 0.0)
            self.assertAlmostEqual(bleeder.total / parts["xdut.xcore.x0"].total, 1.0, delta=1e-12)
        load = parts["xdut.xcore.x20"]
        self.assertAlmostEqual(load.lower[0] / ((2 / math.pi) ** 2 * r_if ** 2 * s_w), 1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
