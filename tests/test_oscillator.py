"""Known answers for the comparator and oscillator figures"""
import numpy as np
import pytest

from measure import oscillator, waves

VDD = 1.2


def sawtooth(period=100e-9, dead=3e-9, delay=1e-9, cycles=14):
    """Ramp crossing 0.4 V after period - dead, discharged delay later, charging again at period."""
    time = np.arange(0, cycles * period, 0.05e-9)
    charge = period - dead
    phase = np.mod(time, period)
    ramp = np.where(phase < charge + delay, 0.4 * phase / charge, 0.0)
    trip_start = np.mod(time - charge - delay, period)
    trip = np.where(trip_start < 1e-9, VDD, 0.0)
    trip[time < charge + delay] = 0.0
    return time, ramp, trip


def test_comparator_delay():
    time, ramp, trip = sawtooth(delay=1.3e-9)
    result = oscillator.comparator_figures({"time": time, "v(ramp)": ramp, "v(trip)": trip}, VDD)
    assert result["delay_ns"] == pytest.approx(1.3, abs=0.05)


def test_comparator_takes_the_larger_delay():
    time, ramp, trip = sawtooth(delay=1.0e-9)
    later = np.roll(trip, int(0.5e-9 / 0.05e-9))
    second_start = np.argmax(time > 150e-9)
    trip[second_start:] = later[second_start:]
    result = oscillator.comparator_figures({"time": time, "v(ramp)": ramp, "v(trip)": trip}, VDD)
    assert result["first_ns"] == pytest.approx(1.0, abs=0.05)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.05)


def test_comparator_without_trip():
    time, ramp, trip = sawtooth()
    with pytest.raises(waves.MeasureError):
        oscillator.comparator_figures({"time": time, "v(ramp)": ramp, "v(trip)": 0 * trip}, VDD)


def oscillator_table(period, dead):
    time, ramp, trip = sawtooth(period=period, dead=dead)
    return {"time": time, "v(ramp)": ramp, "v(osc)": trip,
            "i(vcomp)": np.full_like(time, -40e-6), "i(vramp)": np.full_like(time, -1e-6),
            "ichg": np.full_like(time, 10e-6)}


@pytest.mark.parametrize("period", [90e-9, 110e-9])
def test_oscillator_known_answer(period):
    result = oscillator.oscillator_figures(oscillator_table(period, 2.5e-9), VDD)
    assert result["period_ns"] == pytest.approx(1e9 * period, rel=1e-3)
    assert result["dead_ns"] == pytest.approx(2.5, abs=0.05)
    assert result["comp_supply_ua"] == pytest.approx(40)
    assert result["ichg_ua"] == pytest.approx(10)


def test_oscillator_stopped():
    table = oscillator_table(100e-9, 2.5e-9)
    table["v(osc)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        oscillator.oscillator_figures(table, VDD)


def test_comparator_takes_the_larger_delay_when_it_comes_first():
    time, ramp, trip = sawtooth(delay=1.5e-9)
    earlier = np.roll(trip, -int(0.5e-9 / 0.05e-9))
    second_start = np.argmax(time > 150e-9)
    trip[second_start:] = earlier[second_start:]
    result = oscillator.comparator_figures({"time": time, "v(ramp)": ramp, "v(trip)": trip}, VDD)
    assert result["first_ns"] == pytest.approx(1.5, abs=0.05)
    assert result["second_ns"] == pytest.approx(1.0, abs=0.05)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.05)
