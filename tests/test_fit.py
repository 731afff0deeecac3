"""Known-answer tests of fagim.fit."""
import math
import os
import unittest
from unittest import mock

import numpy as np

from fagim import fit

CASES = os.path.join(os.path.dirname(__file__), "cases", "fit")
UT = 0.0257
ISPEC, VT0, N = 0.4e-3, 0.33, 1.28


def ekv_grid():
    """Bias points of a quad device's sweep: vg 0.3 .. 1.0, vs 0.2 .. 0.4, vd 0.05 .. 0.8 V."""
    grid = np.meshgrid(np.linspace(0.3, 1.0, 36), np.linspace(0.2, 0.4, 5), np.linspace(0.05, 0.8, 16),
                       indexing="ij")
    return [a.ravel() for a in grid]


def side_current(v, g1=8.8e-3, g3=-28e-3):
    """One transconductor side: 0.75 mA, g1, g3 and a large even term of 40 mA/V^2."""
    return 0.75e-3 + g1 * v + 40e-3 * v ** 2 + g3 * v ** 3


class Ekv(unittest.TestCase):
    def test_threshold_and_weak_inversion_slope(self):
        # At vp = vs and the drain far above, I = ispec ln^2(2); deep in weak
        # inversion ln I rises 1/(n ut) per volt of gate.
        i = fit.ekv_current(VT0 + N * 0.2, 0.2, 1.2, ISPEC, VT0, N, UT)
        self.assertAlmostEqual(i / ISPEC, math.log(2) ** 2, delta=1e-9)
        low = fit.ekv_current(np.array([0.0, 0.01]), 0.2, 1.2, ISPEC, VT0, N, UT)
        self.assertAlmostEqual(math.log(low[1] / low[0]) / 0.01, 1 / (N * UT), delta=0.001 / (N * UT))

    def test_source_and_drain_swap_negates(self):
        vg, vs, vd = ekv_grid()
        forward = fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT)
        np.testing.assert_array_equal(forward, -fit.ekv_current(vg, vd, vs, ISPEC, VT0, N, UT))
        self.assertTrue(np.all(forward[vd > vs] > 0) and np.all(forward[vd < vs] < 0))

    def test_fit_reads_back(self):
        vg, vs, vd = ekv_grid()
        r = fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT), UT)
        self.assertAlmostEqual(r["ispec"], ISPEC, delta=0.01 * ISPEC)
        self.assertAlmostEqual(r["vt0"], VT0, delta=2e-3)
        self.assertAlmostEqual(r["n"], N, delta=0.01 * N)
        self.assertLess(r["residual"], 1e-6)
        self.assertEqual(r["points"], 1262)    # the grid's points above 1 uA

    def test_dibl_reads_back(self):
        # The quad's DIBL, sigma 0.075 V/V: read back within 2 %, and a
        # surface without DIBL reads as sigma 0 (a factor 2 or a sign is far off).
        vg, vs, vd = ekv_grid()
        r = fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT, sigma=0.075), UT)
        self.assertAlmostEqual(r["sigma"], 0.075, delta=0.0015)
        self.assertAlmostEqual(r["ispec"], ISPEC, delta=0.01 * ISPEC)
        self.assertAlmostEqual(r["vt0"], VT0, delta=2e-3)
        r = fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT), UT)
        self.assertAlmostEqual(r["sigma"], 0.0, delta=1e-4)

    def test_dibl_raises_the_current_with_the_drain(self):
        # In weak inversion, 0.1 V more drain-source voltage with sigma 0.075
        # multiplies the current by exp(0.0075 / (n ut)).
        low, high = fit.ekv_current(0.1, 0.2, np.array([0.6, 0.7]), ISPEC, VT0, N, UT, sigma=0.075)
        self.assertAlmostEqual(math.log(high / low), 0.0075 / (N * UT), delta=1e-3)

    def test_fit_with_noise(self):
        vg, vs, vd = ekv_grid()
        noise = 1 + 0.02 * np.random.default_rng(5).standard_normal(len(vg))
        r = fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT) * noise, UT)
        self.assertAlmostEqual(r["ispec"], ISPEC, delta=0.03 * ISPEC)
        self.assertAlmostEqual(r["vt0"], VT0, delta=5e-3)
        self.assertAlmostEqual(r["n"], N, delta=0.02 * N)
        self.assertAlmostEqual(r["residual"], 0.02, delta=0.002)

    def test_order_of_points_and_far_start_do_not_matter(self):
        vg, vs, vd = ekv_grid()
        i = fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT)
        order = np.random.default_rng(7).permutation(len(vg))
        for args, start in (((vg[::-1], vs[::-1], vd[::-1], i[::-1]), None),
                            ((vg[order], vs[order], vd[order], i[order]), {"ispec": 1e-6, "vt0": 0.8, "n": 2.5}),
                            ((vg, vs, vd, i), {"ispec": 1e-2, "vt0": -0.2, "n": 1.0})):
            r = fit.fit_ekv(*args, UT, start=start)
            self.assertAlmostEqual(r["vt0"], VT0, delta=1e-4)
            self.assertAlmostEqual(r["n"], N, delta=1e-4)

    def test_swapped_source_and_drain_fails(self):
        vg, vs, vd = ekv_grid()
        with self.assertRaisesRegex(fit.FitError, "drain at or below the source"):
            fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vd, vs, ISPEC, VT0, N, UT), UT)

    def test_slope_factor_out_of_range_fails(self):
        vg, vs, vd = ekv_grid()
        for n in (0.9, 3.5):
            with self.assertRaisesRegex(fit.FitError, "out of physical range"):
                fit.fit_ekv(vg, vs, vd, fit.ekv_current(vg, vs, vd, ISPEC, VT0, n, UT), UT)

    def test_no_convergence_fails(self):
        vg, vs, vd = ekv_grid()
        i = fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT)
        with mock.patch.object(fit, "ITERATIONS", 2):
            with self.assertRaisesRegex(fit.FitError, "does not converge"):
                fit.fit_ekv(vg, vs, vd, i, UT, start={"ispec": 1e-6, "vt0": 0.8, "n": 2.5})

    def test_bad_inputs_fail(self):
        vg, vs, vd = ekv_grid()
        i = fit.ekv_current(vg, vs, vd, ISPEC, VT0, N, UT)
        with self.assertRaisesRegex(fit.FitError, "one length"):
            fit.fit_ekv(vg, vs, vd[:-1], i, UT)
        with self.assertRaisesRegex(fit.FitError, "one length"):
            fit.fit_ekv(vg[:-1], vs, vd, i, UT)
        bad = i.copy()
        bad[100] = np.nan
        with self.assertRaisesRegex(fit.FitError, "not finite"):
            fit.fit_ekv(vg, vs, vd, bad, UT)
        with self.assertRaisesRegex(fit.FitError, "fewer than 10"):
            fit.fit_ekv(vg, vs, vd, i, UT, floor=np.sort(i)[-9])


