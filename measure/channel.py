"""Figures of the channel testbench"""
import numpy as np

from measure import waves

RELEASE_S = 2e-6
TRIM_BITS = 6
SETTLED_S = 3e-6
AVERAGE_S = 0.5e-6
IDLE_S = 2e-6
NOMINAL_UA = 10.0


def trim_code(table, at, vdd):
    code = 0
    for bit in range(TRIM_BITS):
        time = waves.column(table, "time")
        level = np.interp(at, time, waves.column(table, f"v(trim{bit})"))
        code |= int(level > vdd / 2) << bit
    return code


def figures(table, vdd, mim_scale):
    time = waves.column(table, "time")
    copy_ua = 1e6 * np.abs(waves.column(table, "i(vcopy)"))
    supply_ua = -1e6 * waves.column(table, "i(vdd)")

    # reset release and reset code
    release = waves.crossing(time, waves.column(table, "v(rst_n)"), vdd / 2, "rise")
    reset_code = trim_code(table, release - 0.1e-6, vdd)
    if reset_code != 0b100000:
        raise waves.MeasureError(f"trim is {reset_code:06b} in reset, not 100000: the logic did not run")
    done = waves.crossing(time, waves.column(table, "v(done)"), vdd / 2, "rise")
    idle_start = time[-1] - IDLE_S
    if idle_start <= done:
        raise waves.MeasureError(f"the idle window starts at {1e6 * idle_start:.2f} us, before done "
                                 f"({1e6 * done:.2f} us)")
    if done + SETTLED_S + AVERAGE_S > time[-1]:
        raise waves.MeasureError("the record ends too soon after done")

    # currents at the reset code, late in the first window, and after calibration
    run = waves.column(table, "v(osc_run)")
    first_stop = waves.crossing(time, run, vdd / 2, "fall", number=1)
    if trim_code(table, first_stop, vdd) != 0b100000:
        raise waves.MeasureError("trim left the reset code before the first window ended")
    untrimmed = waves.mean_between(time, copy_ua, first_stop - 2 * AVERAGE_S, first_stop)
    trimmed = waves.mean_between(time, copy_ua, time[-1] - AVERAGE_S, time[-1])

    # copy drain voltages and output against dump in the last window
    last_start = waves.crossing(time, run, vdd / 2, "rise", number=TRIM_BITS)
    last_stop = waves.crossing(time, run, vdd / 2, "fall", number=TRIM_BITS)
    isplit = waves.mean_between(time, waves.column(table, "v(xchannel.isplit)"), last_start, last_stop)
    dosc = waves.mean_between(time, waves.column(table, "v(xchannel.xmaster.dosc)"), last_start, last_stop)
    out_dump = waves.column(table, "v(xchannel.out)") - waves.column(table, "v(xchannel.dump)")

    return {
        "trimmed_ua": trimmed,
        "untrimmed_ua": untrimmed,
        "cal_error_pct": 100 * (trimmed / (NOMINAL_UA * mim_scale) - 1),
        "done_us": 1e6 * (done - release),
        "supply_ua": waves.mean_between(time, supply_ua, release, done),
        "trim_code": trim_code(table, time[-1], vdd),
        "isplit_drain_mv": 1e3 * isplit,
        "iosc_drain_mv": 1e3 * dosc,
        "drain_difference_mv": 1e3 * (dosc - isplit),
        "out_dump_full_mv": 1e3 * waves.mean_between(time, out_dump, time[-1] - AVERAGE_S, time[-1]),
        "idle_ua": waves.mean_between(time, supply_ua, idle_start, time[-1]),
        "timepoints": timepoints(time),
    }


def timepoints(time):
    """Accepted timepoints of the run: the rows of a wrdata file that holds every point."""
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise waves.MeasureError("time is not strictly increasing: the record was interpolated or garbled")
    return len(time)


def windows(table, vdd):
    """Start and stop of each count window, while osc_run is high."""
    time = waves.column(table, "time")
    run = waves.column(table, "v(osc_run)")
    if run[0] > vdd / 2 or run[-1] > vdd / 2:
        raise waves.MeasureError("osc_run is high at an end of the record, so a window is cut")
    starts = waves.crossings(time, run, vdd / 2, "rise")
    stops = waves.crossings(time, run, vdd / 2, "fall")
    if len(starts) != TRIM_BITS or len(stops) != TRIM_BITS:
        raise waves.MeasureError(f"osc_run rises {len(starts)} and falls {len(stops)} times, "
                                 f"not once for each of the {TRIM_BITS} trim bits")
    return list(zip(starts, stops))


def window_counts(table, vdd):
    """Rising edges of osc_clk in each window, as the logic counts them."""
    edges = waves.crossings(waves.column(table, "time"), waves.column(table, "v(osc_clk)"), vdd / 2, "rise")
    return [int(np.count_nonzero((edges > start) & (edges < stop))) for start, stop in windows(table, vdd)]


def window_trials(table, vdd):
    """The trim code on trial in each window, read at its middle."""
    return [trim_code(table, (start + stop) / 2, vdd) for start, stop in windows(table, vdd)]


def check_decisions(counts, trials, final_code, target):
    """Refuse counts that do not give the logic's decisions: window k tries bit 5 - k, which stays
    set in the next trial (or the final code) only when the count is at most the target."""
    if len(counts) != TRIM_BITS or len(trials) != TRIM_BITS:
        raise waves.MeasureError(f"{len(counts)} counts and {len(trials)} trials, not {TRIM_BITS} of each")
    following = list(trials[1:]) + [final_code]
    for window, (count, trial, after) in enumerate(zip(counts, trials, following)):
        bit = TRIM_BITS - 1 - window
        if not (trial >> bit) & 1:
            raise waves.MeasureError(f"window {window + 1} tries {trial:06b}, with trim bit {bit} clear")
        kept = bool((after >> bit) & 1)
        if kept != (count <= target):
            raise waves.MeasureError(f"window {window + 1} counts {count} against {target}, but the logic "
                                     f"{'kept' if kept else 'cleared'} trim bit {bit}")
