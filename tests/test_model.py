"""The channel model's equations: known answers, and parameters it must refuse"""
import math
import re

import pytest

from model import blocks, collect, tb_corners, trim_law
from model.temtrim_model import (Channel, Master, ModelError, Oscillator, TRIM_CODES, drift_pct, error_pct,
                                 search)


def test_master_ends_and_law():
    master = Master.from_ends(5.0, 10.0)
    assert master.current(0) == pytest.approx(5.0)
    assert master.current(63) == pytest.approx(10.0)
    # 1/I falls by 0.1/63 per code: code 32 sits 31 codes above 0
    assert 1 / master.current(32) == pytest.approx(0.2 - 32 * 0.1 / 63)


def test_master_largest_step_at_the_top():
    step, code = Master.from_ends(5.0, 10.0).largest_step_pct()
    assert code == 62
    assert step == pytest.approx(100 * (0.1 / 63) / 0.1, rel=1e-3)


def test_master_fit_recovers_a_wrong_segment():
    # segment 5 of 34 units instead of 32: the carry from 31 to 32 steps three units at once
    unit = 0.001
    segments = [unit * (1 << bit) for bit in range(5)] + [34 * unit]
    truth = Master(0.1, tuple(segments))
    law = Master.fit([truth.current(code) for code in range(TRIM_CODES)])
    assert law.r_segments[5] == pytest.approx(34 * unit)
    step, code = law.largest_step_pct()
    assert code == 31
    assert step == pytest.approx(100 * (3 * unit) / (0.1 + 31 * unit), rel=1e-3)


def test_trim_law_figures():
    master = Master.from_ends(6.0, 12.0)
    figures = trim_law.figures([master.current(code) for code in range(TRIM_CODES)])
    assert figures["step_max_code"] == 62
    assert figures["law_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("currents", [[1.0] * 63, [float("nan")] + [1.0] * 63, [0.0] * 64])
def test_master_fit_refuses(currents):
    with pytest.raises(ModelError):
        Master.fit(currents)


@pytest.mark.parametrize("low, high", [(10.0, 5.0), (None, 5.0), (-1.0, 5.0), (5.0, float("inf"))])
def test_master_refuses_ends(low, high):
    with pytest.raises(ModelError):
        Master.from_ends(low, high)


def test_oscillator_fit_and_count():
    # C Vref = 1000 fC, dead time 2 ns: 102 ns at 10 uA, 52 ns at 20 uA
    oscillator = Oscillator.fit((10.0, 102.0), (20.0, 52.0), delay_ns=1.0)
    assert oscillator.charge_fc == pytest.approx(1000.0)
    assert oscillator.dead_ns == pytest.approx(2.0)
    # first edge at 101 ns, then every 102 ns: edges up to 8000 ns are 1 + floor(7899 / 102) = 78
    assert oscillator.count(10.0) == 78
    assert oscillator.count(10.0, window_ns=100.0) == 0


def test_oscillator_offset_slows_the_ramp_in_its_own_state():
    plain = Oscillator(1000.0, 2.0, 1.0)
    chopped = Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.004, -0.008))
    assert chopped.ramp_ns(10.0, 0) == pytest.approx(1.01 * plain.ramp_ns(10.0, 0))
    assert chopped.ramp_ns(10.0, 1) == pytest.approx(0.98 * plain.ramp_ns(10.0, 1))
    assert chopped.period_ns(10.0, 1) == pytest.approx(98.0 + 2.0)


def test_count_without_offsets_is_the_unchopped_count():
    # edges at 101 + 102 n: the switch is edge 39 at 4079 ns, since edge 38 at 3977 ns comes before 4000
    oscillator = Oscillator(1000.0, 2.0, 1.0)
    number, switch = oscillator.switch_edge(10.0)
    assert number == 39
    assert switch == pytest.approx(4079.0)
    assert oscillator.count(10.0) == 78 == 1 + math.floor(7899 / 102)


def test_count_chopped_offsets_cancel_to_second_order():
    # +-4 mV (1 %): ramps of 101 and 99 ns, edges at 102 + 103 n to the switch at 4016 ns, then 101 ns
    # apart, 39 + floor(3984 / 101) = 78 as unchopped; +4 mV in both states gives 1 + floor(7898 / 103) = 77
    small = Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.004, -0.004))
    assert small.switch_edge(10.0)[1] == pytest.approx(4016.0)
    assert small.count(10.0) == 78
    assert Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.004, 0.004)).count(10.0) == 77

    # +-40 mV (10 %): ramps of 110 and 90 ns, edges at 111 + 112 n to the switch at 4031 ns, then 92 ns
    # apart, 36 + floor(3969 / 92) = 79. The residual against the unchopped 78 is second order: the mean
    # rate (1/112 + 1/92) / 2 is about (1 + (10/102)^2) / 102, 0.75 of a count more in 77 periods.
    # The reverse order switches at 91 + 43 x 92 = 4047 ns and gives 44 + floor(3953 / 112) = 79 too.
    large = Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.04, -0.04))
    assert large.switch_edge(10.0)[1] == pytest.approx(4031.0)
    assert large.count(10.0) == 79
    assert Oscillator(1000.0, 2.0, 1.0, offsets_v=(-0.04, 0.04)).count(10.0) == 79
    assert Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.04, 0.04)).count(10.0) == 71


