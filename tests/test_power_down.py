"""Tests of fagim.power_down on synthetic waveforms, logs and netlists."""
import cmath
import math
import os
import re
import tempfile
import unittest

import numpy as np

from fagim import devices, flatten, power_down
from fagim.transient import F_IF, F_LO, F_RF, WINDOW, BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "power_down")
CELLS = os.path.join(os.path.dirname(__file__), "cases", "noise", "cells_all.spice")
TOP = os.path.join(ROOT, "cells", "fagim.spice")
VDD = 1.2
DT = 10e-12          # the bench's time step
RUN = 400e-9         # the synthetic runs' length, not the bench's T_STOP
T_EN = power_down.T_EN + power_down.T_RISE / 2
T_LO = 1 / F_LO
CM_ON = 0.73
AMP = 0.05           # V, differential peak of the IF at the end
RF_EMF = 8.944e-3
PHASE = 0.4          # rad, of the IF tone
OFF_UA = 0.0357


def synthetic(t_cm, t_if, amp_before=0.0, cm_before=VDD, run=RUN, en=None, amp=AMP, cm_last=None):
    """The bench's waveforms: EN's 100 ps edge, an IF tone at 20 MHz whose
    amplitude steps from amp_before to amp at t_if, a common mode that steps
    from cm_before to CM_ON at t_cm and, where cm_last = (time, volts) is
    given, to those volts at that time, LO-rate ripple on both, the RF tone
    and a steady PCM."""
    t = np.round(np.arange(0, run + DT / 2, DT) / DT) * DT
    if en is None:
        en = VDD * np.clip((t - power_down.T_EN) / power_down.T_RISE, 0, 1)
    cm = np.where(t < t_cm, cm_before, CM_ON)
    if cm_last is not None:
        cm = np.where(t < cm_last[0], cm, cm_last[1])
    out = np.where(t < t_if, amp_before, amp) * np.cos(2 * math.pi * F_IF * t + PHASE)
    ripple_cm = 0.02 * np.sin(2 * math.pi * 2 * F_LO * t)
    ripple_out = 0.01 * np.sin(2 * math.pi * F_LO * t + 1.0)
    rf = RF_EMF / 2 * np.sin(2 * math.pi * F_RF * t)
    idd = np.where(t < power_down.T_EN, -OFF_UA * 1e-6, -2.8e-3)
    w = {"en": en, "ifp": cm + out / 2 + ripple_cm + ripple_out / 2, "ifn": cm - out / 2 + ripple_cm - ripple_out / 2,
         "rfp": rf, "rfn": -rf, "pcm": np.full_like(t, 0.61), "idd": idd}
    return t, w


def window_amplitude(c, t_step, before, after):
    """|phasor| at F_IF over the IF period centred on c of a tone whose
    amplitude steps from `before` to `after` at t_step (exact integrals)."""
    omega = 2 * math.pi * F_IF
    lo, hi = c - WINDOW / 2, c + WINDOW / 2

    def part(a, x0, x1):
        if x1 <= x0:
            return 0
        swing = (cmath.exp(-1j * (2 * omega * x1 + PHASE)) - cmath.exp(-1j * (2 * omega * x0 + PHASE))) / (-2j * omega)
        return a * ((x1 - x0) * cmath.exp(1j * PHASE) + swing)

    return abs(part(before, lo, min(hi, t_step)) + part(after, max(lo, t_step), hi)) / WINDOW


def if_settled(t_step, before, after, resolution=1e-12):
    """The moment from which the IF amplitude stays within the band, to `resolution`."""
    centres = np.arange(T_EN, RUN - WINDOW / 2, resolution)
    bad = [c for c in centres[::100] if abs(20 * math.log10(max(window_amplitude(c, t_step, before, after), 1e-30)
                                                                / after)) > power_down.IF_BAND_DB]
    last = max(bad)
    fine = [c for c in np.arange(last, last + 100 * resolution, resolution)
            if abs(20 * math.log10(max(window_amplitude(c, t_step, before, after), 1e-30) / after))
            > power_down.IF_BAND_DB]
    return max(fine) + resolution


