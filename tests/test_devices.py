"""Tests of fagim.devices: the core's transistors found by their terminal
nets, fingers merged, on the schematic and on a netlist in the form of the
extracted layout (tests/cases/noise/core_fingers.spice), and the
common-source term of a switch split into fingers."""
import os
import tempfile
import unittest

import numpy as np

from fagim import devices, flatten, frozen, noise_design, noise_estimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
TOP = os.path.join(ROOT, "cells", "fagim.spice")
NODES = ["vdd", "0", "rfp", "rfn", "lop_in", "lon_in", "ifp", "ifn", "iref", "en"]


def read(cells):
    return devices.read([os.path.join(CASES, cells), TOP], "fagim", "xdut", NODES)


class Roles(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.sch = read("cells_all.spice")
        cls.ext = read("cells_fingers.spice")

    def test_core_nets(self):
        _, nets, _ = self.ext
        self.assertEqual(nets["outp"], "ifp")
        self.assertEqual(nets["vss"], "0")
        self.assertEqual(nets["csp"], "xdut.xcore.csp")
        self.assertEqual(nets["lop"], "xdut.lop")

    def test_both_forms_give_the_same_transistors(self):
        shape = {}
        for form, (_, _, found) in (("schematic", self.sch), ("extracted", self.ext)):
            shape[form] = {role: sorted((g.d, g.g, g.s) for g in found[role]) for role in devices.ROLE_ORDER
                           if role != "dummy"}
        self.assertEqual(shape["schematic"], shape["extracted"])
        pairs = devices.check_core(self.ext[2])
        self.assertEqual(sorted(pairs), ["xdut.xcore.csn", "xdut.xcore.csp"])

    def test_fingers_merged_and_faced_one_way(self):
        _, _, found = self.ext
        switch = next(g for g in found["quad"] if (g.d, g.g, g.s) == ("ifp", "xdut.lop", "xdut.xcore.csp"))
        self.assertEqual(len(switch.fingers), 10)
        self.assertEqual(len(switch.flipped), 5)
        signs = [switch.sign(f) for f in switch.fingers]
        self.assertEqual(signs.count(-1), 5)
        m1 = next(g for g in found["gm"] if g.g == "xdut.gp")
        self.assertEqual((m1.d, m1.s, len(m1.fingers)), ("xdut.xcore.csp", "0", 2))
        fixed = found["fixed"]
        self.assertEqual([(g.d, g.s) for g in fixed], [("ifn", "vdd"), ("ifp", "vdd")])
        rd = found["rd"]
        self.assertEqual(sorted((g.d, g.s) for g in rd), [("ifn", "xdut.vocm"), ("ifp", "xdut.vocm")])

    def test_dummies(self):
        _, _, found = self.ext
        self.assertEqual(len(found["dummy"]), 3)
        _, _, sch = self.sch
        self.assertEqual(sum(len(g.fingers) for g in sch["dummy"]), 16)

    def test_the_open_on_a_floating_conductor_is_no_device(self):
        _, _, found = self.ext
        self.assertNotIn("xdut.xcore.rfloat0", [f.path for gs in found.values() for g in gs for f in g.fingers])
        ext = noise_design.Design(ROOT, os.path.join(CASES, "cells_fingers.spice"))
        self.assertNotIn("r.xdut.xcore.rfloat0", [s.key for s in ext.sources])
        self.assertNotIn("xdut.xcore.body", ext.inject)
        owners = noise_design.make_owners(ext)
        self.assertEqual(owners("r.xdut.xcore.rfloat0_1overf"), ("other:core_other", "1overf"))
        self.assertEqual(owners("r.xdut.xcore.rfloat0"), ("other:core_other", ""))

    def test_a_device_with_no_role_fails(self):
        _, nets, _ = self.ext
        stray = flatten.Leaf("mos", "xdut.xcore.x99", {"d": "ifp", "g": "xdut.xcore.csp", "s": "0", "b": "0"},
                             ["fagim", "mixer_core"], "sg13_lv_nmos")
        with self.assertRaisesRegex(devices.DeviceError, "x99 .* fits no role"):
            devices.groups([stray], nets)

    def test_a_core_short_of_a_switch_fails(self):
        _, _, found = self.ext
        short = dict(found, quad=found["quad"][:3])
        with self.assertRaisesRegex(devices.DeviceError, "3 quad"):
            devices.check_core(short)

    def test_a_core_short_of_a_bleeder_fails(self):
        _, _, found = self.ext
        with self.assertRaisesRegex(devices.DeviceError, "1 bleed_steered"):
            devices.check_core(dict(found, bleed_steered=found["bleed_steered"][:1]))
        both_on_csp = [g for g in found["bleed"] if g.d == "xdut.xcore.csp"] * 2
        with self.assertRaisesRegex(devices.DeviceError, "bleed transistors' drains"):
            devices.check_core(dict(found, bleed=both_on_csp))

    def test_form(self):
        for cells, form in (("cells_all.spice", "schematic"), ("cells_fingers.spice", "extracted layout")):
            subckts = flatten.read_subckts([os.path.join(CASES, cells), TOP])
            self.assertEqual(devices.core_form(subckts), form)

    def test_no_core_fails(self):
        with self.assertRaisesRegex(devices.DeviceError, "no subcircuit mixer_core"):
            devices.core_nets({"fagim": flatten.Subckt("fagim", [], "x")}, "fagim", "xdut", [])


class Design(unittest.TestCase):
    """The noise bench reads the same design from both forms."""

    def test_blocks_and_pairs(self):
        sch = noise_design.Design(ROOT, os.path.join(CASES, "cells_all.spice"))
        ext = noise_design.Design(ROOT, os.path.join(CASES, "cells_fingers.spice"))
        self.assertEqual(sch.cs_nodes, ext.cs_nodes)
        self.assertEqual(sorted((g.d, g.g, g.s) for g in sch.quad), sorted((g.d, g.g, g.s) for g in ext.quad))
        blocks = {s.key: s.block for s in ext.sources}
        self.assertEqual(blocks["xdut.xcore.x0"], "gm")
        self.assertEqual(blocks["xdut.xcore.x13"], "quad")
        self.assertEqual(blocks["xdut.xcore.x21"], "load")
        self.assertEqual(blocks["xdut.xcore.x24"], "load")
        self.assertEqual(blocks["xdut.xcore.x30"], "rd")
        self.assertEqual(blocks["xdut.xcore.x27"], "core_other")
        self.assertAlmostEqual(ext.caps_on_cs["xdut.xcore.csp"], 10.6e-15, delta=1e-21)


class SwitchInFingers(unittest.TestCase):
    """Known answer: a switch split into 10 equal fingers gives the same
    common-source term and the same shares as one device."""

    N = 10
    PHASES = 32

    def switch(self):
        theta = frozen.phases(self.PHASES)
        on = 0.5 * (1 + np.tanh(4 * np.cos(theta)))     # share of the pair's current
        gm = 8e-3 * on + 1e-5                             # S, whole switch
        s_f = 4e-20 * on ** 2 + 1e-26                     # A^2/Hz, flicker drain current at 1 MHz
        h = 700.0 * np.exp(0.2j) * (on - 0.5)             # V/A, drain-source current to the output
        return gm, s_f, h * np.sqrt(s_f)

    def test_same_term_split_or_whole(self):
        gm, s_f, w = self.switch()
        theta = frozen.phases(self.PHASES)
        h_cs = 90.0 * (1 - np.tanh(4 * np.cos(theta))) + 5.0      # drain current to the node, V/A
        c_cs = 220e-15 * (1 + 0.1 * np.cos(2 * theta))
        h_out = 1500.0 * np.tanh(4 * np.cos(theta + 0.3))       # node current to the output, V/A
        whole, path = noise_estimate.switch_common_source([w], [s_f], h_cs, c_cs, h_out)
        n = self.N
        # fingers listed alternately the other way round: their weights reach
        # the function already faced one way (Group.sign)
        signs = [(-1) ** k for k in range(n)]
        fingers, path_n = noise_estimate.switch_common_source([sg * (sg * w / np.sqrt(n)) for sg in signs], [s_f / n] * n,
                                                     h_cs, c_cs, h_out)
        self.assertGreater(abs(whole), 0)
        self.assertAlmostEqual(fingers / whole, 1.0, delta=1e-9)
        np.testing.assert_allclose(path_n, path, rtol=1e-9, atol=1e-9 * np.max(np.abs(path)))
        # a path linear in each finger's drain current: finger by finger, summed,
        # it is the same (the formula of gate voltage sqrt(S)/gm was not)
        per_finger = sum(noise_estimate.switch_common_source([w / np.sqrt(n)], [s_f / n], h_cs, c_cs, h_out)[0]
                         for _ in range(n))
        self.assertAlmostEqual(per_finger / whole, 1.0, delta=1e-9)
        # a fingers' weight with the wrong face would cancel the direct path: caught by the sum above
        wrong, _ = noise_estimate.switch_common_source([sg * w / np.sqrt(n) for sg in signs], [s_f / n] * n, h_cs, c_cs,
                                              h_out)
        self.assertGreater(abs(wrong / whole - 1), 0.1)

    def test_weights_of_fingers_facing_apart_do_not_cancel(self):
        _, _, w = self.switch()
        n = self.N
        merged = noise_estimate.merged_weight([w / np.sqrt(n)] * n)
        np.testing.assert_allclose(merged, w, rtol=1e-12, atol=0)
        with self.assertRaisesRegex(noise_design.BenchError, "at least one finger"):
            noise_estimate.merged_weight([])

    def test_same_shares_split_or_whole(self):
        theta = frozen.phases(self.PHASES)
        src = frozen.source_noise(np.full(self.PHASES, 1e-9), [np.full(self.PHASES, 2e-9)] * 7,
                                  [np.full(self.PHASES, 2e-9)] * 7, np.zeros(self.PHASES), 7)
        w = 3e-9 * np.cos(theta)
        whole = frozen.source_noise(w, [w] * 7, [w] * 7, w, 7)
        part = frozen.source_noise(w / np.sqrt(self.N), [w / np.sqrt(self.N)] * 7, [w / np.sqrt(self.N)] * 7,
                                   w / np.sqrt(self.N), 7)
        one = frozen.noise_factor({"quad": [whole]}, [src], t_sim=300.15)
        split = frozen.noise_factor({"quad": [part] * self.N}, [src], t_sim=300.15)
        self.assertAlmostEqual(split.factor / one.factor, 1.0, delta=1e-12)
        self.assertAlmostEqual(split.shares["quad"] / one.shares["quad"], 1.0, delta=1e-12)


class BlockDevices(unittest.TestCase):
    """Devices of the other blocks by their terminal nets: the schematic and
    an extraction-like lo_buffer (tests/cases/noise/lo_buffer_fingers.spice)."""

    @classmethod
    def setUpClass(cls):
        cls.forms = {}
        for form, cells in (("schematic", "cells_all.spice"), ("extracted", "cells_lo_fingers.spice")):
            paths = [os.path.join(CASES, cells), TOP]
            subckts = flatten.read_subckts(paths)
            cls.forms[form] = (subckts, flatten.flatten(subckts, "fagim", "xdut", NODES))

    def named(self, form, name):
        subckts, leaves = self.forms[form]
        return devices.named(subckts, leaves, "fagim", "xdut", NODES, name)

    def test_every_device_on_the_schematic(self):
        for name, (cell, kind, _, _, _) in devices.BLOCK_DEVICES.items():
            group = self.named("schematic", name)
            self.assertTrue(group.fingers, name)
            self.assertTrue(all(kind in leaf.model for leaf in group.fingers), name)

    def test_fingers_of_the_pair(self):
        group = self.named("extracted", "lo_pair")
        self.assertEqual(sorted(leaf.path for leaf in group.fingers),
                         [f"xdut.xlobuf.x{k}" for k in range(4)])
        self.assertEqual(group.flipped, {"xdut.xlobuf.x1", "xdut.xlobuf.x3"})
        self.assertEqual([leaf.path for leaf in self.named("schematic", "lo_pair").fingers],
                         ["xdut.xlobuf.xm1", "xdut.xlobuf.xm2"])

    def test_tail_leaves_out_the_diode_and_the_dummy(self):
        self.assertEqual(sorted(leaf.path for leaf in self.named("extracted", "lo_tail").fingers),
                         ["xdut.xlobuf.x4", "xdut.xlobuf.x5"])
        self.assertEqual([leaf.path for leaf in self.named("extracted", "vbn_diode").fingers], ["xdut.xlobuf.x6"])

    def test_switch_on_the_wrong_polarity_is_still_found(self):
        with open(os.path.join(ROOT, "cells", "bias_gen.spice")) as handle:
            text = handle.read()
        self.assertIn("XSRA SA ENB VDD VDD", text)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "bias_gen.spice"), "w") as handle:
                handle.write(text.replace("XSRA SA ENB VDD VDD", "XSRA SA EN VDD VDD"))
            cells = [os.path.join(ROOT, "cells", f"{c}.spice")
                     for c in ("rf_input", "mixer_core", "cmfb", "lo_buffer", "lo_input", "enable")]
            subckts = flatten.read_subckts(cells + [os.path.join(folder, "bias_gen.spice"), TOP])
        leaves = flatten.flatten(subckts, "fagim", "xdut", NODES)
        group = devices.named(subckts, leaves, "fagim", "xdut", NODES, "twin_string")
        self.assertEqual([leaf.path for leaf in group.fingers], ["xdut.xbias.xsra"])

    def test_forms_of_the_drawn_blocks(self):
        cells = ["lo_buffer", "cmfb", "bias_gen", "enable"]
        self.assertEqual(set(devices.drawn_forms(self.forms["schematic"][0], cells).values()), {"schematic"})
        forms = devices.drawn_forms(self.forms["extracted"][0], cells)
        self.assertEqual(forms["lo_buffer"], "extracted layout")
        self.assertEqual(forms["cmfb"], "schematic")

    def test_absent_device_fails(self):
        with self.assertRaisesRegex(devices.DeviceError, r"lo_buffer has no NMOS .* \(clamp\)"):
            self.named("extracted", "clamp")


if __name__ == "__main__":
    unittest.main()