def test_count_switches_at_an_edge_on_4000_ns():
    # edges every 100 ns from 100 ns, the ramp 99.5 ns in state 0 and 74.625 ns in state 1: the edge at
    # 4000 ns switches, 40 + floor(4000 / 75.125) = 93; switching at the edge after it would give
    # 41 + floor(3900 / 75.125) = 92
    oscillator = Oscillator(995.0, 0.5, 0.5, offsets_v=(0.0, -0.1))
    number, switch = oscillator.switch_edge(10.0)
    assert number == 39
    assert switch == pytest.approx(4000.0)
    assert oscillator.count(10.0) == 93
    assert oscillator.count(10.0, switch_ns=4000.001) == 92
    assert oscillator.switch_edge(10.0, switch_ns=4000.001)[1] == pytest.approx(4100.0)


def test_count_before_the_switch():
    # a window shorter than the switch time counts in state 0 alone: edges at 111, 223 and 335 ns
    oscillator = Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.04, -0.04))
    assert oscillator.count(10.0, window_ns=400.0) == 3
    assert oscillator.count(10.0, window_ns=110.0) == 0


@pytest.mark.parametrize("kwargs", [{"charge_fc": -1.0}, {"dead_ns": float("nan")},
                                    {"offsets_v": (0.01,)}, {"offsets_v": (0.01, 0.0, 0.0)},
                                    {"offsets_v": 0.01}, {"offsets_v": (float("nan"), 0.0)},
                                    {"offsets_v": (0.0, float("inf"))}, {"offsets_v": (0.4, 0.0)},
                                    {"offsets_v": (0.0, -0.4)}, {"offsets_v": (None, 0.0)},
                                    {"offsets_v": ("0.01", 0.0)}])
def test_oscillator_refuses(kwargs):
    parameters = {"charge_fc": 1000.0, "dead_ns": 2.0, "delay_ns": 1.0} | kwargs
    with pytest.raises(ModelError):
        Oscillator(**parameters)


@pytest.mark.parametrize("state", [2, -1, None])
def test_oscillator_refuses_a_state(state):
    with pytest.raises(ModelError):
        Oscillator(1000.0, 2.0, 1.0).ramp_ns(10.0, state)


def test_search_keeps_bits_at_or_below_the_target():
    # a count that equals the code: the search ends on the target itself, and from above it falls
    code, decisions = search(lambda trial: trial, target=37)
    assert code == 37
    assert [trial for trial, _, _ in decisions] == [32, 48, 40, 36, 38, 37]
    assert decisions[1] == (48, 48, 11)


def test_channel_calibrates_to_the_count():
    master = Master.from_ends(5.0, 15.0)
    oscillator = Oscillator(1000.0, 2.0, 1.0)
    code, current, decisions = Channel(master, oscillator, bias_gain=0.5).calibrate()
    assert oscillator.count(master.current(code)) <= 80 < oscillator.count(master.current(code + 1))
    assert current == pytest.approx(0.5 * master.current(code))
    assert len(decisions) == 6


def test_oscillator_per_state_charges_about_the_common_charge():
    # 1030 fC with +-7.77 mV about 0.4 V gives each state its own charge, 1050 and 1010 fC
    offset = 0.4 * 20 / 1030
    oscillator = Oscillator(1030.0, 3.0, 1.5, offsets_v=(offset, -offset))
    assert oscillator.period_ns(10.0, 0) == pytest.approx(108.0)
    assert oscillator.period_ns(10.0, 1) == pytest.approx(104.0)
    assert oscillator.first_edge_ns(10.0) == pytest.approx(106.5)


def test_channel_bias_gain_scales_the_current_not_the_code():
    master = Master.from_ends(5.0, 15.0)
    oscillator = Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.02, -0.02))
    code, current, decisions = Channel(master, oscillator).calibrate()
    gained = Channel(master, oscillator, bias_gain=0.97).calibrate()
    assert gained[0] == code
    assert gained[1] == pytest.approx(0.97 * current)
    assert gained[2] == decisions
    for gain in (0.0, -1.0, float("nan"), None):
        with pytest.raises(ModelError):
            Channel(master, oscillator, bias_gain=gain)


def test_error_and_drift():
    assert error_pct(10.5) == pytest.approx(5.0)
    assert error_pct(9.9, mim_scale=0.9) == pytest.approx(10.0)
    assert drift_pct(9.0, 10.0) == pytest.approx(-10.0)
    with pytest.raises(ModelError):
        error_pct(10.0, mim_scale=0)


def test_block_figures_file():
    channels = blocks.channels()
    assert {"typical", "slow_cold", "fast_hot", "slow_lowres_hot", "fast_highres_cold"} <= set(channels)
    code, current, _ = channels["typical"].calibrate()
    assert 0 < code < 63
    assert 9.0 < current < 11.0


