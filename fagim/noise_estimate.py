"""The noise estimate's arithmetic: each source's weights over the frozen
phases taken to the IF output, the quad's common-source-capacitance
flicker path, the averaged remainder, and the noise factor with its shares
by block (fagim.frozen holds the formulas)."""

import numpy as np

from fagim import frozen
from fagim.noise_design import BenchError, F_LO, KMAX, MISMATCH_LIMIT, MISMATCH_SHARE, ROUNDING
from fagim.noise_drive import crossings, transfer


def group_op(ph, group, param):
    """An operating-point quantity of a whole transistor over the phases:
    the magnitudes of its fingers' values, added (currents and
    transconductances of fingers in parallel)."""
    return sum(np.abs(ph.op(leaf, param)) for leaf in group.fingers)


def merged_weight(finger_weights):
    """The weight of fingers in parallel, over the phases, from theirs (all
    facing one way): their noise is independent and their transfer is one,
    so the magnitudes add in power and the phase is their common one."""
    w = np.array(finger_weights, complex)
    if w.ndim != 2 or len(w) == 0:
        raise BenchError("a transistor needs at least one finger's weight over the phases")
    mag = np.sqrt(np.sum(np.abs(w) ** 2, axis=0))
    total = np.sum(w, axis=0)
    unit = np.where(np.abs(total) > 0, total / np.where(np.abs(total) > 0, np.abs(total), 1), 0)
    return mag * unit


def switch_common_source(finger_weights, finger_flicker, h_cs, c_cs, h_cs_out):
    """The common-source-capacitance flicker path of one whole switch, over
    the phases (frozen.common_source_weight), and the output density that
    it adds to the switch's direct path: |c_0(direct + path)|^2 -
    |c_0(direct)|^2, which is negative where the two paths oppose.

    finger_weights: the fingers' direct flicker weights at the IF output
    (all facing one way); finger_flicker: their flicker drain-current
    densities (A^2/Hz); h_cs: the transfer of the switch's drain current to
    its common-source node (V/A); c_cs: the capacitance at that node (F);
    h_cs_out: the IF output per unit current into the node, taken to the IF
    output. All over the phases. The fingers' densities add and their
    weights add in power: a whole switch, whose charge weight is
    C * h_cs * sqrt(S)."""
    direct = merged_weight(finger_weights)
    u = np.asarray(c_cs) * np.asarray(h_cs) * np.sqrt(np.sum(finger_flicker, axis=0))
    path = frozen.common_source_weight(u, h_cs_out, F_LO)
    added = abs(frozen.coefficient(direct + path, 0)) ** 2 - abs(frozen.coefficient(direct, 0)) ** 2
    return added, path


def weights(src, ph, dens, s_w, s_f, z, floor):
    """The white and flicker weights p = H*sqrt(S) of one source over the
    phases, taken to the IF output (frozen.to_if_output): at f_IF, and for
    a source ahead of the switches at each sideband k*f_LO -+ f_IF too."""
    z_if, z_low, z_up, z_avg = z
    h_if = ph.h(src, "if", "diff")[:, 0]
    if src.ahead:
        w0 = frozen.to_if_output(h_if * np.sqrt(s_w), z_if, z_avg)
        f0 = frozen.to_if_output(h_if * np.sqrt(s_f), z_if, z_avg)
        h_low, h_up = ph.h(src, "lower", "diff"), ph.h(src, "upper", "diff")
        low = [frozen.to_if_output(h_low[:, k] * np.sqrt(s_w), z_low[:, k], z_avg) for k in range(KMAX)]
        up = [frozen.to_if_output(h_up[:, k] * np.sqrt(s_w), z_up[:, k], z_avg) for k in range(KMAX)]
    else:
        w0 = frozen.to_if_output(frozen.weight_from_output(dens["white"], h_if, floor), z_if, z_avg)
        f0 = frozen.to_if_output(frozen.weight_from_output(dens["flicker"], h_if, floor), z_if, z_avg)
        low = up = [w0] * KMAX
    return w0, f0, low, up


def averaged_noise(design, ph):
    """The noise left to the phase average of its frozen output density, by
    block, as (white, flicker) output densities: the models' other
    components of each source after the switches (gate and junction
    resistances, shot noise: white; ahead of the switches they are taken
    with the drain noise), and the elements inside kit devices that are not
    their own noise sources (a capacitor's series resistor, the
    extraction's opens), white or flicker by their labels."""
    other = {}

    def add(block, white, flicker):
        w, f = other.get(block, (0.0, 0.0))
        other[block] = (w + white, f + flicker)

    for src in design.sources:
        dens = ph.densities(src.key, "diff")
        if dens is not None and not src.ahead and np.any(dens["other"] > 0):
            add(src.block, float(np.mean(dens["other"])), 0.0)
    for j in range(ph.n):
        for key, d in ph.noise[j]["diff"].items():
            if key.startswith("other:"):
                add(key.split(":", 1)[1], (d["white"] + d["other"]) / ph.n, d["flicker"] / ph.n)
    return other


