"""Tests of the noise bench's readers of ngspice output: a good file gives
its known numbers; a missing, short or garbled one fails with a clear
message and nothing is written."""
import os
import types
import unittest

import numpy as np

from fagim import flatten, ngspice, noise

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")


def case(name):
    return os.path.join(CASES, name)


def fake_design():
    """One kit MOS ahead of the switches, a capacitor with its series
    resistor, and the signal source's resistor, as in noise_*.raw."""
    m1 = flatten.Leaf("mos", "xdut.xm1", {"d": "xdut.cs", "g": "xdut.g", "s": "0", "b": "0"}, ["fagim", "gm"],
                      "sg13_lv_nmos")
    m1.block = "gm"
    c1 = flatten.Leaf("cap", "xdut.xc1", {"plus": "rfp", "minus": "xdut.g"}, ["fagim", "rf_input"], "cap_cmim")
    c1.block = "rf_input"
    sources = [noise.Source("xdut.xm1", "gm", "mos", "xdut.cs", "0", "nsg13_lv_nmos"),
               noise.Source("rrp", "source", "r", "rfp_s", "rfp", None)]
    return types.SimpleNamespace(sources=sources, leaves=[m1, c1])


class Unchanged:
    """Nothing is written in the case folder while a reader runs."""

    def setUp(self):
        self.before = sorted(os.listdir(CASES))

    def tearDown(self):
        self.assertEqual(sorted(os.listdir(CASES)), self.before)