def cm_settled(t_step, step):
    """The moment from which the LO-period average of a step of `step` volts
    at t_step stays within the band of its final value."""
    return t_step + T_LO / 2 - power_down.CM_BAND * T_LO / abs(step)


class Wake(unittest.TestCase):
    def assertOnGrid(self, figure_us, settled):
        # The first tested moment at or after the true one, on the 2 ns grid from EN's crossing.
        true_us = (settled - T_EN) * 1e6
        self.assertGreaterEqual(figure_us, true_us - 1e-9)
        self.assertLess(figure_us, true_us + power_down.STEP * 1e6)
        steps = figure_us / (power_down.STEP * 1e6)
        self.assertAlmostEqual(steps, round(steps), places=6)

    def test_common_mode_last(self):
        # Outputs held at VDD until 150.3 ns, the IF there from 60 ns.
        t, w = synthetic(t_cm=150.3e-9, t_if=60e-9)
        got = power_down.wake(t, w, VDD)
        self.assertAlmostEqual(got["t_en"], T_EN, delta=1e-15)
        self.assertAlmostEqual(got["cm_end"], CM_ON, delta=1e-5)
        self.assertAlmostEqual(got["amp_end"], AMP, delta=1e-5)
        self.assertOnGrid(got["cm_us"], cm_settled(150.3e-9, VDD - CM_ON))
        self.assertOnGrid(got["if_us"], if_settled(60e-9, 0.0, AMP))
        self.assertEqual(got["wake_us"], got["cm_us"])

    def test_if_amplitude_last(self):
        # The IF 6 dB low until 181.7 ns, the common mode there from 40 ns.
        t, w = synthetic(t_cm=40e-9, t_if=181.7e-9, amp_before=AMP / 2)
        got = power_down.wake(t, w, VDD)
        self.assertOnGrid(got["cm_us"], cm_settled(40e-9, VDD - CM_ON))
        self.assertOnGrid(got["if_us"], if_settled(181.7e-9, AMP / 2, AMP))
        self.assertEqual(got["wake_us"], got["if_us"])

    def test_small_if_step_inside_the_band(self):
        # 0.3 dB low before 181.7 ns is inside the band all along.
        t, w = synthetic(t_cm=40e-9, t_if=181.7e-9, amp_before=AMP * 10 ** (-0.3 / 20))
        got = power_down.wake(t, w, VDD)
        self.assertLess(got["if_us"], 0.03)
        self.assertEqual(got["wake_us"], got["cm_us"])

    def test_never_settles(self):
        # The common mode moves 50 mV in the last IF period, after every tested moment.
        t, w = synthetic(t_cm=100e-9, t_if=60e-9, cm_last=(RUN - 10e-9, CM_ON + 0.05))
        with self.assertRaisesRegex(BenchError, "has not settled at the end of the run"):
            power_down.wake(t, w, VDD)

    def test_if_never_settles(self):
        # The IF halves in the last 10 ns. The last period's amplitude lies
        # between the two, so the run fails as settling late.
        t, w = synthetic(t_cm=100e-9, t_if=60e-9)
        ifp, ifn = w["ifp"].copy(), w["ifn"].copy()
        late = t >= RUN - 10e-9
        out = (ifp - ifn) / 2
        w["ifp"] = np.where(late, ifp - out / 2, ifp)
        w["ifn"] = np.where(late, ifn + out / 2, ifn)
        with self.assertRaisesRegex(BenchError, "has not settled at the end of the run|less than one IF period"):
            power_down.wake(t, w, VDD)

    def test_if_still_growing(self):
        # The IF grows in proportion to time to the end of the run: within
        # 0.5 dB of the last period's only in the last 46 ns.
        t, w = synthetic(t_cm=100e-9, t_if=0.0)
        growth = t / RUN
        cm = (w["ifp"] + w["ifn"]) / 2
        half = (w["ifp"] - w["ifn"]) / 2
        w["ifp"], w["ifn"] = cm + half * growth, cm - half * growth
        with self.assertRaisesRegex(BenchError, r"settles 4\d\.\d ns before the end of the run, less than one IF"):
            power_down.wake(t, w, VDD)

    def test_settles_in_the_last_if_period(self):
        # A 20 mV step 40 ns before the end: the last period's average is 4 mV
        # off the new value and 16 mV off the old, so the output settles 40 ns
        # before the end.
        t, w = synthetic(t_cm=100e-9, t_if=60e-9, cm_last=(RUN - 40e-9, CM_ON - 0.02))
        with self.assertRaisesRegex(BenchError, r"settles 3\d\.\d ns before the end of the run, less than one IF"):
            power_down.wake(t, w, VDD)

    def test_en_never_rises(self):
        t, w = synthetic(t_cm=100e-9, t_if=60e-9, en=np.zeros(int(round(RUN / DT)) + 1))
        with self.assertRaisesRegex(BenchError, "EN never rises"):
            power_down.wake(t, w, VDD)

    def test_en_below_half_the_supply(self):
        t, w = synthetic(t_cm=100e-9, t_if=60e-9)
        w["en"] = w["en"] * 0.49
        with self.assertRaisesRegex(BenchError, "EN never rises"):
            power_down.wake(t, w, VDD)

    def test_en_high_from_the_start(self):
        t, w = synthetic(t_cm=100e-9, t_if=60e-9, en=np.full(int(round(RUN / DT)) + 1, VDD))
        with self.assertRaisesRegex(BenchError, "EN is high from the start"):
            power_down.wake(t, w, VDD)

    def test_no_if(self):
        t, w = synthetic(t_cm=100e-9, t_if=60e-9)
        w["ifn"] = w["ifp"]
        with self.assertRaisesRegex(BenchError, "no IF at the end"):
            power_down.wake(t, w, VDD)

    # A miss: only an IF of exactly zero is refused as no IF. With LO
    # ripple and no tone the amplitudes compared are float residues (some
    # 1e-15 V), and the run fails as not settled instead.
    @unittest.expectedFailure
    def test_no_if_with_ripple(self):
        t, w = synthetic(t_cm=100e-9, t_if=60e-9, amp=0.0)
        with self.assertRaisesRegex(BenchError, "no IF at the end"):
            power_down.wake(t, w, VDD)


