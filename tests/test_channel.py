"""Known answers for the channel figures"""
import numpy as np
import pytest

from channel_records import VDD, square, trim_levels
from measure import channel, waves



def record(reset_code=0b100000, final_code=0b011010):
    time = np.linspace(0, 64e-6, 64001)
    windows = [(2.5e-6 + 9.5e-6 * k, 10.5e-6 + 9.5e-6 * k) for k in range(6)]
    table = {
        "time": time,
        "i(vdd)": np.where(time < 2e-6, -50e-6, np.where(time < 59e-6, -100e-6, -60e-6)),
        "i(vcopy)": np.where(time < 3e-6, 16e-6, np.where(time < 30e-6, 9e-6, 10.2e-6)),
        "v(rst_n)": square(time, [(2e-6, 1)]),
        "v(done)": square(time, [(59e-6, 1)]),
        "v(osc_run)": square(time, windows),
        "v(xchannel.isplit)": np.full_like(time, 0.6),
        "v(xchannel.xmaster.dosc)": np.full_like(time, 0.62),
        "v(xchannel.out)": np.full_like(time, 0.301),
        "v(xchannel.dump)": np.full_like(time, 0.3),
    }
    for bit in range(6):
        before = (reset_code >> bit) & 1
        after = (final_code >> bit) & 1
        table[f"v(trim{bit})"] = np.where(time < 11e-6, before * VDD, after * VDD)
    return table


def test_known_answer():
    result = channel.figures(record(), VDD, 1.0)
    assert result["trimmed_ua"] == pytest.approx(10.2)
    assert result["untrimmed_ua"] == pytest.approx(9.0)
    assert result["cal_error_pct"] == pytest.approx(2.0)
    assert result["done_us"] == pytest.approx(57.0, abs=0.01)
    assert result["supply_ua"] == pytest.approx(100.0, rel=1e-3)
    assert result["trim_code"] == 0b011010
    assert result["drain_difference_mv"] == pytest.approx(20.0)
    assert result["out_dump_full_mv"] == pytest.approx(1.0)
    assert result["idle_ua"] == pytest.approx(60.0)


def test_capacitor_corner_moves_target():
    assert channel.figures(record(), VDD, 1.1)["cal_error_pct"] == pytest.approx(100 * (10.2 / 11 - 1))
    assert channel.figures(record(), VDD, 0.9)["cal_error_pct"] == pytest.approx(100 * (10.2 / 9 - 1))


def test_logic_not_running():
    with pytest.raises(waves.MeasureError):
        channel.figures(record(reset_code=0), VDD, 1.0)


def test_no_done():
    table = record()
    table["v(done)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        channel.figures(table, VDD, 1.0)


def test_untrimmed_needs_the_reset_code_through_the_first_window():
    table = record()
    table["v(trim4)"] = np.where(table["time"] > 6e-6, VDD, 0.0)
    with pytest.raises(waves.MeasureError):
        channel.figures(table, VDD, 1.0)


def test_missing_node():
    table = record()
    del table["v(xchannel.dump)"]
    with pytest.raises(waves.MeasureError):
        channel.figures(table, VDD, 1.0)


def test_timepoints_count_every_row():
    table = record()
    assert channel.figures(table, VDD, 1.0)["timepoints"] == 64001
    assert channel.timepoints(np.array([0.0, 1e-9, 3e-9])) == 3


def test_timepoints_refuse_a_garbled_time_axis():
    with pytest.raises(waves.MeasureError):
        channel.timepoints(np.array([0.0, 2e-9, 1e-9]))
    with pytest.raises(waves.MeasureError):
        channel.timepoints(np.array([0.0]))


def test_idle_current_reads_the_last_two_microseconds():
    table = record()
    time = table["time"]
    table["i(vdd)"] = np.where(time < 62e-6, -100e-6, -30e-6)
    table["i(vdd)"][time > 63e-6] = -50e-6
    assert channel.figures(table, VDD, 1.0)["idle_ua"] == pytest.approx(40.0, rel=1e-3)


def test_idle_window_must_follow_done():
    table = record()
    table["v(done)"] = square(table["time"], [(62.5e-6, 1)])
    with pytest.raises(waves.MeasureError, match="before done"):
        channel.figures(table, VDD, 1.0)


# Six windows of 8 us, 1.5 us apart, with trials that follow these counts against 80
COUNTS = [81, 79, 80, 82, 78, 80]
TRIALS = [0b100000, 0b010000, 0b011000, 0b011100, 0b011010, 0b011011]
FINAL = 0b011011
WINDOWS = [(2.5e-6 + 9.5e-6 * k, 10.5e-6 + 9.5e-6 * k) for k in range(6)]


def counted_record(counts=COUNTS, trials=TRIALS, final=FINAL):
    """osc_clk pulses of 20 ns spread over each window, one that rises before each window and falls
    in it, and two stray pulses between windows."""
    time = np.linspace(0, 64e-6, 640001)
    pulses = [(1.0e-6, 1.02e-6), (11.5e-6, 11.52e-6)]
    for (start, stop), count in zip(WINDOWS, counts):
        spacing = (stop - start) / (count + 1)
        pulses.append((start - 10e-9, start + 10e-9))
        pulses += [(start + spacing * n, start + spacing * n + 20e-9) for n in range(1, count + 1)]
    table = {"time": time, "v(osc_run)": square(time, WINDOWS), "v(osc_clk)": square(time, pulses)}
    table.update(trim_levels(time, WINDOWS, trials, final))
    return table


def test_window_counts_known_answer():
    table = counted_record()
    assert channel.window_counts(table, VDD) == COUNTS
    assert channel.window_trials(table, VDD) == TRIALS
    channel.check_decisions(COUNTS, TRIALS, FINAL, 80)


def test_window_counts_skip_edges_outside_the_windows():
    table = counted_record()
    table["v(osc_run)"] = square(table["time"], [(start, start + 4e-6) for start, _ in WINDOWS])
    counts = channel.window_counts(table, VDD)
    assert all(abs(count - full / 2) <= 1 for count, full in zip(counts, COUNTS))


@pytest.mark.parametrize("change", ["no clock", "no run", "run high at the start", "five windows"])
def test_window_counts_refuse(change):
    table = counted_record()
    time = table["time"]
    if change == "no clock":
        del table["v(osc_clk)"]
    elif change == "no run":
        del table["v(osc_run)"]
    elif change == "run high at the start":
        table["v(osc_run)"] = square(time, [(0, WINDOWS[0][1])] + WINDOWS[1:])
    else:
        table["v(osc_run)"] = square(time, WINDOWS[:5])
    with pytest.raises(waves.MeasureError):
        channel.window_counts(table, VDD)


@pytest.mark.parametrize("counts, trials, final", [
    ([80] + COUNTS[1:], TRIALS, FINAL),                       # 80 keeps bit 5, which the next trial cleared
    (COUNTS[:4] + [81, 80], TRIALS, FINAL),                   # 81 clears bit 1, which the next trial kept
    (COUNTS, TRIALS, 0b011010),                               # the last window's 80 must keep bit 0
    (COUNTS, [0b100000, 0b000000] + TRIALS[2:], FINAL),       # the second window does not try bit 4
    (COUNTS[:5], TRIALS[:5], FINAL),
])
def test_check_decisions_refuses(counts, trials, final):
    with pytest.raises(waves.MeasureError):
        channel.check_decisions(counts, trials, final, 80)
