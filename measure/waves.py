"""Read ngspice wrdata files and measure them"""
import math
from pathlib import Path

import numpy as np


LOW_FREQUENCY_PHASE_DEG = 10.0


class MeasureError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"no data in {path}")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def _hits(value, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def _interpolate(time, value, level, hits):
    t0, t1, v0, v1 = time[hits], time[hits + 1], value[hits], value[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge="rise", number=1, after=None):
    """Time of the number-th crossing of level in the given direction, by linear interpolation."""
    hits = _hits(value, level, edge)
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if len(hits) < number:
        raise MeasureError(f"{edge} crossing {number} of {level} not found")
    return float(_interpolate(time, value, level, hits[number - 1]))


def crossings(time, value, level, edge="rise"):
    """Times of every crossing of level in the given direction, by linear interpolation."""
    return _interpolate(time, value, level, _hits(value, level, edge))


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the simulator's points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start}..{stop} outside the record {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def settling_time(time, value, step_time, band, final_from):
    """Time after step_time until value stays within band (relative) of its final value.

    The final value is the mean from final_from to the end of the record. A value that never
    leaves the band after the step has shown no step, so it fails.
    """
    if not time[0] <= step_time < final_from < time[-1]:
        raise MeasureError("step and final interval must lie inside the record, in that order")
    final = mean_between(time, value, final_from, time[-1])
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(value - final) > band * abs(final)
    after = time >= step_time
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        raise MeasureError("value never leaves the band after the step, so no step was seen")
    last = late[-1]
    if last + 1 >= len(time):
        raise MeasureError("value has not settled by the end of the record")
    return float(time[last + 1] - step_time)


def phase_margin(frequency, loop_gain):
    """Least phase margin in degrees over the unity-gain crossings of a complex return ratio.

    The return ratio T of a negative-feedback loop is positive real at low frequency, so the
    sweep must start below the loop's first pole. The margin at a crossing is 180 degrees plus
    the phase of T there, unwrapped from the lowest frequency.
    """
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is not above 1 at the lowest frequency")
    start_phase = math.degrees(np.angle(loop_gain[0]))
    if abs(start_phase) > LOW_FREQUENCY_PHASE_DEG:
        raise MeasureError(f"return ratio is not positive real at the lowest frequency "
                           f"(phase {start_phase:.1f} deg): positive feedback or a sweep that starts too high")
    log_magnitude = np.log(magnitude)
    crossings = np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls to 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for index in crossings:
        share = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return float(min(margins))


def double_injection(voltage_run, current_run):
    """Loop gain at a break from a voltage and a current injection, against frequency.

    The break joins an amplifier output to the line that it drives. The voltage run holds the line
    1 V above the amplifier output (columns amp and line), and the current run drives 1 A into the
    line and reads the part of it that passes the break into the amplifier output (column break).
    With Tv = -amp/line and Ti = break/(1 - break), the loop gain is (Tv Ti - 1)/(Tv + Ti + 2)
    (R. D. Middlebrook, Measurement of loop gain in feedback systems, Int. J. Electronics, 1975),
    which counts the loading on both sides of the break.
    """
    frequency = column(voltage_run, "frequency")
    if not np.array_equal(frequency, column(current_run, "frequency")):
        raise MeasureError("voltage and current runs have different frequencies")
    amp = column(voltage_run, "amp_re") + 1j * column(voltage_run, "amp_im")
    line = column(voltage_run, "line_re") + 1j * column(voltage_run, "line_im")
    through = column(current_run, "break_re") + 1j * column(current_run, "break_im")
    if not np.allclose(line - amp, 1, rtol=0, atol=1e-6):
        raise MeasureError("voltage run does not hold the line 1 V above the amplifier output")
    voltage_gain = -amp / line
    current_gain = through / (1 - through)
    return frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def tap_error_pct(tap_current, input_current, tap, bits=12):
    """Error of tap k against its ideal share input/2^(bits-k), in percent."""
    if input_current <= 0:
        raise MeasureError("input current must be positive")
    ideal = input_current / 2 ** (bits - tap)
    return 100 * (tap_current / ideal - 1)
