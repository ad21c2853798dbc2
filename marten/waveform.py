# ------------------------------------------------------------------------------------------
# waveform.py  ngspice waveforms, rising edges and frequency
# ------------------------------------------------------------------------------------------
"""Waveforms from ngspice `wrdata`, their rising edges and their frequency."""

import re

import numpy as np

from marten.errors import MeasurementError

# A plain decimal number as ngspice prints it: no nan, inf, hex or digit separators.
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_wrdata(path):
    """Read a `wrdata` file: whitespace columns `time value [time value ...]`, numbers only.

    Returns (t, values): t is the time column (s), values[k] is the k-th saved vector.
    Every row must hold the same even number of fields, every time column must equal the
    first, and time must strictly increase.
    """
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasurementError(f"{path}: cannot read: {e}") from e
    rows = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: no data")
    width = len(rows[0][1])
    if width < 2 or width % 2:
        raise MeasurementError(f"{path}:{rows[0][0]}: {width} columns, expected time/value pairs")
    data = np.empty((len(rows), width))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasurementError(f"{path}:{n}: {len(fields)} columns, expected {width}")
        for j, field in enumerate(fields):
            if not _NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}:{n}: not a number: {field!r}")
            data[i, j] = float(field)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]):
        raise MeasurementError(f"{path}: the time columns differ")
    values = data[:, 1::2].T
    _check_waveform(t, values[0])
    return t, values


def _check_waveform(t, v):
    """Both arrays 1-D, equal length >= 2, finite; t strictly increasing."""
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise MeasurementError(f"waveform shapes {t.shape} and {v.shape}: need two equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise MeasurementError(f"time does not increase at sample {i + 1}: {t[i]!r} -> {t[i + 1]!r}")


def rising_edges(t, v, level):
    """Times where v crosses `level` upwards: v[i] < level <= v[i+1], interpolated linearly,
    t_edge = t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_waveform(t, v)
    if not np.isfinite(level):
        raise MeasurementError(f"level {level!r} is not finite")
    i = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(t, v, level):
    """Times where v crosses `level` downwards, as rising_edges of -v through -level."""
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def frequency(t, v, level, skip=2, periods=None):
    """Mean frequency from rising edges e[k] after skipping the first `skip` of them:
    f = P / (e[skip + P] - e[skip]) over P = `periods` whole periods (all that follow if None)."""
    if skip < 0 or (periods is not None and periods < 1):
        raise MeasurementError(f"skip={skip} must be >= 0 and periods={periods} >= 1")
    edges = rising_edges(t, v, level)[skip:]
    if periods is None:
        periods = len(edges) - 1
    if periods < 1 or len(edges) < periods + 1:
        raise MeasurementError(
            f"{len(edges)} rising edges through {level} after skipping {skip}: "
            f"need {max(periods, 1) + 1}")
    return periods / (edges[periods] - edges[0])


class RingFrequency(float):
    """A ring's frequency in Hz, carrying the window it came from: `spread` is the relative
    difference between the mean periods of the window's first and second halves, and
    `edges` the rising-edge times that bound the measured periods."""

    def __new__(cls, value, spread, edges):
        self = super().__new__(cls, value)
        self.spread = float(spread)
        self.edges = np.asarray(edges, dtype=float)
        return self


def ring_frequency(t, v, level, start, periods=4, settle=2, tolerance=2e-3):
    """Frequency of a clock that starts at `start` (the enable's crossing), from its rising
    edges after the start-up: the first edge after start + settle * p is taken, where p is
    the median spacing of the edges after `start`, then `periods` whole periods follow.
    Fails when any measured period lies more than `tolerance` (relative) from their mean,
    which a glitch or an edge before the enable would cause."""
    if periods < 2 or settle < 0 or not (tolerance > 0):
        raise MeasurementError(f"periods={periods} must be >= 2, settle={settle} >= 0, tolerance > 0")
    if not np.isfinite(start):
        raise MeasurementError(f"start {start!r} is not finite")
    edges = rising_edges(t, v, level)
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges through {level} after the start at {start:.4g} s")
    spacing = float(np.median(np.diff(edges)))
    window = edges[edges >= start + settle * spacing][: periods + 1]
    if window.size < periods + 1:
        raise MeasurementError(
            f"{window.size} rising edges after start-up ({settle} periods of {spacing:.4g} s after "
            f"{start:.4g} s): need {periods + 1}")
    each = np.diff(window)
    mean = float(np.mean(each))
    worst = float(np.max(np.abs(each / mean - 1)))
    if worst > tolerance:
        raise MeasurementError(
            f"periods disagree by {100 * worst:.3g} % (> {100 * tolerance:.3g} %): {each}")
    half = periods // 2
    spread = abs(np.mean(each[:half]) / np.mean(each[-half:]) - 1)
    return RingFrequency(periods / (window[-1] - window[0]), spread, window)
