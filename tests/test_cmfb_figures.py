"""Tests of the cmfb bench's reading of the extracted netlist: known
capacitors give NA's and NB's sums, their imbalance in both orders and
VOCM's capacitance to VSS; a netlist with none on the drains or on VOCM, no
cmfb or a garbled value fails."""
import os
import tempfile
import unittest

from fagim import cmfb_figures
from fagim.transient import BenchError

CMFB = """* a small extracted cmfb
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM EN
X0 na VOCM nt VSS sg13_lv_nmos w=6u l=1u
C0 na VDD {na}
C1 nb VDD {nb}
C2 na nb 1f
C3 VOCM VSS {vocm}
C4 VSS VOCM 2f
C5 VOCM nz 3f
.ends cmfb
"""


class Figures(unittest.TestCase):
    def setUp(self):
        self.paths = []

    def tearDown(self):
        for path in self.paths:
            os.remove(path)

    def read(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.paths.append(handle.name)
        return cmfb_figures.figures(cmfb_figures.capacitors(handle.name))

    def test_known_sums_and_imbalance_in_both_orders(self):
        a = self.read(CMFB.format(na="20f", nb="21f", vocm="12f"))
        self.assertAlmostEqual(a["na_ff"], 21.0, delta=1e-9)
        self.assertAlmostEqual(a["nb_ff"], 22.0, delta=1e-9)
        self.assertAlmostEqual(a["pair_imbalance_pct"], (22 / 21 - 1) * 100, delta=1e-9)
        self.assertAlmostEqual(a["vocm_substrate_ff"], 14.0, delta=1e-9)
        b = self.read(CMFB.format(na="21f", nb="20f", vocm="12f"))
        self.assertAlmostEqual(b["pair_imbalance_pct"], (22 / 21 - 1) * 100, delta=1e-9)

    def test_no_capacitance_fails(self):
        with self.assertRaisesRegex(BenchError, "no wiring capacitance on NA or NB"):
            self.read(CMFB.format(na="0", nb="20f", vocm="12f").replace("C2 na nb 1f\n", ""))
        with self.assertRaisesRegex(BenchError, "no capacitance from VOCM to VSS"):
            self.read(CMFB.format(na="20f", nb="20f", vocm="0").replace("C4 VSS VOCM 2f\n", ""))

    def test_no_cmfb_or_garbled_value_fails(self):
        with self.assertRaisesRegex(BenchError, "defines no subcircuit cmfb"):
            self.read(".subckt other A\nC0 A 0 1f\n.ends other\n")
        with self.assertRaisesRegex(BenchError, "cannot read the value"):
            self.read(CMFB.format(na="lots", nb="20f", vocm="12f"))


if __name__ == "__main__":
    unittest.main()
