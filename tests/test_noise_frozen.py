"""Known-answer tests of fagim.frozen, the arithmetic of the frozen-LO-phase noise estimate."""
import math
import unittest

import numpy as np

from fagim import frozen

N = 32  # the bench's number of LO phases
KMAX = 7


def square(n, duty=0.5, high=1.0, low=-1.0):
    """An ideal switch, +1 for a fraction `duty` of the period centred on
    theta = 0 and -1 elsewhere, sampled at n phases; a sample on an edge
    takes the mean of both sides (the value the Fourier series converges to)."""
    theta = frozen.phases(n)
    edge = math.pi * duty
    d = np.abs((theta + math.pi) % (2 * math.pi) - math.pi)  # distance from theta = 0
    out = np.where(d < edge, high, low).astype(float)
    out[np.isclose(d, edge)] = (high + low) / 2
    return out


def flat(p):
    """A source after the switches: the same weight at every sideband."""
    return [p] * KMAX


class Coefficients(unittest.TestCase):
    def test_square_wave_switch_gain_is_2_over_pi(self):
        # 32 phases: the sampled square wave's first harmonic is 2/pi within 0.4 %.
        c1 = frozen.coefficient(square(N), 1)
        cm1 = frozen.coefficient(square(N), -1)
        for c in (c1, cm1):
            self.assertAlmostEqual(c.real, 2 / math.pi, delta=0.004 * 2 / math.pi)
            self.assertAlmostEqual(c.imag, 0.0, delta=1e-12)
        # Many phases: 2/pi to 1e-4.
        self.assertAlmostEqual(frozen.coefficient(square(4096), 1).real, 2 / math.pi, delta=1e-4)

    def test_swapped_switch_swaps_the_sign(self):
        self.assertAlmostEqual(frozen.coefficient(-square(N), 1).real, -2 / math.pi, delta=0.004)

    def test_third_harmonic_is_2_over_3_pi(self):
        c3 = frozen.coefficient(square(4096), 3)
        self.assertAlmostEqual(c3.real, -2 / (3 * math.pi), delta=1e-4)

    def test_balanced_switch_has_no_baseband_to_baseband_transfer(self):
        self.assertLess(abs(frozen.coefficient(square(N), 0)), 1e-15)
        # and no even harmonic
        self.assertLess(abs(frozen.coefficient(square(N), 2)), 1e-15)

    def test_unbalanced_switch_passes_its_mean(self):
        # +1 / -0.9: c_0 = 0.05
        self.assertAlmostEqual(frozen.coefficient(square(N, high=1.0, low=-0.9), 0).real, 0.05, delta=1e-12)

    def test_too_few_phases_for_the_harmonics_fail(self):
        with self.assertRaisesRegex(frozen.EstimateError, "cannot resolve"):
            frozen.source_noise(square(14), flat(square(14)), flat(square(14)), np.zeros(14), KMAX)

    def test_a_value_that_is_not_finite_fails(self):
        p = square(N)
        p[3] = np.nan
        with self.assertRaisesRegex(frozen.EstimateError, "not finite"):
            frozen.coefficient(p, 0)