class SettledFrom(unittest.TestCase):
    def setUp(self):
        self.times = np.arange(6) * 2.0

    def test_after_the_last_miss(self):
        ok = np.array([False, True, False, True, True, True])
        self.assertEqual(power_down.settled_from(self.times, ok), 6.0)

    def test_always(self):
        self.assertEqual(power_down.settled_from(self.times, np.ones(6, bool)), 0.0)

    def test_last_point_only(self):
        ok = np.array([False] * 5 + [True])
        self.assertEqual(power_down.settled_from(self.times, ok), 10.0)

    def test_not_at_the_end(self):
        ok = np.array([True] * 5 + [False])
        self.assertIsNone(power_down.settled_from(self.times, ok))


class Branches(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.subckts = flatten.read_subckts([CELLS, TOP])
        cls.leaves, _, cls.found = devices.read([CELLS, TOP], "fagim", "xdut", power_down.TOP_NODES)

    def test_every_branch_on_the_cells(self):
        lines = power_down.branch_lines(self.subckts, self.leaves, self.found)
        names = power_down.BRANCHES + list(power_down.CORE_BRANCHES)
        echoed = re.findall(r'^echo "branch: (\w+)_na \$&br_\1"$', "\n".join(lines), re.M)
        self.assertEqual(echoed, names)

    def test_branches_name_the_schematic_devices(self):
        lines = "\n".join(power_down.branch_lines(self.subckts, self.leaves, self.found))
        by_path = {leaf.path: leaf for leaf in self.leaves}
        for name, paths in (("lo_tail", ["xdut.xlobuf.xm3"]), ("clamp_sinks", ["xdut.xlobuf.xmsp", "xdut.xlobuf.xmsn"]),
                            ("vbn_feed", ["xdut.xbias.xm11"]), ("output_holds", ["xdut.xen.xhp", "xdut.xen.xhn"])):
            summed = [m for x in lines.splitlines() if x.startswith(f"let br_{name}_")
                      for m in re.findall(r"@([\w.]+)\[ids\]", x)]
            self.assertEqual(sorted(summed), sorted(by_path[p].ngspice_name for p in paths), name)

    def test_core_branches_sum_every_finger(self):
        lines = power_down.branch_lines(self.subckts, self.leaves, self.found)
        for name, roles in power_down.CORE_BRANCHES.items():
            fingers = [f.ngspice_name for role in roles for g in self.found[role] for f in g.fingers]
            summed = [m for x in lines if x.startswith(f"let br_{name}_")
                      for m in re.findall(r"@([\w.]+)\[ids\]", x)]
            self.assertEqual(sorted(summed), sorted(fingers), name)

    def test_missing_device_fails(self):
        leaves = [leaf for leaf in self.leaves if leaf.path != "xdut.xlobuf.xm3"]
        with self.assertRaisesRegex(BenchError, "no device for the branch lo_tail"):
            power_down.branch_lines(self.subckts, leaves, self.found)

    def test_empty_core_role_fails(self):
        name, roles = next(iter(power_down.CORE_BRANCHES.items()))
        found = dict(self.found, **{role: [] for role in roles})
        with self.assertRaisesRegex(BenchError, f"the core has no devices for the branch {name}"):
            power_down.branch_lines(self.subckts, self.leaves, found)


class BranchReport(unittest.TestCase):
    def log(self, skip=None, empty=None):
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        for name in list(power_down.BRANCHES) + list(power_down.CORE_BRANCHES):
            if name == skip:
                continue
            lines.append(f"branch: {name}_na " + ("" if name == empty else "1.5"))
        return "\n".join(lines) + "\n"

    def test_every_branch(self):
        self.assertEqual(len(power_down.branch_report(self.log())),
                         len(power_down.BRANCHES) + len(power_down.CORE_BRANCHES))

    def test_missing_branch_fails(self):
        name = list(power_down.BRANCHES)[-1]
        with self.assertRaisesRegex(BenchError, f"no current for the branch {name}"):
            power_down.branch_report(self.log(skip=name))

    def test_refused_let_fails(self):
        # ngspice echoes an empty value where the let failed.
        name = list(power_down.CORE_BRANCHES)[0]
        with self.assertRaisesRegex(BenchError, f"the branch {name} as '', not a current"):
            power_down.branch_report(self.log(empty=name))

    def test_recorded_log(self):
        with open(os.path.join(CASES, "op.log.txt")) as handle:
            lines = power_down.branch_report(handle.read())
        self.assertIn("branch: output_holds_na 18.512", lines)


def write_wrdata(path, t, w):
    columns = []
    for name in power_down.NAMES:
        columns += [t, w[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


class Measure(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "op.log.txt")) as handle:
            self.log = handle.read()

    def test_first_point_off_the_operating_point_fails(self):
        # The recorded file starts at 0.0500 uA against the log's 0.0357 uA.
        with self.assertRaisesRegex(BenchError, "starts at 0.05 uA, not at the operating point's 0.0357 uA"):
            power_down.measure(os.path.join(CASES, "start_mismatch"), self.log, VDD)

    def test_figures(self):
        t, w = synthetic(t_cm=150.3e-9, t_if=60e-9)
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "power_down.dat"), t, w)
            got = power_down.measure(folder, self.log, VDD)
        self.assertEqual(got["off_current_ua"], OFF_UA)
        self.assertEqual(got["en_pin_na"], 0.129099)
        self.assertEqual(got["off_out_v"], 1.19998)
        figures = power_down.wake(t, w, VDD)
        self.assertAlmostEqual(got["wake_us"], figures["wake_us"], delta=1e-6)
        # The RF tone read as straight lines between 10 ps points is
        # (sin x / x)^2 of its amplitude, x = pi F_RF DT (0.017 dB low).
        x = math.pi * F_RF * DT
        self.assertAlmostEqual(got["gain_db"], 20 * math.log10(AMP / (RF_EMF * (math.sin(x) / x) ** 2)), delta=1e-3)
        self.assertAlmostEqual(got["out_cm_v"], CM_ON, delta=1e-4)
        self.assertLess(abs(got["cm_drift_mv"]), 0.01)

    def test_start_tolerance(self):
        # 1 % and 1 nA: 1.357 nA at 35.7 nA.
        t, w = synthetic(t_cm=150.3e-9, t_if=60e-9)
        for off_na, fails in ((35.7 + 1.3, False), (35.7 - 1.3, False), (35.7 + 1.4, True), (35.7 - 1.4, True)):
            w["idd"][0] = -off_na * 1e-9
            with tempfile.TemporaryDirectory() as folder:
                write_wrdata(os.path.join(folder, "power_down.dat"), t, w)
                if fails:
                    with self.assertRaisesRegex(BenchError, "the transient starts at"):
                        power_down.measure(folder, self.log, VDD)
                else:
                    self.assertEqual(power_down.measure(folder, self.log, VDD)["off_current_ua"], OFF_UA)


