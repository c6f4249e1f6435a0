"""Figures of the oscillator stress testbench"""
import numpy as np

from measure import oscillator, waves
from measure.channel import timepoints

IDLE_S = 1.5e-6


def figures(table, vdd):
    """Trips while run is high, the solver's steps, and the idle supply current of the comparator and
    the ramp over the last IDLE_S of the record, which must start after osc_en falls."""
    time = waves.column(table, "time")
    osc = waves.column(table, "v(osc)")
    run = waves.column(table, "v(run)")
    points = timepoints(time)

    # trips while run is high
    start = waves.crossing(time, run, vdd / 2, "rise")
    stop = waves.crossing(time, run, vdd / 2, "fall", after=start)
    edges = waves.crossings(time, osc, vdd / 2, "rise")
    trips = int(np.count_nonzero((edges > start) & (edges < stop)))
    if trips == 0:
        raise waves.MeasureError("osc never rises while run is high")
    if oscillator.chop_edges_in_discharge(time, waves.column(table, "v(chop)"), osc, vdd) == 0:
        raise waves.MeasureError("chop never switches")

    # idle current after power-down
    disabled = waves.crossing(time, waves.column(table, "v(osc_en)"), vdd / 2, "fall")
    idle_start = time[-1] - IDLE_S
    if idle_start <= disabled:
        raise waves.MeasureError(f"the idle window starts at {1e6 * idle_start:.2f} us, before osc_en falls "
                                 f"({1e6 * disabled:.2f} us)")
    supply = waves.column(table, "i(vcomp)") + waves.column(table, "i(vramp)")

    return {
        "trips": trips,
        "timepoints": points,
        "steps_per_trip": np.count_nonzero((time > start) & (time < stop)) / trips,
        "idle_ua": -1e6 * waves.mean_between(time, supply, idle_start, time[-1]),
    }
