"""Figures of the start-up testbench"""
from measure import waves

START_UA = 5.0
BAND = 0.01
FINAL_S = 2e-6
RESET_CODE = "100000"
CODES = (RESET_CODE, "000000")


def code_figures(table, dc_ua):
    """Final current against the same code's operating point, and the kick device's current after start-up."""
    if not dc_ua > 0:
        raise waves.MeasureError(f"the operating point gives {dc_ua} uA")
    time = waves.column(table, "time")
    current = waves.column(table, "isplit_ua")
    kick = waves.column(table, "kick_na")
    final_from = time[-1] - FINAL_S
    final = waves.mean_between(time, current, final_from, time[-1])
    return {
        "final_ua": final,
        "final_error_pct": 100 * (final / dc_ua - 1),
        "kick_na": float(abs(kick[time >= final_from]).max()),
    }


def figures(tables, dc_ua):
    """Start-up time at the reset code, and the worst of both codes' final error and kick current."""
    if sorted(tables) != sorted(CODES) or sorted(dc_ua) != sorted(CODES):
        raise waves.MeasureError(f"start-up needs codes {', '.join(CODES)}")
    reset = tables[RESET_CODE]
    time = waves.column(reset, "time")
    current = waves.column(reset, "isplit_ua")
    start = waves.crossing(time, current, START_UA, "rise")
    settle = waves.settling_time(time, current, time[0], BAND, time[-1] - FINAL_S)

    results = {
        "time_us": 1e6 * start,
        "settle_us": 1e6 * (time[0] + settle),
    }
    per_code = {code: code_figures(tables[code], dc_ua[code]) for code in CODES}
    for code, figures_at_code in per_code.items():
        for name, value in figures_at_code.items():
            results[f"{name}_{code}"] = value
    results["final_ua"] = per_code[RESET_CODE]["final_ua"]
    results["final_error_pct"] = waves.worst(f["final_error_pct"] for f in per_code.values())
    results["kick_na"] = max(f["kick_na"] for f in per_code.values())
    return results
