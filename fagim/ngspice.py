"""Running ngspice in batch and reading what it writes.

ASCII raw files (`set filetype=ascii`, `write`), `wrdata` blocks and
`print` lines in the log are read strictly: a missing file, a short or
garbled one, or a log that shows a failed or fallen-back analysis raises
SimulationError with the file and line, and nothing is written.
"""
import os
import re
import subprocess

import numpy as np


class SimulationError(Exception):
    """A simulation that failed, or output that cannot be trusted."""


# Lines of an ngspice log that void a run. A transient operating point
# ("Transient op") replaces a failed DC one silently and can leave the
# circuit in the wrong state; source stepping that failed means the same.
FATAL = [
    (re.compile(r"transient op", re.I), "the operating point fell back to a transient one"),
    (re.compile(r"source stepping failed", re.I), "source stepping failed"),
    (re.compile(r"^\s*error\b", re.I), "ngspice reported an error"),
    (re.compile(r"timestep too small", re.I), "the transient stopped: timestep too small"),
    (re.compile(r"simulation\(s\) aborted", re.I), "the simulation was aborted"),
    (re.compile(r"operating point failed", re.I), "an operating point failed"),
    (re.compile(r"is not available or has zero length", re.I), "a vector asked for does not exist"),
    (re.compile(r"no such vector", re.I), "a vector asked for does not exist"),
    (re.compile(r"unknown (parameter|device|subckt|model)", re.I), "the netlist names something unknown"),
    (re.compile(r"could not find", re.I), "ngspice could not find something the deck names"),
]


def check_log(text, where):
    """Raise SimulationError on the first line of an ngspice log that voids the run."""
    for number, line in enumerate(text.splitlines(), 1):
        for pattern, meaning in FATAL:
            if pattern.search(line):
                raise SimulationError(f"{where}:{number}: {meaning}: {line.strip()[:160]}")


def start(deck, folder):
    """Start `ngspice -b deck` in folder; its output goes to deck's .log."""
    log = os.path.splitext(deck)[0] + ".log"
    handle = open(log, "w")
    try:
        proc = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    except OSError as err:
        handle.close()
        raise SimulationError(f"cannot start ngspice for {deck}: {err.strerror}") from None
    return proc, handle, log


def finish(job, marker):
    """Wait for a started run; check its exit, its log, and that it reached
    its last line (the deck echoes `marker` at the end). Returns the log."""
    proc, handle, log = job
    code = proc.wait()
    handle.close()
    with open(log, errors="replace") as f:
        text = f.read()
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}; see {log}")
    check_log(text, log)
    if not re.search(rf"^{re.escape(marker)}$", text, re.M):
        raise SimulationError(f"{log}: the deck did not reach its end (no '{marker}' line)")
    return text


def run(deck, folder, marker):
    return finish(start(deck, folder), marker)


def run_pair(decks, folder, marker):
    """Run up to two decks at once (one ngspice thread each); returns their logs in order."""
    logs = []
    for i in range(0, len(decks), 2):
        jobs = [start(d, folder) for d in decks[i:i + 2]]
        errors = []
        for job in jobs:
            try:
                logs.append(finish(job, marker))
            except SimulationError as err:
                errors.append(err)
        if errors:
            raise errors[0]
    return logs


def read_raw(path):
    """Read an ASCII raw file with one plot. Returns (plotname, names,
    values) with values of shape (points, variables), complex if the plot is."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as err:
        raise SimulationError(f"cannot read raw file {path}: {err.strerror}") from None
    head = {}
    i = 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        if ":" in lines[i]:
            key, _, val = lines[i].partition(":")
            head[key.strip()] = val.strip()
        i += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise SimulationError(f"{path}: no '{key}' line: not an ASCII raw file, or cut short")
    try:
        nvar = int(head["No. Variables"])
        npoint = int(head["No. Points"])
    except ValueError:
        raise SimulationError(f"{path}: garbled variable or point count") from None
    is_complex = "complex" in head["Flags"]
    names = []
    for k in range(nvar):
        j = i + 1 + k
        parts = lines[j].split("\t") if j < len(lines) else []
        if len(parts) < 3 or parts[1].strip() != str(k):
            raise SimulationError(f"{path}:{j + 1}: variable {k} is missing or garbled")
        names.append(parts[2].strip())
    j = i + 1 + nvar
    if j >= len(lines) or lines[j].strip() != "Values:":
        raise SimulationError(f"{path}:{j + 1}: no 'Values:' line after the variables")
    words = " ".join(lines[j + 1:]).split()
    per_point = nvar + 1  # the point index, then one value per variable
    if len(words) != npoint * per_point:
        raise SimulationError(f"{path}: {len(words)} words of values, expected {npoint * per_point} "
                              f"({npoint} points of {nvar} variables): cut short or garbled")
    values = np.zeros((npoint, nvar), complex if is_complex else float)
    for p in range(npoint):
        if words[p * per_point] != str(p):
            raise SimulationError(f"{path}: point {p} is numbered {words[p * per_point]!r}")
        for k in range(nvar):
            word = words[p * per_point + 1 + k]
            try:
                if is_complex:
                    re_, im_ = word.split(",")
                    values[p, k] = complex(float(re_), float(im_))
                else:
                    values[p, k] = float(word)
            except ValueError:
                raise SimulationError(f"{path}: point {p}, {names[k]}: not a number: {word!r}") from None
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value is not finite")
    return head["Plotname"], names, values


def read_wrdata_blocks(path, nvec):
    """Read a file of `wrdata` blocks of complex AC vectors, written with
    `wr_vecnames` and `wr_singlescale`: each block is a header line, then
    rows of frequency and nvec (real, imaginary) pairs.

    Returns a list of (frequencies, array of shape (points, nvec))."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise SimulationError(f"cannot read AC data {path}: {err.strerror}") from None
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if len(words) != 1 + 2 * nvec:
                raise SimulationError(f"{path}:{number}: header of {len(words) - 1} columns, expected {2 * nvec}")
            blocks.append([])
            continue
        if not blocks:
            raise SimulationError(f"{path}:{number}: data before any header line")
        if len(words) != 1 + 2 * nvec:
            raise SimulationError(f"{path}:{number}: {len(words)} columns, expected {1 + 2 * nvec}")
        try:
            blocks[-1].append([float(w) for w in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    out = []
    for k, rows in enumerate(blocks):
        if not rows:
            raise SimulationError(f"{path}: block {k + 1} has a header and no rows")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"{path}: block {k + 1} holds a value that is not finite")
        out.append((data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]))
    return out


PRINT_LINE = re.compile(r"^(\S+) = (\S+)$")


def read_prints(text, marker):
    """Values printed by ngspice `print`, grouped under `echo MARKER n` lines.

    Returns {n: {name: value}}. A printed line that is not a number fails."""
    groups = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith(marker + " "):
            try:
                current = int(line.split()[1])
            except (IndexError, ValueError):
                raise SimulationError(f"log line {number}: garbled marker {line!r}") from None
            groups[current] = {}
            continue
        m = PRINT_LINE.match(line)
        if m and current is not None:
            try:
                groups[current][m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise SimulationError(f"log line {number}: {m.group(1)} is not a number: {m.group(2)!r}") from None
    return groups
