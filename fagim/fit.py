"""Least-squares fits of the behavioural model of the mixer core to DC
sweeps of its transistors, one set a corner.

The core's parts as the model carries them: each side's transconductor, a
cubic in its gate offset whose coefficients follow its drain voltage; each
quad device, as the EKV interpolation of one NMOS; the PMOS loads, a
polynomial in their source-drain voltage and the steered gate about the
output common mode; and each side's bleeders, a polynomial in the
common-source voltage and the steered gate. Each fit returns its parameters
and a residual; check_residual fails where a residual exceeds its bound.
"""
import math
import numbers

import numpy as np

from fagim import tones

ITERATIONS = 200          # most Levenberg-Marquardt steps of fit_ekv
STEP_TOLERANCE = 1e-9     # converged when no parameter moves more than this times (|p| + 1)


class FitError(Exception):
    """A sweep or fit that cannot give trustworthy model parameters."""


def read_sweep(path, names):
    """Read an ngspice wrdata file of a .dc analysis of the real vectors
    `names` (columns: sweep, value, sweep, value, ...). Returns
    {name: values} and the swept variable as "sweep". Fails as
    tones.read_columns does, on fewer than 5 points, and where the sweep
    does not move one way at every point (more than one block, as a .dc
    with two sources writes)."""
    try:
        x, data = tones.read_columns(path, names, scale="sweep value", least=5)
    except tones.WaveformError as err:
        raise FitError(f"sweep: {err}") from None
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise FitError(f"sweep: {path}: the sweep does not move one way at every point (more than one block?)")
    out = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    out["sweep"] = x
    return out


def read_stepped_sweeps(paths, steps, name, center):
    """DC sweeps of one current `name`, one file for each step of a second
    source (paths and steps in one order). Returns (x, step, i),
    concatenated: the swept voltage less `center`, the step and the
    current. Fails as read_sweep does, where files and steps differ in
    number or are fewer than 3, and where the sweeps do not share one grid."""
    if len(paths) != len(steps) or len(paths) < 3:
        raise FitError(f"{len(paths)} sweeps for {len(steps)} steps: need one a step, at least 3")
    x, step, i, grid = [], [], [], None
    for path, value in zip(paths, steps):
        data = read_sweep(path, [name])
        if grid is None:
            grid = data["sweep"]
        elif len(data["sweep"]) != len(grid) or not np.allclose(data["sweep"], grid, rtol=0, atol=1e-9):
            raise FitError(f"sweep: {path}: not on the grid of {paths[0]}")
        x.append(data["sweep"] - center)
        step.append(np.full(len(grid), float(value)))
        i.append(data[name])
    return np.concatenate(x), np.concatenate(step), np.concatenate(i)


def _arrays(least, **named):
    """The inputs as float arrays of one length, at least `least` points, all finite."""
    arrays = {name: np.asarray(value, float) for name, value in named.items()}
    shapes = {name: a.shape for name, a in arrays.items()}
    if any(a.ndim != 1 for a in arrays.values()) or len(set(shapes.values())) != 1:
        raise FitError(f"inputs not of one length: {', '.join(f'{k} {v}' for k, v in shapes.items())}")
    for name, a in arrays.items():
        if len(a) < least:
            raise FitError(f"{len(a)} points, fewer than {least}")
        if not np.all(np.isfinite(a)):
            raise FitError(f"a value of {name} is not finite")
    return arrays.values()