class Combination(unittest.TestCase):
    def test_white_source_through_a_switch_weighs_every_sideband(self):
        p = square(4096)
        s = frozen.source_noise(p, flat(p), flat(p), np.zeros(4096), KMAX)
        self.assertLess(s.white0, 1e-20)
        for k in range(1, KMAX + 1):
            expected = (2 / (k * math.pi)) ** 2 if k % 2 else 0.0
            self.assertAlmostEqual(s.lower[k - 1], expected, delta=1e-5)
            self.assertAlmostEqual(s.upper[k - 1], expected, delta=1e-5)

    def test_flicker_through_a_balanced_switch_reaches_no_if(self):
        # A 1/f source (density 1) behind a balanced switch: only c_0 carries it, and c_0 = 0.
        p = square(N)
        s = frozen.source_noise(np.zeros(N), flat(np.zeros(N)), flat(np.zeros(N)), p, KMAX)
        self.assertLess(s.flicker0, 1e-30)
        self.assertEqual(s.total, s.flicker0)

    def test_flicker_through_an_unbalanced_switch_reaches_the_if_through_c0_alone(self):
        # +1 / -0.9 switch, flicker density 4: the IF gets |c_0|^2 * 4 = 0.01,
        # not the 0.9-odd that the sidebands would add if flicker were weighed there.
        p = square(N, high=1.0, low=-0.9) * 2.0
        s = frozen.source_noise(np.zeros(N), flat(np.zeros(N)), flat(np.zeros(N)), p, KMAX)
        self.assertAlmostEqual(s.flicker0, 0.01, delta=1e-12)
        self.assertEqual(sum(s.lower) + sum(s.upper) + s.white0, 0.0)
        self.assertAlmostEqual(s.total, 0.01, delta=1e-12)

    def test_sideband_index_sign(self):
        # A weight exp(-j theta) moves positive frequencies down by f_LO: the
        # sources at f_LO +- f_IF both land on the IF. A weight exp(+j theta)
        # moves them up, to 2 f_LO +- f_IF: nothing lands on the IF.
        theta = frozen.phases(N)
        down = np.exp(-1j * theta)
        s = frozen.source_noise(down, flat(down), flat(down), np.zeros(N), KMAX)
        self.assertAlmostEqual(s.sidebands_1, 2.0, delta=1e-12)
        up = np.exp(1j * theta)
        s = frozen.source_noise(up, flat(up), flat(up), np.zeros(N), KMAX)
        self.assertAlmostEqual(s.total, 0.0, delta=1e-12)

    def test_pre_switch_source_uses_the_weight_at_each_sideband(self):
        # A source whose weight is a switch at k*f_LO - f_IF and zero at k*f_LO + f_IF
        # reaches the IF only from the lower sidebands.
        p = square(4096)
        s = frozen.source_noise(np.zeros(4096), flat(p), flat(np.zeros(4096)), np.zeros(4096), KMAX)
        self.assertAlmostEqual(s.sidebands_1, (2 / math.pi) ** 2, delta=1e-5)
        self.assertEqual(sum(s.upper), 0.0)