def with_common_source(other, ccs):
    """The extra paths of nf_dsb_db: those of `other` and the quad's
    common-source-capacitance path, which carries its flicker alone."""
    return dict(other, ccs=(0.0, ccs))


def estimate(design, ph, targets, temp_k):
    """The noise figures, the shares and the checks, from the frozen phases."""
    n = ph.n
    misses = []
    result = {"residual": frozen.worst_residual(targets, ph.lo)}

    # Steering at the two extreme phases, worst pair.
    worst = (2.0, None)
    for j in frozen.extreme_phases(targets["lop"] - targets["lon"]):
        pairs = {f"{cs} at phase {j}": tuple(group_op(ph, g, "ids")[j] for g in groups)
                 for cs, groups in design.pairs.items()}
        s = frozen.steering(pairs)
        if s[0] < worst[0]:
            worst = s
    result["steering"] = worst

    z_if = ph.z_diff("if")[:, 0]
    z_avg = frozen.averaged_impedance(z_if)
    z = (z_if, ph.z_diff("lower"), ph.z_diff("upper"), z_avg)
    floor = {o: ROUNDING * ph.spectrum[o] for o, _ in design.noise_outputs}
    floor_all = np.sum(list(floor.values()), axis=0)
    outputs = [o for o, _ in design.noise_outputs]

    by_block, source, flicker_weight, densities = {}, [], {}, {}
    mismatch, compared = 0.0, 0
    for src in design.sources:
        dens = {o: ph.densities(src.key, o) for o in outputs}
        if dens["diff"] is None:
            raise BenchError(f"{src.key} is in no .noise run")
        if src.ahead:
            # Ahead of the switches the model's other components (mostly the
            # gate resistance's) reach the drain through g_m at 1 MHz and at
            # the RF alike: taken as white drain-source noise.
            for o in outputs:
                dens[o]["white"] = dens[o]["white"] + dens[o]["other"]
        h = {o: ph.h(src, "if", o)[:, 0] for o in outputs}
        try:
            s_w = frozen.density([dens[o]["white"] for o in outputs], [h[o] for o in outputs], floor_all)
            s_f = frozen.density([dens[o]["flicker"] for o in outputs], [h[o] for o in outputs], floor_all)
            w0, f0, low, up = weights(src, ph, dens["diff"], s_w, s_f, z, floor["diff"])
        except frozen.EstimateError as err:
            raise BenchError(f"noise source {src.key}: {err}") from None
        densities[src.key] = (s_w, s_f)
        flicker_weight[src.key] = f0
        # The injected current against the model's own source: the density
        # seen through the IF output and through a common-source node, where
        # the source makes at least MISMATCH_SHARE of both outputs' noise.
        total = {o: dens[o]["white"] + dens[o]["flicker"] for o in outputs}
        for o in outputs[1:]:
            both = (total["diff"] >= MISMATCH_SHARE * ph.spectrum["diff"]) & \
                (total[o] >= MISMATCH_SHARE * ph.spectrum[o]) & (np.abs(h["diff"]) > 0) & (np.abs(h[o]) > 0)
            if np.any(both):
                a = total["diff"][both] / np.abs(h["diff"][both]) ** 2
                b = total[o][both] / np.abs(h[o][both]) ** 2
                mismatch = max(mismatch, float(np.max(np.abs(a / b - 1))))
                compared += int(np.sum(both))
        item = frozen.source_noise(w0, low, up, f0, KMAX)
        if src.block == "source":
            source.append(item)
        else:
            by_block.setdefault(src.block, []).append(item)
    other = averaged_noise(design, ph)
    result["mismatch"] = mismatch
    if compared == 0:
        misses.append("no source is seen by both the IF output and a common-source node: the injected "
                      "currents cannot be checked against the model's noise sources")
    elif mismatch > MISMATCH_LIMIT:
        misses.append(f"a source's density read through two outputs differs by {mismatch * 100:.2f} % "
                      f"(limit {MISMATCH_LIMIT * 100:g} %): the injected current is not where the model's noise is")

    # Every resistor and every MOS that carries current makes noise.
    for src in design.sources:
        s_w = densities[src.key][0]
        if src.kind in ("res", "r") and not np.all(s_w > 0):
            misses.append(f"the resistor {src.key} makes no thermal noise at some phase")
        if src.kind == "mos":
            leaf = next(leaf for leaf in design.mos if leaf.path == src.key)
            if np.any((np.abs(ph.op(leaf, "ids")) > 1e-6) & ~(s_w > 0)):
                misses.append(f"the transistor {src.key} carries current and makes no drain noise at some phase")

    # The common-source-capacitance flicker path of each switch, at the LO crossings.
    mid = crossings(targets["lop"] - targets["lon"])
    c_phase, c_cs = {}, {}
    for cs in design.cs_nodes:
        c = np.full(n, design.caps_on_cs[cs])
        for leaf in design.mos:
            if leaf.nodes["s"] == cs:
                c = c + sum(ph.op(leaf, p) for p in ("css", "cgsol", "cjs"))
            if leaf.nodes["d"] == cs:
                c = c + sum(ph.op(leaf, p) for p in ("cdd", "cgdol", "cjd"))
        c_phase[cs] = c
        c_cs[cs] = float(np.mean(c[mid]))
    by_path = {src.key: src for src in design.sources}
    ccs = 0.0
    for switch in design.quad:
        first = switch.fingers[0]
        h_cs = switch.sign(first) * ph.h(by_path[first.path], "if", switch.s)[:, 0]
        h_cs_out = frozen.to_if_output(np.array([transfer(ph.ac[j], switch.s, "if", "diff")[0] for j in range(n)]),
                                       z_if, z_avg)
        added, _ = switch_common_source([switch.sign(f) * flicker_weight[f.path] for f in switch.fingers],
                                        [densities[f.path][1] for f in switch.fingers], h_cs, c_phase[switch.s],
                                        h_cs_out)
        ccs += added
    result["c_cs"] = c_cs
    result["qs"] = frozen.noise_factor(by_block, source, extra=other, t_sim=temp_k)
    result["full"] = frozen.noise_factor(by_block, source, extra=with_common_source(other, ccs), t_sim=temp_k,
                                         signed={"ccs"})

    # Quasi-static conversion gain, RF at f_LO + 20 MHz, IF at 20 MHz.
    emf = [ph.ac[j][("emf", "rf")] for j in range(n)]
    result["qs_gain"] = frozen.conversion_gain(np.array([e["diff"][0] for e in emf]), ph.z_diff("gain_if")[:, 0],
                                               ph.z_diff("gain_rf")[:, 0], np.array([e["pins"][0] for e in emf]))
    result["z_avg"] = abs(z_avg)
    result["probes"] = probe_transfers(design, ph, z, c_phase)
    result["misses"] = misses
    return result