def test_block_figures_missing_figure(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("corner,bench,figure,value\ntypical,trim,span_low_ua,6.6\n")
    with pytest.raises(ModelError, match="span_high_ua"):
        blocks.read(path)
    path.write_text("corner,bench,figure,value\ntypical,trim,span_low_ua,six\n")
    with pytest.raises(ModelError):
        blocks.read(path)


def test_collect_parses_and_refuses():
    lines = ["trim typical: span_low_ua=6.6, span_high_ua=14.2",
             "oscillator typical: period_ns=99.6, dead_ns=2.3, ichg_ua=9.94",
             "comparator typical: delay_ns=0.94",
             "row trim_step, met: 1.8 % at typical"]
    figures = collect.parse(lines)
    assert figures[("typical", "oscillator")]["dead_ns"] == 2.3
    with pytest.raises(collect.CollectError):
        collect.parse(lines[:2])
    with pytest.raises(collect.CollectError):
        collect.parse(["trim typical: span_low_ua=abc"] + lines[1:3])
    assert math.isclose(figures[("typical", "trim")]["span_high_ua"], 14.2)


def test_tb_corners_writes_the_segmented_law():
    """The logic bench's table carries each case's segments, and its ramp gives the model's count."""
    channels = blocks.channels()
    text = tb_corners.table(channels)
    assert text.count("r_segment = '{") == 3 * len(channels) == 15
    assert "i_top_ua" not in text
    channel = channels["typical"]
    code, _, decisions = channel.calibrate()
    assert f"expect_code = {code};" in text
    # the ramp that the bench forms from r_fixed, r_segment and charge_fc, at the trial codes
    for trial, count, _ in decisions:
        resistance = channel.master.r_fixed + sum(r for bit, r in enumerate(channel.master.r_segments)
                                                  if not (trial >> bit) & 1)
        ramp = channel.oscillator.charge_fc * resistance
        assert ramp == pytest.approx(channel.oscillator.ramp_ns(channel.master.current(trial), 0), rel=1e-12)
        assert channel.count(trial) == count


def test_tb_corners_writes_each_chop_state():
    """A chopped case's charges are C Vref (1 + Voff_s / Vref) in state order, and its counts the model's."""
    channels = blocks.channels()
    text = tb_corners.table(channels)
    block = text.split('corner_name = "typical offsets +27/-27 mV";')[1].split("end")[0]
    charges = [float(value) for value in re.search(r"charge_fc = '\{(.*?)\}", block)[1].split(",")]
    charge = channels["typical"].oscillator.charge_fc
    assert charges == pytest.approx([charge * 1.0675, charge * 0.9325], rel=1e-12)
    chopped = tb_corners.chopped_cases(channels)["typical offsets +27/-27 mV"]
    code, _, decisions = chopped.calibrate()
    counts = ", ".join(str(count) for _, count, _ in decisions)
    assert f"expect_code = {code};" in block
    assert f"expect_counts = '{{{counts}}};" in block
    assert 'corner_name = "typical offsets -27/+27 mV";' in text


def test_tb_corners_margins_and_misplaced_chop():
    # edges at 101 + 102 n: 4000 ns is 38.225 periods after the first edge, the window's end
    # (8000 - 4079) / 102 = 38.441 periods after the switch
    plain = Channel(Master.from_ends(10.0, 20.0), Oscillator(1000.0, 2.0, 1.0))
    assert tb_corners.edge_margin(plain, 0) == pytest.approx(0.225, abs=1e-3)
    assert set(tb_corners.misplaced_counts(plain, 0).values()) == {78}
    # +-40 mV: the switch at 4031 ns gives 79; at 3919 ns 35 + floor(4081 / 92) = 79, at 4143 ns
    # 37 + floor(3857 / 92) = 78, and never 1 + floor(7889 / 112) = 71
    chopped = Channel(Master.from_ends(10.0, 20.0), Oscillator(1000.0, 2.0, 1.0, offsets_v=(0.04, -0.04)))
    assert chopped.count(0) == 79
    assert tb_corners.misplaced_counts(chopped, 0) == {"one edge early": 79, "one edge late": 78, "never": 71}
    assert tb_corners.edge_margin(chopped, 0) == pytest.approx((8000 - 4031) / 92 - 43)


def test_tb_corners_refuses_offsets_that_catch_no_misplaced_chop(monkeypatch):
    monkeypatch.setattr(tb_corners, "CHOP_OFFSETS_V", (0.0, 0.0))
    with pytest.raises(ModelError, match="never"):
        tb_corners.table(blocks.channels())


def test_tb_corners_refuses_a_dead_time_within_the_delay():
    channel = Channel(Master.from_ends(5.0, 15.0), Oscillator(1000.0, 1.0, 1.5))
    with pytest.raises(ModelError, match="dead time"):
        tb_corners.table({"typical": channel})


def test_tb_corners_refuses_a_missing_figure(tmp_path):
    bad = tmp_path / "figures.csv"
    bad.write_text("corner,bench,figure,value\ntypical,trim,span_low_ua,8.5\n")
    with pytest.raises(ModelError):
        tb_corners.table(blocks.channels(bad))