class Raw(Unchanged, unittest.TestCase):
    def test_good_file(self):
        plot, names, values = ngspice.read_raw(case("noise_ok.raw.txt"))
        self.assertEqual(plot, "Noise Spectral Density Curves")
        self.assertEqual(names[4], "onoise_n.xdut.xm1.nsg13_lv_nmos_flicker")
        self.assertEqual(values.shape, (1, 13))
        self.assertEqual(values[0, 2], 4e-9)

    def test_missing_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read raw file"):
            ngspice.read_raw(case("absent.raw"))

    def test_cut_short(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cut short or garbled"):
            ngspice.read_raw(case("noise_short.raw.txt"))

    def test_garbled_number(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "onoise_n.xdut.xm1.nsg13_lv_nmos_idid: not a number"):
            ngspice.read_raw(case("noise_garbled.raw.txt"))

    def test_not_a_raw_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not an ASCII raw file"):
            ngspice.read_raw(case("ac_ok.dat"))


class SplitNoise(Unchanged, unittest.TestCase):
    def setUp(self):
        super().setUp()
        self.design = fake_design()
        self.owners = noise.make_owners(self.design)

    def test_groups_of_a_good_file(self):
        parts, total = noise.split_noise(case("noise_ok.raw.txt"), self.design, self.owners)
        self.assertAlmostEqual(total / 35.01e-18, 1, delta=1e-12)
        m1 = parts["xdut.xm1"]
        # idid and igig white, both flicker entries flicker, rgate other
        self.assertAlmostEqual(m1["white"] / 20e-18, 1, delta=1e-12)
        self.assertAlmostEqual(m1["flicker"] / 5e-18, 1, delta=1e-12)
        self.assertAlmostEqual(m1["other"] / 1e-18, 1, delta=1e-12)
        self.assertAlmostEqual(parts["rrp"]["white"] / 9e-18, 1, delta=1e-12)
        self.assertEqual(parts["rrp"]["flicker"], 0.0)
        # the capacitor's series resistor is noise of its block, not of a source
        self.assertAlmostEqual(parts["other:rf_input"]["other"] / 1e-20, 1, delta=1e-12)

    def test_noise_of_no_source_is_kept_apart_by_its_label(self):
        # the capacitor's series resistor with 1/f noise: its thermal part
        # stays with the block's other noise, its 1/f part is flicker
        parts, total = noise.split_noise(case("noise_other_flicker.raw.txt"), self.design, self.owners)
        self.assertAlmostEqual(total / 35.05e-18, 1, delta=1e-12)
        self.assertAlmostEqual(parts["other:rf_input"]["other"] / 1e-20, 1, delta=1e-12)
        self.assertAlmostEqual(parts["other:rf_input"]["flicker"] / 4e-20, 1, delta=1e-12)
        self.assertEqual(parts["other:rf_input"]["white"], 0.0)
        self.assertAlmostEqual(parts["xdut.xm1"]["flicker"] / 5e-18, 1, delta=1e-12)

    def test_component_labels(self):
        # each label of the models, white, flicker or other: a swapped label fails here
        src = {kind: noise.Source("x", "gm", kind, "a", "b", None) for kind in ("mos", "res", "r")}
        for kind, component, group in (("mos", "idid", "white"), ("mos", "ididedge", "white"),
                                       ("mos", "igig", "white"), ("mos", "flicker", "flicker"),
                                       ("mos", "rgate", "other"), ("mos", "igs", "other"),
                                       ("res", "body thermal noise", "white"), ("res", "body 1/f noise", "flicker"),
                                       ("res", "end 1 resistance thermal noise", "white"),
                                       ("res", "end 2 parasitic shot noise", "other"),
                                       ("r", "thermal", "white"), ("r", "1overf", "flicker")):
            self.assertEqual(noise.component_group(src[kind], component), group, (kind, component))
        with self.assertRaisesRegex(noise.BenchError, "not known"):
            noise.component_group(src["r"], "shot")

    def test_parts_that_do_not_add_up_fail(self):
        with self.assertRaisesRegex(noise.BenchError, "add to"):
            noise.split_noise(case("noise_unbalanced.raw.txt"), self.design, self.owners)

    def test_unknown_component_fails(self):
        with self.assertRaisesRegex(noise.BenchError, "'ixyz' of xdut.xm1 is not known"):
            noise.split_noise(case("noise_unknown_component.raw.txt"), self.design, self.owners)

    def test_noise_of_a_device_not_in_the_netlist_fails(self):
        with self.assertRaisesRegex(noise.BenchError, "xm9.*belongs to no device"):
            noise.split_noise(case("noise_stranger.raw.txt"), self.design, self.owners)

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not a number"):
            noise.split_noise(case("noise_garbled.raw.txt"), self.design, self.owners)


class AcBlocks(Unchanged, unittest.TestCase):
    def test_good_file(self):
        blocks = ngspice.read_wrdata_blocks(case("ac_ok.dat"), 2)
        self.assertEqual(len(blocks), 2)
        f, v = blocks[1]
        np.testing.assert_allclose(f, [2.419e9, 4.839e9])
        self.assertEqual(v[0, 0], complex(-2.4, 51.4))
        self.assertEqual(v[1, 1], complex(0.0, 1e-4))

    def test_missing_file(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read AC data"):
            ngspice.read_wrdata_blocks(case("absent.dat"), 2)

    def test_short_row(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "ac_short_row.dat:5: 4 columns, expected 5"):
            ngspice.read_wrdata_blocks(case("ac_short_row.dat"), 2)

    def test_garbled_number(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "ac_garbled.dat:4: not a number"):
            ngspice.read_wrdata_blocks(case("ac_garbled.dat"), 2)

    def test_rows_before_a_header(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "before any header"):
            ngspice.read_wrdata_blocks(case("ac_no_header.dat"), 2)

    def test_header_without_rows(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "block 3 has a header and no rows"):
            ngspice.read_wrdata_blocks(case("ac_empty_block.dat"), 2)

    def test_wrong_vector_count(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "header of 4 columns, expected 6"):
            ngspice.read_wrdata_blocks(case("ac_ok.dat"), 3)


class Logs(Unchanged, unittest.TestCase):
    def read(self, name):
        with open(case(name)) as handle:
            return handle.read()

    def test_clean_log_passes(self):
        ngspice.check_log(self.read("log_clean.log.txt"), "log_clean.log.txt")

    def test_transient_operating_point_fails(self):
        # ngspice goes on after a failed DC operating point with a transient one: the run is void.
        with self.assertRaisesRegex(ngspice.SimulationError, "source stepping failed"):
            ngspice.check_log(self.read("log_transient_op.log.txt"), "log_transient_op.log.txt")
        text = self.read("log_transient_op.log.txt").replace("Warning: source stepping failed\n", "")
        with self.assertRaisesRegex(ngspice.SimulationError, "fell back to a transient one"):
            ngspice.check_log(text, "log_transient_op.log.txt")

    def test_source_stepping_failure_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, ":2: source stepping failed"):
            ngspice.check_log(self.read("log_source_stepping.log.txt"), "log_source_stepping.log.txt")

    def test_timestep_too_small_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "error"):
            ngspice.check_log(self.read("log_timestep.log.txt"), "log_timestep.log.txt")

    def test_prints(self):
        groups = ngspice.read_prints(self.read("prints_ok.log.txt"), "fagim-phase")
        self.assertEqual(sorted(groups), [0, 1])
        self.assertEqual(groups[0]["@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[gm]"], 9.6204326503e-03)
        self.assertEqual(groups[1]["@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]"], 8.9033346591e-04)

    def test_garbled_print_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "log line 2: .* is not a number"):
            ngspice.read_prints(self.read("prints_garbled.log.txt"), "fagim-phase")


