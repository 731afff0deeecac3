"""Command bench `model_records` (python3 -m fagim.model_records): records
from the behavioural model too long for CI, made by `make model-records`.

At one corner and one LO drive (the test bed's lo_emf, `--at lo_emf=...`,
differential peak EMF): the transistor conversion run at that drive gives
the LO at the quad gates and the operating point, the model is fitted about
it (fagim.model.characterise), and the model gives

- gain_db and iip3_dbm at 2.44 GHz (LO 2.42 GHz), two-tone at -40 and
  -37 dBm per tone as the model bench runs it;

and at the nominal drive (0.3 V) also

- gain and IIP3 across RF 2.40-2.48 GHz, the LO 20 MHz below each (the LO
  at the quad gates kept as the buffer gives it at 2.42 GHz: the buffer is
  not rerun at each frequency);
- the two-tone tones and products at -50, -40, -30 and -20 dBm per tone
  (fund_at_mP_uv, im3_at_mP_uv for -P dBm);
- the input 1 dB compression point at 2.44 GHz: the gain at rising input
  power, single tone, and the power where it has fallen 1 dB from its value
  at -40 dBm (linear between points). The output swing there is printed
  against the range over which the loads were fitted (+-LOAD_SPAN about the
  output common mode); past it the model carries the loads on linearly,
  and p1db_within_fit = 0 says that the figure leans on that.

Every figure is the model's, fitted on the netlist that the sign-off gives
(the extracted core). Exits non-zero where a run fails or the gain never
falls 1 dB over the powers run.
"""
import math
import os
import sys

from fagim import model, testbed, transient
from fagim.transient import BenchError, emit

NOMINAL_LO_EMF = 0.3
RF_FREQUENCIES = (2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9)
TWOTONE_POWERS = (-50, -40, -30, -20)       # dBm per tone
P1DB_POWERS = (-40, -30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0)   # dBm, available per tone
R_SOURCE = 100.0          # Ohm, differential


def emf(p_dbm):
    """Differential peak EMF of p_dbm available from R_SOURCE."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def compression_point(powers, gains):
    """The input power at which the gain has fallen 1 dB from its first
    value, linear between points; None if it never does."""
    target = gains[0] - 1.0
    for k in range(1, len(powers)):
        if gains[k] <= target:
            g0, g1 = gains[k - 1], gains[k]
            return powers[k - 1] + (target - g0) / (g1 - g0) * (powers[k] - powers[k - 1])
    return None


def lo_emf():
    value = os.environ.get("SIGNOFF_LO_EMF")
    if value is None:
        return NOMINAL_LO_EMF
    try:
        return float(value.lower().rstrip("m")) * (1e-3 if value.lower().endswith("m") else 1)
    except ValueError:
        raise BenchError(f"SIGNOFF_LO_EMF is {value!r}, not a voltage") from None


def main():
    try:
        header, net_path, folder = transient.environment()
        root = os.getcwd()
        drive = lo_emf()
        circuit, op, params, osdi = model.characterise(root, header, net_path, folder)
        figures = {"lo_emf_v": drive, "lo_amp_v": op["lo_amp"], "circuit_gain_db": circuit["gain_db"]}
        figures["gain_db"] = model.model_conversion(root, header, net_path, folder, osdi, params, op)
        two = model.model_twotone(root, header, net_path, folder, osdi, params, op)
        model.check_slope("model", two["im3_slope_model"])
        figures["iip3_dbm"] = two["iip3_dbm"]
        if abs(drive - NOMINAL_LO_EMF) < 1e-6:
            for f in RF_FREQUENCIES:
                tag = f"{f / 1e6:.0f}"
                figures[f"gain_{tag}_db"] = model.model_conversion(root, header, net_path, folder, osdi, params,
                                                                   op, f_rf=f, tag=f"model_conversion_{tag}")
                two = model.model_twotone(root, header, net_path, folder, osdi, params, op, f_rf=f,
                                          tag=f"model_twotone_{tag}")
                model.check_slope(f"model at {tag} MHz", two["im3_slope_model"])
                figures[f"iip3_{tag}_dbm"] = two["iip3_dbm"]
            for p in TWOTONE_POWERS:
                fund, im3 = model.model_tones(root, header, net_path, folder, osdi, params, op, p,
                                              tag=f"model_tones_{abs(p)}")
                figures[f"fund_at_m{abs(p)}_uv"] = fund * 1e6
                figures[f"im3_at_m{abs(p)}_uv"] = im3 * 1e6
            gains = []
            for p in P1DB_POWERS:
                tag = f"model_p1db_{abs(p)}"
                gains.append(model.model_conversion(root, header, net_path, folder, osdi, params, op,
                                                    emf=emf(p), tag=tag))
                print(f"compression: {p} dBm, gain {gains[-1]:.3f} dB")
            p1db = compression_point(P1DB_POWERS, gains)
            if p1db is None:
                raise BenchError(f"the model's gain falls {gains[0] - min(gains):.2f} dB at most up to "
                                 f"{P1DB_POWERS[-1]} dBm: no 1 dB compression point in the powers run")
            figures["p1db_dbm"] = p1db
            # Each output's peak IF swing at P1dB (the gain there 1 dB down, the
            # RF at the pins scaled from the transistor run's), against the
            # loads' fit range.
            rf_pin = emf(p1db) * circuit["rf_pin_mv"] / 1e3 / testbed.RF_EMF
            side = rf_pin * 10 ** ((gains[0] - 1) / 20) / 2
            figures["p1db_output_side_v"] = side
            figures["p1db_within_fit"] = 1.0 if side <= model.LOAD_SPAN else 0.0
        emit(figures)
    except model.ERRORS as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
