"""Figures of the start-up testbench"""
from measure import waves

START_UA = 5.0
BAND = 0.01
FINAL_S = 2e-6


def figures(table):
    time = waves.column(table, "time")
    current = waves.column(table, "isplit_ua")
    start = waves.crossing(time, current, START_UA, "rise")
    settle = waves.settling_time(time, current, time[0], BAND, time[-1] - FINAL_S)
    return {
        "time_us": 1e6 * start,
        "settle_us": 1e6 * (time[0] + settle),
        "final_ua": waves.mean_between(time, current, time[-1] - FINAL_S, time[-1]),
    }
