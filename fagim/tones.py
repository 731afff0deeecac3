"""Tones and slow averages of simulated waveforms.

A waveform is read from an ngspice `wrdata` file (columns: time, value,
time, value, ...). A tone at frequency f over a window [t0, t1] that holds a
whole number of its periods is the phasor A such that the waveform is
Re(A exp(j 2 pi f t)) + the rest, where the rest has no component at f over
that window. The waveform is taken as piecewise linear between its points,
and the Fourier integral of each linear piece is exact, so a variable
time step costs no accuracy.
"""
import math

import numpy as np


class WaveformError(Exception):
    """A waveform file or window that cannot give a trustworthy figure."""


def read_columns(path, names, per_vector=2, scale="time", least=2):
    """Read an ngspice wrdata file of the vectors `names`, in order, each
    written as `per_vector` columns whose first is the scale (time or
    frequency). Returns the scale and an array of the other columns, one row
    per point. Fails on a missing file, a column count that does not match
    the names, non-numeric text, a scale that differs between vectors,
    fewer than `least` points, or a value that is not finite."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise WaveformError(f"cannot read {path}: {err.strerror}") from None
    width = per_vector * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {width} for {', '.join(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < least:
        raise WaveformError(f"{path}: fewer than {['no', 'one', 'two', 'three'][least] if least < 4 else least} points")
    data = np.array(rows)
    x = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, per_vector * k], x):
            raise WaveformError(f"{path}: the {scale} column of {names[k]} differs from that of {names[0]}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return x, data


def read_wrdata(path, names):
    """Read an ngspice wrdata file of real vectors `names` (columns: time,
    value, time, value, ...). Returns (t, {name: values}); fails as
    read_columns does, and where time does not rise at every point."""
    t, data = read_columns(path, names)
    if not np.all(np.diff(t) > 0):
        raise WaveformError(f"{path}: time does not rise at every point")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _window(t, t0, t1):
    if not t1 > t0:
        raise WaveformError(f"empty window {t0:g} .. {t1:g} s")
    span = t[-1] - t[0]
    tolerance = 1e-9 * span
    if t0 < t[0] - tolerance or t1 > t[-1] + tolerance:
        raise WaveformError(f"window {t0:g} .. {t1:g} s lies outside the run {t[0]:g} .. {t[-1]:g} s")


def _cut(t, y, t0, t1):
    """The piecewise-linear waveform restricted to [t0, t1], with end points interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tt, yy


def whole_periods(f, t0, t1):
    """The number of periods of f in [t0, t1]; fails unless it is a whole number."""
    n = f * (t1 - t0)
    if n < 0.5 or abs(n - round(n)) > 1e-6 * max(1.0, n):
        raise WaveformError(f"window {t0:g} .. {t1:g} s holds {n:.6f} periods of {f:g} Hz, not a whole number")
    return int(round(n))


def phasor(t, y, f, t0, t1):
    """Complex amplitude (peak) of the tone at f in y over [t0, t1]."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _window(t, t0, t1)
    whole_periods(f, t0, t1)
    tt, yy = _cut(t, y, t0, t1)
    w = 2 * math.pi * f
    a, b = tt[:-1], tt[1:]
    ya, yb = yy[:-1], yy[1:]
    h = b - a
    # Exact integral of the linear piece y(t) = ya + (yb - ya)(t - a)/h times exp(-jwt).
    ea, eb = np.exp(-1j * w * a), np.exp(-1j * w * b)
    slope = (yb - ya) / h
    integral = (ya * ea - yb * eb) / (1j * w) + slope * (eb - ea) / (w * w)
    return 2 * np.sum(integral) / (t1 - t0)


def mean(t, y, t0, t1):
    """Average of y over [t0, t1] (trapezoids on the piecewise-linear waveform)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _window(t, t0, t1)
    tt, yy = _cut(t, y, t0, t1)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def drift(t, y, period, t_end, cycles):
    """How far the average of y over the last `cycles` periods before t_end
    moved from its average over the `cycles` periods before those:
    the settling left in a slowly moving quantity, such as a common mode."""
    span = cycles * period
    late = mean(t, y, t_end - span, t_end)
    early = mean(t, y, t_end - 2 * span, t_end - span)
    return late - early
