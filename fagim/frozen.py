"""Frozen-LO-phase (quasi-static) noise of a switching mixer: the arithmetic.

The mixer is linearised at N phases theta_j = 2*pi*j/N of the LO, with the LO
held still. At each phase, each noise source i has a density S_i(theta) and
a transfer H_i(theta, f) from a unit current across it to the differential
IF output. Quasi-statically, the output is y(t) = p(theta(t)) * xi(t), with
p = H * sqrt(S) and xi a stationary unit noise; with
p(theta) = sum_k c_k exp(j k theta), the output density at f_IF is

    S_y(f_IF) = sum_k |c_k|^2 * S_xi(f_IF - k f_LO).

A source reaches f_IF from k*f_LO - f_IF and k*f_LO + f_IF (k >= 1) through
the coefficient c_{-k} of p taken with H at that frequency, and from f_IF
itself through c_0 (Razavi, "RF Mixers II", noise in active mixers; Enz,
"Low-power Radio Design for the IoT", 9. Mixers, "Conversion Gains"). A
white density weighs every sideband; a flicker density is negligible at
k*f_LO +- f_IF, so it reaches the IF through c_0 alone. For an ideal
square-wave switch c_{+-1} = 2/pi and c_0 = 0.

The DSB noise factor is the total output density over the part that the
source resistance makes at k = +-1 (both sidebands), the source taken at
T0 = 290 K.

Everything here is pure: numbers in, numbers out, no simulator.
"""
import math

import numpy as np

T0 = 290.0  # K, the reference temperature of the noise factor
BOLTZMANN = 1.380649e-23  # J/K


class EstimateError(Exception):
    """Inputs that cannot give a trustworthy estimate."""


def phases(n):
    """The N equally spaced LO phases, in radians."""
    return 2 * math.pi * np.arange(n) / n


def coefficient(p, k):
    """Fourier coefficient c_k of samples p(theta_j), theta_j = 2*pi*j/N:
    p(theta) = sum_k c_k exp(j k theta)."""
    p = np.asarray(p, complex)
    if p.ndim != 1 or len(p) < 2:
        raise EstimateError("a phase function needs at least two samples")
    if not np.all(np.isfinite(p)):
        raise EstimateError("a phase function holds a value that is not finite")
    return complex(np.mean(p * np.exp(-1j * k * phases(len(p)))))


def check_resolution(n, kmax):
    """N phases resolve harmonics -kmax..kmax without folding only if N > 2*kmax."""
    if n <= 2 * kmax:
        raise EstimateError(f"{n} phases cannot resolve LO harmonics up to k = {kmax}: need more than {2 * kmax}")


class SourceNoise:
    """The output density that one source makes at f_IF, split by path.

    white0: |c_0|^2 of the white weight (the source at f_IF itself);
    lower[k-1], upper[k-1]: |c_-k|^2 of the white weight taken with H at
    k*f_LO - f_IF and k*f_LO + f_IF; flicker0: |c_0|^2 of the flicker weight.
    All in V^2/Hz at the output.
    """

    def __init__(self, white0, lower, upper, flicker0):
        self.white0 = float(white0)
        self.lower = [float(v) for v in lower]
        self.upper = [float(v) for v in upper]
        self.flicker0 = float(flicker0)
        if not self.lower or len(self.lower) != len(self.upper):
            raise EstimateError(f"a source's noise needs as many lower as upper sidebands, at least one: "
                                f"{len(self.lower)} and {len(self.upper)}")

    @property
    def sidebands_1(self):
        """The part from k = +-1 (both sidebands next to the LO)."""
        return self.lower[0] + self.upper[0]

    @property
    def white(self):
        """The part of the white (thermal) density: c_0 and every sideband."""
        return self.white0 + sum(self.lower) + sum(self.upper)

    @property
    def flicker(self):
        """The part of the flicker density, through c_0 alone."""
        return self.flicker0

    @property
    def total(self):
        return self.white + self.flicker


def source_noise(white0, white_lower, white_upper, flicker0, kmax):
    """Combine the weights p = H*sqrt(S) of one source over the LO phases.

    white0, flicker0: arrays over phases, the white and flicker weights with
    H at f_IF. white_lower[k-1], white_upper[k-1]: the white weight with H at
    k*f_LO - f_IF and k*f_LO + f_IF, k = 1..kmax (for a source after the
    switches, the same array as white0).
    """
    n = len(white0)
    check_resolution(n, kmax)
    if len(white_lower) != kmax or len(white_upper) != kmax:
        raise EstimateError(f"expected {kmax} sideband weights on each side")
    for p in [flicker0] + list(white_lower) + list(white_upper):
        if len(p) != n:
            raise EstimateError("weights of one source must have the same number of phases")
    lower = [abs(coefficient(white_lower[k - 1], -k)) ** 2 for k in range(1, kmax + 1)]
    upper = [abs(coefficient(white_upper[k - 1], -k)) ** 2 for k in range(1, kmax + 1)]
    return SourceNoise(abs(coefficient(white0, 0)) ** 2, lower, upper, abs(coefficient(flicker0, 0)) ** 2)


