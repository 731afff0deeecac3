"""Command bench `model` (python3 -m fagim.model): the behavioural model of
the mixer core (model/fagim.va), fitted at the corner from the transistors
of the netlist that the sign-off gives (the extracted core), against those
transistors.

In order, at one corner:

1. The transistor conversion runs (fagim.testbed, as the conversion bench: RF 2.44 GHz at
   -40 dBm, LO 2.42 GHz): circuit_gain_db, and the operating point that the
   model is fitted about, settled with the LO running: the gate bias VGCM,
   the loads' gate biases VBP and PCM, the bleeders' gate bias VBB, the
   mean common-source voltage, the output common mode, and the LO's
   amplitude and common mode at the quad gates (the buffer's, at this
   corner).
2. The fit (fagim.fit) from sweeps of the core with ideal sources on its
   ports and on its common-source nets: one M1 about VGCM at drain
   voltages across the common-source node's swing (i0, g1, g2, g3, each
   with its drain terms _w1, _w2); one quad device over the gate, source
   and drain voltages that it sees (EKV: ispec, vt0, n, and the DIBL terms
   sigma, sigma2); the loads against V_SD and the steered gate PCM about
   the output common mode (k0..k5, m0..m3, m_p2); the bleeders of one
   common-source node against its voltage and PCM (ib0..ib2, nb0, nb1,
   nb_p2); R_D with every device off; an .ac of the core at the operating
   point with the LO balanced (the common-source capacitance, the
   bleeders' drains included, and M1's gate capacitance at 2.44 GHz, the
   outputs' capacitance at the IF); and an .ac of the cmfb cell on the
   core's VOCM and PCM (its transfer, b0..b2 over t1, t2). Each fit prints
   its residual and fails the run over its bound.
3. model/fagim.va compiled by OpenVAF, and the model's conversion run and
   two-tone at -40 and -37 dBm per tone, behind the kit's rf_input (the
   coupling capacitors, bias resistors and bottom plates of the real input)
   and the top's estimated gate wire loads, with the LO at the quad gates
   as measured in 1, and 1 pF on each output.
4. The transistor two-tone (benches/twotone.sp's test bed and saves) on
   the same netlist, its two levels run at once. Each settles for 200 ns
   in a coarse run, as the conversion bench does, and the measured 400 ns
   from its last state hold the two averages of the settling check.

Prints iip3_dbm (the model's, least of the two levels), model_gain_db,
circuit_gain_db, gain_error_db (magnitude of their difference), iip3_circuit_dbm
(the transistors') beside it, iip3_error_db (magnitude of the difference;
the own row model_iip3_agreement holds it to 1 dB), the IM3 slopes, and the
fitted parameters. Exits non-zero where a simulation fails, a sweep cannot
be read, a fit misses its bound, or a slope is not near 3.
"""
import math
import os
import subprocess
import sys

import numpy as np

from fagim import devices, fit, flatten, netlist, ngspice, testbed, tones, transient
from fagim.transient import (F_IF, F_RF, BenchError, check_operating_point, check_settled, emit, logged_value,
                             window)

# What a run of the model's benches can meet that voids its figures.
ERRORS = (BenchError, fit.FitError, tones.WaveformError, devices.DeviceError, flatten.NetlistError,
          netlist.NetlistError, ngspice.SimulationError)

VA = os.path.join("model", "fagim.va")
TOP = os.path.join("cells", "fagim.spice")
MARKER = "fit-deck-done"
K_B_Q = 8.617333262e-5      # V/K, Boltzmann's constant over the electron charge

# Sweep ranges about the operating point.
M1_SPAN, M1_STEP = 0.1, 0.002      # V: gate +-100 mV (the -37 dBm tones move it +-13 mV;
                                   # the wider span sets g3 apart from g5)
M1_DRAIN = tuple(k / 100 for k in range(-10, 11))   # V about the mean common-source voltage,
                                   # which the LO moves +-60 mV at the slow corners
QUAD_VG_MARGIN, QUAD_VG_STEP = 0.1, 0.01  # V: the gate swept over the LO's swing and 0.1 V beyond
QUAD_VS = (-0.06, 0.0, 0.06)       # V about the mean common-source voltage
QUAD_VD = (0.15, 0.25, 0.35, 0.45)  # V above the source: the quad's V_DS runs from 0.23 V (the on
                                   # switch at the LO peak) to 0.45 V
