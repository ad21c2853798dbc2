"""Tests of marten.transfer against numbers worked by hand."""

import math

import numpy as np
import pytest

from marten import MeasurementError
from marten import transfer
from marten.transfer import (FITS, VARIABLES, Correction, choose_correction, code, err_abs,
                             fit_correction, ratio, reading, scaled_code, slope_min_pct,
                             temperature, trim_word, trimmed_errors)

# --- ratio -------------------------------------------------------------------------------


def test_ratio_is_sensing_over_reference():
    assert ratio(37.3e6, 11.1e6) == pytest.approx(3.3603604, rel=1e-7)
    assert np.allclose(ratio([60e6, 45e6], [15e6, 15e6]), [4.0, 3.0])


@pytest.mark.parametrize("f1, f2", [(1e6, 0.0), (0.0, 1e6), (-1e6, 1e6), (np.nan, 1e6)])
def test_ratio_bad_frequency_raises(f1, f2):
    with pytest.raises(MeasurementError):
        ratio(f1, f2)

# --- slope -------------------------------------------------------------------------------
# Steps of ln R over 50 C: ln(1.1) = 0.0953102 -> 0.190620 %/C; ln(4.2/4.4) = -0.0465200
# -> -0.093040 %/C; ln(4.84/4.2) = 0.141830 -> 0.283660 %/C.

TEMPS = [0.0, 50.0, 100.0]


def test_slope_rising():
    assert slope_min_pct(TEMPS, [4.0, 4.4, 4.84]) == pytest.approx(0.190620, abs=1e-6)


def test_slope_falling_gives_the_same_positive_figure():
    assert slope_min_pct(TEMPS, [4.84, 4.4, 4.0]) == pytest.approx(0.190620, abs=1e-6)


def test_slope_reversal_in_a_rising_sweep_is_negative():
    assert slope_min_pct([0, 50, 100, 150], [4.0, 4.4, 4.2, 4.84]) == pytest.approx(-0.093040, abs=1e-6)


def test_slope_reversal_in_a_falling_sweep_is_negative():
    assert slope_min_pct([0, 50, 100, 150], [4.84, 4.2, 4.4, 4.0]) == pytest.approx(-0.093040, abs=1e-6)


def test_slope_sorts_by_temperature():
    assert slope_min_pct([100, 0, 150, 50], [4.2, 4.0, 4.84, 4.4]) == pytest.approx(-0.093040, abs=1e-6)


@pytest.mark.parametrize("ln_r", [[0.0, 0.01, 0.04], [0.0, 0.03, 0.04]])
@pytest.mark.parametrize("direction", [1, -1])
def test_slope_least_step_in_either_place(ln_r, direction):
    """Steps of 0.1 and 0.3 %/C over 10 C, the least first or last, rising or falling."""
    assert slope_min_pct([0, 10, 20], np.exp(direction * np.array(ln_r))) == pytest.approx(0.1, abs=1e-9)


def test_slope_flat_is_zero():
    assert slope_min_pct(TEMPS, [4.0, 4.0, 4.0]) == 0.0


@pytest.mark.parametrize("temps, ratios", [
    ([0, 0, 50], [4.0, 4.1, 4.2]),   # a temperature twice
    ([27], [4.0]),                   # one point
    ([0, 50], [4.0, 0.0]),           # R = 0
    ([0, 50], [4.0]),                # unequal lengths
])
def test_slope_bad_sweep_raises(temps, ratios):
    with pytest.raises(MeasurementError):
        slope_min_pct(temps, ratios)

# --- the count rule D = floor(N R + 0.5) -------------------------------------------------


def test_code_rounds_to_the_nearest_count_half_up():
    assert code(4.0, 1024) == 4096
    assert code(4095.5 / 1024, 1024) == 4096   # exactly half: up
    assert code(4096.5 / 1024, 1024) == 4097   # exactly half: up (half-even would give 4096)
    assert code(4096.4 / 1024, 1024) == 4096
    assert code(4096.6 / 1024, 1024) == 4097
    assert code(4.0, 64) == 256
    assert code(4.0 + 0.49 / 64, 64) == 256
    assert code(4.0 + 0.51 / 64, 64) == 257


def test_64_cycle_code_is_scaled_by_16():
    assert scaled_code(4.0, 64) == 4096
    assert scaled_code(4.0 + 0.51 / 64, 64) == 257 * 16
    assert scaled_code(4.0, 1024) == 4096


@pytest.mark.parametrize("R, n", [(4.0, 100), (0.0, 1024), (-1.0, 64), (math.nan, 1024)])
def test_code_bad_input_raises(R, n):
    with pytest.raises(MeasurementError):
        code(R, n)

# --- trim and reading, integer arithmetic as the RTL -------------------------------------