class Transconductor(unittest.TestCase):
    def test_odd_part_despite_even_term(self):
        v = np.linspace(-0.3, 0.3, 61)
        r = fit.fit_transconductor(v, side_current(v))
        self.assertAlmostEqual(r["g1"], 8.8e-3, delta=0.01 * 8.8e-3)
        self.assertAlmostEqual(r["g3"], -28e-3, delta=0.01 * 28e-3)
        self.assertAlmostEqual(r["g5"], 0.0, delta=1e-6)
        self.assertAlmostEqual(r["i0"], 0.75e-3, delta=1e-9)
        self.assertLess(r["residual"], 1e-9)

    def test_even_term(self):
        # the side's square-law term, 40 mA/V^2, read back within 1 %
        v = np.linspace(-0.1, 0.1, 101)
        r = fit.fit_transconductor(v, side_current(v))
        self.assertAlmostEqual(r["g2"], 40e-3, delta=0.4e-3)
        r = fit.fit_transconductor(v, side_current(v) - 80e-3 * v ** 2)
        self.assertAlmostEqual(r["g2"], -40e-3, delta=0.4e-3)

    def test_sign_of_g3_and_factor_two_in_g1(self):
        v = np.linspace(-0.3, 0.3, 61)
        r = fit.fit_transconductor(v, side_current(v, g3=28e-3))
        self.assertAlmostEqual(r["g3"], 28e-3, delta=0.01 * 28e-3)
        r = fit.fit_transconductor(v, side_current(v, g1=17.6e-3))
        self.assertAlmostEqual(r["g1"], 17.6e-3, delta=0.01 * 8.8e-3)

    def test_fifth_order_term(self):
        v = np.linspace(-0.3, 0.3, 61)
        r = fit.fit_transconductor(v, side_current(v) + 50e-3 * v ** 5)
        self.assertAlmostEqual(r["g5"], 50e-3, delta=1e-3)
        self.assertAlmostEqual(r["g3"], -28e-3, delta=0.01 * 28e-3)

    def test_residual_known_answer(self):
        # On v = 0, +-0.1 .. +-0.4 V the odd vector e = (-14, 14, -6, 1) x sign(v)
        # is orthogonal to v, v^3 and v^5 (third divided difference in v^2, over v),
        # so the fit leaves exactly 1 uA x e: residual = rms(e) x 1 uA / largest odd
        # current, which is at 0.3 V.
        v = np.linspace(-0.4, 0.4, 9)
        e = np.array([-1, 6, -14, 14, 0, -14, 14, -6, 1])
        r = fit.fit_transconductor(v, side_current(v) + 1e-6 * e)
        self.assertAlmostEqual(r["g1"], 8.8e-3, delta=1e-9)
        self.assertAlmostEqual(r["g3"], -28e-3, delta=1e-8)
        peak = 8.8e-3 * 0.3 - 28e-3 * 0.3 ** 3 - 6e-6
        self.assertAlmostEqual(r["residual"], 1e-6 * math.sqrt(858 / 9) / peak, delta=1e-9)

    def test_uneven_grid(self):
        # -v falls between points: i(-v) is interpolated, which costs g3 well under 1 %.
        inner = np.random.default_rng(2).uniform(-0.3, 0.3, 58)
        v = np.sort(np.concatenate(([-0.3, 0.0, 0.3], inner)))
        r = fit.fit_transconductor(v, side_current(v))
        self.assertAlmostEqual(r["g1"], 8.8e-3, delta=0.01 * 8.8e-3)
        self.assertAlmostEqual(r["g3"], -28e-3, delta=0.01 * 28e-3)
        self.assertLess(r["residual"], 0.005)

    def test_range_within_ten_percent_either_way(self):
        # The longer side is cut to the shorter, whichever it is.
        for v in (np.linspace(-0.3, 0.32, 63), np.linspace(-0.32, 0.3, 63)):
            r = fit.fit_transconductor(v, side_current(v))
            self.assertAlmostEqual(r["g3"], -28e-3, delta=0.01 * 28e-3)

    def test_asymmetric_range_fails_either_way(self):
        for v in (np.linspace(-0.3, 0.4, 71), np.linspace(-0.4, 0.3, 71)):
            with self.assertRaisesRegex(fit.FitError, "not symmetric"):
                fit.fit_transconductor(v, side_current(v))

    def test_one_sign_fails(self):
        for v in (np.linspace(0.0, 0.3, 31), np.linspace(-0.3, -0.01, 30)):
            with self.assertRaisesRegex(fit.FitError, "not both signs"):
                fit.fit_transconductor(v, side_current(v))

    def test_bad_inputs_fail(self):
        v = np.linspace(-0.3, 0.3, 6)
        with self.assertRaisesRegex(fit.FitError, "fewer than 7"):
            fit.fit_transconductor(v, side_current(v))
        v = np.linspace(-0.3, 0.3, 61)
        with self.assertRaisesRegex(fit.FitError, "does not rise"):
            fit.fit_transconductor(v[::-1], side_current(v[::-1]))
        i = side_current(v)
        i[10] = np.inf
        with self.assertRaisesRegex(fit.FitError, "not finite"):
            fit.fit_transconductor(v, i)
        with self.assertRaisesRegex(fit.FitError, "no odd part"):
            fit.fit_transconductor(v, 0.75e-3 + 40e-3 * v ** 2)


