"""The noise bench's frozen-phase drive and the results it reads back: the
transient's settled quad-gate voltages, the DC sweeps and Newton runs that
reproduce them, the .ac transfers, the kit check and the runs at each
phase (Phases)."""
import os

import numpy as np

from fagim import frozen, ngspice, tones
from fagim.noise_design import (BenchError, DRIFT_LIMIT, DRIFT_PERIODS, Design, F_IF_GAIN, F_LO, F_RF, KMAX,
                                MARKER, MOS_ACROSS, PHASES, RES_ACROSS, SOLVE_ITERATIONS, SOLVE_LIMIT,
                                SOLVE_STEP, SOLVE_TOLERANCE, SWEEP_ITC, T_STOP, WINDOW_PERIODS, is_flicker,
                                make_owners, split_noise)
from fagim.noise_decks import TRAN_VECTORS, ac_plan, newton_deck, nodesets, op_params, sweep_deck, write


def read_ac(folder, design, j):
    """Transfers at phase j: {(node, kind): {output: complex array over its frequencies}}."""
    path = os.path.join(folder, f"ac_{j}.dat")
    blocks = ngspice.read_wrdata_blocks(path, len(design.outputs))
    plan = ac_plan(design)
    if len(blocks) != len(plan):
        raise BenchError(f"{path}: {len(blocks)} AC blocks, expected {len(plan)}")
    out = {}
    for (node, kind, freqs), (f, data) in zip(plan, blocks):
        if len(f) != len(freqs) or np.max(np.abs(np.asarray(f) / np.asarray(freqs) - 1)) > 1e-6:
            raise BenchError(f"{path}: the block of {node} ({kind}) is at {list(f)} Hz, expected {freqs}")
        out[(node, kind)] = {o: data[:, i] for i, (o, _) in enumerate(design.outputs)}
    return out


KIND_POINTS = {"if": 1, "lower": KMAX, "upper": KMAX, "gain_if": 1, "gain_rf": 1, "rf": 1}


def transfer(ac, node, kind, output):
    """V(output) per unit current into node; zero into an AC ground."""
    if node in Design.AC_GROUND:
        return np.zeros(KIND_POINTS[kind], complex)
    return ac[(node, kind)][output]


def source_transfer(ac, src, kind, output):
    """Signed transfer of a source's current (leaving a, entering b) to an output."""
    return transfer(ac, src.b, kind, output) - transfer(ac, src.a, kind, output)



def read_sweeps(folder):
    out = []
    for name in ("sweep0.dat", "sweep1.dat"):
        v, w = tones.read_wrdata(os.path.join(folder, name), ["lop", "lon"])
        out.append((v, w["lop"], w["lon"]))
    return out


# ---------------------------------------------------------------- the steps

def initial_drive(sweeps, targets):
    """First guess of (half-drive vdh, tail current itc) at each phase from
    two DC sweeps of vdh, at itc = 0 and SWEEP_ITC."""
    (v0, p0, n0), (v1, p1, n1) = sweeps
    d0 = p0 - n0
    if not np.all(np.diff(d0) > 0):
        raise BenchError("V(LOP) - V(LON) does not rise with the pair-gate drive at every point of the DC sweep")
    out = []
    for lop, lon in zip(targets["lop"], targets["lon"]):
        vdh = float(np.interp(lop - lon, d0, v0))
        cm0 = float(np.interp(vdh, v0, (p0 + n0) / 2))
        cm1 = float(np.interp(vdh, v1, (p1 + n1) / 2))
        if cm1 == cm0:
            raise BenchError("the tail current does not move the quad-gate common mode")
        out.append([vdh, SWEEP_ITC * ((lop + lon) / 2 - cm0) / (cm1 - cm0)])
    return np.array(out)


