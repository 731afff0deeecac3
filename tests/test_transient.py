"""Tests of the transient benches' checks, of their settling and measured
runs, and of the two-tone arithmetic."""
import math
import os
import stat
import tempfile
import unittest
from unittest import mock

import numpy as np

from fagim import model, testbed, transient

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
        # the measured run: the two averages of the check, 100 ns at 10 ps
        self.t = np.linspace(0, transient.MEASURE_STOP, 10001)

    def test_settled_passes(self):
        # What the settling run leaves, 0.5 mV relaxing with 20 ns, under the LO ripple: settled.
        y = 0.7 - 0.5e-3 * np.exp(-self.t / 20e-9) + 0.01 * np.sin(2 * math.pi * transient.F_LO * self.t)
        drifts = transient.check_settled(self.t, {"cm": y})
        self.assertLess(abs(drifts["cm"]), 0.2)

    def test_drifting_common_mode_fails(self):
        # A run that starts 10 mV off and relaxes with 150 ns still moves by mV.
        y = 0.7 - 0.01 * np.exp(-self.t / 150e-9)
        with self.assertRaisesRegex(transient.BenchError, "cm still drifts"):
            transient.check_settled(self.t, {"cm": y})

    def test_drift_down_fails_too(self):
        y = 0.7 + 0.01 * np.exp(-self.t / 150e-9)
        with self.assertRaisesRegex(transient.BenchError, "still drifts by -"):
            transient.check_settled(self.t, {"pcm": y})

    def test_a_settling_run_left_out_fails(self):
        # The operating point has the LO at zero; from there the CM first moves by tens of mV.
        y = 0.73 - 0.05 * np.exp(-self.t / 5e-9) - 0.005 * np.exp(-self.t / 30e-9)
        with self.assertRaises(transient.BenchError):
            transient.check_settled(self.t, {"cm": y})


class Runs(unittest.TestCase):
    """The settling run and the measured transient from its last state."""

    def test_timing(self):
        # the settling run ends with the LO, the RF tone and the IF all at phase 0,
        # their phase at the start of the measured run
        for f in (transient.F_LO, transient.F_RF, transient.F_IF):
            self.assertAlmostEqual(transient.SETTLE_STOP * f, round(transient.SETTLE_STOP * f), delta=1e-6)
        # the measured run holds exactly the two averages of the check, the later one the figures' window
        self.assertAlmostEqual(transient.MEASURE_STOP, 2 * transient.SETTLE_CYCLES / transient.F_LO, delta=1e-18)
        self.assertAlmostEqual(transient.WINDOW, transient.SETTLE_CYCLES / transient.F_LO, delta=1e-18)
        self.assertAlmostEqual(transient.WINDOW * transient.F_IF, 1.0, delta=1e-9)

    def test_twotone_timing(self):
        # the model bench's transistor two-tone settles until the 5 MHz beat is at phase 0 too
        for f in (transient.F_LO, testbed.F_IF1 + transient.F_LO, testbed.F_IF2 + transient.F_LO,
                  testbed.F_IF2 - testbed.F_IF1):
            self.assertAlmostEqual(testbed.TWOTONE_SETTLE * f, round(testbed.TWOTONE_SETTLE * f), delta=1e-6)
        self.assertAlmostEqual(testbed.TWOTONE_STOP, 2 * testbed.BEAT_CYCLES / transient.F_LO, delta=1e-18)
        self.assertEqual(transient.settle_control(testbed.TWOTONE_SETTLE, "settle_40.raw")[3:],
                         ["tran 4e-11 2e-07 1.99e-07 4e-11", "write settle_40.raw all"])
        self.assertEqual(transient.measure_tran(testbed.TWOTONE_STOP), "tran 1e-11 4e-07 0 1e-11")

    def test_control_lines(self):
        lines = transient.settle_control()
        self.assertEqual(lines, ["set filetype=ascii", "option reltol=0.001", "option method=trap",
                                 "tran 4e-11 1.5e-07 1.49e-07 4e-11", "write settle.raw all"])
        self.assertEqual(transient.measure_tran(), "tran 1e-11 1e-07 0 1e-11")

    def test_state_of_the_last_point(self):
        lines = transient.settled_state(os.path.join(CASES, "settle_ok.raw.txt"))
        # every node but those held by the test bed's sources and the models' internal nodes
        self.assertEqual(lines, [".ic v(ifn)=0.7216", ".ic v(ifp)=0.7233", ".ic v(xdut.pcm)=0.5699",
                                 ".ic v(xdut.xcore.csp)=0.3125", ".ic v(xdut.xrfin.xr1.dt)=0"])

    def test_a_run_that_ends_elsewhere_fails(self):
        with self.assertRaisesRegex(transient.BenchError, "ends at 8e-08 s, not at 1.5e-07 s"):
            transient.settled_state(os.path.join(CASES, "settle_short.raw.txt"))

    def test_no_raw_fails(self):
        with self.assertRaisesRegex(transient.BenchError, "cannot read raw file"):
            transient.settled_state(os.path.join(CASES, "absent.raw"))
        with self.assertRaisesRegex(transient.BenchError, "not an ASCII raw file"):
            transient.settled_state(os.path.join(CASES, "fallback.log.txt"))


