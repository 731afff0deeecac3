"""Known-answer tests of fagim.cmfb_loop: Tian's loop gain, the margins read
from it, the worst of the cases, and the refusal of broken runs."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from fagim import cmfb_loop, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cmfb_loop")


def probe(s, elements):
    """Both injections of Tian's probe into a small linear network, solved by
    nodal analysis at complex frequency s.

    Nodes: 'a' (amplifier side of the probe), 'b' (loads' side), 'o'.
    elements: ("y", n1, n2, g, c) an admittance g + s c between two nodes
    (None is ground); ("gm", out_plus, out_minus, ctrl, gm) a current gm *
    v(ctrl) leaving out_plus and entering out_minus, as an ngspice G source.
    The probe: a 0 V source from a to b (its current leaves a) and a current
    source into b. Returns (va, vb) under a unit voltage and the probe
    current under a unit current.
    """
    nodes = {"a": 0, "b": 1, "o": 2}

    def solve(v_ac, i_ac):
        m = np.zeros((4, 4), dtype=complex)
        rhs = np.zeros(4, dtype=complex)
        for kind, p, q, x, y in elements:
            if kind == "y":
                adm = x + s * y
                for n1, n2 in ((p, q), (q, p)):
                    if n1 is not None:
                        m[nodes[n1], nodes[n1]] += adm
                        if n2 is not None:
                            m[nodes[n1], nodes[n2]] -= adm
            else:
                if p is not None:
                    m[nodes[p], nodes[x]] += y
                if q is not None:
                    m[nodes[q], nodes[x]] -= y
        m[0, 3] += 1.0      # probe current leaves a
        m[1, 3] -= 1.0      # and enters b
        m[3, 0], m[3, 1] = 1.0, -1.0
        rhs[3] = v_ac
        rhs[1] += i_ac      # injected current enters b
        return np.linalg.solve(m, rhs)

    v = solve(1.0, 0.0)
    c = solve(0.0, 1.0)
    return v[0], v[1], c[3]


def two_stage(cgd=0.0):
    """A two-stage loop like the CMFB's: gm1 from o into a (non-inverting),
    the load's gm2 from b out of o (inverting), Cc from a to o, the load's
    gate capacitance at b, and an optional gate-drain capacitance b-o."""
    return [
        ("gm", None, "a", "o", 0.2e-3),
        ("y", "a", None, 1e-6, 0.3e-12),
        ("y", "a", "o", 0.0, 2e-12),
        ("y", "b", None, 0.0, 1e-12),
        ("gm", "o", None, "b", 3e-3),
        ("y", "o", None, 1 / 5e3, 2.5e-12),
        ("y", "b", "o", 0.0, cgd),
    ]


class Tian(unittest.TestCase):
    def test_unilateral_loop_gives_return_ratio(self):
        # An inverting amplifier of gain A = 100 (a current A v(b) out of a
        # 1 Ohm node) with 1 kOhm output resistance into a 9 kOhm input:
        # T = A Zi / (Zi + Zo) = 100 * 9000 / 10001 = 89.991.
        elements = [("y", "a", "o", 1e-3, 0.0), ("gm", "o", None, "b", 100.0),
                    ("y", "o", None, 1.0, 0.0), ("y", "b", None, 1 / 9e3, 0.0)]
        va, vb, ip = probe(0.0, elements)
        self.assertAlmostEqual(cmfb_loop.tian(va, vb, ip).real, 100 * 9000 / 10001, delta=1e-6)

    def test_non_inverting_loop_is_negative(self):
        # The same loop with the amplifier's sign swapped: positive feedback.
        elements = [("y", "a", "o", 1e-3, 0.0), ("gm", None, "o", "b", 100.0),
                    ("y", "o", None, 1.0, 0.0), ("y", "b", None, 1 / 9e3, 0.0)]
        va, vb, ip = probe(0.0, elements)
        self.assertAlmostEqual(cmfb_loop.tian(va, vb, ip).real, -100 * 9000 / 10001, delta=1e-6)

    def test_two_stage_matches_return_ratio(self):
        # With no path back from b, T equals the return ratio: drive b with
        # 1 V (its capacitance loading a) and read -V(a).
        gm1, g1, c1, cc, cb, gm2, g2, c2 = 0.2e-3, 1e-6, 0.3e-12, 2e-12, 1e-12, 3e-3, 1 / 5e3, 2.5e-12
        for f in (1e3, 1e6, 3e7, 1e9):
            s = 2j * math.pi * f
            va, vb, ip = probe(s, two_stage())
            m = np.array([[g1 + s * (c1 + cb + cc), -(gm1 + s * cc)], [-s * cc, g2 + s * (c2 + cc)]])
            expected = -np.linalg.solve(m, [0, -gm2])[0]
            got = cmfb_loop.tian(va, vb, ip)
            self.assertLess(abs(got - expected) / abs(expected), 1e-9, f"at {f:g} Hz")

    def test_bilateral_loop_vanishes_at_natural_frequencies(self):
        # A gate-drain capacitance gives a path back from b. 1 + T must
        # vanish where the closed loop (a and b joined) has its poles.
        elements = two_stage(cgd=0.2e-12)

        def closed_matrix(s):
            merged = [(k, "a" if p == "b" else p, "a" if q == "b" else q,
                       "a" if x == "b" else x, y) for k, p, q, x, y in elements]
            m = np.zeros((2, 2), dtype=complex)
            idx = {"a": 0, "o": 1}
            for kind, p, q, x, y in merged:
                if kind == "y":
                    adm = x + s * y
                    for n1, n2 in ((p, q), (q, p)):
                        if n1 is not None:
                            m[idx[n1], idx[n1]] += adm
                            if n2 is not None:
                                m[idx[n1], idx[n2]] -= adm
                else:
                    if p is not None:
                        m[idx[p], idx[x]] += y
                    if q is not None:
                        m[idx[q], idx[x]] -= y
            return m

        # The closed nodal matrix is G + s C: its poles are the eigenvalues
        # of -C^-1 G.
        g = closed_matrix(0.0)
        roots = np.linalg.eigvals(-np.linalg.solve(closed_matrix(1.0) - g, g))
        self.assertEqual(len(roots), 2)
        for root in roots:
            va, vb, ip = probe(root, elements)
            self.assertLess(abs(1 + cmfb_loop.tian(va, vb, ip)), 1e-6, f"at s = {root:.4g}")
        # Away from a pole it does not vanish.
        va, vb, ip = probe(2j * math.pi * 1e7, elements)
        self.assertGreater(abs(1 + cmfb_loop.tian(va, vb, ip)), 0.5)


def two_pole(f, a0, f1, f2, sign=1.0):
    s = 1j * f
    return sign * a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_answer(a0, f1, f2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/f1)(1 + jf/f2))."""
    # (1 + x/f1^2)(1 + x/f2^2) = a0^2 with x = f^2
    qa, qb, qc = 1 / (f1 * f1 * f2 * f2), 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    x = (-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)
    fc = math.sqrt(x)
    return fc, 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


class Margins(unittest.TestCase):
    f = np.logspace(0, 10, 501)

    def test_two_pole_known_answer(self):
        for a0 in (1000.0, 2000.0):
            fc, pm = two_pole_answer(a0, 1e4, 3e7)
            got = cmfb_loop.margins(self.f, two_pole(self.f, a0, 1e4, 3e7))
            self.assertAlmostEqual(got["ugf_hz"] / fc, 1.0, delta=0.003)
            self.assertAlmostEqual(got["pm_deg"], pm, delta=0.2)
            self.assertAlmostEqual(got["dc_gain_db"], 20 * math.log10(a0), delta=0.01)
        # The case pair differs: 1000 gives ~8.2 MHz and 71.4 deg, 2000
        # ~13 MHz and 66.4 deg, so a factor 2 in the gain is seen.
        self.assertGreater(two_pole_answer(2000.0, 1e4, 3e7)[0] / two_pole_answer(1000.0, 1e4, 3e7)[0], 1.5)

    def test_three_poles_unstable_margin_is_negative(self):
        # 1e5 / (1 + jf/1k)(1 + jf/1M)^2 crosses near 4.6 MHz, where the
        # phase is about -245 deg: a margin near -65 deg.
        t = 1e5 / ((1 + 1j * self.f / 1e3) * (1 + 1j * self.f / 1e6) ** 2)
        self.assertAlmostEqual(cmfb_loop.margins(self.f, t)["pm_deg"], -65, delta=3)

    def test_positive_feedback_fails(self):
        with self.assertRaisesRegex(cmfb_loop.LoopError, "positive feedback"):
            cmfb_loop.margins(self.f, two_pole(self.f, 1000.0, 1e4, 3e7, sign=-1.0))

    def test_never_crossing_fails(self):
        with self.assertRaisesRegex(cmfb_loop.LoopError, "no gain to cross"):
            cmfb_loop.margins(self.f, two_pole(self.f, 0.5, 1e4, 3e7))
        f = np.logspace(0, 4, 100)
        with self.assertRaisesRegex(cmfb_loop.LoopError, "never crosses 0 dB"):
            cmfb_loop.margins(f, two_pole(f, 1000.0, 1e4, 3e7))

    def test_least_margin_of_several_crossings(self):
        # A notch at 300 kHz pulls the gain under 0 dB and back: crossings
        # near 237 kHz (25 deg), 586 kHz and 648 kHz (over 130 deg), as a
        # 200001-point evaluation of the same function gives. The least
        # margin and its frequency count.
        def loop(f):
            fz = 3e5
            notch = (1 - (f / fz) ** 2 + 1j * f / (10 * fz)) / (1 - (f / fz) ** 2 + 1j * f / (0.5 * fz))
            return 1000 / (1 + 1j * f / 1e3) * notch / (1 + 1j * f / 3e7)
        got = cmfb_loop.margins(self.f, loop(self.f))
        self.assertAlmostEqual(got["pm_deg"], 25.04, delta=1.0)
        self.assertAlmostEqual(got["ugf_hz"] / 236.9e3, 1.0, delta=0.005)

    def test_bad_input_fails(self):
        with self.assertRaisesRegex(cmfb_loop.LoopError, "not finite"):
            cmfb_loop.margins([1, 2, 3], [1, float("nan"), 1])
        with self.assertRaisesRegex(cmfb_loop.LoopError, "do not rise"):
            cmfb_loop.margins([1, 3, 2], [10, 1, 0.1])
        with self.assertRaisesRegex(cmfb_loop.LoopError, "at least three"):
            cmfb_loop.margins([1, 2], [10, 0.1])


class Worst(unittest.TestCase):
    def test_picks_least_margin_in_both_orders(self):
        a = {"pm_deg": 60.0, "ugf_hz": 20e6, "dc_gain_db": 50.0}
        b = {"pm_deg": 45.0, "ugf_hz": 40e6, "dc_gain_db": 58.0}
        for cases in ({"balanced": a, "switched": b}, {"switched": b, "balanced": a}):
            w = cmfb_loop.worst(cases)
            self.assertEqual(w["phase_margin_deg"], 45.0)
            self.assertEqual(w["ugf_mhz"], 40.0)
            self.assertEqual(w["dc_gain_db"], 50.0)
        for cases in ({"balanced": b, "switched": a}, {"switched": a, "balanced": b}):
            self.assertEqual(cmfb_loop.worst(cases)["worst_case"], "balanced" if cases["balanced"] is b else "switched")

    def test_no_case_fails(self):
        with self.assertRaisesRegex(cmfb_loop.LoopError, "no case"):
            cmfb_loop.worst({})


class ReadAc(unittest.TestCase):
    def test_bad_files_fail(self):
        for name, pattern in (("garbled.dat", "not a number"), ("short_row.dat", "columns"),
                              ("freq_mismatch.dat", "frequency column"), ("empty.dat", "fewer than three"),
                              ("absent.dat", "cannot read")):
            with self.subTest(name=name), self.assertRaisesRegex(cmfb_loop.LoopError, pattern):
                cmfb_loop.read_ac(os.path.join(CASES, name), cmfb_loop.AC_NAMES)


class MeasureCase(unittest.TestCase):
    """A case folder as the deck leaves it, with a known loop in its files."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.f = np.logspace(0, 10, 501)
        # Probe readings of a two-stage loop, with its own known margins.
        va, vb, ip = zip(*(probe(2j * math.pi * f, two_stage()) for f in self.f))
        self.va, self.vb, self.ip = np.array(va), np.array(vb), np.array(ip)

    def tearDown(self):
        shutil.rmtree(self.dir)

    def case(self, name, log_case, vb_sign=1.0):
        sub = os.path.join(self.dir, name)
        os.makedirs(sub)
        for fname, cols in (("vinj.dat", (self.va, vb_sign * self.vb, np.zeros_like(self.va))),
                            ("iinj.dat", (np.zeros_like(self.va), np.zeros_like(self.va), self.ip))):
            with open(os.path.join(sub, fname), "w") as handle:
                for k, f in enumerate(self.f):
                    handle.write(" ".join(f"{f:.10e} {c[k].real:.10e} {c[k].imag:.10e}" for c in cols) + "\n")
        with open(os.path.join(CASES, log_case)) as handle:
            return sub, handle.read()

    def test_known_loop_balanced(self):
        sub, log = self.case("balanced", "balanced.txt")
        got = cmfb_loop.measure_case(sub, log, 0.0)
        expected = cmfb_loop.margins(self.f, cmfb_loop.tian(self.va, self.vb, self.ip))
        self.assertAlmostEqual(got["pm_deg"], expected["pm_deg"], delta=1e-9)
        self.assertAlmostEqual(got["residual_mv"], 1.25)
        self.assertAlmostEqual(got["vocm_err_mv"], -2.5)
        # The loop's gain at 1 Hz: gm1 gm2 R1 R2 = 0.2m * 3m * 1M * 5k = 3000.
        self.assertAlmostEqual(got["dc_gain_db"], 20 * math.log10(3000), delta=0.01)

    def test_swapped_sign_fails(self):
        sub, log = self.case("balanced", "balanced.txt", vb_sign=-1.0)
        with self.assertRaises(cmfb_loop.LoopError):
            cmfb_loop.measure_case(sub, log, 0.0)

    def test_switched_steering(self):
        sub, log = self.case("switched", "switched.txt")
        self.assertAlmostEqual(cmfb_loop.measure_case(sub, log, 0.3)["steering"], 0.95)

    def test_broken_runs_fail(self):
        for log_case, diff, pattern in (("switched_weak.txt", 0.3, "steers only 0.850"),
                                        ("residual_high.txt", 0.0, "differ by -6.50 mV"),
                                        ("fallback.txt", 0.0, "fallback"),
                                        ("error.txt", 0.0, "unknown subckt"),
                                        ("no_analysis.txt", 0.0, "no analysis"),
                                        ("not_a_number.txt", 0.3, "vocm_err_mv as nan")):
            with self.subTest(log=log_case):
                sub, log = self.case(log_case[:-4], log_case)
                with self.assertRaisesRegex(cmfb_loop.LoopError, pattern):
                    cmfb_loop.measure_case(sub, log, diff)

    def test_missing_file_fails(self):
        sub, log = self.case("balanced", "balanced.txt")
        os.remove(os.path.join(sub, "iinj.dat"))
        with self.assertRaisesRegex(cmfb_loop.LoopError, "cannot read"):
            cmfb_loop.measure_case(sub, log, 0.0)


class Bench(unittest.TestCase):
    def test_top_breaks_the_loop_at_the_input_gate(self):
        lines = cmfb_loop.top(ROOT, os.path.join(ROOT, "cells", "cmfb.spice")).splitlines()
        self.assertEqual(lines[0], ".subckt cmfb_loop VDD VSS VOCM VOCMREF VBN PCM EN VOCMG")
        self.assertIn("XM1 NA VOCMG NT VSS sg13_lv_nmos w=24u l=1u ng=4", lines)
        self.assertIn("XM2 NB VOCMREF NT VSS sg13_lv_nmos w=24u l=1u ng=4", lines)
        self.assertIn("XCC NZ VOCM cap_cmim w=34u l=34u", lines)
        header = [line for line in lines if line.startswith(".subckt fagim_loop")]
        self.assertEqual(len(header), 1)
        self.assertEqual(header[0].split()[-5:], ["LPG", "LNG", "VLOCM", "VOCM", "VOCMG"])
        self.assertIn("xcmfb VDD VSS VOCM VOCMREF VBN PCM EN VOCMG cmfb_loop", lines)
        core = [line for line in lines if line.startswith("xcore")]
        self.assertEqual(len(core), 1)
        self.assertIn("PCM", core[0].split())
        self.assertIn("VOCM", core[0].split())

    def test_top_refuses_two_inputs_on_vocm(self):
        with self.assertRaisesRegex(netlist.NetlistError, r"found 2 \(XM1, XM2\)"):
            cmfb_loop.top(ROOT, os.path.join(CASES, "cells_two_inputs.spice"))

    def test_deck_has_both_probes_and_cases(self):
        deck = cmfb_loop.deck("switched", 0.3, "/h.spice", "/c.spice", "/t.spice", "let steer_p = 1")
        self.assertIn("xdut vdd 0 rfp rfn lop_in lon_in ifp ifn iref en lpg lng vlocm vocm vocmg fagim_loop", deck)
        self.assertIn("VPRB vocm vocmg dc 0 ac 1", deck)
        self.assertIn("IPRB 0 vocmg dc 0 ac 0", deck)
        self.assertIn("wrdata vinj.dat v(vocm) v(vocmg) i(vprb)", deck)
        self.assertIn("VLPD lpd 0 dc 0.15", deck)
        self.assertIn("VLND lnd 0 dc -0.15", deck)
        self.assertIn("alter @iprb[acmag]=1", deck)

    def test_steering_read_from_the_switches_fingers(self):
        cells = os.path.join(ROOT, "tests", "cases", "noise", "cells_fingers.spice")
        lines = cmfb_loop.steering_lines(cells, ROOT).splitlines()
        switch_lines = [line for line in lines if line.startswith("let ib_p = ib_p +")]
        self.assertEqual(sum(line.count("abs(@") for line in switch_lines), 10)   # the 10-finger switch on CSP
        self.assertIn("@n.xdut.xcore.x13.nsg13_lv_nmos[ids]", " ".join(switch_lines))
        self.assertIn("let steer_n = max(ia_n, ib_n) / (ia_n + ib_n)", lines)
        schematic = cmfb_loop.steering_lines(os.path.join(ROOT, "tests", "cases", "noise", "cells_all.spice"), ROOT)
        self.assertIn("abs(@n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids])", schematic)

    def test_steering_fails_without_a_core(self):
        with self.assertRaisesRegex(cmfb_loop.LoopError, "mixer_core"):
            cmfb_loop.steering_lines(os.path.join(ROOT, "tests", "cases", "noise", "small.spice"), ROOT)

    def run_main(self, env):
        return subprocess.run([sys.executable, "-m", "fagim.cmfb_loop"], cwd=ROOT, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def test_outside_signoff_fails_and_prints_no_figure(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        proc = self.run_main(env)
        self.assertNotEqual(proc.returncode, 0)
        self.assertEqual(proc.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", proc.stderr)

    def test_missing_header_fails_and_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=os.path.join(folder, "absent.spice"),
                       SIGNOFF_NETLIST=os.path.join(folder, "absent_cells.spice"))
            proc = self.run_main(env)
            self.assertNotEqual(proc.returncode, 0)
            self.assertEqual(proc.stdout, "")
            self.assertIn("absent.spice is missing", proc.stderr)


if __name__ == "__main__":
    unittest.main()
