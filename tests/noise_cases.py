"""The noise tests' case folder and what they share about it."""
import os

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")


def case(name):
    return os.path.join(CASES, name)


class Unchanged:
    """Nothing is written in the case folder while a reader runs."""

    def setUp(self):
        self.before = sorted(os.listdir(CASES))

    def tearDown(self):
        self.assertEqual(sorted(os.listdir(CASES)), self.before)
