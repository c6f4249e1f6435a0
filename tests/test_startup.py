"""Known answers for the start-up figures"""
import numpy as np
import pytest

from measure import startup, waves


def record(delay=6e-6, tau=1e-6, final=9.0, kick_na=0.0):
    time = np.linspace(0, 40e-6, 40001)
    current = np.where(time < delay, 0.0, final * (1 - np.exp(-(time - delay) / tau)))
    kick = np.where(time < delay + 5e-6, 500.0, kick_na)
    return {"time": time, "isplit_ua": current, "kick_na": kick}


def tables(reset=None, lowest=None):
    return {"100000": reset or record(), "000000": lowest or record(final=6.5)}


def test_known_answer():
    result = startup.figures(tables(), {"100000": 9.0, "000000": 6.5})
    assert result["time_us"] == pytest.approx(6 + np.log(9 / 4), abs=0.01)
    assert result["settle_us"] == pytest.approx(6 + np.log(100), abs=0.01)
    assert result["final_ua"] == pytest.approx(9.0, rel=1e-4)
    assert result["final_ua_000000"] == pytest.approx(6.5, rel=1e-4)
    assert result["final_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["kick_na"] == pytest.approx(0.0)


def test_final_error_against_the_operating_point():
    result = startup.figures(tables(), {"100000": 9.0 / 1.02, "000000": 6.5})
    assert result["final_error_pct_100000"] == pytest.approx(2.0, abs=1e-3)
    assert result["final_error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_worst_error_by_magnitude_in_both_orders():
    low_first = startup.figures(tables(), {"100000": 9.0 * 1.01, "000000": 6.5 / 1.03})
    assert low_first["final_error_pct"] == pytest.approx(3.0, abs=1e-3)
    high_first = startup.figures(tables(), {"100000": 9.0 / 1.03, "000000": 6.5 * 1.01})
    assert high_first["final_error_pct"] == pytest.approx(3.0, abs=1e-3)
    negative = startup.figures(tables(), {"100000": 9.0 * 1.05, "000000": 6.5 / 1.01})
    assert negative["final_error_pct"] == pytest.approx(100 * (1 / 1.05 - 1), abs=1e-3)


def test_kick_that_never_releases_in_both_orders():
    stuck = record(final=6.5, kick_na=40.0)
    assert startup.figures(tables(lowest=stuck), {"100000": 9.0, "000000": 6.5})["kick_na"] == pytest.approx(40.0)
    stuck = record(kick_na=25.0)
    result = startup.figures(tables(reset=stuck, lowest=record(final=6.5, kick_na=3.0)), {"100000": 9.0, "000000": 6.5})
    assert result["kick_na"] == pytest.approx(25.0)
    assert result["kick_na_000000"] == pytest.approx(3.0)


def test_never_starts():
    flat = record()
    flat["isplit_ua"] = np.full_like(flat["time"], 1e-3)
    with pytest.raises(waves.MeasureError):
        startup.figures(tables(reset=flat), {"100000": 9.0, "000000": 6.5})


def test_missing_code():
    with pytest.raises(waves.MeasureError):
        startup.figures({"100000": record()}, {"100000": 9.0})


def test_operating_point_without_current():
    with pytest.raises(waves.MeasureError):
        startup.figures(tables(), {"100000": 0.0, "000000": 6.5})


def test_missing_column():
    table = record()
    del table["kick_na"]
    with pytest.raises(waves.MeasureError):
        startup.figures(tables(reset=table), {"100000": 9.0, "000000": 6.5})
