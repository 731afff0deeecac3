"""Tests of the core bench's reading of the extracted wiring capacitance:
a known netlist gives its sums and imbalances in both orders; a netlist
with no capacitance on a pair, or none at all, fails."""
import os
import tempfile
import unittest

from fagim import core_gain
from fagim.transient import BenchError

CORE = """* a small extracted core
.subckt mixer_core VDD VSS GP GN LOP LON OUTP OUTN VBP PCM VOCM
X0 csp GP VSS VSS sg13_lv_nmos w=7.5u l=0.2u
C0 csp VSS 40f
C1 csn VSS 41f
C2 csp LOP 2f
C3 OUTP VSS {outp}
C4 OUTN VSS {outn}
.ends mixer_core
"""


def netlist(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Wiring(unittest.TestCase):
    def tearDown(self):
        for path in getattr(self, "paths", []):
            os.remove(path)

    def read(self, text):
        path = netlist(text)
        self.paths = getattr(self, "paths", []) + [path]
        return core_gain.balance(core_gain.wiring(path))

    def test_known_sums_and_imbalance_in_both_orders(self):
        a = self.read(CORE.format(outp="90f", outn="99f"))
        self.assertAlmostEqual(a["csp_ff"], 42.0, delta=1e-9)
        self.assertAlmostEqual(a["csn_ff"], 41.0, delta=1e-9)
        self.assertAlmostEqual(a["cs_imbalance_pct"], (42 / 41 - 1) * 100, delta=1e-9)
        self.assertAlmostEqual(a["out_imbalance_pct"], 10.0, delta=1e-9)
        b = self.read(CORE.format(outp="99f", outn="90f"))
        self.assertAlmostEqual(b["out_imbalance_pct"], 10.0, delta=1e-9)

    def test_no_capacitance_on_a_pair_fails(self):
        with self.assertRaisesRegex(BenchError, "no wiring capacitance on OUTP or OUTN"):
            self.read(CORE.format(outp="0", outn="90f"))

    def test_no_core_or_garbled_value_fails(self):
        with self.assertRaisesRegex(BenchError, "defines no subcircuit mixer_core"):
            self.read(".subckt other A\nC0 A 0 1f\n.ends other\n")
        with self.assertRaisesRegex(BenchError, "cannot read the value"):
            self.read(CORE.format(outp="lots", outn="90f"))


if __name__ == "__main__":
    unittest.main()
