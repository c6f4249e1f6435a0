"""Figures of the splitter and buffer testbenches"""
import sys
from pathlib import Path

from measure import waves

TAPS = 12
FULL = 4095
SIXTEENTH = 256
BAND = 0.01
FINAL_S = 0.2e-6


def margin(folder, loop, code):
    table = waves.read_wrdata(Path(folder) / f"pm_{loop}_{code}.txt")
    gain = waves.column(table, "gain_re") + 1j * waves.column(table, "gain_im")
    return waves.phase_margin(waves.column(table, "frequency"), gain)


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


def pm_code_figures(folder, codes):
    """Least margin of each loop over the codes; a loop that fails at any code gets no figure."""
    figures = {}
    for loop, name in (("n", "n_min_deg"), ("p", "p_min_deg"), ("d", "dump_min_deg")):
        margins = {}
        failures = []
        for code in codes:
            if code == 0 and loop != "d":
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


def settle_figures(table, step_time):
    time = waves.column(table, "time")
    final_from = time[-1] - FINAL_S
    n_time = waves.settling_time(time, waves.column(table, "copy_n"), step_time, BAND, final_from)
    p_time = waves.settling_time(time, waves.column(table, "copy_p"), step_time, BAND, final_from)
    return {"time_us": 1e6 * max(n_time, p_time), "n_time_us": 1e6 * n_time, "p_time_us": 1e6 * p_time}
