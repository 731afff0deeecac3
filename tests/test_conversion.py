"""Tests of the conversion bench's decks (the settling run and the measured
transient from its last state) and of its reading of the test bed's
parameters that the sign-off sets for a command bench (SIGNOFF_IREF,
SIGNOFF_LO_EMF)."""
import os
import unittest
from unittest import mock

from fagim import devices, testbed, transient
from fagim.transient import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.path.dirname(__file__), "cases", "noise", "cells_fingers.spice")
START = [".ic v(ifp)=0.7233", ".ic v(xdut.pcm)=0.5699"]


def unset(*names):
    return {k: v for k, v in os.environ.items() if k not in names}


class Parameters(unittest.TestCase):
    def test_set_by_the_sign_off(self):
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_LO_EMF"), SIGNOFF_IREF="24u"), clear=True):
            params = [l for l in testbed.iref_lines() if l.startswith(".param")]
            self.assertEqual(params, [".param iref=24u"])
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_IREF"), SIGNOFF_LO_EMF="0.2"), clear=True):
            params = [l for l in testbed.iref_lines() if l.startswith(".param")]
            self.assertEqual(params, [".param lo_emf=0.2"])

    def test_default_when_unset(self):
        with mock.patch.dict(os.environ, unset("SIGNOFF_IREF", "SIGNOFF_LO_EMF"), clear=True):
            self.assertFalse(any(line.startswith(".param") for line in testbed.iref_lines()))

    def test_garbled_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_IREF": "lots"}):
            with self.assertRaisesRegex(BenchError, "not a current"):
                testbed.iref_lines()
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_IREF"), SIGNOFF_LO_EMF="high"), clear=True):
            with self.assertRaisesRegex(BenchError, "not a voltage"):
                testbed.iref_lines()


class Decks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        _, nets, found = devices.read([CELLS, os.path.join(ROOT, testbed.TOP)], "fagim", "xdut",
                                      testbed.TOP_NODES)
        env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_IREF", "SIGNOFF_LO_EMF")}
        with mock.patch.dict(os.environ, env, clear=True):
            cls.settle = testbed.settle_deck(ROOT, "h.spice", "n.spice", found, nets,
                                                probes=["xdut.vgcm"]).splitlines()
            cls.measured = testbed.measured_deck(ROOT, "h.spice", "n.spice", found, nets, START).splitlines()

    def test_same_test_bed(self):
        head = [".include h.spice", ".include n.spice", ".param rf_emf=0.008944 rf2_emf=0",
                ".include " + os.path.join(ROOT, "benches", "testbed.inc")]
        self.assertEqual(self.settle[1:5], head)
        self.assertEqual(self.measured[1:5], head)

    def test_settling_run(self):
        control = self.settle[self.settle.index(".control"):]
        # the operating point's figures, then the settling transient, which keeps every node
        self.assertEqual(control[1], "op")
        self.assertIn('echo "op: xdut.vgcm_v $&probe0"', control)
        self.assertTrue(any(line.startswith("let vsdsat_fixed = max(") for line in control))
        self.assertEqual(control[-7:-2], transient.settle_control())
        self.assertLess(control.index('echo "op: im1_a $&im1"'), control.index("option method=trap"))
        self.assertFalse(any(line.startswith(".save") or line.startswith(".ic") for line in self.settle))

    def test_measured_run(self):
        control = self.measured.index(".control")
        for line in START:
            self.assertLess(self.measured.index(line), control)
        self.assertEqual(self.measured[control + 1], "tran 1e-11 1e-07 0 1e-11")
        self.assertNotIn("op", self.measured)
        saves = [line for line in self.measured if line.startswith(".save @")]
        self.assertTrue(saves and all(line.endswith("[ids]") for line in saves))
        self.assertTrue(any(line.startswith("wrdata conversion.dat ") for line in self.measured))


if __name__ == "__main__":
    unittest.main()