def probe_transfers(design, ph, z, c_phase):
    """The frozen-phase transfers to the IF output that the estimate uses
    for one source of each dominant class, for comparison with transient
    injections with the LO running (make injection):

    gate: a voltage in series with the gate of the switch on CSP driven by
      LOP, at f_IF (V/V): the direct path |c_0(gm H)|, the
      common-source-capacitance path |c_0| of frozen.common_source_weight
      for a gate voltage, and |c_0| of their sum, which the estimate uses;
    load: a current across the fixed load on IFP at f_IF (Ohm), |c_0(H)|;
    gm: a current across M1 at f_LO + f_IF (Ohm), |c_-1(H)|.
    Every transfer is taken to the IF output as the estimate takes it."""
    z_if, z_low, z_up, z_avg = z
    by_path = {src.key: src for src in design.sources}

    def h(group, kind, output="diff"):
        finger = group.fingers[0]
        return group.sign(finger) * ph.h(by_path[finger.path], kind, output)[:, 0]

    nets = design.core_nets
    switch = next(g for g in design.quad if g.s == nets["csp"] and g.g == nets["lop"])
    load = next(g for g in design.groups["fixed"] if g.d == nets["outp"])
    m1 = next(g for g in design.gm if g.g == nets["gp"])
    gm = group_op(ph, switch, "gm")
    direct = frozen.to_if_output(gm * h(switch, "if"), z_if, z_avg)
    h_cs_out = frozen.to_if_output(np.array([transfer(ph.ac[j], switch.s, "if", "diff")[0] for j in range(ph.n)]),
                                   z_if, z_avg)
    path = frozen.common_source_weight(c_phase[switch.s] * gm * h(switch, "if", switch.s), h_cs_out, F_LO)
    return {
        "gate_direct_vv": abs(frozen.coefficient(direct, 0)),
        "gate_ccs_vv": abs(frozen.coefficient(path, 0)),
        "gate_estimate_vv": abs(frozen.coefficient(direct + path, 0)),
        "load_ohm": abs(frozen.coefficient(frozen.to_if_output(h(load, "if"), z_if, z_avg), 0)),
        "gm_usb_ohm": abs(frozen.coefficient(frozen.to_if_output(h(m1, "upper"), z_up[:, 0], z_avg), -1)),
    }
