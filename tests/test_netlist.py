"""Tests of fagim.netlist on a small top with the same shape as fagim's."""
import os
import unittest

from fagim import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases", "netlist")


class Derive(unittest.TestCase):
    def setUp(self):
        self.text = netlist.read(os.path.join(CASES, "top.spice"))

    def test_expose_adds_ports(self):
        out = netlist.expose(self.text, "top", "top_frozen", ["LPG", "LNG"])
        header = out.splitlines()[0].split()
        self.assertEqual(header[:2], [".subckt", "top_frozen"])
        self.assertEqual(header[-2:], ["LPG", "LNG"])
        self.assertIn("xlo LOP_IN LON_IN LPG LNG VSS lo_input", out)
        self.assertTrue(out.rstrip().endswith(".ends top_frozen"))
        self.assertNotIn("continued", out)

    def test_continuation_joined(self):
        out = netlist.expose(self.text, "top", "t2", ["PCM"])
        self.assertIn("xcm VDD VSS VOCM PCM cmfb", out)

    def test_expose_unknown_net_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "has no net NOPE"):
            netlist.expose(self.text, "top", "t", ["NOPE"])

    def test_expose_port_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "already a port"):
            netlist.expose(self.text, "top", "t", ["VDD"])

    def test_missing_subckt_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "expected one .subckt other"):
            netlist.subckt(self.text, "other")

    def test_split_moves_one_pin(self):
        out = netlist.split(self.text, "xcm", "PCM", "PCM_AMP")
        self.assertIn("xcm VDD VSS VOCM PCM_AMP cmfb", out)
        self.assertIn("xcore VDD VSS PCM VOCM core", out)

    def test_split_absent_instance_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "expected one instance xnone"):
            netlist.split(self.text, "xnone", "PCM", "X")

    def test_split_absent_net_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "0 pins on VBN"):
            netlist.split(self.text, "xcm", "VBN", "X")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "cannot read"):
            netlist.read(os.path.join(CASES, "absent.spice"))

    def test_real_top_has_the_nets_benches_use(self):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        text = netlist.read(os.path.join(root, "cells", "fagim.spice"))
        netlist.expose(text, "fagim", "fagim_frozen", ["LPG", "LNG"])
        netlist.split(text, "xcmfb", "PCM", "PCM_AMP")


if __name__ == "__main__":
    unittest.main()