FAKE_NGSPICE = """#!/bin/sh
# a stand-in for ngspice -b DECK -o LOG: a settling run leaves its raw file
deck=$2 log=$4
cp "$deck" "$deck.seen"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" > "$log"
case "$deck" in
  settle.sp) cp "{raw}" settle.raw; [ -n "$FAKE_FALLBACK" ] && echo "Note: Transient op started" >> "$log" ;;
esac
exit 0
"""


class SettleAndMeasure(unittest.TestCase):
    """Both runs in order, with a stand-in for ngspice."""

    def setUp(self):
        self.tools = tempfile.TemporaryDirectory()
        self.folder = tempfile.TemporaryDirectory()
        fake = os.path.join(self.tools.name, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE.format(raw=os.path.join(CASES, "settle_ok.raw.txt")))
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
        self.path = dict(os.environ, PATH=self.tools.name + os.pathsep + os.environ["PATH"])

    def tearDown(self):
        self.tools.cleanup()
        self.folder.cleanup()

    def read(self, name):
        with open(os.path.join(self.folder.name, name)) as handle:
            return handle.read()

    def test_measured_deck_starts_from_the_settled_state(self):
        with mock.patch.dict(os.environ, self.path, clear=True):
            logs = transient.settle_and_measure(self.folder.name, "settle deck\n",
                                                lambda start: "\n".join(["measured deck", *start]) + "\n", "bench")
        self.assertEqual(self.read("settle.sp.seen"), "settle deck\n")
        measured = self.read("bench.sp.seen").splitlines()
        self.assertEqual(measured[0], "measured deck")
        self.assertIn(".ic v(xdut.pcm)=0.5699", measured)
        self.assertEqual(logs.count("Doing analysis"), 2)

    def test_fallback_in_the_settling_run_fails(self):
        with mock.patch.dict(os.environ, dict(self.path, FAKE_FALLBACK="1"), clear=True):
            with self.assertRaisesRegex(transient.BenchError, "transient fallback"):
                transient.settle_and_measure(self.folder.name, "settle deck\n", lambda start: "", "bench")
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "bench.sp")))

    def test_no_ngspice_fails(self):
        with mock.patch.dict(os.environ, dict(os.environ, PATH=self.folder.name), clear=True):
            with self.assertRaisesRegex(transient.BenchError, "cannot start ngspice"):
                transient.run_deck(self.folder.name, "settle", "deck\n")


class TwoTone(unittest.TestCase):
    def test_intercept(self):
        # 1 mV tones and a 10 uV product at -40 dBm: 40 dB apart, IIP3 -20 dBm.
        self.assertAlmostEqual(testbed.iip3_dbm(-40, 1e-3, 10e-6), -20.0, places=9)
        # Swapped amplitudes give -60 dBm, so a swap cannot pass unseen.
        self.assertAlmostEqual(testbed.iip3_dbm(-40, 10e-6, 1e-3), -60.0, places=9)

    def test_zero_product_fails(self):
        with self.assertRaises(transient.BenchError):
            testbed.iip3_dbm(-40, 1e-3, 0.0)


if __name__ == "__main__":
    unittest.main()