QUAD_TOP = 1.5                     # most current fitted, in M1's currents
LOAD_SPAN, LOAD_STEP = 0.15, 0.005  # V about the output common mode: the -37 dBm tones swing
                                   # each output +-56 mV; over +-0.25 V the polynomial put the
                                   # curvature at the middle into k4 and k5 (k3 10 times low)
LOAD_DEGREE = 5
LOAD_GATE = (-0.03, -0.015, 0.0, 0.015, 0.03)   # V about the settled PCM
LOAD_CROSS_DEGREE = 3
BLEED_SPAN, BLEED_STEP = 0.1, 0.005     # V about the mean common-source voltage
BLEED_GATE = LOAD_GATE
CMFB_F, CMFB_PER_DECADE = (1e5, 1.5e8), 10    # Hz: the IF beat (5 MHz) and its products well inside
CMFB_WIRES = ("CWPCM", "CWVOCM")
RD_SPAN = 0.05                     # V, differential, every device off

# Bounds on the fits' residuals (fagim.fit): relative rms.
BOUNDS = {"transconductor": 0.001, "drain": 0.03, "quad": 0.04, "load": 0.002, "bleed": 0.001, "cmfb": 0.05}

# The model runs.
SLOPE_MIN, SLOPE_MAX = 2.7, 3.3              # the third-order product's slope, dB/dB
GATE_WIRES = ("CWGP", "CWGN")                # the top's estimated wire loads on GP and GN
# The model's runs take a tighter tolerance than the sign-off's 1e-4: the
# third-order product at -40 dBm lies 70 dB under the tones, and with few
# nodes the step control lets 1e-4 leave spurs of 40-70 uV across the IF
# band (tt: 52 uV at 30 MHz against 9 uV at 1e-7, which is within 1 uV of
# the noise floor at 5 and 10 MHz).
MODEL_RELTOL = 1e-7


def lo_lines(op, f_lo):
    """Sources that give each quad gate the buffer's LO: the common mode,
    the differential harmonics (half on each gate, in opposite phase) and
    the common-mode ripple, in series. A phasor A at n f_lo is
    |A| cos(2 pi n f_lo t + arg A) = |A| sin(2 pi n f_lo t + arg A + 90 deg)."""
    lines = []
    for gate, sign in (("lop", 1), ("lon", -1)):
        parts = [(n, a / 2 * sign) for n, a in op["lo_diff"].items()] + list(op["lo_cm_ripple"].items())
        node = f"{gate}_0"
        lines.append(f"V{gate}0 {node} 0 dc {op['lo_cm']:.6g}")
        for k, (n, a) in enumerate(parts, 1):
            nxt = gate if k == len(parts) else f"{gate}_{k}"
            phase = math.degrees(np.angle(a)) + 90
            lines.append(f"V{gate}{k} {nxt} {node} dc 0 sin(0 {abs(a):.6g} {n * f_lo:.6g} 0 0 {phase:.6g})")
            node = nxt
    return lines


# --- the fit -----------------------------------------------------------------

def core_lines(net_text):
    """mixer_core from the netlist given, with its common-source nets as ports."""
    return netlist.expose(net_text, "mixer_core", "mixer_core_fit", ["csp", "csn"])