class NoiseFactor(unittest.TestCase):
    def source_and_device(self, device):
        p = square(4096)
        src = frozen.source_noise(np.zeros(4096), flat(p), flat(p), np.zeros(4096), KMAX)
        dev = frozen.SourceNoise(device, [0.0] * KMAX, [0.0] * KMAX, 0.0)
        return src, dev

    def test_noiseless_switch_folds_the_source_harmonics(self):
        # Only the source, through an ideal switch, to k = 7:
        # F = 1 + 1/9 + 1/25 + 1/49 (its 3rd, 5th and 7th harmonics count as added noise).
        src, _ = self.source_and_device(0.0)
        nf = frozen.noise_factor({}, [src], t_sim=frozen.T0)
        self.assertAlmostEqual(nf.factor, 1 + 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)
        self.assertAlmostEqual(nf.shares["source_harmonics"], 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)

    def test_total_over_source_part(self):
        # The source's k = +-1 part is 2*(2/pi)^2 = 0.8106; a device that adds 0.8106 * 3
        # at the output makes F = 1 + 3 + the harmonics.
        ref = 2 * (2 / math.pi) ** 2
        src, dev = self.source_and_device(3 * ref)
        nf = frozen.noise_factor({"load": [dev]}, [src], t_sim=frozen.T0)
        self.assertAlmostEqual(nf.reference, ref, delta=1e-5)
        self.assertAlmostEqual(nf.shares["load"], 3.0, delta=1e-4)
        self.assertAlmostEqual(nf.factor, 4 + 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)
        self.assertAlmostEqual(sum(nf.shares.values()), nf.factor - 1, delta=1e-12)
        self.assertAlmostEqual(nf.figure_db, 10 * math.log10(nf.factor), delta=1e-12)

    def test_source_is_taken_at_290_kelvin(self):
        # Simulated at 300 K, the source's densities scale by 290/300 in the
        # reference; the device's share rises by 300/290.
        ref = 2 * (2 / math.pi) ** 2
        src, dev = self.source_and_device(3 * ref)
        nf = frozen.noise_factor({"load": [dev]}, [src], t_sim=300.0)
        self.assertAlmostEqual(nf.shares["load"], 3.0 * 300 / 290, delta=1e-4)
        self.assertAlmostEqual(nf.shares["source_harmonics"], 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)

    def test_extra_paths_add_to_their_share(self):
        ref = 2 * (2 / math.pi) ** 2
        src, dev = self.source_and_device(ref)
        nf = frozen.noise_factor({"quad": [dev]}, [src], extra={"ccs": (0.0, 2 * ref), "quad": (0.5 * ref, 0.0)},
                                 t_sim=frozen.T0)
        self.assertAlmostEqual(nf.shares["ccs"], 2.0, delta=1e-4)
        self.assertAlmostEqual(nf.shares["quad"], 1.5, delta=1e-4)
        # the device's white 1.0 and the extra white 0.5 are the quad's thermal part; ccs is flicker
        self.assertAlmostEqual(nf.parts["quad"][0], 1.5, delta=1e-4)
        self.assertEqual(nf.parts["quad"][1], 0.0)
        self.assertEqual(nf.parts["ccs"][0], 0.0)
        self.assertAlmostEqual(nf.parts["ccs"][1], 2.0, delta=1e-4)

    def test_no_source_or_no_gain_fails(self):
        with self.assertRaisesRegex(frozen.EstimateError, "no signal-source"):
            frozen.noise_factor({}, [], t_sim=300.0)
        dead = frozen.SourceNoise(1.0, [0.0] * KMAX, [0.0] * KMAX, 0.0)
        with self.assertRaisesRegex(frozen.EstimateError, "no gain"):
            frozen.noise_factor({}, [dead], t_sim=300.0)
        with self.assertRaisesRegex(frozen.EstimateError, "temperature"):
            frozen.noise_factor({}, [dead], t_sim=None)


class Weights(unittest.TestCase):
    def test_weight_has_the_output_magnitude_and_the_transfer_sign(self):
        n_out = np.array([4.0, 9.0, 0.0])
        h = np.array([-2.0, 3j, 0.0])
        w = frozen.weight_from_output(n_out, h)
        np.testing.assert_allclose(w, [-2.0, 3j, 0.0], atol=1e-15)

    def test_noise_without_a_transfer_fails_above_the_rounding(self):
        with self.assertRaisesRegex(frozen.EstimateError, "no transfer"):
            frozen.weight_from_output(np.array([1e-20]), np.array([0.0]))
        self.assertEqual(frozen.weight_from_output(np.array([1e-20]), np.array([0.0]), floor=1e-18)[0], 0)

    def test_density_by_least_squares(self):
        s = np.array([2.0, 3.0, 0.0])
        h1 = np.array([1.0, 0.0, 0.0])
        h2 = np.array([2.0j, 5.0, 0.0])
        d = frozen.density([s * abs(h1) ** 2, s * abs(h2) ** 2], [h1, h2])
        np.testing.assert_allclose(d, s, rtol=1e-12)
        with self.assertRaisesRegex(frozen.EstimateError, "none of its transfers"):
            frozen.density([np.array([1.0])], [np.array([0.0])])

    def test_averaged_impedance_is_the_mean_admittance(self):
        z = np.array([1000.0, 2000.0] * 16)
        self.assertAlmostEqual(abs(frozen.averaged_impedance(z)), 4000 / 3, delta=1e-9)

    def test_to_if_output_divides_out_the_source_frequency(self):
        h = np.array([10.0, -20.0])
        z_f = np.array([50.0, 100.0])
        np.testing.assert_allclose(frozen.to_if_output(h, z_f, 1000.0), [200.0, -200.0])

    def test_quasi_static_conversion_gain(self):
        # A current gm*v switched by an ideal square wave into an output whose
        # impedance is 60 Ohm at the RF and 1.5 kOhm (averaged) at the IF:
        # gain = (2/pi) * gm * 1.5 kOhm.
        n = 4096
        gm = 8e-3
        h_rf = square(n) * gm * 60.0
        z_rf = np.full(n, 60.0)
        z_if = np.full(n, 1500.0)
        g = frozen.conversion_gain(h_rf, z_if, z_rf, np.ones(n))
        self.assertAlmostEqual(g, 2 / math.pi * gm * 1500, delta=1e-3)


