"""Known answers for the trim figures"""
import numpy as np
import pytest

from measure import trim, waves


def test_equal_steps():
    current = 6.0 * 1.015 ** np.arange(64)
    result = trim.figures(current)
    assert result["span_low_ua"] == pytest.approx(6.0)
    assert result["span_high_ua"] == pytest.approx(6.0 * 1.015 ** 63)
    assert result["step_max_pct"] == pytest.approx(1.5)
    assert result["step_min_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("carry", [15, 31, 47])
def test_largest_step_found_anywhere(carry):
    current = 6.0 * 1.015 ** np.arange(64)
    current[carry + 1:] *= 1.02
    result = trim.figures(current)
    assert result["step_max_pct"] == pytest.approx(100 * (1.015 * 1.02 - 1))
    assert result["step_max_code"] == carry


def test_falling_step_is_negative():
    current = 6.0 * 1.015 ** np.arange(64)
    current[40:] /= 1.03
    assert trim.figures(current)["step_min_pct"] < 0


@pytest.mark.parametrize("bad", [np.ones(63), np.r_[np.ones(63), np.nan], np.r_[np.ones(63), -1.0]])
def test_garbled(bad):
    with pytest.raises(waves.MeasureError):
        trim.figures(bad)


def test_falling_step_counts_by_magnitude():
    current = 6.0 * 1.015 ** np.arange(64)
    current[40:] *= 0.976 / 1.015
    result = trim.figures(current)
    assert result["step_max_pct"] == pytest.approx(2.4, abs=0.01)
    assert result["step_max_code"] == 39
    assert result["step_min_pct"] == pytest.approx(-2.4, abs=0.01)
    assert result["step_min_code"] == 39


@pytest.mark.parametrize("rise, fall, largest", [(1.026, 0.976, 2.6), (1.024, 0.974, 2.6)])
def test_largest_step_in_both_orders(rise, fall, largest):
    steps = np.full(63, 1.015)
    steps[20] = rise
    steps[45] = fall
    current = 6.0 * np.concatenate(([1.0], np.cumprod(steps)))
    result = trim.figures(current)
    assert result["step_max_pct"] == pytest.approx(largest)
    assert result["step_max_code"] == (20 if rise > 2 - fall else 45)
