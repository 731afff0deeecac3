"""Figures of the bias generator's bench (python3 -m fagim.bias_gen_figures
runs after benches/bias_gen.sp under signoff/bias_gen.toml): VOCMREF and VBP
of the drawn block against the schematic's at the same corner."""
import os
import re

from fagim.transient import BenchError, main

# The schematic's levels (V), from `signoff sim signoff/bias_gen.toml bias
# --corner C --schematic` on the same cell.
SCHEMATIC = {
    "tt": {"vocmref_v": 0.729528, "vbp_v": 0.5865},
    "ss_hot": {"vocmref_v": 0.598422, "vbp_v": 0.430519},
    "ff_cold": {"vocmref_v": 0.834116, "vbp_v": 0.751205},
}


def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not match:
        raise BenchError(f"the deck's log has no figure {name}")
    try:
        return float(match[1])
    except ValueError:
        raise BenchError(f"{name} = {match[1]} is not a number") from None


def errors(log, corner):
    if corner not in SCHEMATIC:
        raise BenchError(f"no schematic levels for the corner {corner!r}")
    want = SCHEMATIC[corner]
    return {
        "vocmref_err_mv": (printed(log, "vocmref_v") - want["vocmref_v"]) * 1e3,
        "vbp_err_mv": (printed(log, "vbp_v") - want["vbp_v"]) * 1e3,
    }


def measure(folder, log):
    return errors(log, os.environ.get("SIGNOFF_CORNER", ""))


if __name__ == "__main__":
    main(measure)
