"""Tests of fagim.netlist on a small top with the same shape as fagim's."""
import os
import unittest

from fagim import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netlist")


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

    def test_replace_cell_appends_pins(self):
        out = netlist.replace_cell(self.text, "xcm", "cmfb", "cmfb_loop", ["VOCMG"])
        self.assertIn("xcm VDD VSS VOCM PCM VOCMG cmfb_loop", out)
        self.assertIn("xcore VDD VSS PCM VOCM core", out)

    def test_replace_cell_of_another_cell_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "an instance of core, not cmfb"):
            netlist.replace_cell(self.text, "xcore", "cmfb", "cmfb_loop", ["VOCMG"])

    def test_replace_cell_absent_instance_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "expected one instance xnone"):
            netlist.replace_cell(self.text, "xnone", "cmfb", "cmfb_loop", ["VOCMG"])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "cannot read"):
            netlist.read(os.path.join(CASES, "absent.spice"))

    def test_real_top_has_the_nets_benches_use(self):
        text = netlist.read(os.path.join(ROOT, "cells", "fagim.spice"))
        netlist.expose(text, "fagim", "fagim_frozen", ["LPG", "LNG"])
        text = netlist.replace_cell(text, "xcmfb", "cmfb", "cmfb_loop", ["VOCMG"])
        netlist.expose(text, "fagim", "fagim_loop", ["LPG", "LNG", "VLOCM", "VOCM", "VOCMG"])


class SplitGate(unittest.TestCase):
    def setUp(self):
        self.text = netlist.read(os.path.join(CASES, "amplifier.spice"))

    def test_moves_the_input_gate_and_nothing_else(self):
        before = netlist.subckt(self.text, "amp")
        after = netlist.split_gate(self.text, "amp", "amp_loop", "VOCM", "VOCMG").splitlines()
        self.assertEqual(after[0], ".subckt amp_loop VDD VSS VOCM VOCMREF PCM VOCMG")
        self.assertEqual(after[-1], ".ends amp_loop")
        self.assertEqual(after[1], "XM1 NA VOCMG NT VSS sg13_lv_nmos w=4u l=1u ng=1")
        # the capacitor, the resistor and CBP stay on VOCM
        self.assertEqual(after[2:-1], before[2:-1])

    def test_real_cmfb_moves_one_gate(self):
        text = netlist.read(os.path.join(ROOT, "cells", "cmfb.spice"))
        before = netlist.subckt(text, "cmfb")
        after = netlist.split_gate(text, "cmfb", "cmfb_loop", "VOCM", "VOCMG").splitlines()
        self.assertEqual(after[0].split(), before[0].split()[:1] + ["cmfb_loop"] + before[0].split()[2:] + ["VOCMG"])
        self.assertEqual(len(after), len(before))
        changed = [(b, a) for b, a in zip(before[1:-1], after[1:-1]) if a != b]
        self.assertEqual(len(changed), 1)
        b, a = (line.split() for line in changed[0])
        self.assertEqual(b[2], "VOCM")
        self.assertEqual(a[:2] + a[3:], b[:2] + b[3:])
        self.assertEqual(a[2], "VOCMG")

    def test_no_input_device_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, r"gate on VOCM, found 0 \(none\)"):
            netlist.split_gate(self.text, "amp_no_input", "t", "VOCM", "VOCMG")

    def test_two_input_devices_fail(self):
        with self.assertRaisesRegex(netlist.NetlistError, r"gate on VOCM, found 2 \(XM1, M2\)"):
            netlist.split_gate(self.text, "amp_two_inputs", "t", "VOCM", "VOCMG")

    def test_every_finger_moves(self):
        after = netlist.split_gate(self.text, "amp_fingers", "t", "VOCM", "VOCMG").splitlines()
        self.assertEqual(after[1:5], ["X0 NA VOCMG NT VSS sg13_lv_nmos w=2u l=1u",
                                      "X1 NT VOCMG NA VSS sg13_lv_nmos w=2u l=1u",
                                      "X2 NB VOCMREF NT VSS sg13_lv_nmos w=4u l=1u",
                                      "C0 VOCM VSS 1f"])

    def test_taken_net_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "already has a net VOCMG"):
            netlist.split_gate(self.text, "amp_taken", "t", "VOCM", "VOCMG")

    def test_inner_net_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "NA is not a port of amp"):
            netlist.split_gate(self.text, "amp", "t", "NA", "NAG")


if __name__ == "__main__":
    unittest.main()
