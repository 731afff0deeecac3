"""The datasheet's plots of Fagim (python3 doc/plots.py, make plots), small
PNGs in doc/img.

Inputs:

- a sign-off output folder (--spec, build/signoff/mixer/spec): the figures
  that the command benches printed, SPEC/<bench>/<corner>/command.log, one
  `name = value` a line, and the common-mode loop's two injections,
  SPEC/cmfb_loop/tt/<case>/{vinj,iinj}.dat. --spec may be given several
  folders, searched in order for each file.
- the model's records (--records, doc/runs/model_records.txt, made by make
  model-records): one line a run, `bench corner [name=value]: name=value,
  name=value, ...`, as signoff sim prints them.

Plots (--only draws some of them):

  gain_corners   conversion gain at the four corners, transistors and
                 model, with the specification's limits
  noise_shares   each block's share of F - 1 at tt, with the DSB noise
                 figure (an estimate: frozen LO phases)
  cmfb_loop      the common-mode loop gain at tt, LO balanced and switched,
                 with each case's unity-gain frequency and phase margin
  im3_power      two-tone fundamental and IM3 against input power per tone:
                 the model's sweep, the transistors' two points, and the
                 1:1 and 3:1 lines to the model's IIP3
  gain_lo_drive  the model's gain and IIP3 against the LO drive, per corner
  rf_sweep       the model's gain and IIP3 across the RF band, per corner

Every input of the plots asked for is read before any is drawn; a missing
file, a figure that is absent or not a number, or a line that cannot be
read stops the script (exit 1) with the reasons and draws nothing.
matplotlib is imported only where a plot is drawn, so that the readers
import without it.
"""
import argparse
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from fagim import cmfb_loop  # noqa: E402  (needs ROOT on the path when run as a script)

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
LIMITS = os.path.join(ROOT, "signoff", "mixer.limits.toml")
LIMIT_ROWS = ("conv_gain_tt", "conv_gain")      # rows of the conversion gain, held at their own corners
RECORD_BENCH = "model_records"
NOMINAL_LO_EMF = 0.3                            # V, differential peak EMF of the LO source
IM3_POWERS = (50, 40, 30, 20)                   # -dBm per tone, the model's two-tone sweep
CIRCUIT_POWERS = (40, 37)                       # -dBm per tone, the transistors' two-tone
RF_MHZ = (2400, 2420, 2440, 2460, 2480)
LOOP_CASES = ("balanced", "switched")
SIZE_IN, DPI = (6.4, 4.0), 100                  # 640 x 400 px
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (.*)")
RECORD_HEAD = re.compile(r"([a-z][a-z0-9_]*) ([a-z][a-z0-9_]*)((?: \S+)*): (.*)")
CUT_TAIL = re.compile(r"(.*) and (\d+) more")    # signoff lists at most 30 figures a line
FAILED_RUN = re.compile(r"the command( of bench \S+)? exited with (status )?\d+\b.*")


class PlotError(Exception):
    """An input that cannot give a trustworthy plot."""


class Figures(dict):
    """Figures by name, with the file (and line) they came from; cut is the
    number of figures that the printer left off the line (records only)."""

    def __init__(self, source, cut=0):
        super().__init__()
        self.source = source
        self.cut = cut


class Failed:
    """A records line of a run that gave no figures, with its reason."""

    def __init__(self, source, reason):
        self.source = source
        self.reason = reason


def need(figures, name):
    """The figure `name` as a finite number, or a PlotError naming its source."""
    if name not in figures:
        more = (f"; the line lists only the first figures, {figures.cut} more were left off by the printer"
                if figures.cut else "")
        raise PlotError(f"{figures.source}: no figure {name}{more}")
    value = figures[name]
    if value is None or not math.isfinite(value):
        raise PlotError(f"{figures.source}: {name} is {'none' if value is None else value}, not a number")
    return value


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise PlotError(f"cannot read {what} {path}: {err.strerror}") from None


