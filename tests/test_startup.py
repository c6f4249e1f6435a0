"""Known answers for the start-up figures"""
import numpy as np
import pytest

from measure import startup, waves


def record(delay=6e-6, tau=1e-6):
    time = np.linspace(0, 40e-6, 40001)
    current = np.where(time < delay, 0.0, 9.0 * (1 - np.exp(-(time - delay) / tau)))
    return {"time": time, "isplit_ua": current}


def test_known_answer():
    result = startup.figures(record())
    assert result["time_us"] == pytest.approx(6 + np.log(9 / 4), abs=0.01)
    assert result["settle_us"] == pytest.approx(6 + np.log(100), abs=0.01)
    assert result["final_ua"] == pytest.approx(9.0, rel=1e-4)


def test_never_starts():
    table = record()
    table["isplit_ua"] = np.full_like(table["time"], 1e-3)
    with pytest.raises(waves.MeasureError):
        startup.figures(table)


def test_missing_column():
    with pytest.raises(waves.MeasureError):
        startup.figures({"time": np.linspace(0, 1, 3)})