class Load(unittest.TestCase):
    COEFFS = [-0.5e-3, 2e-3, -1.5e-3, 4e-3]

    def current(self, u):
        return sum(c * u ** k for k, c in enumerate(self.COEFFS))

    def test_cubic_reads_back(self):
        u = np.linspace(-0.4, 0.4, 41)
        r = fit.fit_load(u, self.current(u), 3)
        np.testing.assert_allclose(r["coeffs"], self.COEFFS, rtol=1e-9)
        self.assertLess(r["residual"], 1e-12)
        self.assertEqual((r["u_min"], r["u_max"]), (-0.4, 0.4))

    def test_higher_degree_and_falling_voltage(self):
        u = np.linspace(0.35, -0.45, 33)
        r = fit.fit_load(u, self.current(u), 5)
        np.testing.assert_allclose(r["coeffs"], self.COEFFS + [0, 0], atol=1e-12)
        self.assertEqual((r["u_min"], r["u_max"]), (-0.45, 0.35))

    def test_sign_of_current(self):
        # The residual is over the largest |i|, positive or negative.
        u = np.linspace(-0.4, 0.4, 41)
        i = self.current(u) + 1e-5 * np.random.default_rng(4).standard_normal(len(u))
        up, down = fit.fit_load(u, i, 3), fit.fit_load(u, -i, 3)
        np.testing.assert_allclose(down["coeffs"], -np.array(up["coeffs"]), rtol=1e-12)
        self.assertAlmostEqual(up["residual"], down["residual"], delta=1e-15)
        self.assertGreater(up["residual"], 1e-4)

    def test_residual_known_answer(self):
        # On u = -1.5 .. 1.5 (4 points) the vector (1, -1, -1, 1) is orthogonal to
        # 1 and u: a line leaves exactly 10 uA rms. The largest |i| is 4.01 mA at
        # the top end in one case and 3.99 mA (negative) at the bottom in the other.
        u = np.array([-1.5, -0.5, 0.5, 1.5])
        e = np.array([1, -1, -1, 1])
        for c0, peak in ((1e-3, 4.01e-3), (-1e-3, 3.99e-3)):
            r = fit.fit_load(u, c0 + 2e-3 * u + 1e-5 * e, 1)
            np.testing.assert_allclose(r["coeffs"], [c0, 2e-3], rtol=1e-9)
            self.assertAlmostEqual(r["residual"], 1e-5 / peak, delta=1e-12)

    def test_low_degree_leaves_residual(self):
        u = np.linspace(-0.4, 0.4, 41)
        self.assertGreater(fit.fit_load(u, self.current(u), 2)["residual"], 0.01)

    def test_bad_inputs_fail(self):
        u = np.linspace(-0.4, 0.4, 41)
        for degree in (0, 8, 2.5):
            with self.assertRaisesRegex(fit.FitError, "degree"):
                fit.fit_load(u, self.current(u), degree)
        with self.assertRaisesRegex(fit.FitError, "fewer than 6"):
            fit.fit_load(u[:5], self.current(u[:5]), 3)
        i = self.current(u)
        i[3] = np.nan
        with self.assertRaisesRegex(fit.FitError, "not finite"):
            fit.fit_load(u, i, 3)
        u = np.repeat([-0.1, 0.0, 0.1], 3)
        with self.assertRaisesRegex(fit.FitError, "distinct"):
            fit.fit_load(u, self.current(u), 3)


