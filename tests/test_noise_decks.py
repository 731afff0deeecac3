"""Tests of fagim.noise_decks: the settling run and the measured transient
that starts from its state."""
import types
import unittest

from fagim import noise_decks, noise_design
from tests.noise_cases import Unchanged, case


class Settling(Unchanged, unittest.TestCase):
    """The measured transient starts where the settling run ended."""

    def test_state_of_the_last_point(self):
        lines = noise_decks.settled_state(case("settle_ok.raw.txt"))
        # every node but those held by sources and the models' internal nodes
        self.assertEqual(lines, [".ic v(ifn)=0.7216", ".ic v(ifp)=0.7233", ".ic v(xdut.pcm)=0.5699",
                                 ".ic v(xdut.xcore.csp)=0.3125"])

    def test_a_run_that_ends_elsewhere_fails(self):
        with self.assertRaisesRegex(noise_design.BenchError, "ends at 1.2e-07 s, not at 1.5e-07 s"):
            noise_decks.settled_state(case("settle_short.raw.txt"))

    def test_not_a_transient_fails(self):
        with self.assertRaisesRegex(noise_design.BenchError, "expected the settling transient"):
            noise_decks.settled_state(case("noise_ok.raw.txt"))
        with self.assertRaisesRegex(noise_design.BenchError, "cannot read raw file"):
            noise_decks.settled_state(case("absent.raw"))

    def test_timing(self):
        # the settling run ends with the LO and the RF tone both at phase 0,
        # the phase of both sources at t = 0 of the measured run
        for f in (noise_design.F_LO, noise_design.F_RF):
            self.assertAlmostEqual(noise_design.SETTLE_STOP * f, round(noise_design.SETTLE_STOP * f), delta=1e-6)
        self.assertAlmostEqual(noise_design.SETTLE_STOP, 150e-9, delta=1e-15)
        # the figure window starts at LO phase 0 and spans one IF period
        t0 = noise_design.T_STOP - noise_design.WINDOW_PERIODS / noise_design.F_LO
        self.assertAlmostEqual(t0 * noise_design.F_LO, round(t0 * noise_design.F_LO), delta=1e-6)
        self.assertAlmostEqual(noise_design.WINDOW_PERIODS / noise_design.F_LO * noise_design.F_IF_GAIN, 1.0, delta=1e-9)
        # the two spans of the settling check lie in the run
        self.assertLess(2 * noise_design.DRIFT_PERIODS / noise_design.F_LO, noise_design.T_STOP)

    def test_decks(self):
        env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": 1.2}
        design = types.SimpleNamespace(top_file="fagim.spice", pcm="xdut.pcm", lop="xdut.lop", lon="xdut.lon",
                                       lpg="xdut.lpg", lng="xdut.lng")
        settle = noise_decks.settle_deck(env, design)
        self.assertIn("tran 10p 1.5e-07 1.49e-07 2e-11", settle)
        self.assertIn("option reltol=0.001", settle)
        self.assertIn("write settle.raw all", settle)
        tran = noise_decks.transient_deck(env, design, [".ic v(ifp)=0.7"])
        self.assertIn(".ic v(ifp)=0.7", tran)
        self.assertLess(tran.index(".ic v(ifp)=0.7"), tran.index(".control"))
        self.assertIn(f"tran 2p {noise_design.T_STOP:.9g} 0 5p", tran)
        sources = [line for line in settle if line.startswith("V") and "sin(" in line]
        self.assertEqual(sources, [line for line in tran if line.startswith("V") and "sin(" in line])
        self.assertEqual(len(sources), 4)


if __name__ == "__main__":
    unittest.main()
