"""Tests of fagim.bias_op's deck: every figure echoed, the currents summed
over the fingers that fagim.devices finds, on the schematic and on an
extraction-like lo_buffer."""
import os
import re
import unittest

from fagim import bias_op, devices, flatten

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
TOP = os.path.join(ROOT, "cells", "fagim.spice")


def deck(cells):
    subckts = flatten.read_subckts([os.path.join(CASES, cells), TOP])
    leaves = flatten.flatten(subckts, "fagim", "xdut", bias_op.TOP_NODES)
    groups = {device: devices.named(subckts, leaves, "fagim", "xdut", bias_op.TOP_NODES, device)
              for device, _ in bias_op.CURRENTS.values()}
    return bias_op.deck(ROOT, "header.spice", "cells.spice", groups), groups


class Deck(unittest.TestCase):
    def test_every_figure_echoed_once(self):
        text, _ = deck("cells_all.spice")
        echoed = re.findall(r'^echo "(\w+) \$&\1"$', text, re.M)
        self.assertEqual(echoed, list(bias_op.VOLTAGES) + list(bias_op.CURRENTS) + ["idd_ma"])

    def test_sink_is_half_of_both(self):
        text, groups = deck("cells_all.spice")
        summed = re.findall(r"@([\w.]+)\[ids\]", "\n".join(x for x in text.splitlines() if x.startswith("let i_sink_ua")))
        self.assertEqual(sorted(summed), sorted(leaf.ngspice_name for leaf in groups["clamp_sinks"].fingers))
        self.assertIn("let sink_ua = 500000 * i_sink_ua", text)

    def test_testbed_and_op(self):
        text, _ = deck("cells_all.spice")
        self.assertIn(f".include {os.path.join(ROOT, 'benches', 'testbed.inc')}", text)
        self.assertIn(".param rf_emf=0 rf2_emf=0", text)
        self.assertRegex(text, r"(?m)^op$")

    def test_extracted_block_without_the_clamp_fails(self):
        with self.assertRaisesRegex(devices.DeviceError, r"\(clamp\)"):
            deck("cells_lo_fingers.spice")


if __name__ == "__main__":
    unittest.main()
