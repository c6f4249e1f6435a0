"""Timepoints of a channel record by kind of event"""
import argparse
import math
import sys

import numpy as np

from measure import waves
from measure.channel import timepoints

TRIP_S = 5e-9
CLK_EDGE_S = 20e-9
MICROSECOND = 1e-6
KINDS = ("trips", "clk edges", "windows, between trips", "between windows", "after done")

# The channel bench's clk rises every 500 ns from 0 and falls 250 ns after each rise
CLK_HALF_PERIOD_S = 250e-9


def near(time, events, reach):
    """Which times lie within reach of one of the sorted events."""
    if len(events) == 0:
        return np.zeros(len(time), dtype=bool)
    index = np.searchsorted(events, time)
    before = events[np.clip(index - 1, 0, len(events) - 1)]
    after = events[np.clip(index, 0, len(events) - 1)]
    return np.minimum(np.abs(time - before), np.abs(time - after)) <= reach


def by_kind(table, vdd):
    """Timepoints of each kind, the trips and the time done rises (None if it never does).

    Each timepoint counts once, as the first kind that holds in this order: after done, within TRIP_S
    of an osc rise, inside an osc_run window, within CLK_EDGE_S of a clk edge, and between windows.
    """
    time = waves.column(table, "time")
    timepoints(time)
    window = waves.column(table, "v(osc_run)") > vdd / 2
    trips = waves.crossings(time, waves.column(table, "v(osc_clk)"), vdd / 2, "rise")
    rises = waves.crossings(time, waves.column(table, "v(done)"), vdd / 2, "rise")
    done = float(rises[0]) if len(rises) else None
    clk_edges = np.arange(0, time[-1] + CLK_HALF_PERIOD_S, CLK_HALF_PERIOD_S)

    # first kind that holds
    after_done = time >= done if done is not None else np.zeros(len(time), dtype=bool)
    at_trip = ~after_done & near(time, trips, TRIP_S)
    in_window = ~after_done & ~at_trip & window
    at_clk = ~after_done & ~at_trip & ~window & near(time, clk_edges, CLK_EDGE_S)
    between = ~after_done & ~at_trip & ~window & ~at_clk
    masks = (at_trip, at_clk, in_window, between, after_done)
    return {kind: int(np.count_nonzero(mask)) for kind, mask in zip(KINDS, masks)}, len(trips), done


def per_microsecond(time):
    """Timepoints in each microsecond of the record, as (start in us, count) pairs."""
    first = math.floor(time[0] / MICROSECOND)
    last = max(math.ceil(time[-1] / MICROSECOND), first + 1)
    counts, edges = np.histogram(time, bins=np.arange(first, last + 1) * MICROSECOND)
    return [(round(edge / MICROSECOND), int(count)) for edge, count in zip(edges, counts)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count a channel record's timepoints by kind of event.")
    parser.add_argument("record", help="wrdata file with time, v(osc_run), v(done) and v(osc_clk)")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the logic signals in V (default 1.2)")
    args = parser.parse_args(argv)
    print(f"timepoints: reading {args.record}", file=sys.stderr)
    try:
        table = waves.read_wrdata(args.record)
        counts, trips, done = by_kind(table, args.vdd)
    except waves.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = table["time"]
    total = len(time)

    # totals by kind
    done_text = f"done at {1e6 * done:.2f} us" if done is not None else "done never rises"
    print(f"{args.record}: {total} timepoints from {1e6 * time[0]:.2f} to {1e6 * time[-1]:.2f} us, "
          f"{trips} trips, {done_text}")
    print(f"{'kind':<24} {'timepoints':>10} {'share':>8}")
    for kind, count in counts.items():
        print(f"{kind:<24} {count:>10} {100 * count / total:>7.1f} %")

    # histogram
    print(f"{'from us':>7} {'timepoints':>10}")
    for start, count in per_microsecond(time):
        print(f"{start:>7} {count:>10}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