class LoadGate(unittest.TestCase):
    def grid(self):
        u, p = np.meshgrid(np.linspace(-0.15, 0.15, 31), np.linspace(-0.04, 0.04, 5))
        return u.ravel(), p.ravel()

    def test_reads_back(self):
        # Steered gate: -1.3 mS per volt of PCM, its output conductance
        # falling 0.2 mS/V with it (the cross term), and a p^2 term.
        u, p = self.grid()
        i = 0.75e-3 + 7.5e-5 * u - 1.3e-4 * u ** 2 + 3.1e-4 * u ** 3 + p * (-1.3e-3 - 2e-4 * u) + 4e-3 * p ** 2
        r = fit.fit_load_gate(u, p, i, 3, 1)
        np.testing.assert_allclose(r["coeffs"], [0.75e-3, 7.5e-5, -1.3e-4, 3.1e-4], rtol=1e-6, atol=1e-12)
        np.testing.assert_allclose(r["cross"], [-1.3e-3, -2e-4], rtol=1e-6)
        self.assertAlmostEqual(r["p2"], 4e-3, delta=4e-9)
        self.assertLess(r["residual"], 1e-9)
        # the gate's sign read as such: a swapped sign of p is far off
        r = fit.fit_load_gate(u, -p, i, 3, 1)
        self.assertAlmostEqual(r["cross"][0], 1.3e-3, delta=1e-9)

    def test_one_gate_value_fails(self):
        u, _ = self.grid()
        with self.assertRaisesRegex(fit.FitError, "fewer than 3 values"):
            fit.fit_load_gate(u, np.zeros_like(u), 1e-3 + 1e-4 * u, 3, 1)


