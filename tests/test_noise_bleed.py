"""The noise bench with the common-source bleeders (PMOS from VDD into CSP
and CSN, gate VBB, and the steered part on PCM): both are the block
`bleed`, taken ahead of the switches like gm, and its share is printed
with its thermal and flicker parts. Read from the cells and from a core in
the form of the extracted layout (tests/cases/noise/core_fingers.spice)."""
import math
import os
import types
import unittest

import numpy as np

from fagim import frozen, noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")


def case(name):
    return os.path.join(CASES, name)


def bleed_design():
    return noise.Design(ROOT, case("cells_fingers.spice"))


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
        params = noise.op_params(self.design)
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
            return np.outer(switch, np.ones(noise.KMAX)) * r_sb

        ph = types.SimpleNamespace(h=transfer)
        z = (np.ones(n), np.ones((n, noise.KMAX)), np.ones((n, noise.KMAX)), 1.0)
        # the densities that the .noise run gives at the IF output
        dens = {"white": np.full(n, r_if ** 2 * s_w), "flicker": np.zeros(n)}
        parts = {}
        for key in ("xdut.xcore.x40", "xdut.xcore.x44", "xdut.xcore.x0", "xdut.xcore.x20"):  # bleeders, gm, load
            w0, f0, low, up = noise.weights(self.by_key[key], ph, dens, np.full(n, s_w), np.zeros(n), z, 0.0)
            parts[key] = frozen.source_noise(w0, low, up, f0, noise.KMAX)
        for key in ("xdut.xcore.x40", "xdut.xcore.x44"):
            bleeder = parts[key]
            self.assertAlmostEqual(bleeder.lower[0] / ((2 / math.pi) ** 2 * r_sb ** 2 * s_w), 1.0, delta=0.01)
            self.assertAlmostEqual(bleeder.upper[0] / ((2 / math.pi) ** 2 * r_sb ** 2 * s_w), 1.0, delta=0.01)
            self.assertAlmostEqual(bleeder.white0, 0.0, delta=1e-40)
            self.assertEqual(bleeder.flicker, 0.0)
            self.assertAlmostEqual(bleeder.total / parts["xdut.xcore.x0"].total, 1.0, delta=1e-12)
        load = parts["xdut.xcore.x20"]
        self.assertAlmostEqual(load.lower[0] / ((2 / math.pi) ** 2 * r_if ** 2 * s_w), 1.0, delta=0.01)


class Shares(unittest.TestCase):
    def factor(self, by_block):
        p = np.where(np.cos(frozen.phases(4096)) >= 0, 1.0, -1.0)
        src = frozen.source_noise(np.zeros(4096), [p] * noise.KMAX, [p] * noise.KMAX, np.zeros(4096), noise.KMAX)
        return frozen.noise_factor(by_block, [src], extra={"ccs": (0.0, -1e-4)}, t_sim=frozen.T0, signed={"ccs"})

    def test_bleed_printed_with_its_parts_where_there_are_bleeders(self):
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * noise.KMAX
        by_block = {"gm": [frozen.SourceNoise(0.0, [2.0 * ref] + zeros[1:], zeros, 0.0)],
                    "bleed": [frozen.SourceNoise(0.0, [0.25 * ref] + zeros[1:], [0.25 * ref] + zeros[1:],
                                                 0.0625 * ref)],
                    "load": [frozen.SourceNoise(4.0 * ref, zeros, zeros, 3.0 * ref)]}
        lines = noise.share_lines(self.factor(by_block))
        figures = dict(line.split(" = ") for line in lines)
        self.assertEqual(figures["share_bleed"], "0.5625")
        self.assertEqual(figures["share_bleed_thermal"], "0.5000")
        self.assertEqual(figures["share_bleed_flicker"], "0.0625")
        self.assertEqual(figures["share_load_thermal"], "4.0000")
        self.assertEqual(figures["share_load_flicker"], "3.0000")
        self.assertEqual(figures["share_ccs_flicker"], "-0.0001")
        # in SHARE_ORDER: after core_other, before source_harmonics; each share with its parts after it
        names = [line.split(" = ")[0] for line in lines]
        self.assertEqual(names[names.index("share_core_other"):names.index("share_source_harmonics")],
                         ["share_core_other", "share_core_other_thermal", "share_core_other_flicker",
                          "share_bleed", "share_bleed_thermal", "share_bleed_flicker"])
        for name in [n for n in names if not n.endswith(("_thermal", "_flicker"))]:
            self.assertAlmostEqual(float(figures[name]), float(figures[name + "_thermal"]) +
                                   float(figures[name + "_flicker"]), delta=2e-4, msg=name)

    def test_no_bleed_line_without_bleeders(self):
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * noise.KMAX
        lines = noise.share_lines(self.factor({"load": [frozen.SourceNoise(ref, zeros, zeros, 0.0)]}))
        names = [line.split(" = ")[0] for line in lines]
        self.assertFalse([n for n in names if "bleed" in n])
        # every other block of SHARE_ORDER is printed, with its parts
        for block in [b for b in noise.SHARE_ORDER if b != "bleed"]:
            for suffix in ("", "_thermal", "_flicker"):
                self.assertIn(f"share_{block}{suffix}", names)


class CurrentCells(unittest.TestCase):
    """The cells as they are, in both forms, and a core one port short."""

    def test_bleed_sources_in_both_forms(self):
        for cells in ("cells_all.spice", "cells_fingers.spice"):
            design = noise.Design(ROOT, case(cells))
            self.assertEqual(sorted(g.role for g in design.bleed),
                             ["bleed", "bleed", "bleed_steered", "bleed_steered"], cells)
            self.assertTrue(all(s.ahead for s in design.sources if s.block == "bleed"), cells)

    def test_a_core_without_vbb_under_the_cells_top_fails_on_its_ports(self):
        # an 11-port mixer_core under cells/fagim.spice's 12-node instance
        with self.assertRaisesRegex(Exception, "11 ports, its instance 12 nodes|12 nodes, the subcircuit 11"):
            noise.Design(ROOT, case("cells_eleven_ports.spice"))


if __name__ == "__main__":
    unittest.main()
