"""Tests of the readers of ngspice output that the noise bench uses: a good
file gives its known numbers; a missing, short or garbled one fails with a
clear message and nothing is written."""
import unittest

import numpy as np

from fagim import ngspice
from tests.noise_cases import Unchanged, case


class Raw(Unchanged, unittest.TestCase):
    def test_good_file(self):
        plot, names, values = ngspice.read_raw(case("noise_ok.raw.txt"))
        self.assertEqual(plot, "Noise Spectral Density Curves")
        self.assertEqual(names[4], "onoise_n.xdut.xm1.nsg13_lv_nmos_flicker")
        self.assertEqual(values.shape, (1, 13))
        self.assertEqual(values[0, 2], 4e-9)

    def test_missing_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read raw file"):
            ngspice.read_raw(case("absent.raw"))

    def test_cut_short(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cut short or garbled"):
            ngspice.read_raw(case("noise_short.raw.txt"))

    def test_garbled_number(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "onoise_n.xdut.xm1.nsg13_lv_nmos_idid: not a number"):
            ngspice.read_raw(case("noise_garbled.raw.txt"))

    def test_not_a_raw_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not an ASCII raw file"):
            ngspice.read_raw(case("ac_ok.dat"))


class AcBlocks(Unchanged, unittest.TestCase):
    def test_good_file(self):
        blocks = ngspice.read_wrdata_blocks(case("ac_ok.dat"), 2)
        self.assertEqual(len(blocks), 2)
        f, v = blocks[1]
        np.testing.assert_allclose(f, [2.419e9, 4.839e9])
        self.assertEqual(v[0, 0], complex(-2.4, 51.4))
        self.assertEqual(v[1, 1], complex(0.0, 1e-4))

    def test_missing_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read AC data"):
            ngspice.read_wrdata_blocks(case("absent.dat"), 2)

    def test_short_row(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "ac_short_row.dat:5: 4 columns, expected 5"):
            ngspice.read_wrdata_blocks(case("ac_short_row.dat"), 2)

    def test_garbled_number(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "ac_garbled.dat:4: not a number"):
            ngspice.read_wrdata_blocks(case("ac_garbled.dat"), 2)

    def test_rows_before_a_header(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "before any header"):
            ngspice.read_wrdata_blocks(case("ac_no_header.dat"), 2)

    def test_header_without_rows(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "block 3 has a header and no rows"):
            ngspice.read_wrdata_blocks(case("ac_empty_block.dat"), 2)

    def test_wrong_vector_count(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "header of 4 columns, expected 6"):
            ngspice.read_wrdata_blocks(case("ac_ok.dat"), 3)


class Logs(Unchanged, unittest.TestCase):
    def read(self, name):
        with open(case(name)) as handle:
            return handle.read()

    def test_clean_log_passes(self):
        ngspice.check_log(self.read("log_clean.log.txt"), "log_clean.log.txt")

    def test_transient_operating_point_fails(self):
        # ngspice goes on after a failed DC operating point with a transient one: the run is void.
        with self.assertRaisesRegex(ngspice.SimulationError, "source stepping failed"):
            ngspice.check_log(self.read("log_transient_op.log.txt"), "log_transient_op.log.txt")
        text = self.read("log_transient_op.log.txt").replace("Warning: source stepping failed\n", "")
        with self.assertRaisesRegex(ngspice.SimulationError, "fell back to a transient one"):
            ngspice.check_log(text, "log_transient_op.log.txt")

    def test_source_stepping_failure_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, ":2: source stepping failed"):
            ngspice.check_log(self.read("log_source_stepping.log.txt"), "log_source_stepping.log.txt")

    def test_timestep_too_small_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "error"):
            ngspice.check_log(self.read("log_timestep.log.txt"), "log_timestep.log.txt")

    def test_prints(self):
        groups = ngspice.read_prints(self.read("prints_ok.log.txt"), "fagim-phase")
        self.assertEqual(sorted(groups), [0, 1])
        self.assertEqual(groups[0]["@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[gm]"], 9.6204326503e-03)
        self.assertEqual(groups[1]["@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]"], 8.9033346591e-04)

    def test_garbled_print_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "log line 2: .* is not a number"):
            ngspice.read_prints(self.read("prints_garbled.log.txt"), "fagim-phase")


if __name__ == "__main__":
    unittest.main()
