"""Tests of the isolation bench's decks: the conversion bench's test bed with
the RF source quiet, a settling run and the measured transient from its
last state."""
import os
import unittest
from unittest import mock

from fagim import isolation, transient

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START = [".ic v(ifp)=0.7233", ".ic v(xdut.pcm)=0.5699"]


class Decks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_IREF", "SIGNOFF_LO_EMF")}
        with mock.patch.dict(os.environ, env, clear=True):
            cls.settle = isolation.settle_deck(ROOT, "h.spice", "n.spice").splitlines()
            cls.measured = isolation.measured_deck(ROOT, "h.spice", "n.spice", START).splitlines()

    def test_rf_quiet_in_both(self):
        head = [".include h.spice", ".include n.spice", ".param rf_emf=0 rf2_emf=0",
                ".include " + os.path.join(ROOT, "benches", "testbed.inc")]
        self.assertEqual(self.settle[1:5], head)
        self.assertEqual(self.measured[1:5], head)

    def test_settling_run(self):
        control = self.settle[self.settle.index(".control"):]
        self.assertEqual(control, [".control", "op", *transient.settle_control(), ".endc", ".end"])

    def test_measured_run(self):
        control = self.measured.index(".control")
        for line in START:
            self.assertLess(self.measured.index(line), control)
        self.assertEqual(self.measured[control + 1], transient.measure_tran())
        self.assertTrue(self.measured[control + 2].startswith("wrdata isolation.dat "))


if __name__ == "__main__":
    unittest.main()
