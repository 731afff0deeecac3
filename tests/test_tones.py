"""Known-answer tests of fagim.tones."""
import math
import os
import tempfile
import unittest

import numpy as np

from fagim import tones

CASES = os.path.join(os.path.dirname(__file__), "cases", "tones")


def uneven_time(t1, n, seed=3):
    """A rising time axis with uneven steps, as a transient run gives."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, n)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * t1))


class Phasor(unittest.TestCase):
    def test_amplitude_and_phase(self):
        # 3 mV at 20 MHz, phase -40 deg, beside a 10x larger tone at 2.42 GHz
        # and a DC offset: read back within 0.1 % and 0.1 deg.
        t = uneven_time(100e-9, 40000)
        y = 0.5 + 3e-3 * np.cos(2 * math.pi * 20e6 * t - math.radians(40)) + 30e-3 * np.sin(2 * math.pi * 2.42e9 * t)
        a = tones.phasor(t, y, 20e6, 50e-9, 100e-9)
        self.assertAlmostEqual(abs(a), 3e-3, delta=3e-6)
        self.assertAlmostEqual(math.degrees(np.angle(a)), -40.0, delta=0.1)

    def test_sign_and_factor_two(self):
        t = uneven_time(50e-9, 20000)
        y = -2e-3 * np.cos(2 * math.pi * 20e6 * t)
        a = tones.phasor(t, y, 20e6, 0, 50e-9)
        # A swapped sign reads as phase 0 and a factor 2 as 1 or 4 mV.
        self.assertAlmostEqual(abs(a), 2e-3, delta=2e-6)
        self.assertAlmostEqual(abs(math.degrees(np.angle(a))), 180.0, delta=0.1)

    def test_other_tone_rejected(self):
        t = uneven_time(50e-9, 60000)
        y = np.cos(2 * math.pi * 2.44e9 * t) + np.cos(2 * math.pi * 2.42e9 * t)
        self.assertLess(abs(tones.phasor(t, y, 20e6, 0, 50e-9)), 1e-4)

    def test_window_outside_run_fails(self):
        t = np.linspace(0, 40e-9, 1000)
        with self.assertRaisesRegex(tones.WaveformError, "outside the run"):
            tones.phasor(t, np.zeros_like(t), 20e6, 0, 50e-9)

    def test_window_not_whole_periods_fails(self):
        t = np.linspace(0, 100e-9, 1000)
        with self.assertRaisesRegex(tones.WaveformError, "not a whole number"):
            tones.phasor(t, np.zeros_like(t), 20e6, 0, 60e-9)


class Averages(unittest.TestCase):
    def test_mean_of_ripple(self):
        t = uneven_time(20e-9, 8000)
        y = 0.7 + 0.1 * np.sin(2 * math.pi * 2.42e9 * t)
        self.assertAlmostEqual(tones.mean(t, y, 0, 12 / 2.42e9), 0.7, delta=1e-4)

    def test_drift_sign(self):
        # A common mode that still rises 1 mV/ns: the late average is higher.
        t = np.linspace(0, 200e-9, 20001)
        y = 0.6 + 1e6 * t
        self.assertAlmostEqual(tones.drift(t, y, 1e-9, 200e-9, 50), 50e-3, delta=1e-6)
        self.assertAlmostEqual(tones.drift(t, -y, 1e-9, 200e-9, 50), -50e-3, delta=1e-6)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.dat")
            with open(path, "w") as handle:
                for k in range(5):
                    handle.write(f" {k * 1e-10:e} {k * 1.0:e} {k * 1e-10:e} {-k * 1.0:e}\n")
            t, v = tones.read_wrdata(path, ["a", "b"])
            self.assertEqual(len(t), 5)
            self.assertEqual(v["b"][3], -3.0)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(tones.WaveformError, "cannot read"):
            tones.read_wrdata(os.path.join(CASES, "absent.dat"), ["a"])

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(tones.WaveformError, "not a number"):
            tones.read_wrdata(os.path.join(CASES, "garbled.dat"), ["a", "b"])

    def test_short_row_fails(self):
        with self.assertRaisesRegex(tones.WaveformError, "columns"):
            tones.read_wrdata(os.path.join(CASES, "short_row.dat"), ["a", "b"])

    def test_time_columns_differ_fails(self):
        with self.assertRaisesRegex(tones.WaveformError, "time column"):
            tones.read_wrdata(os.path.join(CASES, "time_mismatch.dat"), ["a", "b"])


if __name__ == "__main__":
    unittest.main()