class Settling(Unchanged, unittest.TestCase):
    """The measured transient starts where the settling run ended."""

    def test_state_of_the_last_point(self):
        lines = noise.settled_state(case("settle_ok.raw.txt"))
        # every node but those held by sources and the models' internal nodes
        self.assertEqual(lines, [".ic v(ifn)=0.7216", ".ic v(ifp)=0.7233", ".ic v(xdut.pcm)=0.5699",
                                 ".ic v(xdut.xcore.csp)=0.3125"])

    def test_a_run_that_ends_elsewhere_fails(self):
        with self.assertRaisesRegex(noise.BenchError, "ends at 1.2e-07 s, not at 1.5e-07 s"):
            noise.settled_state(case("settle_short.raw.txt"))

    def test_not_a_transient_fails(self):
        with self.assertRaisesRegex(noise.BenchError, "expected the settling transient"):
            noise.settled_state(case("noise_ok.raw.txt"))
        with self.assertRaisesRegex(noise.BenchError, "cannot read raw file"):
            noise.settled_state(case("absent.raw"))

    def test_timing(self):
        # the settling run ends with the LO and the RF tone both at phase 0,
        # the phase of both sources at t = 0 of the measured run
        for f in (noise.F_LO, noise.F_RF):
            self.assertAlmostEqual(noise.SETTLE_STOP * f, round(noise.SETTLE_STOP * f), delta=1e-6)
        self.assertAlmostEqual(noise.SETTLE_STOP, 150e-9, delta=1e-15)
        # the figure window starts at LO phase 0 and spans one IF period
        t0 = noise.T_STOP - noise.WINDOW_PERIODS / noise.F_LO
        self.assertAlmostEqual(t0 * noise.F_LO, round(t0 * noise.F_LO), delta=1e-6)
        self.assertAlmostEqual(noise.WINDOW_PERIODS / noise.F_LO * noise.F_IF_GAIN, 1.0, delta=1e-9)
        # the two spans of the settling check lie in the run
        self.assertLess(2 * noise.DRIFT_PERIODS / noise.F_LO, noise.T_STOP)

    def test_decks(self):
        env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": 1.2}
        design = types.SimpleNamespace(top_file="fagim.spice", pcm="xdut.pcm", lop="xdut.lop", lon="xdut.lon",
                                       lpg="xdut.lpg", lng="xdut.lng")
        settle = noise.settle_deck(env, design)
        self.assertIn("tran 10p 1.5e-07 1.49e-07 2e-11", settle)
        self.assertIn("option reltol=0.001", settle)
        self.assertIn("write settle.raw all", settle)
        tran = noise.transient_deck(env, design, [".ic v(ifp)=0.7"])
        self.assertIn(".ic v(ifp)=0.7", tran)
        self.assertLess(tran.index(".ic v(ifp)=0.7"), tran.index(".control"))
        self.assertIn(f"tran 2p {noise.T_STOP:.9g} 0 5p", tran)
        sources = [line for line in settle if line.startswith("V") and "sin(" in line]
        self.assertEqual(sources, [line for line in tran if line.startswith("V") and "sin(" in line])
        self.assertEqual(len(sources), 4)


