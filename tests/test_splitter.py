"""Known answers for the drawn splitter's figures"""
import numpy as np
import pytest

from measure import splitter, waves


def table(errors_pct, input_a=10e-6):
    taps = np.arange(11, 3, -1)
    inputs = np.full(len(taps), input_a)
    outputs = inputs / 2.0 ** (12 - taps) * (1 + np.array(errors_pct) / 100)
    return {"tap": taps.astype(float), "input_current": inputs, "tap_current": outputs}


def test_known_answer():
    print("splitter: known tap errors")
    result = splitter.figures(table([1, -2, 3, -4, 5, -6, 7, -8]))
    assert result["err11_pct"] == pytest.approx(1)
    assert result["err10_pct"] == pytest.approx(-2)
    assert result["err4_pct"] == pytest.approx(-8)
    assert result["tap_worst_pct"] == pytest.approx(-8)
    assert result["input_ua"] == pytest.approx(10)


def test_tap_share_halves_each_octave():
    print("splitter: ideal shares read as zero error")
    result = splitter.figures(table([0] * 8))
    assert all(result[f"err{tap}_pct"] == pytest.approx(0, abs=1e-9) for tap in range(11, 3, -1))
    swapped = table([0] * 8)
    swapped["tap_current"] = swapped["tap_current"][::-1]
    assert splitter.figures(swapped)["err11_pct"] == pytest.approx(100 * (1 / 128 - 1))


def test_worst_keeps_its_sign_in_both_orders():
    print("splitter: worst tap in both orders")
    assert splitter.figures(table([0, 0, 9, 0, 0, -3, 0, 0]))["tap_worst_pct"] == pytest.approx(9)
    assert splitter.figures(table([0, 0, -9, 0, 0, 3, 0, 0]))["tap_worst_pct"] == pytest.approx(-9)
    assert splitter.figures(table([-3, 0, 0, 0, 0, 0, 0, 9]))["tap_worst_pct"] == pytest.approx(9)
    assert splitter.figures(table([9, 0, 0, 0, 0, 0, 0, -3]))["tap_worst_pct"] == pytest.approx(9)


def test_missing_tap_fails():
    print("splitter: a missing tap fails")
    short = {name: values[:-1] for name, values in table([0] * 8).items()}
    with pytest.raises(waves.MeasureError):
        splitter.figures(short)


def test_garbled_tap_number_fails():
    print("splitter: a garbled tap number fails")
    garbled = table([0] * 8)
    garbled["tap"][3] = 7.5
    with pytest.raises(waves.MeasureError):
        splitter.figures(garbled)


def test_missing_column_fails():
    print("splitter: a missing column fails")
    broken = table([0] * 8)
    del broken["tap_current"]
    with pytest.raises(waves.MeasureError):
        splitter.figures(broken)


def test_dead_mirror_fails():
    print("splitter: an input far from 10 uA fails")
    with pytest.raises(waves.MeasureError):
        splitter.figures(table([0] * 8, input_a=1e-9))
    with pytest.raises(waves.MeasureError):
        splitter.figures(table([0] * 8, input_a=-10e-6))


def test_file_without_data_fails(tmp_path):
    print("splitter: an empty waveform file fails")
    path = tmp_path / "splitter.txt"
    path.write_text(" tap input_current tap_current\n")
    with pytest.raises(waves.MeasureError):
        splitter.figures(waves.read_wrdata(path))
