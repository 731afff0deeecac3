"""Tests of the conversion bench's reading of the reference current that the
sign-off sets for a command bench (SIGNOFF_IREF)."""
import os
import unittest
from unittest import mock

from fagim import conversion
from fagim.transient import BenchError


class Reference(unittest.TestCase):
    def test_set_by_the_sign_off(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_IREF": "24u"}):
            self.assertEqual(conversion.iref_lines(), [".param iref=24u"])

    def test_default_when_unset(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_IREF"}
        with mock.patch.dict(os.environ, env, clear=True):
            self.assertFalse(any(line.startswith(".param") for line in conversion.iref_lines()))

    def test_garbled_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_IREF": "lots"}):
            with self.assertRaisesRegex(BenchError, "not a current"):
                conversion.iref_lines()


if __name__ == "__main__":
    unittest.main()
