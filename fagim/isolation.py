"""Command bench `isolation` (python3 -m fagim.isolation): LO-to-IF
isolation of fagim, untrimmed, 20 log(300 mV / the differential output at
f_LO), one mismatch sample a run.

The conversion bench's test bed and runs with the RF source at zero: a
coarse settling run of 150 ns from the converged operating point, then the
measured 100 ns from its last state. The 2.42 GHz tone is taken over the
last 50 ns (121 LO periods), after the same settling and operating-point
checks as the conversion bench.
"""
import math
import os
import sys

from fagim import tones
from fagim.testbed import testbed
from fagim.transient import (F_LO, BenchError, check_settled, emit, environment, measure_tran, settle_and_measure,
                             settle_control, window)

NAMES = ["ifp", "ifn", "lop", "lon", "pcm"]
LO_DRIVE = 0.3            # V: differential peak EMF of the LO source


def settle_deck(root, header, netlist):
    lines = testbed("isolation, settling: fagim with the LO alone from its operating point "
                    "(written by fagim.isolation)", root, header, netlist, 0)
    lines += [".control", "op", *settle_control(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_deck(root, header, netlist, start):
    lines = testbed("isolation: LO-to-IF isolation of fagim, untrimmed, with the RF source quiet "
                    "(written by fagim.isolation)", root, header, netlist, 0)
    lines += ["* the settling run's last state (settle.sp)", *start,
              ".save v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.pcm)",
              ".control", measure_tran(),
              "wrdata isolation.dat v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.pcm)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def main():
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        log = settle_and_measure(folder, settle_deck(root, header, netlist),
                                 lambda start: measured_deck(root, header, netlist, start), "isolation")
        emit(measure(folder, log))
    except (BenchError, tones.WaveformError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