def test_trim_word_by_hand():
    assert trim_word(4096, 4096) == 16384           # 1.0
    assert trim_word(4097, 4096) == 16380           # 16384*4096/4097 = 16380.0010
    assert trim_word(4000, 4096) == 16777           # 16777.216
    assert trim_word(3000, 4096) == 22370           # 22369.621: rounds up, not truncated
    assert trim_word(5120, 4096) == 13107           # 13107.2


@pytest.mark.parametrize("d, d27", [(1000, 4096), (0, 4096), (4096, 0), (32768, 4096), (4096.0, 4096)])
def test_trim_word_out_of_range_raises(d, d27):
    """16384*4096/1000 = 67108.9 does not fit 16 bits; zero, 16-bit count, float."""
    with pytest.raises(MeasurementError):
        trim_word(d, d27)


def test_reading_by_hand():
    assert reading(4097, 16380) == 4096    # 67108860/16384 = 4095.99976
    assert reading(4096, 16384) == 4096
    assert reading(5000, 13107) == 4000    # 65535000/16384 = 3999.939
    assert reading(3, 8192) == 2           # 1.5: half up
    assert reading(5, 8192) == 3           # 2.5: half up (half-even would give 2)
    assert reading(1, 8191) == 0           # 0.49994
    assert reading(np.int64(4097), np.uint16(16380)) == 4096


def test_reading_saturates_at_16_bits():
    assert reading(32767, 65535) == 65535  # 131066.0 before saturation
    assert reading(16385, 65535) == 65535  # 65538.9999 before saturation
    assert reading(16384, 65535) == 65535  # exactly 65535, no saturation needed
    assert reading(16383, 65535) == 65531  # 65531.00006


@pytest.mark.parametrize("d, trim", [(-1, 16384), (32768, 16384), (4096, 65536), (4096, -1),
                                     (4096.0, 16384), (4096, 16384.0), (True, 16384)])
def test_reading_bad_word_raises(d, trim):
    with pytest.raises(MeasurementError):
        reading(d, trim)

# --- correction fit and trimmed error ----------------------------------------------------
# A synthetic typical part whose temperature is exactly quadratic in x = D/D27:
# D27 = 4096, T = -923 + 1100 x - 150 x^2 (27 C at x = 1), codes D = 4096 + 100 k, and
# R = D/1024 so that every code is exact.

C_TRUE = Correction(-923.0, 1100.0, -150.0, 4096)
CODES = 4096 + 100 * np.arange(-6, 7)
R_TYP = CODES / 1024
T_TYP = temperature(CODES, C_TRUE)


def test_synthetic_sweep_holds_27C():
    assert T_TYP[6] == 27.0 and CODES[6] == 4096


def test_fit_recovers_a_quadratic():
    c = fit_correction(T_TYP, R_TYP)
    assert c.d27 == 4096
    assert c.c0 == pytest.approx(-923.0, rel=1e-7)
    assert c.c1 == pytest.approx(1100.0, rel=1e-7)
    assert c.c2 == pytest.approx(-150.0, rel=1e-6)
    assert err_abs(trimmed_errors(T_TYP, R_TYP, c)) < 1e-6


def test_fit_uses_quantised_codes():
    """R = (D + 0.3)/1024 gives the same codes D, so the fit on x = READING/D27 is still the
    exact quadratic; a fit on R/R(27) instead would move x by up to 1e-5 and c2 by ~1e-3."""
    c = fit_correction(T_TYP, R_TYP + 0.3 / 1024)
    assert c.d27 == 4096
    assert np.allclose(c[:3], C_TRUE[:3], rtol=1e-7)


def test_fit_ignores_point_order():
    order = np.array([12, 0, 6, 3, 9, 1, 11, 2, 10, 4, 8, 5, 7])
    for variable in VARIABLES:
        for fit in FITS:
            shuffled = fit_correction(T_TYP[order], R_TYP[order], variable, fit)
            plain = fit_correction(T_TYP, R_TYP, variable, fit)
            assert shuffled.variable == plain.variable == variable
            assert np.allclose(shuffled[:4], plain[:4], rtol=1e-6)


# --- the correction's variable and fit ------------------------------------------------------

def _quadratic_in(variable, coefficients):
    """Temperatures exactly quadratic in u = variable(x) over the synthetic codes."""
    u = VARIABLES[variable](CODES / 4096)
    return coefficients[0] + coefficients[1] * u + coefficients[2] * u * u


@pytest.mark.parametrize("variable, coefficients", [
    ("x", (-923.0, 1100.0, -150.0)),
    ("ln_x", (27.0, 800.0, -120.0)),
    ("inv_x", (1077.0, -1200.0, 150.0)),
])
def test_choose_finds_the_variable_of_an_exact_quadratic(variable, coefficients):
    temps = _quadratic_in(variable, coefficients)
    corr, fit, worst, table = choose_correction(temps, R_TYP)
    assert corr.variable == variable
    assert worst < 1e-3
    assert len(table) == len(VARIABLES) * len(FITS)
    others = [w for v, f, w in table if v != variable]
    assert min(others) > worst


