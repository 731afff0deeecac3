"""Command bench `bias_op`: fagim's replicas and LO common-mode clamp at the
operating point of the test bed (benches/testbed.inc, LO and RF at zero, so
the quad sits at the balanced LO).

It prints the quad gate common mode beside its replicas in lo_buffer (CMR)
and bias_gen (CMB), the static common-source voltage beside the replicas'
CSS and CSB, the clamp currents (lo_buffer's I_C, the sink at one LO
output, bias_gen's twin and its copy into the VOCMREF string), VL, VOCMREF
and the supply current. The devices are found by their terminal nets and
the nets by the names that the drawn blocks label (fagim.devices), so the
same deck reads the schematic and the extracted blocks. No row reads it:
make crossings records it at every corner of benches/crossings.toml.
"""
import os
import sys

from fagim import devices, flatten, testbed
from fagim.transient import BenchError, check_operating_point, emit, environment, logged_value, run_deck

TOP_NODES = testbed.TOP_NODES
VOLTAGES = {
    "locm_v": "(v(xdut.lop) + v(xdut.lon)) / 2",
    "cmr_v": "v(xdut.xlobuf.cmr)",
    "cmb_v": "v(xdut.xbias.cmb)",
    "cs_v": "v(xdut.xcore.csp)",
    "css_v": "v(xdut.xlobuf.css)",
    "csb_v": "v(xdut.xbias.csb)",
    "vl_v": "v(xdut.xbias.vl)",
    "vocmref_v": "v(xdut.vocmref)",
}
# figure: (device of fagim.devices.BLOCK_DEVICES, share of its fingers' sum)
CURRENTS = {
    "clamp_ua": ("clamp", 1.0),
    "sink_ua": ("clamp_sinks", 0.5),  # one of the two sinks
    "twin_ua": ("twin_clamp", 1.0),
    "vocm_pull_ua": ("vocmref_pull", 1.0),
}


def deck(root, header, netlist, groups):
    lines = testbed.testbed("bias_op: operating point of fagim's replicas and LO common-mode clamp "
                               "(written by fagim.bias_op)", root, header, netlist, 0.0)
    lines += [".control", "op"]
    for name, expr in VOLTAGES.items():
        lines += [f"let {name} = {expr}", f'echo "{name} $&{name}"']
    for name, (device, share) in CURRENTS.items():
        lines += devices.let_sum(f"i_{name}", groups[device], "ids")
        lines += [f"let {name} = {1e6 * share:g} * i_{name}", f'echo "{name} $&{name}"']
    lines += ["let idd_ma = -1e3 * i(vdd)", 'echo "idd_ma $&idd_ma"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        paths = [netlist, os.path.join(root, testbed.TOP)]
        subckts = flatten.read_subckts(paths)
        leaves = flatten.flatten(subckts, "fagim", "xdut", TOP_NODES)
        groups = {device: devices.named(subckts, leaves, "fagim", "xdut", TOP_NODES, device)
                  for device, _ in CURRENTS.values()}
        if len(groups["clamp_sinks"].fingers) % 2:
            raise BenchError("the clamp's sinks have an odd count of fingers: not two alike sinks")
        log = run_deck(folder, "bias_op", deck(root, header, netlist, groups))
        check_operating_point(log)
        emit({name: logged_value(log, name) for name in list(VOLTAGES) + list(CURRENTS) + ["idd_ma"]})
    except (BenchError, devices.DeviceError, flatten.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
