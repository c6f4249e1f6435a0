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


def held_then_released(period, dead, delay, threshold, release=20e-9):
    """A ramp held at 0 until release, charging to threshold in period - dead, osc rising delay later."""
    time = np.arange(0, release + 14 * period, 0.05e-9)
    phase = np.mod(time - release, period)
    charge = period - dead
    ramp = np.where(phase < charge + delay, threshold * phase / charge, 0.0)
    ramp[time < release] = 0.0
    edge = np.mod(time - release - charge - delay, period)
    osc = np.where(edge < 1e-9, VDD, 0.0)
    osc[time < release + charge + delay] = 0.0
    return {"time": time, "v(ramp)": ramp, "v(osc)": osc, "ichg": np.full_like(time, 9e-6)}


@pytest.mark.parametrize("threshold", [0.37, 0.43])
def test_ramp_timing_with_either_offset(threshold):
    """A trip below 0.4 V (negative offset) must read as well as one above it."""
    result = oscillator.ramp_timing(held_then_released(100e-9, 2.5e-9, 1.2e-9, threshold), VDD)
    assert result["first_edge_ns"] == pytest.approx(97.5 + 1.2, abs=0.05)
    assert result["period_ns"] == pytest.approx(100.0, rel=1e-3)
    assert result["ichg_ua"] == pytest.approx(9.0)


def test_ramp_timing_first_edge_counts_from_the_release():
    """A later release moves nothing; a longer delay moves the first edge alone."""
    early = oscillator.ramp_timing(held_then_released(90e-9, 2.0e-9, 0.7e-9, 0.4, release=10e-9), VDD)
    late = oscillator.ramp_timing(held_then_released(90e-9, 2.0e-9, 1.7e-9, 0.4, release=35e-9), VDD)
    assert early["first_edge_ns"] == pytest.approx(88.7, abs=0.05)
    assert late["first_edge_ns"] == pytest.approx(89.7, abs=0.05)
    assert early["period_ns"] == pytest.approx(late["period_ns"], rel=1e-3)


def test_ramp_timing_without_osc_or_ramp():
    table = held_then_released(100e-9, 2.5e-9, 1.2e-9, 0.4)
    stopped = dict(table, **{"v(osc)": np.zeros_like(table["time"])})
    with pytest.raises(waves.MeasureError):
        oscillator.ramp_timing(stopped, VDD)
    flat = dict(table, **{"v(ramp)": np.full_like(table["time"], 0.05)})
    with pytest.raises(waves.MeasureError):
        oscillator.ramp_timing(flat, VDD)
    with pytest.raises(waves.MeasureError):
        oscillator.ramp_timing({k: v for k, v in table.items() if k != "ichg"}, VDD)


@pytest.mark.parametrize("first, second", [(95e-9, 105e-9), (105e-9, 95e-9)])
def test_chopped_figures_keep_each_state(first, second):
    """Each state's period stays with its own run, and the row's period is their mean."""
    tables = [oscillator_table(first, 2.0e-9), oscillator_table(second, 3.0e-9)]
    result = oscillator.chopped_figures(tables, VDD)
    assert result["period_a_ns"] == pytest.approx(1e9 * first, rel=1e-3)
    assert result["period_b_ns"] == pytest.approx(1e9 * second, rel=1e-3)
    assert result["period_ns"] == pytest.approx(100.0, rel=1e-3)
    assert result["dead_a_ns"] == pytest.approx(2.0, abs=0.05)
    assert result["dead_b_ns"] == pytest.approx(3.0, abs=0.05)
    assert result["dead_ns"] == pytest.approx(2.5, abs=0.05)
    assert result["comp_supply_ua"] == pytest.approx(40)


def test_chopped_figures_refuse_a_missing_state_or_a_stopped_run():
    table = oscillator_table(100e-9, 2.5e-9)
    with pytest.raises(waves.MeasureError):
        oscillator.chopped_figures([table], VDD)
    stopped = dict(table, **{"v(osc)": np.zeros_like(table["time"])})
    with pytest.raises(waves.MeasureError):
        oscillator.chopped_figures([table, stopped], VDD)