def fit_deck(title, header, net_path, core, sources, control):
    """A deck of the core alone, every port on an ideal source (`sources`:
    node -> DC volts; a node given as None is left to the core)."""
    lines = [f"model fit: {title} (written by fagim.model)", f".include {header}", f".include {net_path}",
             core.rstrip(),
             "xc vdd 0 gp gn lop lon outp outn vbp pcm vocm vbb csp csn mixer_core_fit"]
    for node, volts in sources.items():
        if volts is not None:
            lines.append(f"v{node} {node} 0 dc {volts:.6g}")
    # 1 TOhm from every node to ground and 200 Newton iterations a sweep
    # point: where a sweep turns every device on a node off, its DC solution
    # needs a path, and on the extracted core one point of the quad sweep at
    # ss_cold took ngspice into its transient fallback with 10 TOhm and 50
    # iterations (doc/notes/model-extracted-core.md). 1 pA per volt is far
    # under the fits' floor of 1 % of M1's current.
    lines += [".control", "option rshunt=1e12 itl2=200", *control, f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    for stale in os.listdir(folder):
        if stale.startswith(name + "_") and stale.endswith(".dat"):
            os.remove(os.path.join(folder, stale))
    return ngspice.run(path, folder, MARKER)


def base_sources(op):
    return {"vdd": op["vdd"], "gp": op["vgcm"], "gn": op["vgcm"], "lop": op["lo_cm"], "lon": op["lo_cm"],
            "outp": op["out_cm"], "outn": op["out_cm"], "vbp": op["vbp"], "pcm": op["pcm"], "vbb": op["vbb"],
            "csp": op["v_cs"], "csn": op["v_cs"]}


def fit_transconductor(folder, header, net_path, core, op):
    """M1 about VGCM at drain voltages about the mean common-source voltage,
    the quad and the bleeders off. M1's current is the current that vcsp
    sinks."""
    src = base_sources(op)
    src.update(lop=0.0, lon=0.0, vbb=op["vdd"], pcm=op["vdd"])
    lo, hi = op["vgcm"] - M1_SPAN, op["vgcm"] + M1_SPAN
    control, paths = [], []
    for k, dw in enumerate(M1_DRAIN):
        control += [f"alter vcsp dc = {op['v_cs'] + dw:.6g}",
                    f"dc vgp {lo:.6g} {hi + M1_STEP / 2:.6g} {M1_STEP:g}", "let id = -i(vcsp)",
                    f"wrdata m1_{k}.dat id"]
        paths.append(os.path.join(folder, f"m1_{k}.dat"))
    run_deck(folder, "m1", fit_deck("one transconductor device", header, net_path, core, src, control))
    v, w, i = fit.read_stepped_sweeps(paths, M1_DRAIN, "id", op["vgcm"])
    return fit.fit_transconductor_drain(v, w, i)


def fit_quad(folder, header, net_path, core, op, ut, i_m1):
    """M3 (OUTP, LOP, CSP) with M1/M2 off, M4 off (LON at 0), the loads and
    the bleeders off (their gates at VDD): its current is what vcsp takes
    from CSP."""
    src = base_sources(op)
    src.update(gp=0.0, gn=0.0, lon=0.0, vbp=op["vdd"], pcm=op["vdd"], vbb=op["vdd"])
    span = op["lo_amp"] / 2 + QUAD_VG_MARGIN
    lo = max(op["lo_cm"] - span, 0.0)
    hi = min(op["lo_cm"] + span, op["vdd"])
    control, cases = [], []
    for vs in (op["v_cs"] + d for d in QUAD_VS):
        for vd in [vs + d for d in QUAD_VD]:
            k = len(cases)
            cases.append((vs, vd))
            control += [f"alter vcsp dc = {vs:.6g}", f"alter vcsn dc = {vs:.6g}",
                        f"alter voutp dc = {vd:.6g}", f"alter voutn dc = {vd:.6g}",
                        f"dc vlop {lo:.6g} {hi + QUAD_VG_STEP / 2:.6g} {QUAD_VG_STEP:g}",
                        "let id = i(vcsp)", f"wrdata quad_{k}.dat id"]
    run_deck(folder, "quad", fit_deck("one quad device", header, net_path, core, src, control))
    vg, vs, vd, i = [], [], [], []
    for k, (s, d) in enumerate(cases):
        data = fit.read_sweep(os.path.join(folder, f"quad_{k}.dat"), ["id"])
        vg.append(data["sweep"])
        vs.append(np.full(len(data["sweep"]), s))
        vd.append(np.full(len(data["sweep"]), d))
        i.append(data["id"])
    vg, vs, vd, i = (np.concatenate(x) for x in (vg, vs, vd, i))
    # The fit takes the currents that a switch carries while it steers M1's
    # current i_m1: from 1 % of it to QUAD_TOP times it.
    keep = i <= QUAD_TOP * i_m1
    return fit.fit_ekv(vg[keep], vs[keep], vd[keep], i[keep], ut, floor=0.01 * i_m1)


def fit_loads(folder, header, net_path, core, op):
    """The loads of OUTP at VBP, against the output voltage (OUTN follows
    OUTP, so R_D carries nothing) and the steered gate PCM about its settled
    value, the quad and M1 off; then R_D with the loads off too."""
    src = base_sources(op)
    src.update(gp=0.0, gn=0.0, lop=0.0, lon=0.0, outn=None)
    lo, hi = op["out_cm"] - LOAD_SPAN, op["out_cm"] + LOAD_SPAN
    control = []
    for k, dp in enumerate(LOAD_GATE):
        control += [f"alter vpcm dc = {op['pcm'] + dp:.6g}",
                    f"dc voutp {lo:.6g} {hi + LOAD_STEP / 2:.6g} {LOAD_STEP:g}", "let il = i(voutp)",
                    f"wrdata load_{k}.dat il"]
    text = fit_deck("the loads", header, net_path, core, src, control)
    text = text.replace("xc vdd", "eoutn outn 0 outp 0 1\nxc vdd", 1)
    run_deck(folder, "load", text)
    vsd0 = op["vdd"] - op["out_cm"]
    u, p, i = [], [], []
    for k, dp in enumerate(LOAD_GATE):
        data = fit.read_sweep(os.path.join(folder, f"load_{k}.dat"), ["il"])
        u.append((op["vdd"] - data["sweep"]) - vsd0)
        p.append(np.full(len(data["sweep"]), dp))
        i.append(data["il"])
    result = fit.fit_load_gate(np.concatenate(u), np.concatenate(p), np.concatenate(i), LOAD_DEGREE,
                               LOAD_CROSS_DEGREE)
    result["vsd0"] = vsd0

    src = base_sources(op)
    src.update(gp=0.0, gn=0.0, lop=0.0, lon=0.0, vbp=op["vdd"], pcm=op["vdd"])
    lo, hi = op["out_cm"] - RD_SPAN, op["out_cm"] + RD_SPAN
    control = [f"dc voutp {lo:.6g} {hi + RD_SPAN / 20:.6g} {RD_SPAN / 10:g}", "let ir = -i(voutp)",
               "wrdata rd_sweep.dat ir"]
    run_deck(folder, "rd", fit_deck("R_D, every device off", header, net_path, core, src, control))
    data = fit.read_sweep(os.path.join(folder, "rd_sweep.dat"), ["ir"])
    slope = np.polyfit(data["sweep"], data["ir"], 1)[0]
    if not slope > 0:
        raise BenchError(f"R_D reads as a slope of {slope:g} A/V between the outputs")
    result["r_d"] = 1 / slope
    return result


def fit_bleeders(folder, header, net_path, core, op):
    """The bleeders of CSP at VBB, against the common-source voltage and the
    steered gate PCM about its settled value, M1 and the quad off: their
    current is what vcsp takes from CSP."""
    src = base_sources(op)
    src.update(gp=0.0, gn=0.0, lop=0.0, lon=0.0)
    lo, hi = op["v_cs"] - BLEED_SPAN, op["v_cs"] + BLEED_SPAN
    control, paths = [], []
    for k, dp in enumerate(BLEED_GATE):
        control += [f"alter vpcm dc = {op['pcm'] + dp:.6g}",
                    f"dc vcsp {lo:.6g} {hi + BLEED_STEP / 2:.6g} {BLEED_STEP:g}", "let ib = i(vcsp)",
                    f"wrdata bleed_{k}.dat ib"]
        paths.append(os.path.join(folder, f"bleed_{k}.dat"))
    run_deck(folder, "bleed", fit_deck("the bleeders", header, net_path, core, src, control))
    w, p, i = fit.read_stepped_sweeps(paths, BLEED_GATE, "ib", op["v_cs"])
    return fit.fit_bleeder(w, p, i)


def fit_cmfb(folder, header, net_path, core, op, root):
    """The CMFB amplifier (cmfb, as the netlist gives it) on the core's VOCM
    and PCM, with the top's wire loads on them, at the operating point: the
    outputs held at their common mode, VOCMREF set by a DC servo so that PCM
    sits at its settled value (the servo's 1 GOhm and 1 F leave every .ac
    frequency alone). Its transfer from VOCM to PCM over CMFB_F as two zeros
    over two poles (its low pole, and the pole and zeros near 50 MHz where
    the Miller capacitor takes over). Above about 150 MHz the nulling
    resistor and the extracted PCM net add a pole and a zero that two over
    two do not follow (doc/notes/model-extracted-core.md); nothing that the
    model's runs carry lies there."""
    src = base_sources(op)
    src.update(csp=None, csn=None, pcm=None)
    control = ["op", "let pcm_op = v(pcm)", 'echo "fit: pcm_servo_v $&pcm_op"',
               "alter voutp acmag = 1", "alter voutn acmag = 1",
               f"ac dec {CMFB_PER_DECADE} {CMFB_F[0]:g} {CMFB_F[1]:g}",
               "let hcm = v(pcm) / v(vocm)", "wrdata cmfb_ac.dat hcm"]
    text = fit_deck("the CMFB amplifier's transfer", header, net_path, core, src, control)
    extra = [f"xa vdd 0 vocm vocmref vbn pcm vdd cmfb", f"vvbn vbn 0 dc {op['vbn']:.6g}",
             *wires(root, CMFB_WIRES),
             f"vpref pref 0 dc {op['pcm']:.6g}", "esv nsv 0 pcm pref 1", "rsv nsv nsf 1e9", "csv nsf 0 1",
             # bounded to +-0.3 V about the settled VOCMREF, so that the servo
             # cannot latch the amplifier at a rail (it did at ss_hot with the
             # output common mode 0.18 V low)
             f"bvr vocmref 0 v = {op['vocmref']:.6g} + 0.3 * tanh(1000 * v(nsf) / 0.3)",
             f".nodeset v(pcm)={op['pcm']:.6g} v(vocmref)={op['vocmref']:.6g}"]
    text = text.replace("xc vdd", "\n".join(extra) + "\nxc vdd", 1)
    log = run_deck(folder, "cmfb", text)
    settled = logged_value(log, "pcm_servo_v")
    if abs(settled - op["pcm"]) > 1e-3:
        raise BenchError(f"the DC servo left PCM at {settled:.4f} V against {op['pcm']:.4f} V")
    f, h = ngspice_complex(os.path.join(folder, "cmfb_ac.dat"))
    return fit.fit_rational(f, h, 2, 2)


def ngspice_complex(path):
    """An ngspice wrdata file of one complex .ac vector: (f, values)."""
    try:
        f, data = tones.read_columns(path, ["h"], per_vector=3, scale="frequency", least=4)
    except tones.WaveformError as err:
        raise BenchError(str(err)) from None
    return f, data[:, 1] + 1j * data[:, 2]


def fit_capacitances(folder, header, net_path, core, op):
    """.ac of the core at the operating point with the LO balanced, every
    port on its DC source (the gates at VGCM, the outputs at their common
    mode): 1 V on GP (the current that it draws gives c_in at 2.44 GHz, M1's
    gate capacitance with its Miller part), 1 A into CSP (c_cs at 2.44 GHz,
    with the gates held as the input network holds them at RF), and +-0.5 V
    on the outputs (c_out at the IF: each output's capacitance to ground plus
    twice that between them, as the differential signal sees them). Also
    printed: the real parts, for the model's conductances."""
    src = base_sources(op)
    src.update(csp=None, csn=None)
    w_rf, w_if = 2 * math.pi * F_RF, 2 * math.pi * F_IF
    control = [
        "op",
        "let vcs_bal = v(csp)",
        'echo "fit: vcs_balanced_v $&vcs_bal"',
        "alter vgp acmag = 1",
        f"ac lin 3 {F_RF - 1e6:.6g} {F_RF + 1e6:.6g}",
        "let yin = -i(vgp)",
        f"let cin = imag(yin[1]) / {w_rf:.6g}",
        'echo "fit: c_in_f $&cin"',
        "alter vgp acmag = 0",
        "alter icsp acmag = 1",
        f"ac lin 3 {F_RF - 1e6:.6g} {F_RF + 1e6:.6g}",
        "let ycs = 1 / v(csp)",
        f"let ccs = imag(ycs[1]) / {w_rf:.6g}",
        "let gcs = real(ycs[1])",
        'echo "fit: c_cs_f $&ccs"',
        'echo "fit: g_cs_s $&gcs"',
        "alter icsp acmag = 0",
        "alter voutp acmag = 0.5",
        "alter voutn acmag = 0.5",
        "alter voutn acphase = 180",
        f"ac lin 3 {F_IF - 1e6:.6g} {F_IF + 1e6:.6g}",
        "let iout = -i(voutp)",
        f"let cout = imag(iout[1]) / (0.5 * {w_if:.6g})",
        "let gout = real(iout[1])",
        'echo "fit: c_out_f $&cout"',
        'echo "fit: g_out_s $&gout"',
    ]
    text = fit_deck("capacitances at the operating point", header, net_path, core, src, control)
    text = text.replace("xc vdd", "icsp 0 csp dc 0 ac 0\nxc vdd", 1)
    log = run_deck(folder, "ac", text)
    values = {k: logged_value(log, k) for k in ("vcs_balanced_v", "c_in_f", "c_cs_f", "g_cs_s", "c_out_f",
                                                "g_out_s")}
    for k in ("c_in_f", "c_cs_f", "c_out_f"):
        if not values[k] > 0:
            raise BenchError(f"the .ac of the core gives {k} = {values[k]:g}: not a capacitance")
    return values


# --- the model -----------------------------------------------------------------

def compile_model(root, folder):
    """OpenVAF compiles model/fagim.va from source into the run folder."""
    osdi = os.path.join(folder, "fagim.osdi")
    if os.path.exists(osdi):
        os.remove(osdi)
    try:
        proc = subprocess.run(["openvaf", os.path.join(root, VA), "-o", osdi], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as err:
        raise BenchError(f"cannot run openvaf: {err.strerror}") from None
    if proc.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed on {VA}: {proc.stdout.strip()[-400:]}")
    return osdi


def model_parameters(op, m1, quad, load, bleed, caps, cmfb):
    p = {"vgs0": op["vgcm"], "vds0": op["v_cs"],
         **{f"{name}{term}": m1[f"{name}{term}"] for name in fit.COEFFICIENTS for term in ("", "_w1", "_w2")},
         "c_in": caps["c_in_f"], "c_cs": caps["c_cs_f"],
         "ispec": quad["ispec"], "vt0": quad["vt0"], "n": quad["n"], "sigma": quad["sigma"],
         "sigma2": quad["sigma2"],
         "vds_smooth": fit.DIBL_SMOOTH,
         "vsd0": load["vsd0"], "u_min": load["u_min"], "u_max": load["u_max"],
         "ib0": bleed["ib0"], "ib1": bleed["ib1"], "ib2": bleed["ib2"], "nb0": bleed["nb0"],
         "nb1": bleed["nb1"], "nb_p2": bleed["nb_p2"],
         "r_d": load["r_d"], "c_out": caps["c_out_f"], "vocm": op["out_cm"], "pcm0": op["pcm"],
         "m_p2": load["p2"], "b0": cmfb["b"][0], "b1": cmfb["b"][1], "b2": cmfb["b"][2], "t1": cmfb["t"][0],
         "t2": cmfb["t"][1]}
    for k, c in enumerate(list(load["coeffs"]) + [0.0] * (6 - len(load["coeffs"]))):
        p[f"k{k}"] = c
    for k, c in enumerate(list(load["cross"]) + [0.0] * (4 - len(load["cross"]))):
        p[f"m{k}"] = c
    return p


def wires(root, names):
    """Estimated wire loads of the top, as cells/fagim.spice gives them, on
    the same nets (lower case) to ground."""
    body = netlist.subckt(netlist.read(os.path.join(root, TOP)), "fagim")
    lines = []
    for name in names:
        found = [l for l in body if l.split()[0].upper() == name]
        if len(found) != 1:
            raise BenchError(f"{TOP} has no single {name}")
        words = found[0].split()
        lines.append(f"{words[0]} {words[1].lower()} 0 {words[3]}")
    return lines


def model_deck(root, header, net_path, osdi, params, op, rf1, rf2, tag, stop, f_rf=F_RF, df=5e6):
    """The model behind the kit's rf_input, with the buffer's LO at the quad
    gates at f_rf - F_IF, and tones at f_rf and f_rf + df."""
    model = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    lines = [
        f"model {tag}: fagim_core (model/fagim.va) behind rf_input (written by fagim.model)",
        f".include {header}",
        f".include {net_path}",
        f".model fagim_fit fagim_core {model}",
        f"VDD vdd 0 dc {op['vdd']:.6g}",
        f"VGCM vgcm 0 dc {op['vgcm']:.6g}",
        f"VRP rfp_s rfp_t dc 0 sin(0 {rf1 / 2:.6g} {f_rf:.6g})",
        f"VRN rfn_s rfn_t dc 0 sin(0 {-rf1 / 2:.6g} {f_rf:.6g})",
        f"VRP2 rfp_t 0 dc 0 sin(0 {rf2 / 2:.6g} {f_rf + df:.6g})",
        f"VRN2 rfn_t 0 dc 0 sin(0 {-rf2 / 2:.6g} {f_rf + df:.6g})",
        "RRP rfp_s rfp 50",
        "RRN rfn_s rfn 50",
        "xrf rfp rfn gp gn vgcm 0 rf_input",
        *wires(root, GATE_WIRES),
        "N1 vdd 0 gp gn lop lon ifp ifn fagim_fit",
        *lo_lines(op, f_rf - F_IF),
        "CLP ifp 0 1p",
        "CLN ifn 0 1p",
        ".save v(ifp) v(ifn) v(rfp) v(rfn)",
        ".control",
        f"pre_osdi {osdi}",
        f"option reltol={MODEL_RELTOL:g}",
        # more DC iterations: the operating point of the model with its
        # common-mode loop took more than the default 100 at ss_hot, and
        # gmin and source stepping then failed
        "option itl1=1000",
        "op",
        f"tran 10p {stop:g} 0 10p",
        f"wrdata {tag}.dat v(ifp) v(ifn) v(rfp) v(rfn)",
        f"echo {MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MODEL_NAMES = ["ifp", "ifn", "rfp", "rfn"]


def model_conversion(root, header, net_path, folder, osdi, params, op, emf=testbed.RF_EMF, f_rf=F_RF,
                     tag="model_conversion"):
    """The model's conversion gain in dB, f_rf at the EMF emf (differential peak)."""
    log = run_deck(folder, tag, model_deck(root, header, net_path, osdi, params, op, emf, 0.0, tag, 250e-9, f_rf))
    check_operating_point(log)
    t, w = tones.read_wrdata(os.path.join(folder, tag + ".dat"), MODEL_NAMES)
    t0, t1 = window(t)
    check_settled(t, {"the model's output common mode": (w["ifp"] + w["ifn"]) / 2})
    v_if = tones.phasor(t, w["ifp"] - w["ifn"], F_IF, t0, t1)
    v_rf = tones.phasor(t, w["rfp"] - w["rfn"], f_rf, t0, t1)
    return 20 * math.log10(abs(v_if) / abs(v_rf))


def model_tones(root, header, net_path, folder, osdi, params, op, p_dbm, f_rf=F_RF, tag="model_twotone"):
    """One two-tone run of the model, p_dbm available per tone at f_rf and
    f_rf + 5 MHz: the least IF tone and the larger third-order product
    (differential peak, V)."""
    amplitude = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (p_dbm / 10))   # V, differential peak EMF from 100 Ohm
    log = run_deck(folder, tag, model_deck(root, header, net_path, osdi, params, op, amplitude, amplitude, tag,
                                           600e-9, f_rf))
    check_operating_point(log)
    t, w = tones.read_wrdata(os.path.join(folder, tag + ".dat"), MODEL_NAMES)
    t1 = float(t[-1])
    t0 = t1 - testbed.TWOTONE_WINDOW
    check_settled(t, {"the model's output common mode": (w["ifp"] + w["ifn"]) / 2}, testbed.BEAT_CYCLES)
    out = w["ifp"] - w["ifn"]
    fund = min(abs(tones.phasor(t, out, f, t0, t1)) for f in (testbed.F_IF1, testbed.F_IF2))
    im3 = max(abs(tones.phasor(t, out, f, t0, t1)) for f in (testbed.F_IM_LOW, testbed.F_IM_HIGH))
    return fund, im3


def model_twotone(root, header, net_path, folder, osdi, params, op, f_rf=F_RF, tag="model_twotone"):
    """The model's two-tone at -40 and -37 dBm per tone, f_rf and f_rf + 5 MHz:
    IIP3 at each level (iip3_model_40_dbm, _37_), the tones and products,
    the IM3 slope, and the least IIP3 of the two as iip3_dbm."""
    figures, products = {}, {}
    for level, p_dbm in testbed.TWOTONE_LEVELS.items():
        fund, im3 = model_tones(root, header, net_path, folder, osdi, params, op, p_dbm, f_rf, f"{tag}_{level}")
        products[level] = im3
        figures[f"iip3_model_{level}_dbm"] = testbed.iip3_dbm(p_dbm, fund, im3)
        figures[f"fund_model_{level}_uv"] = fund * 1e6
        figures[f"im3_model_{level}_uv"] = im3 * 1e6
    figures["im3_slope_model"] = (20 * math.log10(products["37"] / products["40"])
                                  / (testbed.TWOTONE_LEVELS["37"] - testbed.TWOTONE_LEVELS["40"]))
    figures["iip3_dbm"] = min(figures["iip3_model_40_dbm"], figures["iip3_model_37_dbm"])
    return figures


def check_slope(name, slope):
    if not SLOPE_MIN <= slope <= SLOPE_MAX:
        raise BenchError(f"{name}: the third-order product grows {slope:.2f} dB/dB, not about 3: "
                         "the tones are not in the cubic region")


def thermal_voltage():
    temp = os.environ.get("SIGNOFF_TEMP")
    try:
        kelvin = float(temp) + 273.15
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP is {temp!r}: the EKV fit needs the temperature") from None
    return K_B_Q * kelvin


def characterise(root, header, net_path, folder):
    """The transistor conversion run, the fit about its operating point and
    the compiled model: (the conversion figures, the operating point, the
    model's parameters, the compiled model's path). Prints the operating
    point, each fit's residual against its bound, and the parameters."""
    ut = thermal_voltage()
    circuit, op = testbed.model_operating_point(root, header, net_path, folder)
    for k in ("vdd", "vgcm", "vbp", "vbn", "vbb", "pcm", "vocmref", "v_cs", "out_cm", "lo_cm", "lo_amp"):
        print(f"op: {k} {op[k]:.6g}")
    for n, a in op["lo_diff"].items():
        print(f"op: lo differential harmonic {n}: {abs(a):.4g} V at {math.degrees(np.angle(a)):.1f} deg")
    for n, a in op["lo_cm_ripple"].items():
        print(f"op: lo common-mode harmonic {n}: {abs(a):.4g} V at {math.degrees(np.angle(a)):.1f} deg")

    core = core_lines(netlist.read(net_path))
    m1 = fit_transconductor(folder, header, net_path, core, op)
    quad = fit_quad(folder, header, net_path, core, op, ut, m1["i0"])
    load = fit_loads(folder, header, net_path, core, op)
    bleed = fit_bleeders(folder, header, net_path, core, op)
    caps = fit_capacitances(folder, header, net_path, core, op)
    cmfb = fit_cmfb(folder, header, net_path, core, op, root)
    print(fit.check_residual("transconductor (odd part)", m1["residual"], BOUNDS["transconductor"]))
    print(fit.check_residual("transconductor (drain)", m1["drain_residual"], BOUNDS["drain"]))
    print(fit.check_residual("quad device (EKV)", quad["residual"], BOUNDS["quad"]))
    print(fit.check_residual("loads", load["residual"], BOUNDS["load"]))
    print(fit.check_residual("bleeders", bleed["residual"], BOUNDS["bleed"]))
    print(fit.check_residual("CMFB amplifier", cmfb["residual"], BOUNDS["cmfb"]))
    print(f"fit: common-source conductance at 2.44 GHz {caps['g_cs_s'] * 1e3:.3f} mS, "
          f"outputs' conductance at the IF {caps['g_out_s'] * 1e3:.3f} mS (transistors, LO balanced)")
    params = model_parameters(op, m1, quad, load, bleed, caps, cmfb)
    for k, v in params.items():
        print(f"param: {k} {v:.6g}")
    return circuit, op, params, compile_model(root, folder)


def main():
    try:
        header, net_path, folder = transient.environment()
        root = os.getcwd()
        circuit, op, params, osdi = characterise(root, header, net_path, folder)
        model_gain = model_conversion(root, header, net_path, folder, osdi, params, op)
        model_tt = model_twotone(root, header, net_path, folder, osdi, params, op)
        check_slope("model", model_tt["im3_slope_model"])
        circuit_tt = testbed.twotone_runs(root, header, net_path, folder)
        check_slope("transistors", circuit_tt["im3_slope"])
        figures = dict(model_tt)
        figures.update({
            "model_gain_db": model_gain,
            "circuit_gain_db": circuit["gain_db"],
            "gain_error_db": abs(model_gain - circuit["gain_db"]),
            "iip3_circuit_40_dbm": circuit_tt["iip3_40_dbm"],
            "iip3_circuit_37_dbm": circuit_tt["iip3_37_dbm"],
            "iip3_circuit_dbm": circuit_tt["iip3_dbm"],
            "im3_circuit_40_uv": circuit_tt["im3_40_uv"],
            "im3_circuit_37_uv": circuit_tt["im3_37_uv"],
            # the transistors' IF tones, from their product and IIP3 at each level
            "fund_circuit_40_uv": circuit_tt["im3_40_uv"] * 10 ** ((circuit_tt["iip3_40_dbm"] + 40) / 10),
            "fund_circuit_37_uv": circuit_tt["im3_37_uv"] * 10 ** ((circuit_tt["iip3_37_dbm"] + 37) / 10),
            "im3_slope_circuit": circuit_tt["im3_slope"],
            "iip3_error_db": abs(model_tt["iip3_dbm"] - circuit_tt["iip3_dbm"]),
            "lo_amp_v": op["lo_amp"],
            "out_cm_v": op["out_cm"],
        })
        emit(figures)
    except ERRORS as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