class TransconductorDrain(unittest.TestCase):
    # Each coefficient of the gate cubic as a quadratic in the drain: i0, g1,
    # g2, g3 at w = 0, then the w and w^2 terms (ss_cold's shape: g3 changes
    # sign within +-60 mV of drain).
    TRUTH = {"i0": (0.729e-3, 0.786e-3, -1.64e-3), "g1": (9.3e-3, 9.4e-3, -37.7e-3),
             "g2": (36e-3, 52e-3, -318e-3), "g3": (11.5e-3, 182e-3, -985e-3)}

    def sweep(self, drains=np.linspace(-0.1, 0.1, 11)):
        v, w = (a.ravel() for a in np.meshgrid(np.linspace(-0.1, 0.1, 101), drains))
        c = {name: a0 + a1 * w + a2 * w * w for name, (a0, a1, a2) in self.TRUTH.items()}
        return v, w, c["i0"] + v * (c["g1"] + v * (c["g2"] + v * c["g3"]))

    def test_reads_back(self):
        r = fit.fit_transconductor_drain(*self.sweep())
        for name, terms in self.TRUTH.items():
            for suffix, value in zip(("", "_w1", "_w2"), terms):
                self.assertAlmostEqual(r[name + suffix], value, delta=1e-6 * abs(value))
        self.assertLess(r["residual"], 1e-9)
        self.assertLess(r["drain_residual"], 1e-9)

    def test_product_form_misses_g3(self):
        # A common drain factor (1 + lam1 w) puts g3's drain term at g3 lam1:
        # here 11.5e-3 x 1.08 = 12.4 mA/V^4 against the 182 that the sweep has.
        r = fit.fit_transconductor_drain(*self.sweep())
        self.assertGreater(abs(r["g3_w1"] - r["g3"] * r["i0_w1"] / r["i0"]), 0.9 * 182e-3)

    def test_drain_on_one_side_or_too_few_fails(self):
        with self.assertRaisesRegex(fit.FitError, "not both signs"):
            fit.fit_transconductor_drain(*self.sweep(np.linspace(0.0, 0.1, 6)))
        with self.assertRaisesRegex(fit.FitError, "fewer than 5"):
            fit.fit_transconductor_drain(*self.sweep(np.linspace(-0.1, 0.1, 4)))


