"""Known answers for the stress figures"""
import numpy as np
import pytest

from measure import stress, waves

VDD = 1.2
STEP = 0.1e-9


def record(disable=18e-6, chop_lag=0.4e-9, chop_every=8):
    """Run high from 0.5 to 17.5 us with an osc edge every 100 ns from 0.55 us, chop toggled after every
    chop_every-th edge, and the supplies at their idle current from 18.5 us."""
    time = np.arange(0, 20e-6 + STEP / 2, STEP)
    run = np.where((time >= 0.5e-6) & (time < 17.5e-6), VDD, 0.0)
    osc = np.zeros_like(time)
    chop = np.zeros_like(time)
    for number, edge in enumerate(np.arange(0.55e-6, 17.5e-6, 100e-9), start=1):
        osc[(time >= edge) & (time < edge + 2.5e-9)] = VDD
        if number % chop_every == 0:
            toggled = time >= edge + chop_lag
            chop[toggled] = VDD - chop[toggled]
    enable = np.where(time < disable, VDD, 0.0)
    comparator = np.where(time < 18e-6, -40e-6, np.where(time < 18.5e-6, -5e-6, -0.1e-6))
    ramp = np.where(time < 18e-6, -2e-6, -0.05e-6)
    return {"time": time, "v(osc)": osc, "v(chop)": chop, "v(run)": run, "v(osc_en)": enable,
            "i(vcomp)": comparator, "i(vramp)": ramp}


def test_known_answer():
    result = stress.figures(record(), VDD)
    assert result["trips"] == 170
    assert result["timepoints"] == 200001
    assert result["steps_per_trip"] == pytest.approx(1000, rel=1e-3)
    assert result["idle_ua"] == pytest.approx(0.15, rel=1e-3)


def test_trips_after_run_falls_are_not_counted():
    table = record()
    time = table["time"]
    table["v(run)"] = np.where((time >= 0.5e-6) & (time < 9.5e-6), VDD, 0.0)
    assert stress.figures(table, VDD)["trips"] == 90


def test_idle_window_must_follow_power_down():
    with pytest.raises(waves.MeasureError, match="before osc_en falls"):
        stress.figures(record(disable=19e-6), VDD)


def test_power_down_must_come():
    with pytest.raises(waves.MeasureError):
        stress.figures(record(disable=21e-6), VDD)


def test_stopped_oscillator():
    table = record()
    table["v(osc)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        stress.figures(table, VDD)


def test_chop_that_never_switches():
    with pytest.raises(waves.MeasureError, match="never switches"):
        stress.figures(record(chop_every=1000), VDD)


def test_chop_outside_the_discharge():
    with pytest.raises(waves.MeasureError, match="outside the discharge"):
        stress.figures(record(chop_lag=5e-9), VDD)


def test_missing_supply_column():
    table = record()
    del table["i(vramp)"]
    with pytest.raises(waves.MeasureError, match="no column"):
        stress.figures(table, VDD)
