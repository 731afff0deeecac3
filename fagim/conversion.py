"""Command bench `conversion` (python3 -m fagim.conversion): fagim
downconverts 2.44 GHz to a 20 MHz IF with the LO at 2.42 GHz, the whole
mixer as transistors in the test bed (fagim.testbed writes and reads the
runs).

It runs from the project root with the sign-off's environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), once a corner and mismatch
sample; the header carries the corner and the sample's seed.
"""
import os
import sys

from fagim import devices, flatten, tones
from fagim.testbed import TOP, TOP_NODES, conversion_measure, simulate
from fagim.transient import BenchError, emit, environment


def main():
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        _, nets, found = devices.read([netlist, os.path.join(root, TOP)], "fagim", "xdut", TOP_NODES)
        devices.check_core(found)
        log = simulate(folder, root, header, netlist, found, nets)
        emit(conversion_measure(folder, log))
    except (BenchError, tones.WaveformError, devices.DeviceError, flatten.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