def fit_transconductor(v, i):
    """Fit the odd part of one side's current i against its gate offset v
    (V_GS - V_GS0): g1 v + g3 v^3 + g5 v^5, g5 a nuisance term. The pair
    cancels the even part, so i at -v comes from linear interpolation and
    only (i(v) - i(-v))/2 is fitted, over the range that both signs cover.
    The even part is fitted too, g2 v^2 + g4 v^4 (g4 a nuisance term).
    Returns {"i0", "g1", "g2", "g3", "g4", "g5", "residual"}, residual =
    rms of the odd part's misfit over the largest odd current."""
    v, i = _arrays(7, v=v, i=i)
    if not np.all(np.diff(v) > 0):
        raise FitError("the gate voltage does not rise at every point")
    low, high = -v[0], v[-1]
    if not (low > 0 and high > 0):
        raise FitError(f"the gate offset spans {v[0]:g} .. {v[-1]:g} V, not both signs")
    if abs(high - low) > 0.1 * max(low, high):
        raise FitError(f"the gate offset spans {v[0]:g} .. {v[-1]:g} V, not symmetric about 0 within 10 %")
    reach = min(low, high)
    inside = np.abs(v) <= reach * (1 + 1e-12)
    w = v[inside]
    odd = (i[inside] - np.interp(-w, v, i)) / 2
    peak = np.max(np.abs(odd))
    if not peak > 1e-9 * np.max(np.abs(i)):    # rounding of an even current, not an odd part
        raise FitError("the current has no odd part: the device does not respond to its gate")
    x = w / reach    # scaled so that the three columns have like norms
    basis = np.column_stack([x, x ** 3, x ** 5])
    c = np.linalg.lstsq(basis, odd, rcond=None)[0]
    misfit = odd - basis @ c
    # The even part, (i(v) + i(-v))/2 - i0 = g2 v^2 + g4 v^4: common to both
    # sides, it is what the pair hands on as common mode (the two tones'
    # beat), which the output's common-mode loop answers.
    i0 = float(np.interp(0.0, v, i))
    even = (i[inside] + np.interp(-w, v, i)) / 2 - i0
    e = np.linalg.lstsq(np.column_stack([x ** 2, x ** 4]), even, rcond=None)[0]
    return {"i0": i0, "g1": float(c[0] / reach), "g2": float(e[0] / reach ** 2), "g3": float(c[1] / reach ** 3),
            "g4": float(e[1] / reach ** 4), "g5": float(c[2] / reach ** 5),
            "residual": float(np.sqrt(np.mean(misfit ** 2)) / peak)}


COEFFICIENTS = ("i0", "g1", "g2", "g3")


def fit_transconductor_drain(v, w, i):
    """One side's current i against its gate offset v, swept at several
    drain offsets w (V_DS - V_DS0), as i = c0(w) + c1(w) v + c2(w) v^2 +
    c3(w) v^3: each sweep fitted by fit_transconductor, and each of its
    coefficients i0, g1, g2, g3 then as a quadratic in w by least squares.
    Returns {"i0", "g1", "g2", "g3"} at w = 0, their drain terms {"i0_w1",
    "i0_w2", "g1_w1", ...} (per V and per V^2), "residual" (the largest of
    the sweeps' residuals) and "drain_residual" (the largest rms misfit of
    a quadratic over the largest magnitude of its coefficient)."""
    v, w, i = _arrays(35, v=v, w=w, i=i)
    steps = np.unique(w)
    if len(steps) < 5:
        raise FitError(f"{len(steps)} drain voltages, fewer than 5")
    if not (steps[0] < 0 < steps[-1]):
        raise FitError(f"the drain offset spans {steps[0]:g} .. {steps[-1]:g} V, not both signs")
    rows, residual = [], 0.0
    for step in steps:
        at = w == step
        order = np.argsort(v[at])
        r = fit_transconductor(v[at][order], i[at][order])
        rows.append([r[name] for name in COEFFICIENTS])
        residual = max(residual, r["residual"])
    rows = np.array(rows)
    basis = np.column_stack([np.ones_like(steps), steps, steps ** 2])
    out = {"residual": residual, "drain_residual": 0.0}
    for k, name in enumerate(COEFFICIENTS):
        c = np.linalg.lstsq(basis, rows[:, k], rcond=None)[0]
        misfit = rows[:, k] - basis @ c
        out.update({name: float(c[0]), f"{name}_w1": float(c[1]), f"{name}_w2": float(c[2])})
        out["drain_residual"] = max(out["drain_residual"],
                                    float(np.sqrt(np.mean(misfit ** 2)) / np.max(np.abs(rows[:, k]))))
    return out


DIBL_SMOOTH = 0.01        # V: |vd - vs| is taken as sqrt((vd - vs)^2 + d^2) - d, smooth at vd = vs


def drain_source(vs, vd):
    """|vd - vs|, smoothed at zero, as the DIBL term of the model takes it."""
    v = np.asarray(vd, float) - np.asarray(vs, float)
    return np.sqrt(v * v + DIBL_SMOOTH ** 2) - DIBL_SMOOTH


def ekv_current(vg, vs, vd, ispec, vt0, n, ut, sigma=0.0, sigma2=0.0):
    """EKV drain current of one NMOS, bulk at 0 V: ispec (F(vp - vs) - F(vp - vd)),
    F(u) = ln^2(1 + exp(u / 2ut)), pinch-off voltage
    vp = (vg - vt0 + sigma w - sigma2 w^2) / n, w = |vd - vs|: the threshold
    falls with the drain-source voltage (DIBL), by sigma per volt at first and
    less as w grows."""
    w = drain_source(vs, vd)
    vp = (np.asarray(vg, float) - vt0 + sigma * w - sigma2 * w * w) / n
    forward = np.logaddexp(0, (vp - np.asarray(vs, float)) / (2 * ut)) ** 2
    reverse = np.logaddexp(0, (vp - np.asarray(vd, float)) / (2 * ut)) ** 2
    return ispec * (forward - reverse)