class Bleeder(unittest.TestCase):
    # One side's bleeders at tt: 0.372 mA, 15.3 uA/V of output conductance
    # with a curvature of -14.8 uA/V^2, -0.685 mA/V on the steered gate.
    TRUTH = {"ib0": 0.372e-3, "ib1": -15.3e-6, "ib2": -14.8e-6, "nb0": -0.685e-3, "nb1": 25.7e-6,
             "nb_p2": 1.24e-3}
    CENTER = 0.3574
    FILES = [os.path.join(CASES, f"bleed_{k}.dat") for k in range(3)]
    STEPS = (-0.03, 0.0, 0.03)

    def current(self, w, p, **change):
        c = dict(self.TRUTH, **change)
        return c["ib0"] + c["ib1"] * w + c["ib2"] * w ** 2 + p * (c["nb0"] + c["nb1"] * w) + c["nb_p2"] * p ** 2

    def grid(self):
        w, p = np.meshgrid(np.linspace(-0.1, 0.1, 41), np.linspace(-0.03, 0.03, 5))
        return w.ravel(), p.ravel()

    def close(self, r):
        """Every term within 0.1 % of the known one."""
        return all(abs(r[k] - v) <= max(1e-3 * abs(v), 1e-10) for k, v in self.TRUTH.items())

    def test_reads_back(self):
        w, p = self.grid()
        r = fit.fit_bleeder(w, p, self.current(w, p))
        self.assertTrue(self.close(r), r)
        self.assertLess(r["residual"], 1e-9)
        self.assertEqual((r["w_min"], r["w_max"], r["p_min"], r["p_max"]), (-0.1, 0.1, -0.03, 0.03))

    def test_factor_two_and_sign_swaps_are_caught(self):
        # A fit that halves or doubles a slope, or turns its sign, is told
        # apart by the bound; a sweep read the wrong way round fails the fit.
        w, p = self.grid()
        r = fit.fit_bleeder(w, p, self.current(w, p))
        for key in ("ib1", "ib2", "nb0"):
            self.assertFalse(self.close(dict(r, **{key: 2 * r[key]})), key)
            self.assertFalse(self.close(dict(r, **{key: -r[key]})), key)
        doubled = fit.fit_bleeder(w, p, self.current(w, p, ib1=2 * self.TRUTH["ib1"]))
        self.assertAlmostEqual(doubled["ib1"], 2 * self.TRUTH["ib1"], delta=1e-3 * abs(self.TRUTH["ib1"]))
        self.assertFalse(self.close(doubled))
        with self.assertRaisesRegex(fit.FitError, "rises .* with the common-source voltage"):
            fit.fit_bleeder(-w, p, self.current(w, p))
        with self.assertRaisesRegex(fit.FitError, "rises .* with the steered gate"):
            fit.fit_bleeder(w, -p, self.current(w, p))
        with self.assertRaisesRegex(fit.FitError, "does not flow from VDD"):
            fit.fit_bleeder(w, p, -self.current(w, p))

    def test_sweep_files_read_back(self):
        w, p, i = fit.read_stepped_sweeps(self.FILES, self.STEPS, "ib", self.CENTER)
        self.assertEqual(len(w), 3 * 21)
        self.assertAlmostEqual(float(w.min()), -0.1, delta=1e-9)
        r = fit.fit_bleeder(w, p, i)
        self.assertTrue(self.close(r), r)
        self.assertLess(r["residual"], 1e-8)

    def test_missing_or_garbled_sweep_fails(self):
        for name, message in (("absent.dat", "cannot read"), ("bleed_garbled.dat", "not a number"),
                              ("bleed_other_grid.dat", "not on the grid")):
            files = self.FILES[:2] + [os.path.join(CASES, name)]
            with self.assertRaisesRegex(fit.FitError, f"^sweep: .*{message}"):
                fit.read_stepped_sweeps(files, self.STEPS, "ib", self.CENTER)
        with self.assertRaisesRegex(fit.FitError, "need one a step"):
            fit.read_stepped_sweeps(self.FILES[:2], self.STEPS, "ib", self.CENTER)
        w, p, i = fit.read_stepped_sweeps(self.FILES, self.STEPS, "ib", self.CENTER)
        i[5] = np.nan
        with self.assertRaisesRegex(fit.FitError, "not finite"):
            fit.fit_bleeder(w, p, i)


