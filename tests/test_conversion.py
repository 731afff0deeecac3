"""Tests of the conversion bench's reading of the test bed's parameters that
the sign-off sets for a command bench (SIGNOFF_IREF, SIGNOFF_LO_EMF)."""
import os
import unittest
from unittest import mock

from fagim import conversion
from fagim.transient import BenchError


def unset(*names):
    return {k: v for k, v in os.environ.items() if k not in names}


class Parameters(unittest.TestCase):
    def test_set_by_the_sign_off(self):
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_LO_EMF"), SIGNOFF_IREF="24u"), clear=True):
            params = [l for l in conversion.iref_lines() if l.startswith(".param")]
            self.assertEqual(params, [".param iref=24u"])
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_IREF"), SIGNOFF_LO_EMF="0.2"), clear=True):
            params = [l for l in conversion.iref_lines() if l.startswith(".param")]
            self.assertEqual(params, [".param lo_emf=0.2"])

    def test_default_when_unset(self):
        with mock.patch.dict(os.environ, unset("SIGNOFF_IREF", "SIGNOFF_LO_EMF"), clear=True):
            self.assertFalse(any(line.startswith(".param") for line in conversion.iref_lines()))

    def test_garbled_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_IREF": "lots"}):
            with self.assertRaisesRegex(BenchError, "not a current"):
                conversion.iref_lines()
        with mock.patch.dict(os.environ, dict(unset("SIGNOFF_IREF"), SIGNOFF_LO_EMF="high"), clear=True):
            with self.assertRaisesRegex(BenchError, "not a voltage"):
                conversion.iref_lines()


if __name__ == "__main__":
    unittest.main()
