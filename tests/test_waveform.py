"""Tests of marten.waveform: wrdata reading, rising edges and frequency on clocks whose
answer is known, tight enough to catch counting both edges or the falling edge."""

from pathlib import Path

import numpy as np
import pytest

from marten import MeasurementError
from marten.waveform import falling_edges, frequency, read_wrdata, ring_frequency, rising_edges

CASES = Path(__file__).parent / "cases"
VDD = 0.8
LEVEL = VDD / 2
DT = 0.1e-9          # fixed sample step, s
F1, F2 = 37.3e6, 11.1e6  # sensing and reference clocks of the synthetic pair, Hz
EDGE = 300e-12       # 0-100 % transition; > 2 DT, so both samples around a crossing lie on the ramp


def square(t, f, duty, delay):
    """Trapezoid clock 0..VDD: each period starts its rise at delay + k/f, rises over EDGE,
    starts its fall duty/f later and falls over EDGE. Rising VDD/2 crossings at
    delay + EDGE/2 + k/f, falling ones at delay + duty/f + EDGE/2 + k/f."""
    tau = np.mod(t - delay, 1 / f)
    up = np.clip(tau / EDGE, 0, 1)
    down = np.clip(1 - (tau - duty / f) / EDGE, 0, 1)
    return VDD * np.where(tau < duty / f, up, down)


def sine(t, f, delay):
    """0.3 + 0.4 sin(2 pi f (t - delay)): below the 0.4 V level 58 % of the time, so the
    duty at LEVEL is 0.5 - asin(0.25)/pi = 0.42. Rising crossings at
    delay + (asin(0.25)/(2 pi) + k)/f."""
    return 0.3 + 0.4 * np.sin(2 * np.pi * f * (t - delay))


def expected_edges(t, first, f):
    """first + k/f for every k that lies inside the sampled span."""
    k = np.arange(int(np.floor((t[-1] - first) * f)) + 1)
    return first + k / f


T = np.arange(20000) * DT  # 2 us: 74 periods of F1, 22 of F2


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


@pytest.mark.parametrize("f, duty, delay", [(F1, 0.30, 7.3e-9), (F2, 0.65, 31.0e-9)])
def test_square_rising_edge_times(f, duty, delay):
    """Edge times are the rising crossings, not the falling ones (duty != 50 %, non-zero
    phase: a falling edge sits duty/f = 8 ns or 59 ns later) and not both (twice as many)."""
    edges = rising_edges(T, square(T, f, duty, delay), LEVEL)
    expected = expected_edges(T, delay + EDGE / 2, f)
    assert edges.shape == expected.shape
    assert np.max(np.abs(edges - expected)) < 1e-12


def test_square_pair_frequency_and_ratio():
    v1 = square(T, F1, 0.30, 7.3e-9)
    v2 = square(T, F2, 0.65, 31.0e-9)
    f1 = frequency(T, v1, LEVEL)
    f2 = frequency(T, v2, LEVEL)
    assert abs(f1 / F1 - 1) < 1e-3
    assert abs(f2 / F2 - 1) < 1e-3
    assert abs((f1 / f2) / (F1 / F2) - 1) < 1e-3


def test_sine_pair_frequency_ratio_and_edges():
    v1 = sine(T, F1, 5.0e-9)
    v2 = sine(T, F2, 17.0e-9)
    phase = np.arcsin(0.25) / (2 * np.pi)
    for v, f, delay in ((v1, F1, 5.0e-9), (v2, F2, 17.0e-9)):
        edges = rising_edges(T, v, LEVEL)
        expected = expected_edges(T, delay + phase / f, f)
        assert edges.shape == expected.shape
        assert np.max(np.abs(edges - expected)) < 2e-12  # linear interpolation on a sine
    f1, f2 = frequency(T, v1, LEVEL), frequency(T, v2, LEVEL)
    assert abs(f1 / F1 - 1) < 1e-3
    assert abs(f2 / F2 - 1) < 1e-3
    assert abs((f1 / f2) / (F1 / F2) - 1) < 1e-3


