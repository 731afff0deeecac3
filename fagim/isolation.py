"""Figure of the isolation bench: LO-to-IF isolation, 20 log(300 mV / the
differential output at f_LO), from its transient (python3 -m fagim.isolation
runs after benches/isolation.sp)."""
import math
import os

from fagim import tones
from fagim.transient import F_LO, check_settled, main, window

NAMES = ["ifp", "ifn", "lop", "lon", "pcm"]
LO_DRIVE = 0.3            # V: differential peak EMF of the LO source


def measure(folder, log):
    t, w = tones.read_wrdata(os.path.join(folder, "isolation.dat"), NAMES)
    t0, t1 = window(t)
    check_settled(t, {"output common mode": (w["ifp"] + w["ifn"]) / 2, "PCM": w["pcm"]})
    leak = abs(tones.phasor(t, w["ifp"] - w["ifn"], F_LO, t0, t1))
    return {
        "lo_if_db": 20 * math.log10(LO_DRIVE / leak),
        "lo_leak_uv": leak * 1e6,
        "lo_amp_v": abs(tones.phasor(t, w["lop"] - w["lon"], F_LO, t0, t1)),
    }


if __name__ == "__main__":
    main(measure)