def _ekv_log(p, vg, vs, vd, ut, jacobian=False):
    """ln of the EKV current at the parameters p = (ln ispec, vt0, n, sigma,
    sigma2), and optionally its derivatives by p (one row a point)."""
    lnispec, vt0, n, sigma, sigma2 = p
    w = drain_source(vs, vd)
    dibl = sigma * w - sigma2 * w * w
    vp = (vg - vt0 + dibl) / n
    xf, xr = (vp - vs) / (2 * ut), (vp - vd) / (2 * ut)
    lf, lr = np.logaddexp(0, xf), np.logaddexp(0, xr)
    difference = lf ** 2 - lr ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        value = lnispec + np.log(difference)
    if not jacobian:
        return value
    # dF/dx = 2 ln(1 + e^x) / (1 + e^-x); xf and xr move together with vp:
    # dx/dvt0 = -1/(2 ut n), dx/dn = -(vg - vt0 + dibl)/(2 ut n^2), dx/dsigma = w/(2 ut n),
    # dx/dsigma2 = -w^2/(2 ut n).
    slope = (2 * lf * np.exp(xf - lf) - 2 * lr * np.exp(xr - lr)) / difference
    return value, np.column_stack([np.ones_like(vg), -slope / (2 * ut * n),
                                   -slope * (vg - vt0 + dibl) / (2 * ut * n * n),
                                   slope * w / (2 * ut * n), -slope * w * w / (2 * ut * n)])


def _start(vg, vs, vd, lni, ut):
    """A first guess: the best of a grid of n and vt0 (no DIBL), each with its best ln ispec."""
    best = (math.inf, None)
    for n in (1.1, 1.3, 1.6, 2.0, 2.5):
        for vt0 in np.arange(vg.min() - 1.0, vg.max() + 0.5, 0.01):
            shape = _ekv_log((0.0, vt0, n, 0.0, 0.0), vg, vs, vd, ut)
            if not np.all(np.isfinite(shape)):
                continue
            lnispec = np.mean(lni - shape)
            cost = np.sum((shape + lnispec - lni) ** 2)
            if cost < best[0]:
                best = (cost, np.array([lnispec, vt0, n, 0.0, 0.0]))
    if best[1] is None:
        raise FitError("no start: the EKV model gives no finite current at the bias points")
    return best[1]


def fit_ekv(vg, vs, vd, i, ut, floor=1e-6, start=None):
    """Fit ispec, vt0, n, sigma and sigma2 of ekv_current to drain currents i
    at the bias points (vg, vs, vd): Levenberg-Marquardt on (ln ispec, vt0,
    n, sigma, sigma2),
    minimising the sum of (ln I_model - ln i)^2 over the points with
    i > floor. Starts from `start` ({"ispec", "vt0", "n"}, optionally "sigma"
    and "sigma2") or from the best point of a coarse grid. Returns {"ispec",
    "vt0", "n", "sigma", "sigma2", "residual", "points"}, residual = rms of ln I_model - ln i over the points used."""
    vg, vs, vd, i = _arrays(1, vg=vg, vs=vs, vd=vd, i=i)
    if not (math.isfinite(ut) and ut > 0):
        raise FitError(f"thermal voltage {ut!r} V is not positive")
    used = i > floor
    if np.count_nonzero(used) < 10:
        raise FitError(f"{np.count_nonzero(used)} points above {floor:g} A, fewer than 10")
    vg, vs, vd, lni = vg[used], vs[used], vd[used], np.log(i[used])
    if np.any(vd <= vs):
        # The model's current has the sign of vd - vs at any parameters.
        k = int(np.argmax(vd <= vs))
        raise FitError(f"{np.count_nonzero(vd <= vs)} points above {floor:g} A have the drain at or below the "
                       f"source (first: vg {vg[k]:g}, vs {vs[k]:g}, vd {vd[k]:g} V): source and drain swapped?")
    if start is None:
        p = _start(vg, vs, vd, lni, ut)
    elif start["ispec"] > 0 and start["n"] > 0:
        p = np.array([math.log(start["ispec"]), start["vt0"], start["n"], start.get("sigma", 0.0),
                      start.get("sigma2", 0.0)], float)
    else:
        raise FitError(f"start ispec {start['ispec']!r} A or n {start['n']!r} is not positive")
    r = _ekv_log(p, vg, vs, vd, ut) - lni
    cost = r @ r
    if not math.isfinite(cost):
        raise FitError("the start gives no finite current at the bias points")
    damping = 1e-3
    for _ in range(ITERATIONS):
        _, jac = _ekv_log(p, vg, vs, vd, ut, jacobian=True)
        normal, gradient = jac.T @ jac, jac.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = p + step
            r_trial = _ekv_log(trial, vg, vs, vd, ut) - lni if trial[2] > 0 else np.array([math.inf])
            cost_trial = r_trial @ r_trial
            if math.isfinite(cost_trial) and cost_trial < cost:
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                break    # no step lowers the cost: a minimum to rounding
        if damping > 1e12 or np.all(np.abs(step) <= STEP_TOLERANCE * (np.abs(p) + 1)):
            break
    else:
        raise FitError(f"the EKV fit does not converge in {ITERATIONS} steps")
    with np.errstate(over="ignore"):
        ispec, vt0, n, sigma, sigma2 = (float(np.exp(p[0])), float(p[1]), float(p[2]), float(p[3]),
                                        float(p[4]))
    if not (1 <= n <= 3 and ispec > 0 and math.isfinite(ispec) and math.isfinite(vt0)
            and -0.05 <= sigma <= 0.5 and abs(sigma2) <= 1):
        raise FitError(f"EKV fit out of physical range: ispec {ispec:.3g} A, vt0 {vt0:.3g} V, n {n:.3g}, "
                       f"sigma {sigma:.3g}, sigma2 {sigma2:.3g} 1/V")
    return {"ispec": ispec, "vt0": vt0, "n": n, "sigma": sigma, "sigma2": sigma2, "residual": float(np.sqrt(np.mean(r ** 2))),
            "points": int(len(r))}


