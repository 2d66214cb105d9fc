# ----------------------------------------------------------------------------
# test_figures.py    transfer-curve figures against known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp.figures import FigureError, dead_time_s, fi_deviation_pct, fit_residual_pct, nonlinearity_pct, supply_shift_pct

UA = 1e-6


def test_straight_line_has_no_nonlinearity():
    current = np.array([2, 5, 10, 20, 35, 50, 75, 100]) * UA
    assert nonlinearity_pct(current, 0.1e12 * current + 5e3) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_of_a_bump():
    # fit of (1, 10), (2, 21), (3, 30): residuals -1/3, 2/3, -1/3
    assert nonlinearity_pct([1, 2, 3], [10, 21, 30]) == pytest.approx(100 * (2 / 3) / 30)


def test_fit_residual_signs_and_line():
    slope, offset, residual = fit_residual_pct([1, 2, 3], [10, 21, 30])
    assert slope == pytest.approx(10)
    assert offset == pytest.approx(1 / 3)
    assert residual == pytest.approx(np.array([-1, 2, -1]) / 3 / 30 * 100)


def test_nonlinearity_picks_the_larger_deviation_in_either_order():
    current = np.array([1.0, 2, 3, 4, 5])
    bowed = 10 * current + np.array([0, 0.5, 0, -1.5, 0])
    forward = nonlinearity_pct(current, bowed)
    backward = nonlinearity_pct(current[::-1], bowed[::-1])
    assert forward == pytest.approx(backward)
    flipped = 10 * current + np.array([0, -1.5, 0, 0.5, 0])
    assert nonlinearity_pct(current, flipped) == pytest.approx(forward)
    assert forward > 2.0


def test_nonlinearity_uses_the_full_scale_frequency():
    # doubling every frequency leaves the share of full scale unchanged
    current = [1, 2, 3]
    assert nonlinearity_pct(current, [20, 42, 60]) == pytest.approx(nonlinearity_pct(current, [10, 21, 30]))


def test_fi_deviation_known_answer_and_sign():
    current = np.array([2, 5, 10, 20]) * UA
    error = np.array([0.05, -0.08, 0.01, 0.0])
    frequency = 1e11 * current * (1 + error)
    assert fi_deviation_pct(current, frequency) == pytest.approx(8.0)
    assert fi_deviation_pct(current, 1e11 * current * (1 - error)) == pytest.approx(8.0)


def test_fi_deviation_in_either_order():
    current = np.array([2, 5, 10, 20, 50]) * UA
    frequency = 1e11 * current * np.array([1.03, 1.06, 1.0, 1.0, 0.7])
    assert fi_deviation_pct(current[::-1], frequency[::-1]) == pytest.approx(6.0)
    assert fi_deviation_pct(current, frequency) == pytest.approx(6.0)


def test_fi_deviation_ignores_points_above_the_reference():
    current = np.array([2, 20, 100]) * UA
    frequency = 1e11 * current * np.array([1.01, 1.0, 0.5])
    assert fi_deviation_pct(current, frequency) == pytest.approx(1.0)


def test_fi_deviation_scales_with_the_error():
    current = np.array([2, 20]) * UA
    small = fi_deviation_pct(current, current * np.array([1.02, 1.0]))
    large = fi_deviation_pct(current, current * np.array([1.04, 1.0]))
    assert large == pytest.approx(2 * small)


def test_fi_deviation_needs_the_reference_point():
    with pytest.raises(FigureError, match="20 uA"):
        fi_deviation_pct(np.array([2, 5, 10]) * UA, [1, 2, 3])


def test_supply_shift():
    assert supply_shift_pct([1.3, 1.4, 1.5], [9.9, 10.0, 10.2]) == pytest.approx(3.0)
    assert supply_shift_pct([1.5, 1.3, 1.4], [10.2, 9.9, 10.0]) == pytest.approx(3.0)


def test_supply_shift_divides_by_the_nominal_point():
    assert supply_shift_pct([1.3, 1.4, 1.5], [10.0, 5.0, 10.5]) == pytest.approx(110.0)


@pytest.mark.parametrize(
    "current, frequency",
    [
        ([1, 2], [1, 2, 3]),
        ([1, 2, float("nan")], [1, 2, 3]),
        ([0, 2, 3], [1, 2, 3]),
        ([-1, 2, 3], [1, 2, 3]),
    ],
)
def test_garbled_transfer_curve_fails(current, frequency):
    with pytest.raises(FigureError):
        nonlinearity_pct(current, frequency)


# ----------------------------------------------------------------------------
# Dead time of the transfer curve
# ----------------------------------------------------------------------------
def test_dead_time_known_answer_in_either_order():
    current = np.array([30e-6, 51e-6, 72e-6, 100e-6, 86e-6])
    for dead in (6e-9, -2.5e-9):
        frequency = 1.0 / (10e-12 / current + dead)
        assert dead_time_s(current, frequency) == pytest.approx(dead, abs=1e-13)
        assert dead_time_s(current[::-1], frequency[::-1]) == pytest.approx(dead, abs=1e-13)


def test_dead_time_ignores_inputs_under_the_window():
    current = np.array([2e-6, 9e-6, 51e-6, 72e-6, 100e-6])
    frequency = 1.0 / (10e-12 / current + 4e-9)
    frequency[0] *= 1.2
    assert dead_time_s(current, frequency) == pytest.approx(4e-9, abs=1e-13)


def test_dead_time_needs_three_points_in_the_window():
    with pytest.raises(FigureError, match="three points"):
        dead_time_s([2e-6, 60e-6, 100e-6], [0.2e6, 5.9e6, 9.5e6])