def read_figures(path):
    """The figures of a command bench's log: every line `name = value`.
    Other lines are the bench's remarks and are skipped; a line of that form
    whose value is not a number, a name given twice with different values,
    a line `error: ...` (a failed bench) and a log without figures fail."""
    figures = Figures(path)
    for number, line in enumerate(read_text(path, "the command log").splitlines(), 1):
        line = line.strip()
        if line.lower().startswith("error:"):
            raise PlotError(f"{path}:{number}: the bench reports {line!r}")
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot read {line[:80]!r}: {word!r} is not a number") from None
        if name in figures and figures[name] != value:
            raise PlotError(f"{path}:{number}: {name} is given twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path}: no line 'name = value'")
    return figures


def read_records(path):
    """The result lines of a records file: {(bench, corner, param): Figures}.

    A result line is `bench corner[ name=value ...]: name=value, ...`;
    param is the words between corner and colon, None where there are none.
    A value `none` (a figure that was not a number) is kept as None. Lines
    starting with '#' are comments; mismatch summaries (`... mismatch:`,
    ranges) and every other line are skipped. A run that failed (`the
    command ... exited with N: ...` in place of its figures) is kept as
    Failed, for a plot to leave out and name. A result line whose
    parameters or figures cannot be read, and a run given twice, fail."""
    records = {}
    for number, line in enumerate(read_text(path, "the records file").splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if line.startswith("#"):
            continue
        match = RECORD_HEAD.fullmatch(line)
        if not match:
            continue
        bench, corner, words, body = match.groups()
        if FAILED_RUN.fullmatch(body) is None and ": the command" in line:
            head, _, body = line.partition(": the command")
            match = RECORD_HEAD.fullmatch(head + ": x")
            bench, corner, words, _ = match.groups()
            body = "the command" + body
        words = words.split()
        if words[-1:] == ["mismatch"]:
            continue
        if not all(re.fullmatch(r"\w+=\S+", w) for w in words):
            raise PlotError(f"{where}: cannot read the run's parameters {' '.join(words)!r}")
        key = (bench, corner, " ".join(words) or None)
        if FAILED_RUN.fullmatch(body):
            if key in records:
                raise PlotError(f"{where}: {' '.join(k for k in key if k)} is given twice, also at "
                                f"{records[key].source}")
            records[key] = Failed(where, body)
            continue
        items = body.split(", ")
        cut = CUT_TAIL.fullmatch(items[-1])
        if cut:
            items[-1] = cut[1]
        figures = Figures(where, int(cut[2]) if cut else 0)
        for item in items:
            name, _, word = item.partition("=")
            if not re.fullmatch(r"[A-Za-z_]\w*", name) or not word:
                raise PlotError(f"{where}: cannot read {item[:60]!r} in {line[:100]!r}")
            if word == "none":
                value = None
            else:
                try:
                    value = float(word)
                except ValueError:
                    raise PlotError(f"{where}: cannot read {item[:60]!r}: {word!r} is not a number") from None
            if name in figures:
                raise PlotError(f"{where}: {name} is given twice")
            figures[name] = value
        key = (bench, corner, " ".join(words) or None)
        if key in records:
            raise PlotError(f"{where}: {' '.join(k for k in key if k)} is given twice, also at "
                            f"{records[key].source}")
        records[key] = figures
    return records


def lo_drive(key, figures):
    """The LO drive (V) of a records line: its parameter lo_emf, else its
    figure lo_emf_v; where both are there they must agree."""
    param = dict(w.split("=", 1) for w in (key[2] or "").split())
    drive = None
    if "lo_emf" in param:
        word = param["lo_emf"].lower()
        try:
            drive = float(word[:-1]) * 1e-3 if word.endswith("m") else float(word)
        except ValueError:
            raise PlotError(f"{figures.source}: lo_emf={param['lo_emf']} is not a voltage") from None
    if "lo_emf_v" in figures:
        printed = need(figures, "lo_emf_v")
        if drive is not None and abs(printed - drive) > 1e-6:
            raise PlotError(f"{figures.source}: run at lo_emf={drive:g} V but lo_emf_v = {printed:g}")
        drive = printed
    if drive is None:
        raise PlotError(f"{figures.source}: no lo_emf, neither as the run's parameter nor as lo_emf_v")
    return drive


def corner_order(corners):
    return sorted(corners, key=lambda c: (CORNERS.index(c) if c in CORNERS else len(CORNERS), c))


class Inputs:
    """The files of the plots: spec folders searched in order, the records
    file read once."""

    def __init__(self, specs, records):
        self.specs = specs
        self.records_path = records
        self._records = None
        self._logs = {}

    def find(self, *parts):
        for spec in self.specs:
            path = os.path.join(spec, *parts)
            if os.path.isfile(path):
                return path
        raise PlotError(f"no {os.path.join(*parts)} in {', '.join(self.specs)}")

    def has(self, *parts):
        return any(os.path.isfile(os.path.join(spec, *parts)) for spec in self.specs)

    def log(self, bench, corner):
        if (bench, corner) not in self._logs:
            self._logs[bench, corner] = read_figures(self.find(bench, corner, "command.log"))
        return self._logs[bench, corner]

    def records(self):
        if self._records is None:
            self._records = read_records(self.records_path)
            if not any(key[0] == RECORD_BENCH for key in self._records):
                raise PlotError(f"{self.records_path}: no {RECORD_BENCH} line")
        return self._records

    def failed(self, corner):
        """The LO drives (V) of the model records at a corner whose runs
        failed, with their lines."""
        out = {}
        for key, run in self.records().items():
            if key[0] == RECORD_BENCH and key[1] == corner and isinstance(run, Failed):
                out[lo_drive(key, Figures(run.source))] = run
        return out

    def drives(self, corner):
        """{lo_emf: Figures} of the model records at a corner that gave
        figures (a failed run is left out: Inputs.failed)."""
        out = {}
        for key, figures in self.records().items():
            if key[0] == RECORD_BENCH and key[1] == corner and not isinstance(figures, Failed):
                drive = lo_drive(key, figures)
                if drive in out:
                    raise PlotError(f"{figures.source}: lo_emf {drive:g} V at {corner} also at {out[drive].source}")
                out[drive] = figures
        return out

    def nominal(self, corner):
        for drive, figures in self.drives(corner).items():
            if abs(drive - NOMINAL_LO_EMF) < 1e-6:
                return figures
        for drive, run in self.failed(corner).items():
            if abs(drive - NOMINAL_LO_EMF) < 1e-6:
                raise PlotError(f"{run.source}: the {RECORD_BENCH} run at {corner} with lo_emf={NOMINAL_LO_EMF:g} "
                                f"failed: {run.reason[:120]}")
        raise PlotError(f"{self.records_path}: no {RECORD_BENCH} line at {corner} with lo_emf={NOMINAL_LO_EMF:g}")

    def record_corners(self):
        return corner_order({key[1] for key in self.records() if key[0] == RECORD_BENCH})


def gain_limits(path=LIMITS):
    """The conversion gain's least values from the specification: {row: (min, corners or None)}."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except OSError as err:
        raise PlotError(f"cannot read the specification {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise PlotError(f"cannot read the specification {path}: {err}") from None
    out = {}
    for name in LIMIT_ROWS:
        if name not in rows or not isinstance(rows[name].get("min"), (int, float)):
            raise PlotError(f"{path}: no row {name} with a least value")
        out[name] = (float(rows[name]["min"]), rows[name].get("corners"))
    return out


# Each plot: gather(inputs, options) -> data, read in full before any is drawn;
# draw(data, label, path) writes the PNG.

def gather_gain_corners(inputs, options):
    series = {"transistors": ("conversion", "gain_db"), "model": ("model", "model_gain_db")}
    data = {"limits": gain_limits(), "gains": {}, "skipped": []}
    for who, (bench, figure) in series.items():
        for corner in CORNERS:
            if options.allow_missing_corners and not inputs.has(bench, corner, "command.log"):
                data["skipped"].append(f"{bench}/{corner}")
                continue
            data["gains"][who, corner] = need(inputs.log(bench, corner), figure)
    if not data["gains"]:
        raise PlotError("gain_corners: no corner has a conversion or model log")
    return data


def gather_noise_shares(inputs, options):
    log = inputs.log("noise", "tt")
    # a block's share, not its thermal and flicker parts (share_<block>_thermal, _flicker)
    shares = {name[len("share_"):]: need(log, name) for name in log
              if name.startswith("share_") and not name.endswith(("_thermal", "_flicker"))}
    if not shares:
        raise PlotError(f"{log.source}: no share_<block> figure")
    return {"shares": shares, "nf_db": need(log, "nf_dsb_db")}


def gather_cmfb_loop(inputs, options):
    cases = {}
    for case in LOOP_CASES:
        paths = [inputs.find("cmfb_loop", "tt", case, name) for name in ("vinj.dat", "iinj.dat")]
        try:
            f, v = cmfb_loop.read_ac(paths[0], cmfb_loop.AC_NAMES)
            f_i, c = cmfb_loop.read_ac(paths[1], cmfb_loop.AC_NAMES)
            if not np.array_equal(f, f_i):
                raise PlotError(f"{case}: the two injections were run at different frequencies")
            t = cmfb_loop.tian(v["va"], v["vb"], c["ib"])
            cases[case] = (f, t, cmfb_loop.margins(f, t))
        except cmfb_loop.LoopError as err:
            raise PlotError(f"cmfb_loop {case}: {err}") from None
    return cases


def gather_im3_power(inputs, options):
    record = inputs.nominal("tt")
    model = {-p: (need(record, f"fund_at_m{p}_uv"), need(record, f"im3_at_m{p}_uv")) for p in IM3_POWERS}
    log = inputs.log("model", "tt")
    circuit = {-p: (need(log, f"fund_circuit_{p}_uv"), need(log, f"im3_circuit_{p}_uv")) for p in CIRCUIT_POWERS}
    for where, points in (("model", model), ("transistors", circuit)):
        for p, pair in points.items():
            if min(pair) <= 0:
                raise PlotError(f"{where} at {p} dBm: a tone of {min(pair):g} uV has no level in dBV")
    return {"model": model, "circuit": circuit, "iip3_dbm": need(record, "iip3_dbm")}


def gather_gain_lo_drive(inputs, options):
    out, missing = {}, []
    for corner in inputs.record_corners():
        runs = inputs.drives(corner)
        out[corner] = [(d, need(runs[d], "gain_db"), need(runs[d], "iip3_dbm")) for d in sorted(runs)]
        missing += [f"{corner} at {d:g} V" for d in sorted(inputs.failed(corner))]
    if missing:
        out[None] = missing
    return out


def gather_rf_sweep(inputs, options):
    out = {}
    for corner in inputs.record_corners():
        record = inputs.nominal(corner)
        out[corner] = [(f, need(record, f"gain_{f}_db"), need(record, f"iip3_{f}_dbm")) for f in RF_MHZ]
    return out


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=rows > 1, squeeze=False)
    return fig, [a[0] for a in axes]


def finish(fig, label, path):
    """The run's label small in the lower right corner; written whole or not at all."""
    from matplotlib import pyplot
    fig.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    part = path + ".part"
    fig.savefig(part, dpi=DPI, format="png")
    pyplot.close(fig)
    os.replace(part, path)


def draw_gain_corners(data, label, path):
    fig, (ax,) = figure()
    x = np.arange(len(CORNERS))
    width = 0.36
    for k, who in enumerate(("transistors", "model")):
        offset = (k - 0.5) * width
        values = [data["gains"].get((who, c)) for c in CORNERS]
        shown = [(i, v) for i, v in enumerate(values) if v is not None]
        bars = ax.bar([i + offset for i, _ in shown], [v for _, v in shown], width, label=who)
        ax.bar_label(bars, fmt="%.2f", fontsize=7)
        for i, v in enumerate(values):
            if v is None:
                ax.text(i + offset, 0.5, "absent", rotation=90, ha="center", va="bottom", fontsize=7, color="0.4")
    # The limits over the bars: a row held at named corners across those
    # corners' groups alone, a row of every corner across the whole axis.
    for name, (least, corners) in data["limits"].items():
        if corners:
            at = [CORNERS.index(c) for c in corners if c in CORNERS]
            ax.hlines([least] * len(at), [i - 0.45 for i in at], [i + 0.45 for i in at], colors="C3",
                      linestyles="--", zorder=3, label=f"{', '.join(corners)}: at least {least:g} dB")
        else:
            ax.axhline(least, color="C3", linestyle=":", zorder=3, label=f"every corner: at least {least:g} dB")
    ax.set_xlim(-0.6, len(CORNERS) - 0.4)
    ax.set_xticks(x, CORNERS)
    ax.set_xlabel("corner")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("Conversion gain, RF 2.44 GHz to IF 20 MHz")
    top = max(data["gains"].values())
    ax.set_ylim(0, max(top, max(v for v, _ in data["limits"].values())) * 1.4)
    ax.legend(fontsize=8, loc="upper center", ncol=2)
    finish(fig, label, path)


def draw_noise_shares(data, label, path):
    fig, (ax,) = figure()
    names = list(data["shares"])
    values = [data["shares"][n] for n in names]
    bars = ax.bar(names, values, color=["C0" if v >= 0 else "C3" for v in values])
    ax.bar_label(bars, fmt="%.3g", fontsize=7)
    ax.axhline(0, color="0.3", linewidth=0.8)
    ax.set_xticks(range(len(names)), names, rotation=35, ha="right", fontsize=8)
    ax.set_xlabel("block")
    ax.set_ylabel("share of F - 1 (linear)")
    ax.set_title(f"Noise by block at tt: NF DSB {data['nf_db']:.2f} dB (estimate, frozen LO phases)", fontsize=10)
    finish(fig, label, path)


def draw_cmfb_loop(cases, label, path):
    fig, (mag_ax, ph_ax) = figure(2)
    for k, (case, (f, t, m)) in enumerate(cases.items()):
        color = f"C{k}"
        text = f"{case}: PM {m['pm_deg']:.1f} deg at {m['ugf_hz'] / 1e6:.3g} MHz"
        print(f"cmfb_loop {text}, DC gain {m['dc_gain_db']:.1f} dB")
        mag_ax.semilogx(f, 20 * np.log10(np.abs(t)), color=color, label=text)
        # unwrapped from the lowest frequency, as cmfb_loop.margins takes it
        ph_ax.semilogx(f, np.degrees(np.unwrap(np.angle(t))), color=color)
        for ax in (mag_ax, ph_ax):
            ax.axvline(m["ugf_hz"], color=color, linestyle=":", linewidth=1)
        mag_ax.plot([m["ugf_hz"]], [0], "o", color=color, markersize=4)
    mag_ax.axhline(0, color="0.3", linewidth=0.8)
    ph_ax.axhline(-180, color="0.3", linewidth=0.8)
    mag_ax.set_ylabel("|T| (dB)")
    ph_ax.set_ylabel("phase of T (deg)")
    ph_ax.set_xlabel("frequency (Hz)")
    mag_ax.set_title("Common-mode loop gain T at tt (Tian's probe at PCM)", fontsize=10)
    mag_ax.legend(fontsize=7, loc="lower left")
    for ax in (mag_ax, ph_ax):
        ax.grid(True, which="major", linewidth=0.4)
    finish(fig, label, path)


def dbv(uv):
    return 20 * math.log10(uv * 1e-6)


def draw_im3_power(data, label, path):
    fig, (ax,) = figure()
    powers = sorted(data["model"])
    fund = [dbv(data["model"][p][0]) for p in powers]
    im3 = [dbv(data["model"][p][1]) for p in powers]
    ax.plot(powers, fund, "C0-", label="fundamental, model")
    ax.plot(powers, im3, "C1-", label="IM3, model")
    cp = sorted(data["circuit"])
    ax.plot(cp, [dbv(data["circuit"][p][0]) for p in cp], "C0s", label="fundamental, transistors")
    ax.plot(cp, [dbv(data["circuit"][p][1]) for p in cp], "C1D", label="IM3, transistors")
    # The 1:1 line through the model's fundamental at the lowest power, and
    # the 3:1 line through its value at the model's IIP3.
    iip3 = data["iip3_dbm"]
    oip3 = fund[0] + (iip3 - powers[0])
    span = np.array([powers[0], max(iip3, powers[-1])])
    ax.plot(span, fund[0] + (span - powers[0]), "C0--", linewidth=1, label="1:1")
    ax.plot(span, oip3 + 3 * (span - iip3), "C1--", linewidth=1, label="3:1")
    ax.plot([iip3], [oip3], "ko", markersize=4)
    ax.annotate(f"IIP3 {iip3:.1f} dBm (model)", (iip3, oip3), xytext=(-6, 4), textcoords="offset points",
                ha="right", fontsize=8)
    low, high = ax.get_ylim()
    ax.set_ylim(low, max(high, oip3 + 0.12 * (high - low)))
    ax.set_xlabel("input power per tone (dBm)")
    ax.set_ylabel("output tone (dBV, differential peak)")
    ax.set_title(f"Two-tone at tt, LO drive {NOMINAL_LO_EMF:g} V", fontsize=10)
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=7, loc="lower right")
    finish(fig, label, path)


