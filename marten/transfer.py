# ------------------------------------------------------------------------------------------
# transfer.py  ring frequencies to temperature
# ------------------------------------------------------------------------------------------
"""Ratio, slope, count rule, trim, reading, correction and trimmed error of the converter."""

import math
from typing import NamedTuple

import numpy as np
import scipy.linalg
import scipy.optimize

from marten.errors import MeasurementError

TRIM_ONE = 2**14       # TRIM word for a gain of 1.0
COUNT_MAX = 2**15 - 1  # COUNT[14:0]
WORD_MAX = 2**16 - 1   # TRIM and READING are unsigned 16-bit words
MODES = (64, 1024)
T_TRIM = 27.0          # trim temperature, C


# the correction's variable u of x = READING / D27
VARIABLES = {
    "x":     lambda x: x,
    "ln_x":  np.log,
    "inv_x": lambda x: 1.0 / x,
}
FITS = ("least_squares", "least_worst")


class Correction(NamedTuple):
    """T = c0 + c1 u + c2 u^2 with u = VARIABLES[variable](READING / d27)."""
    c0: float
    c1: float
    c2: float
    d27: int
    variable: str = "x"


# --- ratio and slope ----------------------------------------------------------------------
def ratio(f1, f2):
    """R = f1 / f2 (sensing over reference); both frequencies finite and > 0."""
    f1 = np.asarray(f1, dtype=float)
    f2 = np.asarray(f2, dtype=float)
    for name, f in (("f1", f1), ("f2", f2)):
        if not (np.all(np.isfinite(f)) and np.all(f > 0)):
            raise MeasurementError(f"{name} must be finite and > 0: {f}")
    return f1 / f2


