"""Known answers and refusals of the model's mismatch command (model/mc.py)"""
import dataclasses
import subprocess

import pytest

from measure.waves import MeasureError
from model import mc
from model.temtrim_model import Channel, Master, ModelError, Oscillator

TRUE = Oscillator(charge_fc=1000.0, dead_ns=3.0, delay_ns=2.0)
MASTER = Master.from_ends(8.0, 12.0)
CURRENTS = [MASTER.current(code) for code in range(64)]


def timing(current_ua, oscillator=TRUE, state=0):
    return {"ichg_ua": current_ua, "period_ns": oscillator.period_ns(current_ua, state),
            "first_edge_ns": oscillator.ramp_ns(current_ua, state) + oscillator.delay_ns}


def timings(oscillator=TRUE, currents=(9.0, 11.0)):
    return [[timing(i, oscillator, state) for i in currents] for state in (0, 1)]


def state_runs(charge_fc, dead_ns, delay_ns=1.5):
    """ramp_timing figures at 9 and 11 uA for one state written out by hand."""
    return [{"ichg_ua": i, "period_ns": charge_fc / i + dead_ns, "first_edge_ns": charge_fc / i + delay_ns}
            for i in (9.0, 11.0)]


@pytest.mark.parametrize("currents", [(9.0, 11.0), (11.0, 9.0)])
def test_fit_oscillator_recovers_charge_dead_and_delay(currents):
    fitted = mc.fit_oscillator(timings(TRUE, currents))
    assert fitted.charge_fc == pytest.approx(1000.0)
    assert fitted.dead_ns == pytest.approx(3.0)
    assert fitted.delay_ns == pytest.approx(2.0)
    assert fitted.offsets_v == pytest.approx((0.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("charges, offset_v", [((1050.0, 1010.0), 0.4 * 20 / 1030),
                                               ((1010.0, 1050.0), -0.4 * 20 / 1030)])
def test_fit_oscillator_splits_each_state_about_the_common_charge(charges, offset_v):
    # Q_0 and Q_1 of 1050 and 1010 fC share 1030 fC, so the offsets are +-0.4 V x 20 / 1030 = +-7.77 mV;
    # dead times of 2.8 and 3.2 ns give 3.0 ns, and the delay comes from state 0's first edge
    runs = [state_runs(charges[0], 2.8), state_runs(charges[1], 3.2, delay_ns=9.0)]
    fitted = mc.fit_oscillator(runs)
    assert fitted.charge_fc == pytest.approx(1030.0)
    assert fitted.offsets_v == pytest.approx((offset_v, -offset_v))
    assert abs(offset_v) == pytest.approx(0.0077670, rel=1e-4)
    assert fitted.dead_ns == pytest.approx(3.0)
    assert fitted.delay_ns == pytest.approx(1.5)
    for state, charge in enumerate(charges):
        assert fitted.ramp_ns(10.0, state) == pytest.approx(charge / 10.0)


def test_fit_oscillator_gives_the_true_count():
    chopped = Oscillator(1000.0, 3.0, 2.0, offsets_v=(0.03, -0.01))
    fitted = mc.fit_oscillator(timings(chopped))
    for current in (9.5, 10.0, 10.4, 11.0):
        assert fitted.count(current) == chopped.count(current)


@pytest.mark.parametrize("runs", [
    [[timing(9.0), timing(11.0)]],                                      # one state
    [[timing(9.0), timing(11.0)]] * 3,                                  # three states
    [[timing(9.0)], [timing(9.0), timing(11.0)]],                       # one current in state 0
    [[timing(10.0), timing(10.0)], [timing(9.0), timing(11.0)]],        # the same current twice
    [[dict(timing(9.0), period_ns=float("nan")), timing(11.0)], [timing(9.0), timing(11.0)]],
    [[timing(9.0), timing(11.0)], [dict(timing(9.0), ichg_ua=-9.0), timing(11.0)]],
])
def test_fit_oscillator_refuses(runs):
    with pytest.raises(ModelError):
        mc.fit_oscillator(runs)


def test_matched_channel_reads_the_match_at_the_code_found():
    # 0 % at the reset code and -1 % at every other code: the first pass lands away from 32, so the
    # channel takes -1 %
    first, _, _ = Channel(MASTER, TRUE).calibrate()
    assert first != 32
    match = [-1.0] * 64
    match[32] = 0.0
    channel = mc.matched_channel(MASTER, TRUE, match)
    assert channel.osc_ratio == pytest.approx(0.99)
    assert channel.calibrate()[0] == Channel(MASTER, TRUE, osc_ratio=0.99).calibrate()[0]

    # a match that differs at the first pass's code alone shows that the code found is the one read
    match = [0.0] * 64
    match[first] = 2.0
    assert mc.matched_channel(MASTER, TRUE, match).osc_ratio == pytest.approx(1.02)


@pytest.mark.parametrize("match", [[0.0] * 63, [0.0] * 65])
def test_matched_channel_refuses_a_short_match(match):
    with pytest.raises(ModelError):
        mc.matched_channel(MASTER, TRUE, match)


def test_sample_channel_takes_the_copy_match_with_its_sign():
    faster = mc.sample_channel(CURRENTS, [1.0] * 64, timings())
    slower = mc.sample_channel(CURRENTS, [-1.0] * 64, timings())
    assert faster.osc_ratio == pytest.approx(1.01)
    assert slower.osc_ratio == pytest.approx(0.99)
    # more oscillator current per master current makes the search settle on a lower master current
    assert faster.calibrate()[1] < slower.calibrate()[1]


def test_bias_gain_known_answer():
    assert mc.bias_gain("bias_input_ua = 10.0\nbias_copy_ua = 9.9\n") == pytest.approx(0.99)
    assert mc.bias_gain("bias_copy_ua = 10.3\nnote\nbias_input_ua = 10.0\n") == pytest.approx(1.03)


@pytest.mark.parametrize("log", ["bias_input_ua = 10.0\n",
                                 "bias_copy_ua = 9.9\n",
                                 "bias_input_ua = 10.0\nbias_copy_ua = 9.9\nbias_copy_ua = 9.8\n",
                                 "bias_input_ua = 10.0\nbias_copy_ua = nan\n",
                                 "bias_input_ua = 10.0\nbias_copy_ua = 9.9uA\n",
                                 "bias_input_ua = 0\nbias_copy_ua = 9.9\n",
                                 "bias_input_ua = 10.0\nbias_copy_ua = -9.9\n"])
def test_bias_gain_refuses(log):
    with pytest.raises(ModelError):
        mc.bias_gain(log)


def test_figures_take_the_bias_gain_and_the_mim_scale():
    channel = mc.sample_channel(CURRENTS, [0.0] * 64, timings())
    code, master_ua, _ = channel.calibrate()
    nominal = mc.figures(dataclasses.replace(channel, bias_gain=0.98), 1.0)
    larger = mc.figures(dataclasses.replace(channel, bias_gain=0.98), 1.1)
    assert [f"count_{n}" for n in range(1, 7)] == [k for k in nominal if k.startswith("count_")]
    assert nominal["code"] == code
    assert nominal["bias_gain"] == pytest.approx(0.98)
    assert nominal["trimmed_ua"] == pytest.approx(0.98 * master_ua)
    assert nominal["error_pct"] == pytest.approx(100 * (0.98 * master_ua / 10.0 - 1))
    assert larger["error_pct"] == pytest.approx(100 * (0.98 * master_ua / 11.0 - 1))


def test_figures_print_each_state_offset():
    channel = mc.sample_channel(CURRENTS, [0.5] * 64, timings(Oscillator(1000.0, 3.0, 2.0, offsets_v=(0.004, -0.004))))
    result = mc.figures(channel, 1.0)
    assert result["offset_a_mv"] == pytest.approx(4.0)
    assert result["offset_b_mv"] == pytest.approx(-4.0)
    assert result["copy_match_pct"] == pytest.approx(0.5)


def test_deck_text_places_header_netlist_and_one_replaced_line(tmp_path):
    bench = tmp_path / "osc.sp"
    bench.write_text("Title line\nIref mref 0 10u\nR1 a 0 1k\n.end\n")
    text = mc.deck_text(bench, "/h.spice", "/n.spice", ("Iref mref 0 10u", "Iref mref 0 9u"))
    lines = text.splitlines()
    assert lines[0].startswith("Title line")
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", mc.OPTIONS]
    assert "Iref mref 0 9u" in lines and "Iref mref 0 10u" not in lines


@pytest.mark.parametrize("deck", ["Title\nR1 a 0 1k\n.end\n",                  # no such line
                                  "Title\nIref mref 0 10u\nIref mref 0 10u\n",  # twice
                                  "\nIref mref 0 10u\n",                        # no title
                                  "Title\nIref mref 0 10u\n.include other.inc\n"])
def test_deck_text_refuses(tmp_path, deck):
    bench = tmp_path / "osc.sp"
    bench.write_text(deck)
    with pytest.raises(ModelError):
        mc.deck_text(bench, "/h.spice", "/n.spice", ("Iref mref 0 10u", "Iref mref 0 9u"))


def test_echoed_reads_one_number():
    assert mc.echoed("x\ncopy_match_pct = -0.25\n", "copy_match_pct") == pytest.approx(-0.25)
    for log in ("nothing here\n", "copy_match_pct = 1\ncopy_match_pct = 2\n", "copy_match_pct = nan%\n",
                "copy_match_pct = nan\n"):
        with pytest.raises(ModelError):
            mc.echoed(log, "copy_match_pct")


def test_main_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        mc.main()


def test_header_at_sets_the_one_temperature():
    from model import drift
    header = "* typical\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
    assert drift.header_at(header, 70).splitlines() == ["* typical", ".option seed=1", ".temp 70", ".param vdd=1.2"]
    assert ".temp 0\n" in drift.header_at(header, 0)


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.2\n", ".temp 27\n.temp 70\n"])
def test_header_at_refuses(header):
    from model import drift
    with pytest.raises(ModelError):
        drift.header_at(header, 0)


def fake_ngspice(monkeypatch, log, returncode=0):
    def run(command, cwd, **_):
        return subprocess.CompletedProcess(command, returncode, stdout=log, stderr="")
    monkeypatch.setattr(mc.subprocess, "run", run)


def bench_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("Title\nR1 a 0 1k\n.end\n")
    work = tmp_path / "work"
    work.mkdir()
    return tmp_path, work


@pytest.mark.parametrize("returncode", [0, 1])
def test_simulate_refuses_a_stopped_transient(tmp_path, monkeypatch, returncode):
    root, work = bench_root(tmp_path)
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 3.7e-07, timestep = 6.25e-21\n",
                 returncode)
    with pytest.raises(ModelError, match="stopped"):
        mc.simulate("deck", "deck", root, work, "/h.spice", "/n.spice")


def test_simulate_passes_a_clean_log_and_places_the_options(tmp_path, monkeypatch):
    root, work = bench_root(tmp_path)
    fake_ngspice(monkeypatch, "bias_copy_ua = 9.9\n")
    assert "bias_copy_ua" in mc.simulate("deck", "deck", root, work, "/h.spice", "/n.spice")
    assert mc.OPTIONS in (work / "deck.sp").read_text().splitlines()


def fake_trim_deck(monkeypatch, table):
    def simulate(bench, name, root, work, header, netlist, replace=None):
        (work / "trim.txt").write_text(table)
        return "copy_match_pct = 0\n"
    monkeypatch.setattr(mc, "simulate", simulate)


def test_trim_sweep_reads_currents_and_copy_match(tmp_path, monkeypatch):
    fake_trim_deck(monkeypatch, " code current copy_match\n 0 6.5 0.25\n 1 6.6 -0.5\n")
    currents, match = mc.trim_sweep(tmp_path, tmp_path, "/h.spice", "/n.spice", "trim_27c")
    assert list(currents) == [6.5, 6.6]
    assert list(match) == [0.25, -0.5]
    assert (tmp_path / "trim_27c.txt").is_file()


@pytest.mark.parametrize("table", [" code current\n 0 6.5\n", " code current copy_match\n 0 6.5 oops\n"])
def test_trim_sweep_refuses_a_table_without_the_match(tmp_path, monkeypatch, table):
    fake_trim_deck(monkeypatch, table)
    with pytest.raises(MeasureError):
        mc.trim_sweep(tmp_path, tmp_path, "/h.spice", "/n.spice")