def weight_from_output(n_out, h, floor=0.0):
    """The weight p = H*sqrt(S) of a source whose output density at a frozen
    phase is n_out (V^2/Hz) and whose transfer is h: its magnitude is
    sqrt(n_out), exactly as the simulator's noise analysis gives it, and
    its phase is that of h. A source that makes output noise above `floor`
    (the simulator's rounding, V^2/Hz) through a transfer that is exactly
    zero cannot be right, and fails."""
    n_out = np.asarray(n_out, float)
    h = np.asarray(h, complex)
    if np.any(n_out < 0) or not np.all(np.isfinite(n_out)):
        raise EstimateError("an output noise density is negative or not finite")
    mag = np.abs(h)
    n_out = np.where((mag == 0) & (n_out <= floor), 0.0, n_out)
    bad = (mag == 0) & (n_out > 0)
    if np.any(bad):
        raise EstimateError("a source makes output noise where its injected current has no transfer to the output")
    unit = np.where(mag > 0, h / np.where(mag > 0, mag, 1), 0)
    return np.sqrt(n_out) * unit


def density(n_outs, h_outs, floor=0.0):
    """A source's density (A^2/Hz) at each phase, from the output densities
    it makes at several outputs and its transfers to them, by least squares:
    S = sum_o N_o / sum_o |H_o|^2. Exact when the injected current sits where
    the model's noise source does; well conditioned wherever any output sees
    the source. Zero where no output sees it and its noise is below `floor`
    (the simulator's rounding, V^2/Hz)."""
    num = np.sum([np.asarray(n, float) for n in n_outs], axis=0)
    den = np.sum([np.abs(np.asarray(h, complex)) ** 2 for h in h_outs], axis=0)
    if np.any(num < 0) or not np.all(np.isfinite(num)) or not np.all(np.isfinite(den)):
        raise EstimateError("an output noise density or a transfer is negative or not finite")
    num = np.where((den == 0) & (num <= floor), 0.0, num)
    if np.any((den == 0) & (num > 0)):
        raise EstimateError("a source makes output noise where none of its transfers reaches an output")
    return np.where(den > 0, num / np.where(den > 0, den, 1), 0.0)


def averaged_impedance(z):
    """The IF output network as the switches leave it: 1 / c_0 of the
    admittance 1/Z(theta) over the phases.

    The differential output impedance at the IF changes with the LO phase
    (the quad's drains load the outputs more at a crossing), but the IF
    output cannot follow the LO: with a slowly moving output voltage V,
    the time-varying admittance draws its average times V. So the IF sees
    the phase average of the admittance, not of the impedance, and not
    the impedance of each frozen phase."""
    z = np.asarray(z, complex)
    if np.any(z == 0) or not np.all(np.isfinite(z)):
        raise EstimateError("an output impedance is zero or not finite")
    y0 = coefficient(1 / z, 0)
    if y0 == 0:
        raise EstimateError("the phase-averaged output admittance is zero")
    return 1 / y0


def to_if_output(h, z_f, z_if_avg):
    """A frozen-phase transfer h at frequency f, taken to the IF output.

    By Norton, the frozen phase's output is V = Z(theta, f) * I_sc, so
    h / Z(theta, f) is the current the source drives into the shorted
    outputs at that phase; that current reaches the IF output through the
    averaged IF impedance (averaged_impedance). This divides out the output
    network's change from f to f_IF for a source ahead of the switches
    (taken at its own frequency, where the 1 pF loads nearly short the
    output), and its phase dependence at f_IF for every source."""
    z_f = np.asarray(z_f, complex)
    if np.any(z_f == 0):
        raise EstimateError("the output impedance is zero at a source frequency")
    return np.asarray(h, complex) / z_f * z_if_avg


