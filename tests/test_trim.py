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
