"""Figures of the conversion bench: gain, power, LO swing, common mode and
headroom of the whole mixer, from its transient (python3 -m fagim.conversion
runs after benches/conversion.sp)."""
import math
import os

import numpy as np

from fagim import tones
from fagim.transient import F_IF, F_LO, F_RF, check_settled, main, logged_value, window

NAMES = ["vdd", "idd", "ifp", "ifn", "rfp", "rfn", "lop", "lon", "vocm", "vocmref", "pcm", "csp", "csn", "ifix", "isteer"]
QUAD_VDS_MIN = 0.1        # V: least quad V_DS at the LO peak (architecture, operating point)
PMOS_EXTRA = 0.05         # V: PMOS V_SD above V_SDsat
# Quad device: W = 75 um, L_eff = 0.2 - 0.059 um; sEKV specific current of
# SG13G2 nMOS, 708 nA per square (sEKV Design in IHP SG13G2, parameter table).
QUAD_ISPEC = 708e-9 * 75 / 0.141


def measure(folder, log):
    t, w = tones.read_wrdata(os.path.join(folder, "conversion.dat"), NAMES)
    t0, t1 = window(t)
    out = w["ifp"] - w["ifn"]
    cm = (w["ifp"] + w["ifn"]) / 2
    drifts = check_settled(t, {"output common mode": cm, "PCM": w["pcm"]})
    v_if = tones.phasor(t, out, F_IF, t0, t1)
    v_rf = tones.phasor(t, w["rfp"] - w["rfn"], F_RF, t0, t1)
    lo = tones.phasor(t, w["lop"] - w["lon"], F_LO, t0, t1)
    vdd = tones.mean(t, w["vdd"], t0, t1)
    m = (t >= t0) & (t <= t1)
    quad_vds = np.minimum(w["ifp"], w["ifn"])[m] - np.maximum(w["csp"], w["csn"])[m]
    pmos_vsd = vdd - np.maximum(w["ifp"], w["ifn"])[m]
    vsdsat = max(logged_value(log, "vsdsat_fixed_v"), logged_value(log, "vsdsat_steered_v"))
    i_fix = tones.mean(t, w["ifix"], t0, t1)
    i_steer = tones.mean(t, w["isteer"], t0, t1)
    return {
        "gain_db": 20 * math.log10(abs(v_if) / abs(v_rf)),
        "if_mv": abs(v_if) * 1e3,
        "rf_pin_mv": abs(v_rf) * 1e3,
        "power_mw": -tones.mean(t, w["idd"], t0, t1) * vdd * 1e3,
        "lo_amp_v": abs(lo),
        "vocm_err_mv": (tones.mean(t, w["vocm"], t0, t1) - tones.mean(t, w["vocmref"], t0, t1)) * 1e3,
        "out_cm_v": tones.mean(t, cm, t0, t1),
        "steered_share": i_steer / (i_fix + i_steer),
        "quad_ic": logged_value(log, "iquad_a") / QUAD_ISPEC,
        "quad_margin_mv": (float(quad_vds.min()) - QUAD_VDS_MIN) * 1e3,
        "pmos_margin_mv": (float(pmos_vsd.min()) - vsdsat - PMOS_EXTRA) * 1e3,
        "cm_drift_mv": drifts["output common mode"],
        "pcm_drift_mv": drifts["PCM"],
    }


if __name__ == "__main__":
    main(measure)