class CommonSource(unittest.TestCase):
    N = 32

    def test_derivative_of_a_known_harmonic(self):
        theta = frozen.phases(self.N)
        d = frozen.phase_derivative(np.sin(3 * theta) + 0.5 * np.cos(theta))
        np.testing.assert_allclose(d.real, 3 * np.cos(3 * theta) - 0.5 * np.sin(theta), atol=1e-12)
        with self.assertRaisesRegex(frozen.EstimateError, "four samples"):
            frozen.phase_derivative([1.0, 2.0])
        with self.assertRaisesRegex(frozen.EstimateError, "not finite"):
            frozen.phase_derivative([1.0, float("nan"), 0.0, 1.0])

    def test_known_answer(self):
        # charge weight u = U cos(theta), node-to-output transfer H sin(theta):
        # path = -H sin * 2 pi f (-U sin) = 2 pi f H U sin^2, c_0 = pi f H U.
        theta = frozen.phases(self.N)
        f, h, u = 2e9, 800.0, 3e-22
        path = frozen.common_source_weight(u * np.cos(theta), h * np.sin(theta), f)
        self.assertAlmostEqual(frozen.coefficient(path, 0).real / (math.pi * f * h * u), 1.0, delta=1e-9)
        # the sign follows the node's transfer: the other way round, the other sign
        opposite = frozen.common_source_weight(u * np.cos(theta), -h * np.sin(theta), f)
        self.assertAlmostEqual(frozen.coefficient(opposite, 0).real / (math.pi * f * h * u), -1.0, delta=1e-9)

    def test_smooth_charge_sharing_leaves_nothing_at_the_if(self):
        # The node follows the share a(theta) of one switch, and a current into
        # it leaves through the switches as 2a - 1 at the output: the charge
        # given at one crossing comes back at the next, c_0 = 0.
        theta = frozen.phases(self.N)
        a = 0.5 * (1 + np.tanh(2 * np.cos(theta)))
        path = frozen.common_source_weight(200e-15 * a, 1000.0 * (2 * a - 1), 2.42e9)
        self.assertLess(abs(frozen.coefficient(path, 0)), 1e-6 * 2.42e9 * 200e-15 * 1000.0)

    def test_bad_inputs_fail(self):
        with self.assertRaisesRegex(frozen.EstimateError, "same phases"):
            frozen.common_source_weight(np.ones(8), np.ones(16), 1e9)
        with self.assertRaisesRegex(frozen.EstimateError, "LO frequency"):
            frozen.common_source_weight(np.ones(8), np.ones(8), 0.0)

    def test_a_negative_change_only_where_allowed(self):
        src = frozen.source_noise(np.full(8, 1e-9), [np.full(8, 2e-9)], [np.full(8, 2e-9)], np.zeros(8), 1)
        quad = frozen.source_noise(np.full(8, 3e-9), [np.zeros(8)], [np.zeros(8)], np.full(8, 2e-9), 1)
        with self.assertRaisesRegex(frozen.EstimateError, "ccs is negative"):
            frozen.noise_factor({"quad": [quad]}, [src], extra={"ccs": (0.0, -1e-19)}, t_sim=290.0)
        nf = frozen.noise_factor({"quad": [quad]}, [src], extra={"ccs": (0.0, -1e-19)}, t_sim=290.0, signed={"ccs"})
        self.assertLess(nf.shares["ccs"], 0)
        self.assertLess(nf.parts["ccs"][1], 0)
        with self.assertRaisesRegex(frozen.EstimateError, "not above 1"):
            frozen.noise_factor({"quad": [quad]}, [src], extra={"ccs": (0.0, -1e-16)}, t_sim=290.0, signed={"ccs"})