def test_frequency_window_uses_rising_edges():
    """Rising edges every 1/F1 but a pulse width growing by 5 % of a period each period:
    over skip=2, periods=5 the rising edges give F1, falling ones would give F1 / 1.05."""
    tau = np.mod(T - 3e-9, 1 / F1)
    k = np.clip(np.floor((T - 3e-9) * F1), 0, None)
    duty = np.minimum(0.2 + 0.05 * k, 0.9)
    up = np.clip(tau / EDGE, 0, 1)
    down = np.clip(1 - (tau - duty / F1) / EDGE, 0, 1)
    v = VDD * np.where(tau < duty / F1, up, down)
    assert abs(frequency(T, v, LEVEL, skip=2, periods=5) / F1 - 1) < 1e-3


def test_skip_and_periods_pick_the_window():
    """A clock at F2 for its first 10 periods, then at F1: the window picks which."""
    split = 10 / F2
    v = np.where(T < split, square(T, F2, 0.5, 0.0), square(T, F1, 0.5, split))
    assert abs(frequency(T, v, LEVEL, skip=2, periods=5) / F2 - 1) < 1e-3
    assert abs(frequency(T, v, LEVEL, skip=12, periods=20) / F1 - 1) < 1e-3


def test_hand_case_file():
    """tests/cases/wrdata_two_clocks.txt: 1 ns steps; a rises through 0.4 V at 0.6, 4.6 and
    8.6 ns (250 MHz; it falls through it at 2.67 ns); b at 1.0 and 7.0 ns (166.7 MHz; the
    sample at 1 ns sits exactly on 0.4 V and is counted once)."""
    t, (a, b) = read_wrdata(CASES / "wrdata_two_clocks.txt")
    assert t.shape == a.shape == b.shape == (13,)
    assert np.allclose(rising_edges(t, a, 0.4), [0.6e-9, 4.6e-9, 8.6e-9], rtol=0, atol=1e-18)
    assert np.allclose(rising_edges(t, b, 0.4), [1.0e-9, 7.0e-9], rtol=0, atol=1e-18)
    fa = frequency(t, a, 0.4, skip=0)
    fb = frequency(t, b, 0.4, skip=0)
    assert fa == pytest.approx(250e6, rel=1e-9)
    assert fb == pytest.approx(1 / 6e-9, rel=1e-9)
    assert fa / fb == pytest.approx(1.5, rel=1e-9)
    assert frequency(t, a, 0.4, skip=1, periods=1) == pytest.approx(250e6, rel=1e-9)


@pytest.mark.parametrize("skip, periods", [(2, None), (0, 3), (1, 2), (3, None)])
def test_too_few_edges_raises(skip, periods):
    t, (a, _) = read_wrdata(CASES / "wrdata_two_clocks.txt")  # three rising edges
    with pytest.raises(MeasurementError):
        frequency(t, a, 0.4, skip=skip, periods=periods)


def test_no_crossing_raises():
    with pytest.raises(MeasurementError):
        frequency(T, np.full_like(T, 0.1), LEVEL, skip=0)


def test_wrdata_round_trip(tmp_path):
    """The synthetic pair written as ngspice writes wrdata, read back and measured."""
    v1 = square(T, F1, 0.30, 7.3e-9)
    v2 = square(T, F2, 0.65, 31.0e-9)
    path = tmp_path / "pair.txt"
    np.savetxt(path, np.column_stack([T, v1, T, v2]), fmt=" %.8e")
    t, (r1, r2) = read_wrdata(path)
    f1, f2 = frequency(t, r1, LEVEL), frequency(t, r2, LEVEL)
    assert abs((f1 / f2) / (F1 / F2) - 1) < 1e-3


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",              # no such file
    "wrdata_empty.txt",
    "wrdata_blank.txt",                # whitespace only
    "wrdata_header.txt",               # a line of names (wr_vecnames)
    "wrdata_text.txt",                 # letter O for a zero
    "wrdata_ragged.txt",               # a row of 3 fields among rows of 4
    "wrdata_odd_columns.txt",          # a time without its value
    "wrdata_nan.txt",
    "wrdata_time_equal.txt",           # time repeats
    "wrdata_time_back.txt",            # time goes back
    "wrdata_time_columns_differ.txt",  # the two time columns disagree
])
def test_bad_wrdata_raises(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),     # time repeats
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),     # time goes back
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.0]),  # NaN
    ([0.0, 1.0, 2.0], [0.0, 1.0]),                     # unequal lengths
    ([0.0], [0.0]),                                    # one sample
])
def test_bad_arrays_raise(t, v):
    with pytest.raises(MeasurementError):
        rising_edges(np.array(t), np.array(v), 0.5)


# --- ring_frequency: a clock enabled at a known time -------------------------------------------