class Rational(unittest.TestCase):
    def transfer(self, f):
        # The CMFB amplifier's transfer: 70 V/V, poles at 170 kHz and 58 MHz,
        # the Miller capacitor's zeros bringing it back to 0.6 at high frequency.
        s = 2j * math.pi * f
        p1, p2 = 2 * math.pi * 170e3, 2 * math.pi * 58e6
        den = (1 + s / p1) * (1 + s / p2)
        return (70 + s * 70 / p1 * 0.05 + s * s * 0.6 / (p1 * p2)) / den, den

    def test_reads_back(self):
        f = np.logspace(5, 9, 41)
        h, _ = self.transfer(f)
        r = fit.fit_rational(f, h)
        self.assertAlmostEqual(r["b"][0], 70, delta=1e-4)
        np.testing.assert_allclose(sorted(-r["poles"].real), [170e3, 58e6], rtol=1e-5)
        self.assertLess(r["residual"], 1e-6)
        # a factor 2 in the gain or a pole's sign is far off
        r2 = fit.fit_rational(f, 2 * h)
        self.assertAlmostEqual(r2["b"][0], 140, delta=2e-4)

    def test_unstable_pole_fails(self):
        f = np.logspace(5, 9, 41)
        s = 2j * math.pi * f
        with self.assertRaisesRegex(fit.FitError, "not stable"):
            fit.fit_rational(f, 300 / ((1 - s / 1e6) * (1 + s / 1e9)))


class Residual(unittest.TestCase):
    def test_under_and_at_bound_pass(self):
        self.assertEqual(fit.check_residual("gm", 0.001, 0.01), "fit gm residual 0.001 (bound 0.01)")
        self.assertEqual(fit.check_residual("gm", 0.01, 0.01), "fit gm residual 0.01 (bound 0.01)")

    def test_over_bound_and_not_finite_fail(self):
        for residual in (0.0101, math.nan, math.inf):
            with self.assertRaisesRegex(fit.FitError, "^quad: residual .* over its bound 0.01$"):
                fit.check_residual("quad", residual, 0.01)


class Files(unittest.TestCase):
    def test_good_sweep(self):
        s = fit.read_sweep(os.path.join(CASES, "good.dat"), ["ip", "in"])
        self.assertEqual(sorted(s), ["in", "ip", "sweep"])
        np.testing.assert_allclose(s["sweep"], np.linspace(-0.3, 0.3, 7), atol=1e-12)
        self.assertAlmostEqual(s["ip"][6], 3.39e-3, delta=1e-12)
        self.assertAlmostEqual(s["in"][6], -1.89e-3, delta=1e-12)

    def test_bad_files_fail(self):
        for name, message in (("absent.dat", "cannot read"), ("garbled.dat", "not a number"),
                              ("short_row.dat", "3 columns"), ("few_points.dat", "fewer than 5 points"),
                              ("nan.dat", "not finite"), ("sweep_mismatch.dat", "sweep value column of in"),
                              ("two_blocks.dat", "more than one block")):
            path = os.path.join(CASES, name)
            with self.assertRaisesRegex(fit.FitError, f"^sweep: .*{message}") as caught:
                fit.read_sweep(path, ["ip", "in"])
            self.assertIn(path, str(caught.exception))


if __name__ == "__main__":
    unittest.main()