class ThermalAndFlicker(unittest.TestCase):
    """Each share of F - 1 split into its thermal (white) and flicker parts,
    which add to it. The known answers differ by more than a factor of 2
    between the parts and between blocks, so that a doubled part or a
    swapped label fails."""

    def reference_source(self):
        # the source through an ideal switch (sampled finely): its k = +-1 part
        # is the reference 2*(2/pi)^2; its harmonics fold in as white noise
        p = square(4096)
        return frozen.source_noise(np.zeros(4096), flat(p), flat(p), np.zeros(4096), KMAX)

    def check_adds_up(self, nf):
        for name, (thermal, flicker) in nf.parts.items():
            self.assertEqual(nf.shares[name], thermal + flicker, name)
        self.assertAlmostEqual(sum(nf.shares.values()), nf.factor - 1, delta=1e-12)

    def test_white_source_has_no_flicker_part_and_flicker_source_no_thermal_part(self):
        src = self.reference_source()
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * KMAX
        # after the switches: white 3*ref at c_0 (and nothing at the sidebands: its
        # sidebands are those of a flat weight, here given as their output density)
        white = frozen.SourceNoise(3 * ref, zeros, zeros, 0.0)
        flicker = frozen.SourceNoise(0.0, zeros, zeros, 0.5 * ref)
        nf = frozen.noise_factor({"load": [white], "quad": [flicker]}, [src], t_sim=frozen.T0)
        self.assertAlmostEqual(nf.parts["load"][0], 3.0, delta=1e-4)
        self.assertEqual(nf.parts["load"][1], 0.0)
        self.assertEqual(nf.parts["quad"][0], 0.0)
        self.assertAlmostEqual(nf.parts["quad"][1], 0.5, delta=1e-4)
        # the source resistor is white: its harmonics are thermal
        self.assertAlmostEqual(nf.parts["source_harmonics"][0], 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)
        self.assertEqual(nf.parts["source_harmonics"][1], 0.0)
        self.check_adds_up(nf)
        self.assertAlmostEqual(nf.factor, 1 + 3.0 + 0.5 + 1 / 9 + 1 / 25 + 1 / 49, delta=1e-4)

    def test_a_source_ahead_of_the_switches_counts_its_sidebands_as_thermal(self):
        # A gm-like source: its white weight is twice the signal's at every
        # sideband (switched like the signal), so its thermal part is 4 times
        # the source's k = +-1 part and all its harmonics; its flicker weight,
        # 20 through a +1/-0.9 switch (c_0 = 0.05), reaches the IF through c_0
        # alone: (20 * 0.05)^2 over the reference.
        src = self.reference_source()
        ref = 2 * (2 / math.pi) ** 2
        n = 4096
        p = 2.0 * square(n)
        unbalanced = square(n, high=1.0, low=-0.9)  # c_0 = 0.05
        gm = frozen.source_noise(np.zeros(n), flat(p), flat(p), 20.0 * unbalanced, KMAX)
        nf = frozen.noise_factor({"gm": [gm]}, [src], t_sim=frozen.T0)
        harmonics = 1 + 1 / 9 + 1 / 25 + 1 / 49
        self.assertAlmostEqual(nf.parts["gm"][0], 4 * harmonics, delta=1e-3)
        self.assertAlmostEqual(nf.parts["gm"][1], (20.0 * 0.05) ** 2 / ref, delta=1e-5)
        self.check_adds_up(nf)

    def test_parts_of_several_sources_and_an_extra_path_add(self):
        src = self.reference_source()
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * KMAX
        a = frozen.SourceNoise(1.0 * ref, zeros, zeros, 0.25 * ref)
        b = frozen.SourceNoise(0.5 * ref, [0.5 * ref] + zeros[1:], zeros, 2.0 * ref)
        nf = frozen.noise_factor({"load": [a, b]}, [src], extra={"load": (0.125 * ref, 0.0625 * ref)},
                                 t_sim=frozen.T0)
        self.assertAlmostEqual(nf.parts["load"][0], 1.0 + 0.5 + 0.5 + 0.125, delta=1e-4)
        self.assertAlmostEqual(nf.parts["load"][1], 0.25 + 2.0 + 0.0625, delta=1e-4)
        self.check_adds_up(nf)

    def test_the_simulation_temperature_scales_the_source_not_the_parts_split(self):
        src = self.reference_source()
        ref = 2 * (2 / math.pi) ** 2
        zeros = [0.0] * KMAX
        dev = frozen.SourceNoise(2.0 * ref, zeros, zeros, 1.0 * ref)
        nf = frozen.noise_factor({"load": [dev]}, [src], t_sim=300.0)
        self.assertAlmostEqual(nf.parts["load"][0], 2.0 * 300 / 290, delta=1e-4)
        self.assertAlmostEqual(nf.parts["load"][1], 1.0 * 300 / 290, delta=1e-4)
        self.check_adds_up(nf)

    def test_source_noise_parts(self):
        s = frozen.SourceNoise(1.0, [2.0, 4.0], [8.0, 16.0], 32.0)
        self.assertEqual((s.white, s.flicker, s.total), (31.0, 32.0, 63.0))

    def test_missing_or_garbled_input_fails(self):
        src = self.reference_source()
        zeros = [0.0] * KMAX
        dev = frozen.SourceNoise(1.0, zeros, zeros, 1.0)
        for extra, message in (({"ccs": 1e-18}, "white, flicker"),
                               ({"ccs": (1e-18,)}, "white, flicker"),
                               ({"ccs": (1e-18, 2e-18, 3e-18)}, "white, flicker"),
                               ({"ccs": (0.0, "x")}, "not a number"),
                               ({"ccs": (0.0, None)}, "not a number"),
                               ({"ccs": (float("nan"), 0.0)}, "not finite"),
                               ({"ccs": (0.0, float("inf"))}, "not finite"),
                               ({"quad": (-1e-18, 0.0)}, "quad is negative")):
            with self.subTest(extra=extra):
                with self.assertRaisesRegex(frozen.EstimateError, message):
                    frozen.noise_factor({"load": [dev]}, [src], extra=extra, t_sim=frozen.T0)
        with self.assertRaisesRegex(frozen.EstimateError, "not finite"):
            frozen.noise_factor({"load": [frozen.SourceNoise(1.0, zeros, zeros, float("nan"))]}, [src],
                                t_sim=frozen.T0)
        with self.assertRaisesRegex(frozen.EstimateError, "negative"):
            frozen.noise_factor({"load": [frozen.SourceNoise(1.0, zeros, zeros, -1.0)]}, [src], t_sim=frozen.T0)
        with self.assertRaisesRegex(frozen.EstimateError, "not a source's noise"):
            frozen.noise_factor({"load": [1.0]}, [src], t_sim=frozen.T0)
        with self.assertRaisesRegex(frozen.EstimateError, "as many lower as upper"):
            frozen.SourceNoise(1.0, [], [], 0.0)
        with self.assertRaisesRegex(frozen.EstimateError, "as many lower as upper"):
            frozen.SourceNoise(1.0, [0.0, 0.0], [0.0], 0.0)


