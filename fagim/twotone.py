"""Figures of the two-tone bench: IIP3 of the whole mixer as transistors, at
-40 and -37 dBm available per tone, and the slope of the third-order product
between them (python3 -m fagim.twotone runs after benches/twotone.sp)."""
import math
import os

from fagim import tones
from fagim.transient import BenchError, check_settled, main

F_IF1, F_IF2 = 20e6, 25e6          # 2.44 and 2.445 GHz against the 2.42 GHz LO
F_IM_LOW, F_IM_HIGH = 15e6, 30e6   # 2 f1 - f2 and 2 f2 - f1 at the IF
WINDOW = 200e-9                    # whole periods of 15, 20, 25 and 30 MHz,
                                   # and of the 5 MHz beat of the two tones
BEAT_CYCLES = 484                  # LO periods in 200 ns: the settling check's
                                   # averages span whole beats
LEVELS = {"40": -40.0, "37": -37.0}
NAMES = ["ifp", "ifn", "rfp", "rfn", "pcm"]


def iip3_dbm(p_in_dbm, fundamental, im3):
    """Input-referred third-order intercept from one level: the tones grow
    1 dB and the product 3 dB per dB of input, so they meet
    (fundamental/im3 in dB)/2 above the input level."""
    if not (fundamental > 0 and im3 > 0):
        raise BenchError(f"tone amplitudes must be positive, got {fundamental!r} and {im3!r}")
    return p_in_dbm + 20 * math.log10(fundamental / im3) / 2


def level(folder, tag):
    t, w = tones.read_wrdata(os.path.join(folder, f"twotone_{tag}.dat"), NAMES)
    t1 = float(t[-1])
    t0 = t1 - WINDOW
    out = w["ifp"] - w["ifn"]
    check_settled(t, {"output common mode": (w["ifp"] + w["ifn"]) / 2, "PCM": w["pcm"]}, BEAT_CYCLES)
    fund = min(abs(tones.phasor(t, out, f, t0, t1)) for f in (F_IF1, F_IF2))
    im3 = max(abs(tones.phasor(t, out, f, t0, t1)) for f in (F_IM_LOW, F_IM_HIGH))
    return fund, im3


def measure(folder, log):
    figures, products = {}, {}
    for tag, p_in in LEVELS.items():
        fund, im3 = level(folder, tag)
        products[tag] = im3
        figures[f"iip3_{tag}_dbm"] = iip3_dbm(p_in, fund, im3)
        figures[f"im3_{tag}_uv"] = im3 * 1e6
    figures["im3_slope"] = 20 * math.log10(products["37"] / products["40"]) / (LEVELS["37"] - LEVELS["40"])
    figures["iip3_dbm"] = min(figures["iip3_40_dbm"], figures["iip3_37_dbm"])
    return figures


if __name__ == "__main__":
    main(measure)