def _sweep(temps, ratios):
    """Temperatures and ratios as float arrays, in their given order: at least two points,
    distinct finite temperatures, ratios finite and > 0."""
    temps = np.asarray(temps, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if temps.ndim != 1 or temps.shape != ratios.shape or temps.size < 2:
        raise MeasurementError(f"need two equal 1-D sets of >= 2 points: {temps.shape}, {ratios.shape}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise MeasurementError("temperatures and ratios must be finite, ratios > 0")
    if np.unique(temps).size != temps.size:
        raise MeasurementError(f"a temperature appears twice: {temps}")
    return temps, ratios


def slope_min_pct(temps, ratios):
    """Least signed step slope of ln R, in %/C, over the sweep sorted by temperature:

        s_i = 100 * sign * (ln R[i+1] - ln R[i]) / (T[i+1] - T[i]),
        sign = sign(ln R(Tmax) - ln R(Tmin))  (+1 if that change is zero),

    returning min_i s_i: the least slope magnitude if R is monotonic, negative if any step
    runs against the overall direction."""
    temps, ratios = _sweep(temps, ratios)
    order = np.argsort(temps)
    temps, ln_r = temps[order], np.log(ratios[order])
    sign = -1.0 if ln_r[-1] < ln_r[0] else 1.0
    steps = 100.0 * sign * np.diff(ln_r) / np.diff(temps)
    return float(np.min(steps))


# --- count rule, trim and reading ---------------------------------------------------------
def code(R, n):
    """The count rule, in this one place: D = floor(N * R + 0.5), the count of sensing
    periods in N reference periods with the stop edge centred (N = 64 or 1024)."""
    if n not in MODES:
        raise MeasurementError(f"N = {n}: the counter counts 64 or 1024 reference periods")
    if not (math.isfinite(R) and R > 0):
        raise MeasurementError(f"ratio {R!r} must be finite and > 0")
    return math.floor(n * R + 0.5)


def scaled_code(R, n):
    """D' = code(R, N) << log2(1024 / N): the sequencer shifts a 64-cycle count left by 4
    so that both modes share the 1024-cycle scale."""
    return code(R, n) << {64: 4, 1024: 0}[n]


def _word(value, name, top):
    """An integer (Python or numpy, not bool) in 0..top, as a Python int."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} = {value!r} must be an integer")
    if not 0 <= value <= top:
        raise MeasurementError(f"{name} = {value} is outside 0..{top}")
    return int(value)


def trim_word(d_at_27, d27):
    """TRIM = round(2^14 * D27 / D(27 C)), half up, in integers:
    (2^15 * D27 + D(27)) // (2 * D(27)). Must fit the unsigned 16-bit word (1..65535)."""
    d = _word(d_at_27, "D(27 C)", COUNT_MAX)
    d27 = _word(d27, "D27", COUNT_MAX)
    if d == 0 or d27 == 0:
        raise MeasurementError(f"D(27 C) = {d} and D27 = {d27} must be > 0")
    trim = (2 * TRIM_ONE * d27 + d) // (2 * d)
    if not 1 <= trim <= WORD_MAX:
        raise MeasurementError(f"TRIM = {trim} (D27 = {d27}, D(27 C) = {d}) does not fit 16 bits")
    return trim


def reading(d, trim):
    """READING = min(floor((D * TRIM + 2^13) / 2^14), 65535): the RTL's round half up of
    D * TRIM / 2^14, saturating at 16 bits. D is the 15-bit count, TRIM a 16-bit word."""
    d = _word(d, "D", COUNT_MAX)
    trim = _word(trim, "TRIM", WORD_MAX)
    return min((d * trim + TRIM_ONE // 2) >> 14, WORD_MAX)


# --- correction ---------------------------------------------------------------------------
def _variable(name):
    if name not in VARIABLES:
        raise MeasurementError(f"correction variable {name!r} is none of {sorted(VARIABLES)}")
    return VARIABLES[name]


def temperature(rd, correction):
    """T = c0 + c1 u + c2 u^2 with u = variable(READING / D27)."""
    x = np.asarray(rd, dtype=float) / correction.d27
    if np.any(x <= 0):
        raise MeasurementError(f"a reading of {rd} is not > 0")
    u = _variable(correction.variable)(x)
    return correction.c0 + correction.c1 * u + correction.c2 * u * u


def _r_at_27(temps, ratios):
    """R at exactly 27 C in this sweep; the trim needs that point."""
    at = np.flatnonzero(temps == T_TRIM)
    if at.size != 1:
        raise MeasurementError(f"no point at {T_TRIM} C to trim at: temperatures {temps}")
    return float(ratios[at[0]])


def _readings(temps, ratios, d27, n):
    """This set's readings: trim from its own R(27 C), every code quantised at N."""
    trim = trim_word(scaled_code(_r_at_27(temps, ratios), n), d27)
    return np.array([reading(scaled_code(float(r), n), trim) for r in ratios])


def _least_worst(a, b):
    """Coefficients c minimising max |a c - b|, as a linear programme in (c, e):
    minimise e subject to a c - b <= e and b - a c <= e."""
    rows, cols = a.shape
    ones = np.ones((rows, 1))
    bound = np.vstack([np.hstack([a, -ones]), np.hstack([-a, -ones])])
    limit = np.concatenate([b, -b])
    cost = np.zeros(cols + 1)
    cost[-1] = 1.0
    done = scipy.optimize.linprog(cost, A_ub=bound, b_ub=limit, bounds=[(None, None)] * (cols + 1),
                                  method="highs")
    if not done.success:
        raise MeasurementError(f"least-worst fit failed: {done.message}")
    return done.x[:cols]


def fit_correction(temps, ratios, variable="x", fit="least_squares"):
    """The typical fit: D27 = code(R(27 C), 1024), TRIM = 1.0 (16384), x = READING / D27,
    u = variable(x), and T on [1, u, u^2] by least squares or by the least worst error
    -> Correction(c0, c1, c2, D27, variable)."""
    temps, ratios = _sweep(temps, ratios)
    if temps.size < 3:
        raise MeasurementError(f"a second-order fit needs >= 3 temperatures, got {temps.size}")
    if fit not in FITS:
        raise MeasurementError(f"fit {fit!r} is none of {FITS}")
    d27 = code(_r_at_27(temps, ratios), 1024)
    u = _variable(variable)(_readings(temps, ratios, d27, 1024) / d27)
    a = np.vander(u, 3, increasing=True)
    if fit == "least_squares":
        (c0, c1, c2), *_ = scipy.linalg.lstsq(a, temps)
    else:
        c0, c1, c2 = _least_worst(a, temps)
    return Correction(float(c0), float(c1), float(c2), d27, variable)


def choose_correction(temps, ratios):
    """Every variable with every fit, each judged by its worst trimmed error over the sweep
    itself. Returns (best Correction, its fit, its worst error, [(variable, fit, worst)])."""
    table = []
    best = None
    for variable in VARIABLES:
        for fit in FITS:
            corr = fit_correction(temps, ratios, variable, fit)
            worst = err_abs(trimmed_errors(temps, ratios, corr))
            table.append((variable, fit, worst))
            if best is None or worst < best[2]:
                best = (corr, fit, worst)
    return (*best, table)


# --- trimmed error ------------------------------------------------------------------------
def trimmed_errors(temps, ratios, correction, n=1024):
    """T_est - T at each temperature of this set (a part at one corner and supply): trimmed
    at 27 C from its own R(27 C), codes quantised at N, T_est from the correction.
    Returned in the order of `temps`."""
    temps, ratios = _sweep(temps, ratios)
    rd = _readings(temps, ratios, correction.d27, n)
    return temperature(rd, correction) - temps


def err_abs(errors):
    """max |error| over the set."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"errors must be a non-empty finite set: {errors}")
    return float(np.max(np.abs(errors)))