class Worst(unittest.TestCase):
    def test_residual_picks_the_worst_node_and_phase_in_both_orders(self):
        t = {"lop": np.array([0.7, 0.8, 0.9]), "lon": np.array([0.9, 0.8, 0.7])}
        a = {"lop": np.array([0.7, 0.803, 0.9]), "lon": np.array([0.9, 0.8, 0.706])}
        self.assertEqual(frozen.worst_residual(t, a)[1:], ("lon", 2))
        self.assertAlmostEqual(frozen.worst_residual(t, a)[0], 0.006, delta=1e-12)
        b = {"lop": np.array([0.7, 0.806, 0.9]), "lon": np.array([0.9, 0.8, 0.703])}
        self.assertEqual(frozen.worst_residual(t, b)[1:], ("lop", 1))
        self.assertAlmostEqual(frozen.worst_residual(t, b)[0], 0.006, delta=1e-12)

    def test_residual_sees_a_sign_slip(self):
        # The right magnitude with a swapped sign is a miss, not a match.
        t = {"lop": np.array([0.1, -0.1])}
        self.assertAlmostEqual(frozen.worst_residual(t, {"lop": np.array([-0.1, 0.1])})[0], 0.2, delta=1e-12)

    def test_residual_on_different_nodes_fails(self):
        with self.assertRaisesRegex(frozen.EstimateError, "compares nodes"):
            frozen.worst_residual({"lop": np.zeros(2)}, {"lon": np.zeros(2)})

    def test_steering_picks_the_worst_pair_in_both_orders(self):
        a = frozen.steering({"csp": (0.95e-3, 0.05e-3), "csn": (0.08e-3, 0.92e-3)})
        self.assertEqual(a[1], "csn")
        self.assertAlmostEqual(a[0], 0.92, delta=1e-12)
        b = frozen.steering({"csp": (0.08e-3, 0.92e-3), "csn": (0.95e-3, 0.05e-3)})
        self.assertEqual(b[1], "csp")
        self.assertAlmostEqual(b[0], 0.92, delta=1e-12)

    def test_steering_of_a_dead_pair_fails(self):
        with self.assertRaisesRegex(frozen.EstimateError, "no current"):
            frozen.steering({"csp": (0.0, 0.0)})

    def test_extreme_phases_in_both_orders(self):
        self.assertEqual(frozen.extreme_phases([0.1, 0.4, -0.3, 0.0]), (1, 2))
        self.assertEqual(frozen.extreme_phases([0.1, -0.3, 0.4, 0.0]), (2, 1))


