"""Figures of the bias noise testbench: the copy's current noise from .noise"""
import numpy as np

from measure import waves

# the ECG band that the front end amplifies, and the whole of the run's span
ECG_BAND_HZ = (0.05, 150.0)
SPOT_HZ = (10.0, 1e3)


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) between low and high.

    Integrates density^2 f over ln f by the trapezoid rule, which is exact for 1/f noise and within
    0.1 % for white noise at 20 points a decade; the band's edges are interpolated in ln f.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < low < high:
        raise waves.MeasureError(f"band {low} to {high} Hz is not a band")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waves.MeasureError("the noise frequencies must rise from above 0")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise waves.MeasureError(f"band {low} to {high} Hz outside the run's {frequency[0]} to {frequency[-1]} Hz")
    log_f = np.log(frequency)
    integrand = density ** 2 * frequency
    edges = np.log([low, high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    values = np.interp(points, log_f, integrand)
    return float(np.sqrt(np.trapezoid(values, points)))


def spot(frequency, density, at):
    """Noise density at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise waves.MeasureError(f"{at} Hz outside the run's {frequency[0]} to {frequency[-1]} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def figures(table, copy_ua):
    """The copy's current noise in the ECG band and over the run's span (nA rms), its ratio to the
    copy's current (ppm), and spot densities (pA per root hertz)."""
    frequency = waves.column(table, "frequency")
    density = waves.column(table, "onoise_spectrum")
    if copy_ua <= 0:
        raise waves.MeasureError(f"the copy carries {copy_ua} uA")
    ecg = band_rms(frequency, density, *ECG_BAND_HZ)
    result = {"noise_ecg_na": 1e9 * ecg,
              "noise_ecg_ppm": 1e6 * ecg / (1e-6 * copy_ua),
              "noise_wide_na": 1e9 * band_rms(frequency, density, frequency[0], frequency[-1])}
    for at in SPOT_HZ:
        result[f"noise_{at:g}hz_pa"] = 1e12 * spot(frequency, density, at)
    return result