def draw_two_panels(data, label, path, xlabel, title, xscale=1.0):
    fig, (gain_ax, iip3_ax) = figure(2)
    data = dict(data)
    missing = data.pop(None, [])
    if missing:
        label = f"{label}; run failed, no point: {', '.join(missing)}"
    for k, (corner, rows) in enumerate(data.items()):
        x = [r[0] * xscale for r in rows]
        gain_ax.plot(x, [r[1] for r in rows], "o-", color=f"C{k}", markersize=3, label=corner)
        iip3_ax.plot(x, [r[2] for r in rows], "o-", color=f"C{k}", markersize=3)
    gain_ax.set_ylabel("gain (dB)")
    iip3_ax.set_ylabel("IIP3 (dBm)")
    iip3_ax.set_xlabel(xlabel)
    gain_ax.set_title(title, fontsize=10)
    gain_ax.legend(fontsize=7, title="corner", title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    for ax in (gain_ax, iip3_ax):
        ax.grid(True, linewidth=0.4)
    finish(fig, label, path)


def draw_gain_lo_drive(data, label, path):
    draw_two_panels(data, label, path, "LO drive (V, differential peak EMF)",
                    "Model: gain and IIP3 against LO drive, RF 2.44 GHz")


def draw_rf_sweep(data, label, path):
    draw_two_panels(data, label, path, "RF frequency (GHz)",
                    f"Model: gain and IIP3 across the band, LO 20 MHz below, LO drive {NOMINAL_LO_EMF:g} V",
                    xscale=1e-3)


PLOTS = {
    "gain_corners": (gather_gain_corners, draw_gain_corners),
    "noise_shares": (gather_noise_shares, draw_noise_shares),
    "cmfb_loop": (gather_cmfb_loop, draw_cmfb_loop),
    "im3_power": (gather_im3_power, draw_im3_power),
    "gain_lo_drive": (gather_gain_lo_drive, draw_gain_lo_drive),
    "rf_sweep": (gather_rf_sweep, draw_rf_sweep),
}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots of Fagim as PNG files.")
    parser.add_argument("--spec", nargs="+", default=[os.path.join("build", "signoff", "mixer", "spec")],
                        help="sign-off output folder(s), searched in order for each file")
    parser.add_argument("--records", default=os.path.join("doc", "runs", "model_records.txt"),
                        help="the model's records (make model-records)")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed in each plot")
    parser.add_argument("--out", default=os.path.join("doc", "img"), help="folder of the PNG files")
    parser.add_argument("--only", help="draw only these plots, NAME[,NAME]: " + ", ".join(PLOTS))
    parser.add_argument("--allow-missing-corners", action="store_true",
                        help="gain_corners: leave out a corner whose log is absent (for partial runs)")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("--label is empty: name the run that made the figures")
    args.chosen = list(PLOTS)
    if args.only:
        args.chosen = [name.strip() for name in args.only.split(",") if name.strip()]
        unknown = [name for name in args.chosen if name not in PLOTS]
        if unknown or not args.chosen:
            parser.error(f"--only: unknown plot {', '.join(unknown) or '(none named)'}; the plots are {', '.join(PLOTS)}")
    return args


def main(argv=None):
    args = arguments(argv)
    inputs = Inputs(args.spec, args.records)
    data, errors = {}, []
    for name in args.chosen:
        try:
            data[name] = PLOTS[name][0](inputs, args)
        except PlotError as err:
            errors.append(f"{name}: {err}")
    if errors:
        print("error: nothing drawn; inputs missing or unreadable:", file=sys.stderr)
        for line in errors:
            print(f"  {line}", file=sys.stderr)
        return 1
    if data.get("gain_corners", {}).get("skipped"):
        print(f"gain_corners: left out (--allow-missing-corners), no command.log: "
              f"{', '.join(data['gain_corners']['skipped'])}")
    os.makedirs(args.out, exist_ok=True)
    for name in args.chosen:
        path = os.path.join(args.out, f"{name}.png")
        PLOTS[name][1](data[name], args.label, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
