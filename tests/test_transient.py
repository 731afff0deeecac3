"""Tests of the transient benches' checks and of the two-tone arithmetic."""
import math
import os
import unittest

import numpy as np

from fagim import transient, twotone

CASES = os.path.join(os.path.dirname(__file__), "cases", "transient")


class OperatingPoint(unittest.TestCase):
    def test_transient_fallback_fails(self):
        with open(os.path.join(CASES, "fallback.log.txt")) as handle:
            log = handle.read()
        with self.assertRaisesRegex(transient.BenchError, "transient fallback"):
            transient.check_operating_point(log)

    def test_converged_passes(self):
        transient.check_operating_point("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")

    def test_no_analysis_fails(self):
        with self.assertRaisesRegex(transient.BenchError, "no analysis"):
            transient.check_operating_point("Circuit: * run\n")

    def test_logged_value(self):
        log = "op: vsdsat_fixed_v 0.2812 vsdsat_steered_v 0.2790\n"
        self.assertEqual(transient.logged_value(log, "vsdsat_steered_v"), 0.2790)
        with self.assertRaisesRegex(transient.BenchError, "no value for vsdsat"):
            transient.logged_value("op: nothing\n", "vsdsat_fixed_v")
        with self.assertRaisesRegex(transient.BenchError, "not a number"):
            transient.logged_value("op: vsdsat_fixed_v nan? \n", "vsdsat_fixed_v")


class Settling(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 250e-9, 25001)

    def test_settled_passes(self):
        # An exponential with a 20 ns time constant, 250 ns long: settled.
        y = 0.7 - 0.05 * np.exp(-self.t / 20e-9) + 0.01 * np.sin(2 * math.pi * transient.F_LO * self.t)
        drifts = transient.check_settled(self.t, {"cm": y})
        self.assertLess(abs(drifts["cm"]), 0.01)

    def test_drifting_common_mode_fails(self):
        # The same with a 150 ns time constant still moves by mV in the window.
        y = 0.7 - 0.05 * np.exp(-self.t / 150e-9)
        with self.assertRaisesRegex(transient.BenchError, "cm still drifts"):
            transient.check_settled(self.t, {"cm": y})

    def test_drift_down_fails_too(self):
        y = 0.7 + 0.05 * np.exp(-self.t / 150e-9)
        with self.assertRaisesRegex(transient.BenchError, "still drifts by -"):
            transient.check_settled(self.t, {"pcm": y})


class TwoTone(unittest.TestCase):
    def test_intercept(self):
        # 1 mV tones and a 10 uV product at -40 dBm: 40 dB apart, IIP3 -20 dBm.
        self.assertAlmostEqual(twotone.iip3_dbm(-40, 1e-3, 10e-6), -20.0, places=9)
        # Swapped amplitudes give -60 dBm, so a swap cannot pass unseen.
        self.assertAlmostEqual(twotone.iip3_dbm(-40, 10e-6, 1e-3), -60.0, places=9)

    def test_zero_product_fails(self):
        with self.assertRaises(transient.BenchError):
            twotone.iip3_dbm(-40, 1e-3, 0.0)


if __name__ == "__main__":
    unittest.main()
