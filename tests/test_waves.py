"""Known answers for the waveform measurements"""
import math

import numpy as np
import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    table = waves.read_wrdata(write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n"))
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][1] == 2


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 x\n",
                                  " time v(a)\n 0 nan\n"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_column_missing():
    with pytest.raises(waves.MeasureError):
        waves.column({"time": np.zeros(2)}, "v(b)")


def test_crossing_edges():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time / 2)
    assert waves.crossing(time, value, 0.5, "rise") == pytest.approx(1 / 6, abs=1e-3)
    assert waves.crossing(time, value, 0.5, "fall") == pytest.approx(5 / 6, abs=1e-3)
    assert waves.crossing(time, value, 0.5, "rise", number=2) == pytest.approx(2 + 1 / 6, abs=1e-3)
    assert waves.crossing(time, value, 0.5, "rise", after=1.0) == pytest.approx(2 + 1 / 6, abs=1e-3)


def test_crossing_absent():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waves.MeasureError):
        waves.crossing(time, np.zeros(11), 0.5)
    with pytest.raises(waves.MeasureError):
        waves.crossing(time, time, 0.5, "sideways")


def test_crossings_every_edge():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time / 2)
    assert waves.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert waves.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)
    assert len(waves.crossings(time, value, 2.0)) == 0
    with pytest.raises(waves.MeasureError):
        waves.crossings(time, value, 0.5, "both")


def test_mean_between_catches_short_pulses():
    time = np.array([0, 1.0, 1.0 + 1e-6, 1.0 + 2e-6, 3.0])
    value = np.array([0, 0, 1e6, 0, 0])
    assert waves.mean_between(time, value, 0, 3) == pytest.approx(1 / 3)


def test_mean_between():
    time = np.linspace(0, 10, 101)
    assert waves.mean_between(time, 2 * time, 2, 4) == pytest.approx(6)
    with pytest.raises(waves.MeasureError):
        waves.mean_between(time, time, 5, 11)


def test_settling_time():
    time = np.linspace(0, 10e-6, 10001)
    tau = 0.5e-6
    value = np.where(time < 1e-6, 1.0, 16 - 15 * np.exp(-(time - 1e-6) / tau))
    expected = tau * math.log(15 / (0.01 * 16))
    measured = waves.settling_time(time, value, 1e-6, 0.01, 9e-6)
    assert measured == pytest.approx(expected, rel=0.01)


def test_settling_time_unsettled():
    time = np.linspace(0, 1, 101)
    with pytest.raises(waves.MeasureError):
        waves.settling_time(time, np.sin(40 * time) + 2, 0.1, 0.001, 0.9)


def test_phase_margin_two_poles():
    frequency = np.logspace(0, 9, 2000)
    s = 2j * math.pi * frequency
    p1, p2 = 2 * math.pi * 10, 2 * math.pi * 1e6
    gain = 1e5 / ((1 + s / p1) * (1 + s / p2))
    unity = frequency[np.argmin(abs(abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 1e6))
    assert waves.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.5)


def test_phase_margin_takes_the_least_crossing():
    frequency = np.logspace(0, 9, 4000)
    s = 2j * math.pi * frequency
    # a resonance that lifts the gain back above 1 past the first crossing
    w0 = 2 * math.pi * 3e6
    gain = 1e4 / (1 + s / (2 * math.pi * 10)) * 3 / (1 + s / (w0 * 20) + (s / w0) ** 2)
    first = waves.phase_margin(frequency[:np.argmax(frequency > 1e6)], gain[:np.argmax(frequency > 1e6)])
    assert waves.phase_margin(frequency, gain) < first


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, 10 * np.ones(50, dtype=complex))
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, 0.5 * np.ones(50, dtype=complex))


def test_worst_both_orders():
    assert waves.worst([1.0, -3.0, 2.0]) == -3.0
    assert waves.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert waves.worst([3.0, -1.0]) == 3.0
    assert waves.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(waves.MeasureError):
        waves.worst([])


def test_tap_error():
    assert waves.tap_error_pct(5e-6, 10e-6, 11) == pytest.approx(0)
    assert waves.tap_error_pct(1.1 * 10e-6 / 16, 10e-6, 8) == pytest.approx(10)
    assert waves.tap_error_pct(10e-6 / 32, 10e-6, 8) == pytest.approx(-50)
    with pytest.raises(waves.MeasureError):
        waves.tap_error_pct(1e-6, 0, 4)


def test_settling_time_without_a_step():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(waves.MeasureError):
        waves.settling_time(time, np.full_like(time, 16.0), 1e-6, 0.01, 9e-6)


def two_pole_gain(frequency, sign=1.0):
    s = 2j * math.pi * frequency
    return sign * 1e5 / ((1 + s / (2 * math.pi * 10)) * (1 + s / (2 * math.pi * 1e6)))


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 9, 2000)
    assert waves.phase_margin(frequency, two_pole_gain(frequency)) < 90
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, two_pole_gain(frequency, sign=-1.0))


def test_phase_margin_refuses_a_sweep_that_starts_past_the_pole():
    frequency = np.logspace(2, 9, 2000)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, two_pole_gain(frequency))


def three_crossings(phases_deg):
    """Gain crossing 1 at 10 Hz, 100 Hz and 1 kHz, with the given phase at each crossing."""
    frequency = np.logspace(-1, 4, 5001)
    decade = np.log10(frequency)
    log_magnitude = -(decade - 1) * (decade - 2) * (decade - 3)
    phase = np.interp(decade, [-1, 1, 2, 3, 4], [0, *phases_deg, -170])
    return frequency, 10 ** log_magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-130, -110, -100), (-100, -110, -130)])
def test_phase_margin_worst_crossing_in_both_orders(phases):
    frequency, gain = three_crossings(phases)
    assert waves.phase_margin(frequency, gain) == pytest.approx(50, abs=0.2)