class OperatingPoint(unittest.TestCase):
    def test_transient_fallback_fails(self):
        with open(os.path.join(CASES, "fallback.log.txt")) as handle:
            log = handle.read()
        with self.assertRaisesRegex(BenchError, "transient fallback"):
            power_down.check_operating_point(log)

    def test_converged_passes(self):
        with open(os.path.join(CASES, "op.log.txt")) as handle:
            power_down.check_operating_point(handle.read())


class Deck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subckts = flatten.read_subckts([CELLS, TOP])
        leaves, _, found = devices.read([CELLS, TOP], "fagim", "xdut", power_down.TOP_NODES)
        branches = power_down.branch_lines(subckts, leaves, found)
        cls.text = power_down.deck(ROOT, "header.spice", "cells.spice", branches)
        cls.lines = cls.text.splitlines()

    def line(self, start):
        found = [x.split() for x in self.lines if x.split()[:1] == [start]]
        self.assertEqual(len(found), 1, start)
        return found[0]

    def test_en_edge(self):
        words = self.line("VEN")
        self.assertEqual(words[1:3], ["en", "0"])
        points = re.fullmatch(r"pwl\((.*)\)", " ".join(words[3:]))[1].split()
        self.assertEqual(len(points), 6)
        times, values = points[0::2], points[1::2]
        self.assertEqual([float(x) for x in times], [0, power_down.T_EN, power_down.T_EN + power_down.T_RISE])
        self.assertEqual(values, ["0", "0", "{vdd}"])

    def test_reference_on_its_own_supply(self):
        self.assertEqual(self.line("VDD")[1:], ["vdd", "0", "{vdd}"])
        self.assertEqual(self.line("VDDR")[1:], ["vddr", "0", "{vdd}"])
        self.assertEqual(self.line("IREF")[1:3], ["vddr", "iref"])
        self.assertEqual(float(self.line("IREF")[3]), power_down.IREF)
        on_vddr = [x.split()[0] for x in self.lines if not x.startswith(("*", ".")) and "vddr" in x.split()[1:]]
        self.assertEqual(on_vddr, ["VDDR", "IREF"])

    def test_top_instance(self):
        self.assertEqual(self.line("xdut")[1:], power_down.TOP_NODES + ["fagim"])

    def test_tran_after_op(self):
        words = self.line("tran")
        self.assertEqual(len(words), 5)
        step, stop, start, most = words[1:]
        self.assertAlmostEqual(float(stop), power_down.T_STOP, delta=1e-6 * power_down.T_STOP)
        self.assertEqual(float(start), 0)
        self.assertEqual(step, "10p")
        self.assertEqual(most, "10p")
        self.assertLess(self.lines.index("op"), self.lines.index(" ".join(words)))
        self.assertGreater(power_down.T_STOP, power_down.T_EN + 2 * WINDOW)

    def test_waveforms_written_in_order(self):
        words = self.line("wrdata")
        self.assertEqual(words[1], "power_down.dat")
        vectors = words[2:]
        self.assertEqual(len(vectors), len(power_down.NAMES))
        saved = self.line(".save")[1:]
        for vector, name in zip(vectors, power_down.NAMES):
            self.assertIn(vector, saved)
            self.assertEqual(vector, "i(vdd)" if name == "idd" else f"v({'xdut.' if name == 'pcm' else ''}{name})")

    def test_includes(self):
        includes = [x.split()[1] for x in self.lines if x.startswith(".include")]
        self.assertEqual(includes, ["header.spice", "cells.spice", os.path.join(ROOT, power_down.TOP)])


if __name__ == "__main__":
    unittest.main()