def solve_drive(env, design, targets, vcm):
    """Newton iterations on (vdh, itc) at each phase until both quad-gate
    voltages match the transient's within SOLVE_TOLERANCE, or
    SOLVE_ITERATIONS have run (the noise runs' own operating points give
    the residual that is checked)."""
    folder = env["SIGNOFF_DIR"]
    ngspice.run(write(folder, "solve_sweep.sp", sweep_deck(env, design, float(np.mean(vcm)))), folder, MARKER)
    nodeset = nodesets(os.path.join(folder, "solve_op.raw"))
    drives = initial_drive(read_sweeps(folder), targets)
    keys = (f"v({design.lop})", f"v({design.lon})")
    for iteration in range(SOLVE_ITERATIONS):
        name = f"solve_{iteration}.sp"
        log = ngspice.run(write(folder, name, newton_deck(env, design, vcm, drives, nodeset)), folder, MARKER)
        groups = ngspice.read_prints(log, "fagim-point")
        worst = 0.0
        new = drives.copy()
        for j in range(PHASES):
            vals = []
            for k in range(3):
                g = groups.get(3 * j + k, {})
                if keys[0] not in g or keys[1] not in g:
                    raise BenchError(f"{name}: no quad-gate voltages printed for phase {j}")
                vals.append(np.array([g[keys[0]], g[keys[1]]]))
            target = np.array([targets["lop"][j], targets["lon"][j]])
            worst = max(worst, float(np.max(np.abs(vals[0] - target))))
            jac = np.column_stack([(vals[1] - vals[0]) / SOLVE_STEP[0], (vals[2] - vals[0]) / SOLVE_STEP[1]])
            new[j] = drives[j] + frozen.drive_step(target, vals[0], jac, SOLVE_LIMIT)
        if worst <= SOLVE_TOLERANCE:
            break
        drives = new
    return drives, nodeset


def check_settled(drifts):
    """Fail on the signal whose cycle average moved most, if it moved more
    than DRIFT_LIMIT between the last two spans of DRIFT_PERIODS LO periods."""
    name = max(drifts, key=lambda k: abs(drifts[k]))
    if abs(drifts[name]) > DRIFT_LIMIT:
        raise BenchError(f"the cycle-averaged {name} still moves {drifts[name] * 1e3:.2f} mV between the last two "
                         f"spans of {DRIFT_PERIODS} LO periods (limit {DRIFT_LIMIT * 1e3:g} mV): not settled")
    return name, drifts[name]


def analyse_transient(folder):
    t, v = tones.read_wrdata(os.path.join(folder, "tran.dat"), TRAN_VECTORS)
    if t[-1] < T_STOP * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, before {T_STOP:g} s")
    period = 1 / F_LO
    settled = check_settled({"output common mode": tones.drift(t, (v["ifp"] + v["ifn"]) / 2, period, T_STOP,
                                                               DRIFT_PERIODS),
                             "PCM": tones.drift(t, v["pcm"], period, T_STOP, DRIFT_PERIODS)})
    t0 = T_STOP - WINDOW_PERIODS * period
    out_if = tones.phasor(t, v["ifp"] - v["ifn"], F_IF_GAIN, t0, T_STOP)
    pins = tones.phasor(t, v["rfp"] - v["rfn"], F_RF, t0, T_STOP)
    if abs(pins) == 0:
        raise BenchError("no RF voltage across the input pins in the transient")
    targets = {k: frozen.phase_average(t, v[k], F_LO, t0, WINDOW_PERIODS, PHASES) for k in ("lop", "lon", "lpg", "lng")}
    return {"gain": abs(out_if) / abs(pins), "targets": targets, "drift": settled[1],
            "lo_amp": abs(tones.phasor(t, v["lop"] - v["lon"], F_LO, t0, T_STOP))}