def fit_load(u, i, degree):
    """Fit one PMOS load's current i against u = V_SD - V_SD0 by the
    polynomial sum k_j u^j, j = 0..degree (fitted on a scaled variable,
    returned as plain coefficients in u). Returns {"coeffs", "residual",
    "u_min", "u_max"}, residual = rms misfit over the largest |i|."""
    if not (isinstance(degree, numbers.Integral) and 1 <= degree <= 7):
        raise FitError(f"degree {degree!r} is not 1 .. 7")
    u, i = _arrays(degree + 3, u=u, i=i)
    if len(np.unique(u)) <= degree:
        raise FitError(f"{len(np.unique(u))} distinct voltages cannot fix a polynomial of degree {degree}")
    peak = np.max(np.abs(i))
    if not peak > 0:
        raise FitError("the load carries no current")
    series = np.polynomial.Polynomial.fit(u, i, degree)
    coeffs = np.zeros(degree + 1)
    converted = series.convert().coef
    coeffs[:len(converted)] = converted
    misfit = i - np.polynomial.polynomial.polyval(u, coeffs)
    return {"coeffs": [float(c) for c in coeffs], "residual": float(np.sqrt(np.mean(misfit ** 2)) / peak),
            "u_min": float(u.min()), "u_max": float(u.max())}


def fit_load_gate(u, p, i, degree, cross_degree):
    """The steered load's gate moves with the common-mode loop: the loads'
    current as a polynomial in u = V_SD - V_SD0 and p = V_PCM - V_PCM0,
    i = sum_k k_k u^k (k <= degree) + p sum_j m_j u^j (j <= cross_degree)
    + m_p2 p^2, by least squares over the points (u, p). Returns {"coeffs"
    (k_0..), "cross" (m_0..), "p2", "residual" (rms over max |i|), "u_min",
    "u_max", "p_min", "p_max"}."""
    u, p, i = _arrays(degree + cross_degree + 5, u=u, p=p, i=i)
    if not (1 <= degree <= 7 and 0 <= cross_degree <= degree):
        raise FitError(f"degrees {degree} and {cross_degree} outside 1..7 and 0..degree")
    if len(np.unique(np.round(p, 9))) < 3:
        raise FitError("the gate voltage takes fewer than 3 values: p and p^2 cannot be told apart")
    su, sp = max(np.max(np.abs(u)), 1e-12), max(np.max(np.abs(p)), 1e-12)
    x, y = u / su, p / sp
    columns = [x ** k for k in range(degree + 1)] + [y * x ** j for j in range(cross_degree + 1)] + [y * y]
    basis = np.column_stack(columns)
    scaled, *_ = np.linalg.lstsq(basis, i, rcond=None)
    fitted = basis @ scaled
    coeffs = [float(scaled[k] / su ** k) for k in range(degree + 1)]
    cross = [float(scaled[degree + 1 + j] / (sp * su ** j)) for j in range(cross_degree + 1)]
    p2 = float(scaled[-1] / sp ** 2)
    scale = np.max(np.abs(i))
    if not scale > 0:
        raise FitError("the load current is zero at every point")
    return {"coeffs": coeffs, "cross": cross, "p2": p2,
            "residual": float(np.sqrt(np.mean((i - fitted) ** 2)) / scale),
            "u_min": float(u.min()), "u_max": float(u.max()), "p_min": float(p.min()), "p_max": float(p.max())}


