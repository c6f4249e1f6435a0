"""Figures of the comparator and oscillator testbenches"""
import numpy as np

from measure import waves

THRESHOLD_V = 0.4
FIRST_PERIOD = 2
PERIODS = 10
LOW_V = 0.1
HIGH_V = 0.3
CHOP_STATES = ("a", "b")


def chop_edges_in_discharge(time, chop, osc, vdd):
    """Number of chop edges, each of which must come while osc is high, the ramp discharging."""
    rises = waves.crossings(time, osc, vdd / 2, "rise")
    falls = waves.crossings(time, osc, vdd / 2, "fall")
    edges = np.sort(np.concatenate((waves.crossings(time, chop, vdd / 2, "rise"),
                                    waves.crossings(time, chop, vdd / 2, "fall"))))
    for edge in edges:
        before = rises[rises <= edge]
        if len(before) == 0 or np.any((falls > before[-1]) & (falls < edge)):
            raise waves.MeasureError(f"chop switches at {1e9 * edge:.3f} ns, outside the discharge")
    return len(edges)


def chop_trips(time, trip, osc, chop, vdd, after=None):
    """The first two trips, the first in chop state 0 and the second in state 1, chop having switched
    once between them while the ramp discharged."""
    trips = [waves.crossing(time, trip, vdd / 2, "rise", number, after=after) for number in (1, 2)]
    between = (time > trips[0]) & (time < trips[1])
    window = np.concatenate(([trips[0]], time[between], [trips[1]]))
    levels = np.interp(window, time, chop)
    if levels[0] > vdd / 2:
        raise waves.MeasureError("chop is high at the first trip")
    if levels[-1] < vdd / 2:
        raise waves.MeasureError("chop is low at the second trip")
    if chop_edges_in_discharge(window, levels, np.interp(window, time, osc), vdd) != 1:
        raise waves.MeasureError("chop switches more than once between the trips")
    return trips


def comparator_figures(table, vdd):
    """Delay from the ramp crossing the threshold to trip rising, on the first trip in each chop state."""
    time = waves.column(table, "time")
    ramp = waves.column(table, "v(ramp)")
    trip = waves.column(table, "v(trip)")
    cross = waves.crossing(time, ramp, THRESHOLD_V, "rise")
    trips = chop_trips(time, trip, waves.column(table, "v(osc)"), waves.column(table, "v(chop)"), vdd, after=cross)
    delays = [trips[0] - cross, trips[1] - waves.crossing(time, ramp, THRESHOLD_V, "rise", after=trips[0])]
    return {"delay_a_ns": 1e9 * delays[0], "delay_b_ns": 1e9 * delays[1], "delay_ns": 1e9 * max(delays)}


def offset_figures(table, vdd):
    """Ramp against the reference at the first trip in each chop state, and their mean."""
    time = waves.column(table, "time")
    difference = waves.column(table, "v(ramp)") - waves.column(table, "v(ref)")
    trips = chop_trips(time, waves.column(table, "v(trip)"), waves.column(table, "v(osc)"),
                       waves.column(table, "v(chop)"), vdd)
    offsets = [1e3 * float(np.interp(moment, time, difference)) for moment in trips]
    return {"offset_a_mv": offsets[0], "offset_b_mv": offsets[1], "offset_mv": float(np.mean(offsets))}


def oscillator_figures(table, vdd):
    """Mean period and dead time over ten periods after the first, and the supply currents."""
    time = waves.column(table, "time")
    ramp = waves.column(table, "v(ramp)")
    osc = waves.column(table, "v(osc)")
    first = waves.crossing(time, osc, vdd / 2, "rise", FIRST_PERIOD)
    last = waves.crossing(time, osc, vdd / 2, "rise", FIRST_PERIOD + PERIODS)

    # dead time: from each threshold crossing to the next charge start, extrapolated from 0.1 V and 0.3 V
    dead = []
    for number in range(FIRST_PERIOD, FIRST_PERIOD + PERIODS):
        cross = waves.crossing(time, ramp, THRESHOLD_V, "rise", number)
        low = waves.crossing(time, ramp, LOW_V, "rise", after=cross)
        high = waves.crossing(time, ramp, HIGH_V, "rise", after=low)
        start = low - (high - low) * LOW_V / (HIGH_V - LOW_V)
        dead.append(start - cross)
    return {
        "period_ns": 1e9 * (last - first) / PERIODS,
        "dead_ns": 1e9 * float(np.mean(dead)),
        "comp_supply_ua": -1e6 * waves.mean_between(time, waves.column(table, "i(vcomp)"), first, last),
        "ramp_supply_ua": -1e6 * waves.mean_between(time, waves.column(table, "i(vramp)"), first, last),
        "ichg_ua": 1e6 * waves.mean_between(time, waves.column(table, "ichg"), first, last),
    }


def chopped_figures(tables, vdd):
    """Each chop state's period and dead time, and the mean of the two states' figures.

    tables holds the runs with chop low (state a) and chop high (state b), in that order. A count
    window spends about half its time in each state, so the mean period is the one that it sees.
    """
    if len(tables) != len(CHOP_STATES):
        raise waves.MeasureError(f"expected a run for each of the {len(CHOP_STATES)} chop states, got {len(tables)}")
    states = [oscillator_figures(table, vdd) for table in tables]
    figures = {}
    for name in ("period_ns", "dead_ns"):
        stem = name.removesuffix("_ns")
        for state, result in zip(CHOP_STATES, states):
            figures[f"{stem}_{state}_ns"] = result[name]
    for name in states[0]:
        figures[name] = float(np.mean([result[name] for result in states]))
    return figures


def ramp_timing(table, vdd):
    """The times that the logic's count depends on, with no threshold assumed, so that a comparator
    offset of either sign reads right: the first osc edge after the ramp starts from discharged
    (start extrapolated from its first 0.1 V and 0.3 V crossings), the mean period over ten periods
    after the first, and the mean charging current over them."""
    time = waves.column(table, "time")
    ramp = waves.column(table, "v(ramp)")
    osc = waves.column(table, "v(osc)")
    low = waves.crossing(time, ramp, LOW_V, "rise", 1)
    high = waves.crossing(time, ramp, HIGH_V, "rise", 1)
    if high <= low:
        raise waves.MeasureError("the ramp's first 0.3 V crossing comes before its 0.1 V crossing")
    start = low - (high - low) * LOW_V / (HIGH_V - LOW_V)
    edge = waves.crossing(time, osc, vdd / 2, "rise", 1, after=start)
    first = waves.crossing(time, osc, vdd / 2, "rise", FIRST_PERIOD)
    last = waves.crossing(time, osc, vdd / 2, "rise", FIRST_PERIOD + PERIODS)
    return {
        "first_edge_ns": 1e9 * (edge - start),
        "period_ns": 1e9 * (last - first) / PERIODS,
        "ichg_ua": 1e6 * waves.mean_between(time, waves.column(table, "ichg"), first, last),
    }