def phase_derivative(p):
    """d p / d theta of samples p(theta_j), theta_j = 2*pi*j/N, taken
    spectrally (exact for harmonics below N/2; the N/2 term is dropped)."""
    p = np.asarray(p, complex)
    n = len(p)
    if p.ndim != 1 or n < 4:
        raise EstimateError("a phase derivative needs at least four samples")
    if not np.all(np.isfinite(p)):
        raise EstimateError("a phase function holds a value that is not finite")
    k = np.fft.fftfreq(n, 1.0 / n)
    if n % 2 == 0:
        k[n // 2] = 0
    return np.fft.ifft(1j * k * np.fft.fft(p))


def common_source_weight(u, h_cs_out, f_lo):
    """The weight of a switch's gate noise through the common-source
    capacitance, over the LO phases.

    The gate noise moves the common-source node by s(theta)*v_n (the frozen
    phases' transfer to that node), so the capacitance C(theta) there holds
    an extra charge C*s*v_n, which the running LO changes at the rate
    2*pi*f_LO * d(C s v_n)/d theta. That current leaves the node into the
    capacitance; the switches supply it as they supply a current drawn from
    the node at that phase, in proportion to their transconductances, and
    h_cs_out (the output per unit current into the node, at f_IF) carries
    it to the output. u = C*s*sqrt(S) is the charge's weight (sqrt(S) the
    noise's density as a drain current through s = H_cs*g); the result adds
    to the direct weight before the Fourier coefficients are taken, so that
    the two paths add with their real phases. Where the switches share the
    current smoothly and the node follows them, the charge given at one
    crossing is taken back at the next and c_0 of the result vanishes; only
    abrupt switching (H. Darabi and A. A. Abidi, "Noise in RF-CMOS mixers: a
    simple physical model", the indirect mechanism) leaves 2 f_LO C v_n."""
    u = np.asarray(u, complex)
    h = np.asarray(h_cs_out, complex)
    if not f_lo > 0:
        raise EstimateError(f"the LO frequency must be positive, not {f_lo!r}")
    if u.shape != h.shape:
        raise EstimateError("the charge weight and the node's transfer must have the same phases")
    return -h * 2 * math.pi * f_lo * phase_derivative(u)


class NoiseFactor:
    """F_DSB, the source's k = +-1 part, and the shares of F - 1 by block,
    each with its thermal (white) and flicker parts: shares[name] =
    parts[name][0] + parts[name][1]."""

    def __init__(self, factor, reference, parts):
        self.factor = factor
        self.reference = reference
        self.parts = parts
        self.shares = {name: thermal + flicker for name, (thermal, flicker) in parts.items()}

    @property
    def figure_db(self):
        return 10 * math.log10(self.factor)


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EstimateError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise EstimateError(f"{what} is not finite")
    return value


def _parts(items, what):
    """Thermal and flicker output densities of a list of SourceNoise."""
    thermal = flicker = 0.0
    for s in items:
        if not isinstance(s, SourceNoise):
            raise EstimateError(f"{what}: {s!r} is not a source's noise")
        white = _finite(s.white, f"{what}: a white density")
        flick = _finite(s.flicker, f"{what}: a flicker density")
        if min([s.white0, s.flicker0] + s.lower + s.upper) < 0:
            raise EstimateError(f"{what}: a source's output density is negative")
        thermal += white
        flicker += flick
    return thermal, flicker


def noise_factor(by_block, source, extra=None, t_sim=None, signed=None):
    """DSB noise factor.

    by_block: {block: [SourceNoise, ...]} for every noise source but the
    signal source's resistance; source: [SourceNoise, ...] of the signal
    source's resistance, simulated at t_sim (K); it is taken at T0 = 290 K.
    extra: {share name: (white, flicker)} output densities for paths
    outside the sources' weights (the common-source flicker term, noise
    left to a time average), each given as its white and its flicker part.
    signed: names in extra that may be negative: a change that a coherent
    sum makes to sources already counted (the common-source path, which can
    oppose a switch's direct path); the factor must still exceed 1.

    The decks simulate the source resistance at the circuit's temperature
    (ngspice 45 reads a resistor's temp= instance parameter as an offset
    from it), so its densities are scaled by T0/t_sim here.

    F = total / (source at k = +-1). The source at k = 0 and |k| >= 2 is noise
    that the mixer adds (it folds in through the switches' harmonics), in the
    share "source_harmonics"; the shares sum to F - 1.

    Each share is split into its thermal part (the white densities: through
    c_0 and, for a source ahead of the switches, every sideband k*f_LO -+
    f_IF) and its flicker part (the flicker densities, through c_0 alone):
    NoiseFactor.parts, whose two parts add to NoiseFactor.shares.
    """
    if t_sim is None or not t_sim > 0:
        raise EstimateError("the simulation temperature (K) is needed to take the source at 290 K")
    if not source:
        raise EstimateError("there is no signal-source resistance among the noise sources")
    scale = T0 / t_sim
    _, src_flicker = _parts(source, "the signal source")
    reference = scale * sum(s.sidebands_1 for s in source)
    if not reference > 0:
        raise EstimateError("the signal source makes no output noise at k = +-1: no gain from the RF input")
    parts = {}
    for block, items in by_block.items():
        thermal, flicker = _parts(items, f"block {block}")
        parts[block] = (thermal / reference, flicker / reference)
    # the source's own k = +-1 part is the reference; the rest of its white noise folds in
    parts["source_harmonics"] = (scale * sum(s.white - s.sidebands_1 for s in source) / reference,
                                 scale * src_flicker / reference)
    for name, value in (extra or {}).items():
        if not isinstance(value, (tuple, list)) or len(value) != 2:
            raise EstimateError(f"the extra output density {name} must be given as its (white, flicker) parts, "
                                f"not {value!r}")
        white, flicker = (_finite(v, f"the extra output density {name}") for v in value)
        if (white < 0 or flicker < 0) and name not in (signed or ()):
            raise EstimateError(f"the extra output density {name} is negative")
        thermal0, flicker0 = parts.get(name, (0.0, 0.0))
        parts[name] = (thermal0 + white / reference, flicker0 + flicker / reference)
    factor = 1 + sum(thermal + flicker for thermal, flicker in parts.values())
    if not factor > 1:
        raise EstimateError(f"the noise factor comes out at {factor:g}, not above 1")
    return NoiseFactor(factor, reference, parts)


def phase_average(t, y, f, t0, periods, n):
    """The waveform y (piecewise linear in t) at n phases of f, averaged
    over `periods` whole periods from t0: y at t0 + (m + j/n)/f."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if periods < 1 or n < 2:
        raise EstimateError("phase averaging needs at least one period and two phases")
    times = t0 + (np.arange(periods)[:, None] + np.arange(n)[None, :] / n) / f
    if times.min() < t[0] or times.max() > t[-1]:
        raise EstimateError(f"the LO periods from {t0:g} s lie outside the run {t[0]:g} .. {t[-1]:g} s")
    return np.interp(times, t, y).mean(axis=0)


def worst_residual(targets, achieved):
    """Largest |achieved - target| over phases and nodes.

    targets, achieved: {node: array over phases}. Returns (value, node,
    phase index)."""
    worst = (-1.0, None, None)
    if set(targets) != set(achieved):
        raise EstimateError(f"the residual compares nodes {sorted(targets)} with {sorted(achieved)}")
    for node in sorted(targets):
        a = np.asarray(achieved[node], float)
        b = np.asarray(targets[node], float)
        if a.shape != b.shape:
            raise EstimateError(f"node {node}: {a.shape[0] if a.ndim else 0} phases achieved, {b.shape[0]} targets")
        err = np.abs(a - b)
        j = int(np.argmax(err))
        if err[j] > worst[0]:
            worst = (float(err[j]), node, j)
    return worst


def extreme_phases(v_diff):
    """The phase indices of the largest and the smallest differential LO."""
    v = np.asarray(v_diff, float)
    return int(np.argmax(v)), int(np.argmin(v))


def steering(pair_currents):
    """Worst steering over pairs: each pair's larger current over its sum.

    pair_currents: {pair name: (i_a, i_b)} at one phase (drain currents,
    either sign convention, same for both). Returns (fraction, pair)."""
    worst = (2.0, None)
    for name in sorted(pair_currents):
        i_a, i_b = (abs(float(i)) for i in pair_currents[name])
        total = i_a + i_b
        if not total > 0:
            raise EstimateError(f"pair {name} carries no current")
        share = max(i_a, i_b) / total
        if share < worst[0]:
            worst = (share, name)
    return worst


def drive_step(target, value, jacobian, limits):
    """One Newton step of the frozen-phase drive: solve J * d = target - value
    for the drive change d, each element clipped to +-limits."""
    jac = np.asarray(jacobian, float)
    err = np.asarray(target, float) - np.asarray(value, float)
    if jac.shape != (len(err), len(err)):
        raise EstimateError(f"a {jac.shape} Jacobian for {len(err)} targets")
    det = np.linalg.det(jac)
    scale = np.prod(np.max(np.abs(jac), axis=1))
    if not np.isfinite(det) or abs(det) <= 1e-9 * scale:
        raise EstimateError("the frozen-phase drive cannot move the quad-gate voltages independently "
                            "(singular Jacobian)")
    step = np.linalg.solve(jac, err)
    return np.clip(step, -np.asarray(limits, float), np.asarray(limits, float))


def conversion_gain(h_out_rf, z_if, z_rf, v_pins_rf):
    """Quasi-static voltage conversion gain: the IF output (at the IF of
    z_if) over the RF voltage across the input pins, for an RF tone at
    f_LO + f_IF.

    h_out_rf: output per unit source EMF at f_RF, at each phase;
    z_if, z_rf: differential output impedance at f_IF and f_RF, each phase;
    v_pins_rf: pin voltage per unit source EMF at f_RF."""
    at_if = to_if_output(h_out_rf, z_rf, averaged_impedance(z_if))
    out = abs(coefficient(at_if, -1))
    pins = abs(coefficient(v_pins_rf, 0))
    if not pins > 0:
        raise EstimateError("no RF voltage reaches the input pins")
    return out / pins