def chopped(slope, offsets, delays, ref=0.4, dead=2.5e-9, chop_lag=0.4e-9, chop_start=0.0, step=0.05e-9,
            cycles=3):
    """A ramp from 0 at slope (V/s) that trips at ref plus the offset of its chop state, delay later,
    with osc high through each discharge and chop toggled chop_lag after each osc edge."""
    starts, trips = [], []
    start = 10e-9
    for cycle in range(cycles):
        state = cycle % 2
        starts.append(start)
        trips.append(start + (ref + offsets[state]) / slope + delays[state])
        start = trips[-1] + dead
    time = np.arange(0, start + 50e-9, step)
    ramp = np.zeros_like(time)
    trip = np.zeros_like(time)
    osc = np.zeros_like(time)
    chop = np.full_like(time, chop_start)
    for begin, moment in zip(starts, trips):
        charging = (time >= begin) & (time < moment + 0.3e-9)
        ramp[charging] = slope * (time[charging] - begin)
        trip[(time >= moment) & (time < moment + 1e-9)] = VDD
        osc[(time >= moment + 0.2e-9) & (time < moment + dead)] = VDD
        toggled = time >= moment + 0.2e-9 + chop_lag
        chop[toggled] = VDD - chop[toggled]
    return {"time": time, "v(ramp)": ramp, "v(ref)": np.full_like(time, ref), "v(trip)": trip, "v(osc)": osc,
            "v(chop)": chop}


SLOW_SLOPE = 0.5e-6 / 2.36e-12
FAST_SLOPE = 10e-6 / 2.36e-12


@pytest.mark.parametrize("delays", [(1.0e-9, 1.5e-9), (1.5e-9, 1.0e-9)])
def test_comparator_delay_takes_the_worse_state_in_either_order(delays):
    result = oscillator.comparator_figures(chopped(FAST_SLOPE, (0.0, 0.0), delays), VDD)
    assert result["delay_a_ns"] == pytest.approx(1e9 * delays[0], abs=0.05)
    assert result["delay_b_ns"] == pytest.approx(1e9 * delays[1], abs=0.05)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.05)


def test_comparator_without_trip():
    table = chopped(FAST_SLOPE, (0.0, 0.0), (1e-9, 1e-9))
    table["v(trip)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        oscillator.comparator_figures(table, VDD)


@pytest.mark.parametrize("offsets", [(0.006, -0.004), (-0.004, 0.006)])
def test_offset_in_both_states_and_their_mean(offsets):
    result = oscillator.offset_figures(chopped(SLOW_SLOPE, offsets, (0.0, 0.0), ref=0.39), VDD)
    assert result["offset_a_mv"] == pytest.approx(1e3 * offsets[0], abs=0.05)
    assert result["offset_b_mv"] == pytest.approx(1e3 * offsets[1], abs=0.05)
    assert result["offset_mv"] == pytest.approx(1.0, abs=0.05)


def test_offset_refuses_a_chop_that_never_switches():
    table = chopped(SLOW_SLOPE, (0.006, -0.004), (0.0, 0.0))
    table["v(chop)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError, match="low at the second trip"):
        oscillator.offset_figures(table, VDD)


def test_offset_refuses_a_chop_high_at_the_first_trip():
    with pytest.raises(waves.MeasureError, match="high at the first trip"):
        oscillator.offset_figures(chopped(SLOW_SLOPE, (0.006, -0.004), (0.0, 0.0), chop_start=VDD), VDD)


def test_offset_refuses_a_chop_edge_after_the_discharge():
    with pytest.raises(waves.MeasureError, match="outside the discharge"):
        oscillator.offset_figures(chopped(SLOW_SLOPE, (0.006, -0.004), (0.0, 0.0), chop_lag=3e-9), VDD)


def test_offset_refuses_a_chop_that_switches_twice():
    table = chopped(SLOW_SLOPE, (0.006, -0.004), (0.0, 0.0))
    time = table["time"]
    glitch = (time > 3.0e-6) & (time < 3.1e-6)
    table["v(chop)"][glitch] = 0.0
    with pytest.raises(waves.MeasureError):
        oscillator.offset_figures(table, VDD)


def test_offset_without_chop_column():
    table = chopped(SLOW_SLOPE, (0.006, -0.004), (0.0, 0.0))
    del table["v(chop)"]
    with pytest.raises(waves.MeasureError, match="no column"):
        oscillator.offset_figures(table, VDD)


def test_chop_edges_in_discharge_counts_every_edge():
    table = chopped(FAST_SLOPE, (0.0, 0.0), (1e-9, 1e-9), cycles=5)
    assert oscillator.chop_edges_in_discharge(table["time"], table["v(chop)"], table["v(osc)"], VDD) == 5
