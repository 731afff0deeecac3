import os
import unittest

from fagim.bias_gen_figures import errors
from fagim.transient import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases", "bias_gen")


def log(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Errors(unittest.TestCase):
    def test_levels_against_schematic(self):
        got = errors(log("run_tt.txt"), "tt")
        self.assertAlmostEqual(got["vocmref_err_mv"], 1.0, places=3)
        self.assertAlmostEqual(got["vbp_err_mv"], -0.5, places=3)

    def test_unknown_corner_fails(self):
        with self.assertRaises(BenchError):
            errors(log("run_tt.txt"), "ss_cold")

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            errors(log("run_no_vbp.txt"), "tt")

    def test_echo_without_equals_is_not_a_figure(self):
        with self.assertRaises(BenchError):
            errors("vocmref_v 0.73\nvbp_v 0.58\n", "tt")


if __name__ == "__main__":
    unittest.main()
