"""Tests of the LO buffer bench's reading of the netlist (the tail and
diode fingers by their nets, the wiring capacitance on LOP and LON) and of
its LO swing and settling check on made-up waveforms."""
import math
import os
import tempfile
import unittest

import numpy as np

from fagim import lo_buffer_figures as bench
from fagim.transient import F_LO, BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases", "lo_buffer")


def block(name):
    return bench.read_block(os.path.join(CASES, name))


class Fingers(unittest.TestCase):
    def test_either_way_round_and_nothing_else(self):
        sub = block("extracted.spice")
        self.assertEqual(sorted(n for n, _ in bench.mos_fingers(sub, "vbn", "tail", "vss")), ["x2", "x3"])
        self.assertEqual([n for n, _ in bench.mos_fingers(sub, "vbn", "d10", "vss")], ["x1"])

    def test_schematic_instance(self):
        sub = block("schematic.spice")
        self.assertEqual(bench.mos_fingers(sub, "vbn", "tail", "vss"), [("xm3", "sg13_lv_nmos")])

    def test_current_lines(self):
        lines = bench.current_lines("itail", [("x2", "sg13_lv_nmos"), ("x3", "sg13_lv_nmos")])
        self.assertEqual(lines, ["let itail = 0", "let itail = itail + abs(@n.xdut.x2.nsg13_lv_nmos[ids]) + "
                                 "abs(@n.xdut.x3.nsg13_lv_nmos[ids])"])
        with self.assertRaisesRegex(BenchError, "no transistor"):
            bench.current_lines("itail", [])

    def test_missing_block_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(".subckt other A\nC0 A 0 1f\n.ends other\n")
        try:
            with self.assertRaisesRegex(BenchError, "defines no subcircuit lo_buffer"):
                bench.read_block(handle.name)
        finally:
            os.remove(handle.name)


class Wiring(unittest.TestCase):
    def test_known_sums_and_imbalance(self):
        figures = bench.balance(bench.wiring(block("extracted.spice")))
        self.assertAlmostEqual(figures["lop_ff"], 10.0, delta=1e-9)
        self.assertAlmostEqual(figures["lon_ff"], 11.1, delta=1e-9)
        self.assertAlmostEqual(figures["lo_imbalance_pct"], 11.0, delta=1e-9)

    def test_no_capacitance_fails(self):
        with self.assertRaisesRegex(BenchError, "no wiring capacitance on LOP or LON"):
            bench.balance(bench.wiring(block("schematic.spice")))


def waves(amplitude_at):
    t = np.linspace(0, bench.STOP, 40001)
    a = amplitude_at(t)
    lop = 0.72 + a / 2 * np.sin(2 * math.pi * F_LO * t)
    return t, {"lop": lop, "lon": 1.44 - lop}


class Swing(unittest.TestCase):
    def test_steady_amplitude(self):
        amplitude, drift_mv, cm = bench.lo_swing(waves(lambda t: 0.4 + 0 * t))
        self.assertAlmostEqual(amplitude, 0.4, delta=1e-4)
        self.assertAlmostEqual(drift_mv, 0.0, delta=0.05)
        self.assertAlmostEqual(cm, 0.72, delta=1e-6)

    def test_still_rising_fails(self):
        with self.assertRaisesRegex(BenchError, "still moves"):
            bench.lo_swing(waves(lambda t: 0.3 + 0.1 * t / bench.STOP))


if __name__ == "__main__":
    unittest.main()
