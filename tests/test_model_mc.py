"""Known answers and refusals of the model's mismatch command (model/mc.py)"""
import pytest

from model import mc
from model.temtrim_model import Master, ModelError, Oscillator

TRUE = Oscillator(charge_fc=1000.0, dead_ns=3.0, delay_ns=2.0)


def timing(current_ua, oscillator=TRUE):
    return {"ichg_ua": current_ua, "period_ns": oscillator.period_ns(current_ua, 0),
            "first_edge_ns": oscillator.first_edge_ns(current_ua)}


@pytest.mark.parametrize("currents", [(9.0, 11.0), (11.0, 9.0)])
def test_fit_oscillator_recovers_charge_dead_and_delay(currents):
    fitted = mc.fit_oscillator([timing(i) for i in currents])
    assert fitted.charge_fc == pytest.approx(1000.0)
    assert fitted.dead_ns == pytest.approx(3.0)
    assert fitted.delay_ns == pytest.approx(2.0)


def test_fit_oscillator_refuses_one_current():
    with pytest.raises(ModelError):
        mc.fit_oscillator([timing(10.0), timing(10.0)])


def test_sample_channel_takes_the_copy_match_with_its_sign():
    master = Master.from_ends(8.0, 12.0)
    currents = [master.current(code) for code in range(64)]
    faster = mc.sample_channel(currents, 1.0, [timing(9.0), timing(11.0)])
    slower = mc.sample_channel(currents, -1.0, [timing(9.0), timing(11.0)])
    assert faster.osc_ratio == pytest.approx(1.01)
    assert slower.osc_ratio == pytest.approx(0.99)
    # more oscillator current per master current makes the search settle on a lower master current
    assert faster.calibrate()[1] < slower.calibrate()[1]


def test_figures_error_against_the_mim_scale():
    master = Master.from_ends(8.0, 12.0)
    channel = mc.sample_channel([master.current(code) for code in range(64)], 0.0, [timing(9.0), timing(11.0)])
    nominal = mc.figures(channel, 1.0)
    larger = mc.figures(channel, 1.1)
    assert [f"count_{n}" for n in range(1, 7)] == [k for k in nominal if k.startswith("count_")]
    assert nominal["trimmed_ua"] == pytest.approx(larger["trimmed_ua"])
    assert nominal["error_pct"] == pytest.approx(100 * (nominal["trimmed_ua"] / 10.0 - 1))
    assert larger["error_pct"] == pytest.approx(100 * (larger["trimmed_ua"] / 11.0 - 1))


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
