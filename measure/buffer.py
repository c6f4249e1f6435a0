"""Figures of the splitter and buffer testbenches"""
import sys
from pathlib import Path

import numpy as np

from measure import waves

TAPS = 12
FULL = 4095
SIXTEENTH = 256
BAND = 0.01
FINAL_S = 0.2e-6
GATE_FLOOR_V = 0.01
COPY_DRAINS = (0.3, 0.6, 0.9)
SMALL_STEP_FLOOR = 0.002


def margin(folder, loop, code):
    folder = Path(folder)
    frequency, gain = waves.double_injection(waves.read_wrdata(folder / f"pm_{loop}_{code}_voltage.txt"),
                                             waves.read_wrdata(folder / f"pm_{loop}_{code}_current.txt"))
    return waves.phase_margin(frequency, gain)


def pm_figures(folder):
    """Margins at full scale and 1/16; a loop without a margin gets no figure, so its row fails."""
    figures = {}
    for loop in ("n", "p"):
        for code, scale in ((FULL, "full"), (SIXTEENTH, "sixteenth")):
            try:
                figures[f"{loop}_{scale}_deg"] = margin(folder, loop, code)
            except waves.MeasureError as error:
                print(f"pm: loop {loop} code {code} has no margin: {error}", file=sys.stderr)
    if not figures:
        raise waves.MeasureError("no loop has a margin")
    return figures


def unreachable_codes(level_table, codes, gate_floor=GATE_FLOOR_V):
    """Codes whose force device sits with its gate within gate_floor of vss.

    There the off-current of the force device is at least the code's current, so no gate voltage
    gives it, and the loops at that code carry leakage instead of the code.
    """
    level_codes = [int(round(code)) for code in waves.column(level_table, "level_code")]
    gates = waves.column(level_table, "gate_level")
    missing = [code for code in codes if code not in level_codes]
    if missing:
        raise waves.MeasureError(f"no operating point for codes {missing}")
    gate_at = dict(zip(level_codes, gates))
    return [code for code in codes if code != 0 and gate_at[code] < gate_floor]


def pm_code_figures(folder, codes, level_table):
    """Least margin of each loop over the codes the force device reaches.

    A loop that fails at any reachable code gets no margin figure. Unreachable codes are counted
    in unreachable_codes and give no margin to the n and p loops; the dump loop carries the rest
    of the input there and is judged at every code.
    """
    unreachable = unreachable_codes(level_table, codes)
    if unreachable:
        print(f"pm_codes: force device below its current at codes {unreachable}", file=sys.stderr)
    figures = {"unreachable_codes": len(unreachable)}
    for loop, name in (("n", "n_min_deg"), ("p", "p_min_deg"), ("d", "dump_min_deg")):
        margins = {}
        failures = []
        for code in codes:
            if loop != "d" and (code == 0 or code in unreachable):
                continue
            try:
                margins[code] = margin(folder, loop, code)
            except waves.MeasureError as error:
                failures.append(f"code {code}: {error}")
        for code, value in margins.items():
            print(f"pm_codes: loop {loop} code {code} margin {value:.1f} deg", file=sys.stderr)
        if failures:
            print(f"pm_codes: loop {loop} has no margin at " + "; ".join(failures), file=sys.stderr)
            figures[f"{loop}_failed_codes"] = len(failures)
            continue
        if not margins:
            raise waves.MeasureError(f"loop {loop} has no code to judge")
        worst_code = min(margins, key=margins.get)
        figures[name] = margins[worst_code]
        figures[f"{loop}_worst_code"] = worst_code
    return figures


def tap_figures(tap_table, level_table):
    taps = waves.column(tap_table, "tap")
    inputs = waves.column(tap_table, "input_current")
    outputs = waves.column(tap_table, "tap_current")
    if sorted(int(round(t)) for t in taps) != list(range(TAPS)):
        raise waves.MeasureError(f"expected taps 0 to {TAPS - 1}, got {list(taps)}")
    errors = {int(round(tap)): waves.tap_error_pct(out, inp, int(round(tap)), TAPS)
              for tap, inp, out in zip(taps, inputs, outputs)}
    levels = waves.column(level_table, "out_dump_mv")
    if len(levels) != 2:
        raise waves.MeasureError("expected out - dump at 1/16 and at full scale")
    figures = {f"err{tap}_pct": errors[tap] for tap in range(TAPS - 1, -1, -1)}
    figures["worst_pct"] = waves.worst(errors[tap] for tap in range(TAPS))
    figures["out_dump_sixteenth_mv"] = float(levels[0])
    figures["out_dump_full_mv"] = float(levels[1])
    return figures