BLEED_DEGREE, BLEED_CROSS_DEGREE = 2, 1


def fit_bleeder(w, p, i):
    """One side's bleeders as one current from VDD into the common-source
    node, against w = V_CS - V_CS0 and the steered gate's move p = V_PCM -
    V_PCM0: i = ib0 + ib1 w + ib2 w^2 + p (nb0 + nb1 w) + nb_p2 p^2, by
    least squares (fit_load_gate). Fails where the current does not flow
    from VDD at every point, or where it rises with the node voltage or
    with the gate at the middle (a PMOS's current falls with both). Returns
    {"ib0", "ib1", "ib2", "nb0", "nb1", "nb_p2", "residual", "w_min",
    "w_max", "p_min", "p_max"}."""
    w, p, i = _arrays(12, w=w, p=p, i=i)
    if not np.all(i > 0):
        raise FitError(f"the bleeder current is {i.min():.3g} A at least: it does not flow from VDD at every point")
    r = fit_load_gate(w, p, i, BLEED_DEGREE, BLEED_CROSS_DEGREE)
    (ib0, ib1, ib2), (nb0, nb1) = r["coeffs"], r["cross"]
    if not ib1 < 0:
        raise FitError(f"the bleeder current rises {ib1 * 1e3:.3g} mA/V with the common-source voltage: "
                       "node and current the wrong way round?")
    if not nb0 < 0:
        raise FitError(f"the bleeder current rises {nb0 * 1e3:.3g} mA/V with the steered gate: "
                       "the gate's move the wrong way round?")
    return {"ib0": ib0, "ib1": ib1, "ib2": ib2, "nb0": nb0, "nb1": nb1, "nb_p2": r["p2"],
            "residual": r["residual"], "w_min": r["u_min"], "w_max": r["u_max"],
            "p_min": r["p_min"], "p_max": r["p_max"]}


def fit_rational(f, h, zeros=2, poles=2, iterations=20):
    """A transfer h(f) (complex, at frequencies f) as a ratio of polynomials
    in s = j 2 pi f, (b_0 + b_1 s + ...)/(1 + t_1 s + ...), by
    Sanathanan-Koerner iteration: linear least squares on h (1 + sum t s^j)
    = sum b s^i, each pass weighted by the previous denominator (a fixed
    number of passes). Returns {"b": [b_0, ...], "t": [t_1, ...], "poles"
    (Hz, complex), "residual"}, the residual the rms of |h_fit / h - 1|.
    Fails where a pole lies in the right half plane."""
    f, = _arrays(zeros + poles + 3, f=f)
    h = np.asarray(h, complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise FitError("the transfer must be finite, non-zero and one value a frequency")
    s = 2j * math.pi * f
    weight = np.ones(len(f))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** j for j in range(1, poles + 1)]
        a = np.column_stack(columns) / weight[:, None]
        rows = np.vstack([a.real, a.imag])
        rhs = np.concatenate([(h / weight).real, (h / weight).imag])
        scale = np.max(np.abs(rows), axis=0)
        x, *_ = np.linalg.lstsq(rows / scale, rhs, rcond=None)
        x = x / scale
        b, t = x[:zeros + 1], np.concatenate([[1.0], x[zeros + 1:]])
        weight = np.abs(sum(t[j] * s ** j for j in range(poles + 1)))
    fitted = sum(b[k] * s ** k for k in range(zeros + 1)) / sum(t[j] * s ** j for j in range(poles + 1))
    roots = np.roots(t[::-1]) / (2 * math.pi)
    if np.any(roots.real >= 0):
        raise FitError(f"the transfer's poles {', '.join(f'{r:.3g}' for r in roots)} Hz: one is not stable")
    return {"b": [float(v) for v in b], "t": [float(v) for v in t[1:]], "poles": roots,
            "residual": float(np.sqrt(np.mean(np.abs(fitted / h - 1) ** 2)))}


def check_residual(name, residual, bound):
    """Fail where a fit's residual exceeds its bound or is not finite;
    otherwise the line that the bench prints."""
    if not (math.isfinite(residual) and residual <= bound):
        raise FitError(f"{name}: residual {residual:.3g} over its bound {bound:.3g}")
    return f"fit {name} residual {residual:.3g} (bound {bound:.3g})"
