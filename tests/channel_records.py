"""Made-up channel records for the tests"""
import numpy as np

VDD = 1.2


def square(time, edges):
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = VDD
    return level


def trim_levels(time, windows, trials, final):
    """v(trim0) to v(trim5): each window's trial code until 0.5 us after it stops, then final."""
    levels = {}
    for bit in range(6):
        level = np.full_like(time, VDD * ((final >> bit) & 1))
        for (_, stop), trial in reversed(list(zip(windows, trials))):
            level[time < stop + 0.5e-6] = VDD * ((trial >> bit) & 1)
        levels[f"v(trim{bit})"] = level
    return levels