def test_least_worst_never_worse_than_least_squares():
    """A sweep with a cubic term: the least-worst fit's worst error is at most the
    least-squares one's, and both errors differ (the cubic is not fitted away)."""
    temps = T_TYP + 0.002 * (CODES - 4096) ** 3 / 600**2 / 100
    temps[6] = 27.0
    for variable in VARIABLES:
        worst = {f: err_abs(trimmed_errors(temps, R_TYP, fit_correction(temps, R_TYP, variable, f)))
                 for f in FITS}
        assert worst["least_worst"] <= worst["least_squares"] + 1e-9
    corr, fit, best, table = choose_correction(temps, R_TYP)
    assert best == min(w for *_, w in table)


def test_choose_picks_the_least_worst_in_either_order(monkeypatch):
    """The candidate with the least worst error wins wherever it stands in the order."""
    temps = _quadratic_in("inv_x", (1077.0, -1200.0, 150.0))
    forward = choose_correction(temps, R_TYP)
    monkeypatch.setattr(transfer, "VARIABLES", dict(reversed(list(VARIABLES.items()))))
    backward = choose_correction(temps, R_TYP)
    assert forward[0].variable == backward[0].variable == "inv_x"


@pytest.mark.parametrize("variable, fit", [("sqrt_x", "least_squares"), ("x", "median")])
def test_unknown_variable_or_fit_raises(variable, fit):
    with pytest.raises(MeasurementError):
        fit_correction(T_TYP, R_TYP, variable, fit)


def test_trimmed_error_sign_is_estimate_minus_true():
    hot = C_TRUE._replace(c0=C_TRUE.c0 + 1.0)   # reads 1 C high everywhere
    assert np.allclose(trimmed_errors(T_TYP, R_TYP, hot), 1.0, atol=1e-9)


def test_trim_removes_a_gain():
    """A part whose R is 1.25 times typical (codes 1.25 D, exact): TRIM = round(16384*4096/5120)
    = 13107, READING = round(1.25 D * 13107/16384) = round(0.999985 D) = D for D <= 4696, so
    every error is 0. Without the trim, or with it inverted, the errors are tens of C."""
    assert np.all(trimmed_errors(T_TYP, 1.25 * R_TYP, C_TRUE) == 0.0)


@pytest.mark.parametrize("gain", [0.8, 1.1, 1.3])
def test_trim_removes_a_gain_within_a_code(gain):
    """Other gains: within one code, 1100/4096 = 0.27 C."""
    assert err_abs(trimmed_errors(T_TYP, gain * R_TYP, C_TRUE)) < 0.27


def test_trimmed_errors_keep_input_order():
    hot = C_TRUE._replace(c0=C_TRUE.c0 + 1.0)
    err = trimmed_errors(T_TYP[::-1], 1.25 * R_TYP[::-1], hot)
    assert np.allclose(err, trimmed_errors(T_TYP, 1.25 * R_TYP, hot)[::-1], rtol=0, atol=1e-12)


def test_trimmed_errors_in_64_cycle_mode():
    """At 64 cycles the code moves in steps of 16 (1024-scale); at 27 C it is exact (256 << 4),
    elsewhere within half a 64-cycle step: 8 codes * 0.27 C/code, about 2.3 C."""
    err = trimmed_errors(T_TYP, R_TYP, C_TRUE, n=64)
    assert err[6] == 0.0
    assert 0.5 < err_abs(err) < 8 * 1100 / 4096 * 1.1


def test_without_27C_raises():
    keep = np.arange(13) != 6
    with pytest.raises(MeasurementError):
        fit_correction(T_TYP[keep], R_TYP[keep])
    with pytest.raises(MeasurementError):
        trimmed_errors(T_TYP[keep], R_TYP[keep], C_TRUE)


def test_fit_needs_three_points():
    with pytest.raises(MeasurementError):
        fit_correction([20.0, 27.0], [3.9, 4.0])

# --- the worst error ---------------------------------------------------------------------


@pytest.mark.parametrize("errors", [[-1.2, 0.3, 0.5], [0.3, 0.5, -1.2], [0.5, -1.2, 0.3]])
def test_err_abs_negative_worst_anywhere(errors):
    assert err_abs(errors) == 1.2


@pytest.mark.parametrize("errors", [[2.0, -0.5, 1.9], [-0.5, 1.9, 2.0]])
def test_err_abs_positive_worst_first_or_last(errors):
    assert err_abs(errors) == 2.0


@pytest.mark.parametrize("errors", [[], [0.1, np.nan]])
def test_err_abs_bad_input_raises(errors):
    with pytest.raises(MeasurementError):
        err_abs(errors)
