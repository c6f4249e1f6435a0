"""Known answers for the splitter and buffer figures"""
import math

import numpy as np
import pytest

from measure import buffer, waves


def write_loop(folder, loop, code, gain_at_dc, pole_hz, second_hz):
    frequency = np.logspace(-2, 9, 221)
    s = 2j * math.pi * frequency
    gain = gain_at_dc / ((1 + s / (2 * math.pi * pole_hz)) * (1 + s / (2 * math.pi * second_hz)))
    lines = [" frequency gain_re gain_im"]
    lines += [f" {f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
    (folder / f"pm_{loop}_{code}.txt").write_text("\n".join(lines) + "\n")
    unity = frequency[np.argmin(abs(abs(gain) - 1))]
    return 180 - math.degrees(math.atan(unity / pole_hz) + math.atan(unity / second_hz))


def test_pm_known_answer(tmp_path):
    expected = {}
    expected["n_full_deg"] = write_loop(tmp_path, "n", 4095, 1000, 1e3, 2e6)
    expected["n_sixteenth_deg"] = write_loop(tmp_path, "n", 256, 1000, 1e3, 0.5e6)
    expected["p_full_deg"] = write_loop(tmp_path, "p", 4095, 1000, 1e3, 1e6)
    expected["p_sixteenth_deg"] = write_loop(tmp_path, "p", 256, 1000, 1e3, 0.3e6)
    result = buffer.pm_figures(tmp_path)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1.0)
    assert result["n_full_deg"] > result["n_sixteenth_deg"]


def test_pm_codes_worst_in_both_orders(tmp_path):
    codes = [0, 1, 2]
    for loop in "npd":
        write_loop(tmp_path, loop, 0, 1000, 1e3, 1e6)
    write_loop(tmp_path, "n", 1, 1000, 1e3, 0.2e6)
    write_loop(tmp_path, "n", 2, 1000, 1e3, 2e6)
    write_loop(tmp_path, "p", 1, 1000, 1e3, 2e6)
    write_loop(tmp_path, "p", 2, 1000, 1e3, 0.2e6)
    write_loop(tmp_path, "d", 1, 1000, 1e3, 1e6)
    write_loop(tmp_path, "d", 2, 1000, 1e3, 1e6)
    result = buffer.pm_code_figures(tmp_path, codes)
    assert result["n_worst_code"] == 1
    assert result["p_worst_code"] == 2
    assert result["n_min_deg"] == pytest.approx(result["p_min_deg"])


def test_pm_codes_loop_without_crossing(tmp_path):
    for loop in "npd":
        write_loop(tmp_path, loop, 0, 1000, 1e3, 1e6)
        write_loop(tmp_path, loop, 1, 0.5, 1e3, 1e6)
    result = buffer.pm_code_figures(tmp_path, [0, 1])
    assert "n_min_deg" not in result
    assert result["n_failed_codes"] == 1
    assert result["d_failed_codes"] == 1


def test_pm_loop_without_margin_gets_no_figure(tmp_path):
    write_loop(tmp_path, "n", 4095, 1000, 1e3, 2e6)
    write_loop(tmp_path, "n", 256, 0.11, 1e3, 2e6)
    write_loop(tmp_path, "p", 4095, 1000, 1e3, 1e6)
    write_loop(tmp_path, "p", 256, 1000, 1e3, 0.3e6)
    result = buffer.pm_figures(tmp_path)
    assert "n_sixteenth_deg" not in result
    assert set(result) == {"n_full_deg", "p_full_deg", "p_sixteenth_deg"}


def test_pm_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError):
        buffer.pm_figures(tmp_path)


def taps_tables(errors_pct):
    taps = np.arange(12)
    inputs = np.full(12, 10e-6)
    outputs = inputs / 2.0 ** (12 - taps) * (1 + np.array(errors_pct) / 100)
    return ({"tap": taps.astype(float), "input_current": inputs, "tap_current": outputs},
            {"out_dump_mv": np.array([-0.5, 2.5])})


def test_taps_known_answer():
    errors = [20, -25, 1, 2, 3, 4, -5, 6, 7, 8, 9, -10]
    result = buffer.tap_figures(*taps_tables(errors))
    assert result["err11_pct"] == pytest.approx(-10)
    assert result["err4_pct"] == pytest.approx(3)
    assert result["err0_pct"] == pytest.approx(20)
    assert result["worst_pct"] == pytest.approx(-25)
    assert result["out_dump_sixteenth_mv"] == pytest.approx(-0.5)
    assert result["out_dump_full_mv"] == pytest.approx(2.5)


def test_taps_worst_other_order():
    errors = [-20, 25, 1, 2, 3, 4, -5, 6, 7, 8, 9, -10]
    assert buffer.tap_figures(*taps_tables(errors))["worst_pct"] == pytest.approx(25)


def test_taps_missing_tap():
    tables = taps_tables([0] * 12)
    for name in tables[0]:
        tables[0][name] = tables[0][name][:11]
    with pytest.raises(waves.MeasureError):
        buffer.tap_figures(*tables)


def test_settle_takes_the_later_output():
    time = np.linspace(0, 9e-6, 9001)
    after = np.clip(time - 1e-6, 0, None)
    fast = np.where(time < 1e-6, 1.0, 16 - 15 * np.exp(-after / 0.3e-6))
    slow = np.where(time < 1e-6, 1.0, 16 - 15 * np.exp(-after / 0.6e-6))
    expected_slow = 0.6 * math.log(15 / 0.16)
    for copy_n, copy_p in ((fast, slow), (slow, fast)):
        result = buffer.settle_figures({"time": time, "copy_n": copy_n, "copy_p": copy_p}, 1e-6)
        assert result["time_us"] == pytest.approx(expected_slow, rel=0.01)


@pytest.mark.parametrize("errors", [[25, -20] + [1] * 10, [-20, 25] + [1] * 10])
def test_taps_worst_position_in_both_orders(errors):
    assert buffer.tap_figures(*taps_tables(errors))["worst_pct"] == pytest.approx(25)


def test_pm_codes_known_answer(tmp_path):
    codes = [0, 1, 16, 4095]
    expected = {}
    for loop, second in (("n", (1e6, 0.4e6, 3e6)), ("p", (2e6, 3e6, 0.25e6)), ("d", (1e6, 1e6, 1e6))):
        write_loop(tmp_path, loop, 0, 1000, 1e3, 5e6)
        expected[loop] = {code: write_loop(tmp_path, loop, code, 1000, 1e3, pole)
                          for code, pole in zip(codes[1:], second)}
    result = buffer.pm_code_figures(tmp_path, codes)
    assert result["n_worst_code"] == 16
    assert result["n_min_deg"] == pytest.approx(expected["n"][16], abs=2.0)
    assert result["p_worst_code"] == 4095
    assert result["p_min_deg"] == pytest.approx(expected["p"][4095], abs=2.0)
    assert result["dump_min_deg"] == pytest.approx(expected["d"][1], abs=2.0)