RUN_AT = 150e-9


def enabled(t, f, first_delay, duty=0.5):
    """0 until the enable at RUN_AT; then a clock at f whose first rising VDD/2 crossing comes
    first_delay after the enable."""
    return np.where(t < RUN_AT, 0.0, square(t, f, duty, RUN_AT + first_delay - EDGE / 2))


def pulses(rises, width):
    """Trapezoid pulses whose rising VDD/2 crossings are `rises`, each `width` long, with
    EDGE ramps (crossings fall between samples, so they are not quantised to DT)."""
    v = np.zeros_like(T)
    for r in rises:
        v += np.clip((T - r) / EDGE + 0.5, 0, 1) * np.clip((r + width - T) / EDGE + 0.5, 0, 1)
    return VDD * v


def test_ring_frequency_known_clock():
    v = enabled(T, F1, 0.5 / F1)
    f = ring_frequency(T, v, LEVEL, RUN_AT)
    assert f == pytest.approx(F1, rel=1e-4)
    assert f.spread < 1e-4
    assert f.edges[0] >= RUN_AT + 1.25 / F1 - 1e-12


def test_ring_frequency_half_rate_is_half():
    """A clock at F1 / 2 reads half of F1: a factor of two is not lost."""
    v = enabled(T, F1 / 2, 0.5 / F1)
    assert ring_frequency(T, v, LEVEL, RUN_AT) == pytest.approx(F1 / 2, rel=1e-4)


def test_ring_frequency_ignores_a_glitch_before_the_enable():
    """A power-up glitch through VDD/2 at 4.3 ns and 7.5 ns is no edge."""
    v = enabled(T, F2, 0.5 / F2)
    glitch = (T > 4.3e-9) & (T < 7.5e-9)
    v = np.where(glitch, 0.6, v)
    assert ring_frequency(T, v, LEVEL, RUN_AT) == pytest.approx(F2, rel=1e-4)


def test_ring_frequency_skips_a_slow_start():
    """The first two periods after the enable are 30 % long; the window starts after them."""
    period = 1 / F1
    first = [RUN_AT + 0.65 * period, RUN_AT + 1.95 * period]
    steady = RUN_AT + 1.95 * period + period * np.arange(1, 40)
    v = pulses(np.concatenate([first, steady]), 0.4 * period)
    f = ring_frequency(T, v, LEVEL, RUN_AT, settle=2.5)
    assert f == pytest.approx(F1, rel=1e-4)


def test_ring_frequency_fails_on_a_glitch_inside_the_window():
    v = enabled(T, F2, 0.5 / F2)
    inside = (T > RUN_AT + 3.2 / F2) & (T < RUN_AT + 3.2 / F2 + 1e-9)
    v = np.where(inside, VDD, v)
    with pytest.raises(MeasurementError, match="disagree"):
        ring_frequency(T, v, LEVEL, RUN_AT)


def test_ring_frequency_reports_the_spread():
    """Periods growing by 0.01 % a period: the two halves of four periods differ by 0.02 %."""
    period = 1 / F2
    rises = RUN_AT + 0.5 * period + np.cumsum(period * (1 + 1e-4 * np.arange(30)))
    f = ring_frequency(T, pulses(rises, 0.4 * period), LEVEL, RUN_AT)
    assert f.spread == pytest.approx(2e-4, rel=0.05)


@pytest.mark.parametrize("kwargs", [
    {"periods": 40},                  # the window is too short for 40 periods
    {"periods": 1},
    {"settle": -1},
    {"tolerance": 0},
])
def test_ring_frequency_bad_window_raises(kwargs):
    v = enabled(T, F2, 0.5 / F2)
    with pytest.raises(MeasurementError):
        ring_frequency(T, v, LEVEL, RUN_AT, **kwargs)


def test_ring_frequency_dead_ring_raises():
    v = enabled(T, F2, 0.5 / F2)
    v = np.where(T > RUN_AT, 0.0, v)
    with pytest.raises(MeasurementError):
        ring_frequency(T, v, LEVEL, RUN_AT)


def test_falling_edges_mirror_rising_ones():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where((t % 2.0) < 1.0, 1.0, 0.0)
    falls = falling_edges(t, v, 0.5)
    # v steps from 1 at t = 0.99 to 0 at t = 1.00, so the crossing interpolates to 0.995
    assert falls == pytest.approx([0.995, 2.995], abs=1e-9)