def step_settling(time, value, step_time, end_time):
    """Settling time and overshoot of one step, judged against the mean of its last FINAL_S.

    The overshoot is the largest excursion past the final value, in percent of it, in the
    direction of the step; a step that never crosses its final value has none.
    """
    if not (time[0] < step_time - FINAL_S and time[-1] >= end_time):
        raise waves.MeasureError(f"record does not cover {step_time - FINAL_S} to {end_time} s")
    inside = time <= end_time
    section_time, section_value = time[inside], value[inside]
    final_from = end_time - FINAL_S
    settling = waves.settling_time(section_time, section_value, step_time, BAND, final_from)
    final = waves.mean_between(section_time, section_value, final_from, section_time[-1])
    before = waves.mean_between(time, value, step_time - FINAL_S, step_time)
    if abs(final - before) <= 2 * BAND * abs(final):
        raise waves.MeasureError(f"value does not step at {step_time} s")
    after = section_value[section_time >= step_time]
    if final > before:
        overshoot = max(after.max() - final, 0.0)
    else:
        overshoot = max(final - after.min(), 0.0)
    return settling, 100 * overshoot / abs(final)


def small_step_overshoot(time, value, step_time, end_time):
    """Largest excursion past the final value after a small step, in percent of the step.

    The value before the step is the mean of the FINAL_S before it, and the final value the mean
    of the last FINAL_S before end_time.
    """
    if not (time[0] <= step_time - FINAL_S and time[-1] >= end_time):
        raise waves.MeasureError(f"record does not cover {step_time - FINAL_S} to {end_time} s")
    before = waves.mean_between(time, value, step_time - FINAL_S, step_time)
    final = waves.mean_between(time, value, end_time - FINAL_S, end_time)
    step = final - before
    if abs(step) <= SMALL_STEP_FLOOR * abs(before):
        raise waves.MeasureError(f"value does not step at {step_time} s")
    after = value[(time >= step_time) & (time <= end_time)]
    overshoot = after.max() - final if step > 0 else final - after.min()
    return 100 * max(overshoot, 0.0) / abs(step)


def step_figures(table, n_time, p_time, end_time):
    """Overshoot of each copy after the step into its own force node."""
    if not n_time < p_time < end_time:
        raise waves.MeasureError("the n step must come before the p step, and both before the end")
    time = waves.column(table, "time")
    return {
        "n_overshoot_pct": small_step_overshoot(time, waves.column(table, "copy_n"), n_time, p_time),
        "p_overshoot_pct": small_step_overshoot(time, waves.column(table, "copy_p"), p_time, end_time),
    }


def settle_figures(table, up_time, down_time):
    """Up and down steps, each the later of the n and p copies, with their worst overshoot."""
    time = waves.column(table, "time")
    if not up_time < down_time:
        raise waves.MeasureError("the up step must come before the down step")
    results = {}
    for copy in ("copy_n", "copy_p"):
        value = waves.column(table, copy)
        results[copy] = (step_settling(time, value, up_time, down_time),
                         step_settling(time, value, down_time, time[-1]))
    (n_up, n_up_over), (n_down, n_down_over) = results["copy_n"]
    (p_up, p_up_over), (p_down, p_down_over) = results["copy_p"]
    return {
        "time_us": 1e6 * max(n_up, p_up), "n_time_us": 1e6 * n_up, "p_time_us": 1e6 * p_up,
        "overshoot_pct": max(n_up_over, p_up_over),
        "n_overshoot_pct": n_up_over, "p_overshoot_pct": p_up_over,
        "down_time_us": 1e6 * max(n_down, p_down), "n_down_time_us": 1e6 * n_down,
        "p_down_time_us": 1e6 * p_down, "down_overshoot_pct": max(n_down_over, p_down_over),
        "n_down_overshoot_pct": n_down_over, "p_down_overshoot_pct": p_down_over,
    }


def copy_figures(table):
    """Errors of the user copies against the splitter output at each drain, in percent.

    Rows 0 to 2 hold the drains at 0.3, 0.6 and 0.9 V (the p copy that far below the supply),
    row 3 at the force levels.
    """
    drains = waves.column(table, "drain_v")
    output = waves.column(table, "output_current")
    if len(drains) != len(COPY_DRAINS) + 1:
        raise waves.MeasureError(f"expected {len(COPY_DRAINS) + 1} drain cases, got {len(drains)}")
    for drain, expected in zip(drains, COPY_DRAINS):
        if abs(drain - expected) > 1e-6:
            raise waves.MeasureError(f"drain case {drain} V where {expected} V was expected")
    if np.any(output <= 0):
        raise waves.MeasureError("splitter output current is not positive")
    figures = {}
    for side in ("n", "p"):
        errors = 100 * (waves.column(table, f"copy_{side}_current") / output - 1)
        for drain, error in zip(COPY_DRAINS, errors):
            figures[f"{side}_copy_{int(round(drain * 10)):02d}_pct"] = float(error)
        figures[f"{side}_copy_force_pct"] = float(errors[-1])
    figures["force_level_mv"] = 1000 * float(drains[-1])
    figures["p_force_level_mv"] = 1000 * float(waves.column(table, "drain_p_v")[-1])
    return figures