class Drive(unittest.TestCase):
    def test_newton_step_solves_a_known_system(self):
        jac = np.array([[2.0, -1.0], [1.0, 1.0]])
        d = np.array([0.01, -0.02])
        step = frozen.drive_step(jac @ d, np.zeros(2), jac, (1.0, 1.0))
        np.testing.assert_allclose(step, d, rtol=1e-12)

    def test_newton_step_is_clipped(self):
        step = frozen.drive_step([1.0, 0.0], [0.0, 0.0], np.eye(2), (0.05, 1.0))
        np.testing.assert_allclose(step, [0.05, 0.0])

    def test_singular_jacobian_fails(self):
        with self.assertRaisesRegex(frozen.EstimateError, "singular"):
            frozen.drive_step([1.0, 0.0], [0.0, 0.0], [[1.0, 1.0], [1.0, 1.0]], (1.0, 1.0))


class PhaseAverage(unittest.TestCase):
    def test_phases_of_a_sine(self):
        f = 2.42e9
        t = np.linspace(0, 10 / f, 20001)
        y = 0.5 + 0.2 * np.sin(2 * math.pi * f * t)
        v = frozen.phase_average(t, y, f, 2 / f, 5, 8)
        expected = 0.5 + 0.2 * np.sin(2 * math.pi * np.arange(8) / 8)
        np.testing.assert_allclose(v, expected, atol=1e-5)

    def test_periods_outside_the_run_fail(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaisesRegex(frozen.EstimateError, "outside the run"):
            frozen.phase_average(t, np.zeros(100), 2.42e9, 0.5e-9, 4, 8)


if __name__ == "__main__":
    unittest.main()