def check_kit_noise(folder, log, temp_k):
    """One rppd alone gives 4kT/R within 5 %; one NMOS makes white drain
    noise between 0.25 and 4 times 4kT*gm, and flicker noise."""
    prints = ngspice.read_prints(log, "fagim-point")
    try:
        ids = prints[0]["@n.xmt.nsg13_lv_nmos[ids]"]
        gm = prints[0]["@n.xmt.nsg13_lv_nmos[gm]"]
        z_r = complex(prints[1]["real(v(rt))"], prints[1]["imag(v(rt))"])
        z_m = complex(prints[2]["real(v(dm))"], prints[2]["imag(v(dm))"])
    except KeyError as err:
        raise BenchError(f"check.log: {err.args[0]} was not printed") from None
    kt4 = 4 * frozen.BOLTZMANN * temp_k

    def parts(name, prefix, across):
        plot, names, values = ngspice.read_raw(os.path.join(folder, name))
        white = flick = 0.0
        for vec, v in zip(names, values[0]):
            comp = vec[len(prefix) + 1:] if vec.startswith(prefix + "_") else None
            if comp in across:
                if is_flicker(comp):
                    flick += v * v
                else:
                    white += v * v
        return white, flick

    w_r, _ = parts("check_rppd.raw", "onoise_n.xrt.nr1", RES_ACROSS)
    ratio = w_r / (kt4 * z_r.real) if z_r.real > 0 else float("nan")
    w_m, f_m = parts("check_mos.raw", "onoise_n.xmt.nsg13_lv_nmos", MOS_ACROSS)
    gamma = w_m / abs(z_m) ** 2 / (kt4 * gm) if abs(z_m) > 0 and gm > 0 else float("nan")
    misses = []
    if not abs(ratio - 1) <= 0.05:
        misses.append(f"one rppd alone makes {ratio:.3f} x 4kT/R (R = {z_r.real:.1f} Ohm), not within 5 %")
    if not (ids > 1e-6 and f_m > 0 and 0.25 <= gamma <= 4):
        misses.append(f"one NMOS at {ids * 1e6:.0f} uA makes white drain noise {gamma:.3g} x 4kT*gm and flicker "
                      f"{f_m:.3g} V^2/Hz: not the noise of a transistor")
    return ratio, gamma, misses


def crossings(v_diff):
    """Phase indices nearest the two zero crossings of the differential LO."""
    v = np.asarray(v_diff, float)
    n = len(v)
    out = []
    for j in range(n):
        a, b = v[j], v[(j + 1) % n]
        if (a <= 0 < b) or (a >= 0 > b):
            out.append(j if abs(a) <= abs(b) else (j + 1) % n)
    if len(out) != 2:
        raise BenchError(f"the differential LO crosses zero {len(out)} times in a period, not twice")
    return out


class Phases:
    """What the noise runs gave at the frozen phases."""

    def __init__(self, folder, design, prints, n):
        owners = make_owners(design)
        self.n = n
        self.lo = {"lop": np.zeros(n), "lon": np.zeros(n)}
        self.ops, self.noise, self.ac = [], [], []
        self.spectrum = {o: np.zeros(n) for o, _ in design.noise_outputs}
        params = [p.lower() for p in op_params(design)]
        for j in range(n):
            plot, names, values = ngspice.read_raw(os.path.join(folder, f"op_{j}.raw"))
            if plot != "Operating Point":
                raise BenchError(f"op_{j}.raw holds {plot!r}, not an operating point")
            volts = dict(zip(names, values[0]))
            for key, node in (("lop", design.lop), ("lon", design.lon)):
                if f"v({node})" not in volts:
                    raise BenchError(f"op_{j}.raw has no V({node})")
                self.lo[key][j] = volts[f"v({node})"]
            printed = prints.get(j)
            if printed is None:
                raise BenchError(f"the operating point of phase {j} was not printed")
            for p in params:
                if p not in printed:
                    raise BenchError(f"phase {j}: {p} was not printed")
            self.ops.append(printed)
            runs = {}
            for i, (o, _) in enumerate(design.noise_outputs):
                runs[o], self.spectrum[o][j] = split_noise(os.path.join(folder, f"noise_{j}_{i}.raw"), design, owners)
            self.noise.append(runs)
            self.ac.append(read_ac(folder, design, j))

    def op(self, leaf, param):
        return np.array([self.ops[j][f"@{leaf.ngspice_name}[{param}]".lower()] for j in range(self.n)])

    def densities(self, key, output):
        """White, flicker and other output densities of one source, over phases."""
        out = {g: np.zeros(self.n) for g in ("white", "flicker", "other")}
        found = False
        for j in range(self.n):
            d = self.noise[j][output].get(key)
            if d is not None:
                found = True
                for g in out:
                    out[g][j] = d[g]
        return out if found else None

    def z_diff(self, kind):
        """Differential output impedance: V(IFP) - V(IFN) per ampere into IFP and out of IFN."""
        return np.array([self.ac[j][("ifp", kind)]["diff"] - self.ac[j][("ifn", kind)]["diff"]
                         for j in range(self.n)])

    def h(self, src, kind, output):
        """A source's transfers over phases, shape (phases, frequencies of kind)."""
        return np.array([source_transfer(self.ac[j], src, kind, output) for j in range(self.n)])
