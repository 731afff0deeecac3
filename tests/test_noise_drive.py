"""Tests of fagim.noise_drive: the frozen-phase drive's picks from the
transient and the sweeps."""
import unittest

import numpy as np

from fagim import noise_decks, noise_design, noise_drive


class BenchPicks(unittest.TestCase):
    def test_settling_names_the_worse_signal_in_both_orders(self):
        with self.assertRaisesRegex(noise_design.BenchError, "PCM still moves 3.00 mV"):
            noise_drive.check_settled({"output common mode": 0.5e-3, "PCM": 3e-3})
        with self.assertRaisesRegex(noise_design.BenchError, "output common mode still moves -3.00 mV"):
            noise_drive.check_settled({"output common mode": -3e-3, "PCM": 0.5e-3})
        self.assertEqual(noise_drive.check_settled({"output common mode": 1e-3, "PCM": -1.5e-3}), ("PCM", -1.5e-3))

    def test_crossings_pick_the_nearer_sample_in_both_orders(self):
        v = np.array([0.3, 0.01, -0.2, -0.3, -0.02, 0.25])
        self.assertEqual(noise_drive.crossings(v), [1, 4])
        w = np.array([0.3, 0.2, -0.01, -0.3, -0.25, 0.02])
        self.assertEqual(noise_drive.crossings(w), [2, 5])
        with self.assertRaisesRegex(noise_design.BenchError, "crosses zero 0 times"):
            noise_drive.crossings(np.ones(6))

    def test_initial_drive_inverts_the_sweeps(self):
        # LOP - LON = 2 * vdh; the common mode falls 20 mV per 100 uA of tail current.
        v = np.linspace(-0.3, 0.3, 301)
        sweeps = [(v, 0.75 + v, 0.75 - v), (v, 0.73 + v, 0.73 - v)]
        targets = {"lop": np.array([0.80, 0.70]), "lon": np.array([0.72, 0.76])}
        d = noise_drive.initial_drive(sweeps, targets)
        np.testing.assert_allclose(d[:, 0], [0.04, -0.03], atol=1e-12)
        np.testing.assert_allclose(d[:, 1], [-50e-6, 100e-6], atol=1e-12)

    def test_rf_level(self):
        # -40 dBm available from 100 Ohm: 8.944 mV differential peak EMF, half per side.
        self.assertAlmostEqual(noise_decks.rf_peak(), 4.4721e-3, delta=1e-7)


if __name__ == "__main__":
    unittest.main()
