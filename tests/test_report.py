"""Corner values read from the environment, and numbers read from a log"""
import pytest

from measure import report, waves


def test_environment_float(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert report.environment_float("SIGNOFF_VDD") == pytest.approx(1.08)


@pytest.mark.parametrize("text", ["", "1.2 V", "1,2", "nokit"])
def test_environment_float_garbled(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(waves.MeasureError):
        report.environment_float("SIGNOFF_VDD")


def test_environment_float_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MIM_SCALE", raising=False)
    with pytest.raises(waves.MeasureError):
        report.environment_float("SIGNOFF_MIM_SCALE")


def test_one_number_known_answer_and_sign():
    text = "x = 1\nvalue = -2.5e-3\n"
    assert report.one_number(text, r"^value = (\S+)$", "value") == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("text", ["", "value = 1\nvalue = 2\n", "value = abc\n", "value = inf\n", "value = nan\n"])
def test_one_number_refuses(text):
    with pytest.raises(waves.MeasureError):
        report.one_number(text, r"^value = (\S+)$", "value")