class Averaged(unittest.TestCase):
    """The noise left to a phase average, white and flicker apart."""

    def test_white_and_flicker_by_block(self):
        n = 4
        load = noise.Source("xdut.xl", "load", "mos", "ifp", "vdd", "nsg13_lv_pmos")
        gm = noise.Source("xdut.xg", "gm", "mos", "xdut.cs", "0", "nsg13_lv_nmos")
        per_source = {"xdut.xl": {"white": np.full(n, 9.0), "flicker": np.full(n, 7.0),
                                  "other": np.array([1.0, 2.0, 3.0, 6.0])},
                      "xdut.xg": {"white": np.ones(n), "flicker": np.ones(n), "other": np.full(n, 50.0)}}
        inside = [{"diff": {"other:cmfb": {"white": 0.0, "flicker": 4.0 * (j + 1), "other": 1.0}}} for j in range(n)]
        ph = types.SimpleNamespace(n=n, noise=inside, densities=lambda key, output: per_source[key])
        design = types.SimpleNamespace(sources=[load, gm])
        other = noise.averaged_noise(design, ph)
        # the load's other components are white (mean 3); gm's go with its drain noise
        self.assertEqual(other, {"load": (3.0, 0.0), "cmfb": (1.0, 10.0)})

    def test_the_common_source_path_is_flicker(self):
        self.assertEqual(noise.with_common_source({"quad": (1.0, 2.0)}, -3.0),
                         {"quad": (1.0, 2.0), "ccs": (0.0, -3.0)})


class BenchPicks(unittest.TestCase):
    def test_settling_names_the_worse_signal_in_both_orders(self):
        with self.assertRaisesRegex(noise.BenchError, "PCM still moves 3.00 mV"):
            noise.check_settled({"output common mode": 0.5e-3, "PCM": 3e-3})
        with self.assertRaisesRegex(noise.BenchError, "output common mode still moves -3.00 mV"):
            noise.check_settled({"output common mode": -3e-3, "PCM": 0.5e-3})
        self.assertEqual(noise.check_settled({"output common mode": 1e-3, "PCM": -1.5e-3}), ("PCM", -1.5e-3))

    def test_crossings_pick_the_nearer_sample_in_both_orders(self):
        v = np.array([0.3, 0.01, -0.2, -0.3, -0.02, 0.25])
        self.assertEqual(noise.crossings(v), [1, 4])
        w = np.array([0.3, 0.2, -0.01, -0.3, -0.25, 0.02])
        self.assertEqual(noise.crossings(w), [2, 5])
        with self.assertRaisesRegex(noise.BenchError, "crosses zero 0 times"):
            noise.crossings(np.ones(6))

    def test_initial_drive_inverts_the_sweeps(self):
        # LOP - LON = 2 * vdh; the common mode falls 20 mV per 100 uA of tail current.
        v = np.linspace(-0.3, 0.3, 301)
        sweeps = [(v, 0.75 + v, 0.75 - v), (v, 0.73 + v, 0.73 - v)]
        targets = {"lop": np.array([0.80, 0.70]), "lon": np.array([0.72, 0.76])}
        d = noise.initial_drive(sweeps, targets)
        np.testing.assert_allclose(d[:, 0], [0.04, -0.03], atol=1e-12)
        np.testing.assert_allclose(d[:, 1], [-50e-6, 100e-6], atol=1e-12)

    def test_rf_level(self):
        # -40 dBm available from 100 Ohm: 8.944 mV differential peak EMF, half per side.
        self.assertAlmostEqual(noise.rf_peak(), 4.4721e-3, delta=1e-7)


if __name__ == "__main__":
    unittest.main()
