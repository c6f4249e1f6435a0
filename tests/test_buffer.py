"""Known answers for the splitter and buffer figures"""
import math

import numpy as np
import pytest

from measure import buffer, waves


OUTPUT_OHM = 2e5


def line_impedance(s):
    return 1 / (1e-6 + s * 1e-11)


def injection_runs(gain):
    """Voltage and current injection results at a break whose loop gain is the given one.

    The amplifier is a voltage source -A v(line) behind OUTPUT_OHM, and the line is a conductance
    and 10 pF, so that neither injection alone gives the loop gain.
    """
    frequency = np.logspace(-2, 9, 221)
    s = 2j * math.pi * frequency
    line_ohm = line_impedance(s)
    amplifier = gain * (line_ohm + OUTPUT_OHM) / line_ohm
    line = 1 / (1 + amplifier + OUTPUT_OHM / line_ohm)
    amp = line - 1
    node = 1 / (1 / line_ohm + (1 + amplifier) / OUTPUT_OHM)
    through = node * (1 + amplifier) / OUTPUT_OHM
    return frequency, amp, line, through


def write_runs(folder, loop, code, frequency, amp, line, through):
    voltage = [" frequency amp_re amp_im line_re line_im"]
    voltage += [f" {f:.12e} {a.real:.12e} {a.imag:.12e} {v.real:.12e} {v.imag:.12e}"
                for f, a, v in zip(frequency, amp, line)]
    (folder / f"pm_{loop}_{code}_voltage.txt").write_text("\n".join(voltage) + "\n")
    current = [" frequency break_re break_im"]
    current += [f" {f:.12e} {i.real:.12e} {i.imag:.12e}" for f, i in zip(frequency, through)]
    (folder / f"pm_{loop}_{code}_current.txt").write_text("\n".join(current) + "\n")


def two_pole_gain(frequency, gain_at_dc, pole_hz, second_hz):
    s = 2j * math.pi * frequency
    return gain_at_dc / ((1 + s / (2 * math.pi * pole_hz)) * (1 + s / (2 * math.pi * second_hz)))


def write_loop(folder, loop, code, gain_at_dc, pole_hz, second_hz):
    frequency = np.logspace(-2, 9, 221)
    gain = two_pole_gain(frequency, gain_at_dc, pole_hz, second_hz)
    write_runs(folder, loop, code, *injection_runs(gain))
    unity = frequency[np.argmin(abs(abs(gain) - 1))]
    return 180 - math.degrees(math.atan(unity / pole_hz) + math.atan(unity / second_hz))


def read_runs(folder, loop, code):
    return (waves.read_wrdata(folder / f"pm_{loop}_{code}_voltage.txt"),
            waves.read_wrdata(folder / f"pm_{loop}_{code}_current.txt"))


def test_double_injection_known_answer(tmp_path):
    print("buffer: the loop gain from both injections, where neither alone gives it")
    frequency = np.logspace(-2, 9, 221)
    gain = two_pole_gain(frequency, 1000, 1e3, 2e6)
    _, amp, line, through = injection_runs(gain)
    write_runs(tmp_path, "n", 1, frequency, amp, line, through)
    result_frequency, result = waves.double_injection(*read_runs(tmp_path, "n", 1))
    assert np.allclose(result_frequency, frequency)
    assert np.allclose(result, gain, rtol=1e-6)
    voltage_alone = -amp / line
    current_alone = through / (1 - through)
    assert not np.allclose(voltage_alone, gain, rtol=0.1)
    assert not np.allclose(current_alone, gain, rtol=0.1)


def test_double_injection_swapped_nodes(tmp_path):
    print("buffer: a voltage run with the amplifier and line columns swapped fails")
    frequency, amp, line, through = injection_runs(two_pole_gain(np.logspace(-2, 9, 221), 1000, 1e3, 2e6))
    write_runs(tmp_path, "n", 1, frequency, line, amp, through)
    with pytest.raises(waves.MeasureError):
        waves.double_injection(*read_runs(tmp_path, "n", 1))


def test_double_injection_runs_swapped(tmp_path):
    print("buffer: a current run in place of the voltage run fails")
    frequency, amp, line, through = injection_runs(two_pole_gain(np.logspace(-2, 9, 221), 1000, 1e3, 2e6))
    write_runs(tmp_path, "n", 1, frequency, amp, line, through)
    voltage, current = read_runs(tmp_path, "n", 1)
    with pytest.raises(waves.MeasureError):
        waves.double_injection(current, voltage)


def test_double_injection_frequencies_differ(tmp_path):
    print("buffer: runs over different frequencies fail")
    frequency, amp, line, through = injection_runs(two_pole_gain(np.logspace(-2, 9, 221), 1000, 1e3, 2e6))
    write_runs(tmp_path, "n", 1, frequency, amp, line, through)
    voltage, current = read_runs(tmp_path, "n", 1)
    current["frequency"] = current["frequency"] * 1.01
    with pytest.raises(waves.MeasureError):
        waves.double_injection(voltage, current)


def test_pm_missing_current_run(tmp_path):
    print("buffer: a loop with its voltage run alone fails")
    write_loop(tmp_path, "n", 4095, 1000, 1e3, 2e6)
    (tmp_path / "pm_n_4095_current.txt").unlink()
    with pytest.raises(waves.MeasureError):
        buffer.margin(tmp_path, "n", 4095)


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
    result = buffer.pm_code_figures(tmp_path, codes, write_levels(tmp_path, {0: 0.0, 1: 0.1, 2: 0.2}))
    assert result["n_worst_code"] == 1
    assert result["p_worst_code"] == 2
    assert result["n_min_deg"] == pytest.approx(result["p_min_deg"])


def test_pm_codes_loop_without_crossing(tmp_path):
    for loop in "npd":
        write_loop(tmp_path, loop, 0, 1000, 1e3, 1e6)
        write_loop(tmp_path, loop, 1, 0.5, 1e3, 1e6)
    result = buffer.pm_code_figures(tmp_path, [0, 1], write_levels(tmp_path, {0: 0.0, 1: 0.1}))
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


def write_levels(folder, gates):
    codes = sorted(gates)
    lines = [" level_code force_level reference_level gate_level"]
    lines += [f" {code:.8e} 3.0e-01 3.0e-01 {gates[code]:.8e}" for code in codes]
    (folder / "pm_levels.txt").write_text("\n".join(lines) + "\n")
    return waves.read_wrdata(folder / "pm_levels.txt")


def test_unreachable_codes_counted_not_judged(tmp_path):
    print("buffer: codes whose force gate sits at vss get no margin")
    codes = [0, 1, 2, 4]
    for loop in "npd":
        for code in codes:
            write_loop(tmp_path, loop, code, 1000, 1e3, 1e6)
    write_loop(tmp_path, "n", 1, 0.5, 1e3, 1e6)
    write_loop(tmp_path, "n", 2, 1000, 1e3, 0.05e6)
    levels = write_levels(tmp_path, {0: 0.0, 1: 0.001, 2: 0.004, 4: 0.05})
    result = buffer.pm_code_figures(tmp_path, codes, levels)
    assert result["unreachable_codes"] == 2
    assert result["n_worst_code"] == 4
    assert result["p_worst_code"] == 4
    assert "n_failed_codes" not in result
    assert result["d_worst_code"] in codes


def test_reachable_code_without_margin_still_fails(tmp_path):
    print("buffer: a reachable code with no crossing leaves the loop without a figure")
    codes = [0, 1, 2]
    for loop in "npd":
        for code in codes:
            write_loop(tmp_path, loop, code, 1000, 1e3, 1e6)
    write_loop(tmp_path, "n", 2, 0.5, 1e3, 1e6)
    levels = write_levels(tmp_path, {0: 0.0, 1: 0.02, 2: 0.03})
    result = buffer.pm_code_figures(tmp_path, codes, levels)
    assert result["unreachable_codes"] == 0
    assert "n_min_deg" not in result
    assert result["n_failed_codes"] == 1


def test_pm_codes_missing_level(tmp_path):
    print("buffer: a code without its operating point fails")
    for loop in "npd":
        write_loop(tmp_path, loop, 0, 1000, 1e3, 1e6)
        write_loop(tmp_path, loop, 1, 1000, 1e3, 1e6)
    levels = write_levels(tmp_path, {0: 0.0})
    with pytest.raises(waves.MeasureError):
        buffer.pm_code_figures(tmp_path, [0, 1], levels)


def two_steps(up_tau, down_tau, overshoot=0.0, low=1.0, high=16.0):
    time = np.linspace(0, 13e-6, 13001)
    value = np.full_like(time, low)
    up = (time >= 1e-6) & (time < 7e-6)
    after_up = time[up] - 1e-6
    value[up] = high - (high - low) * np.exp(-after_up / up_tau)
    value[up] += overshoot * high * np.exp(-after_up / up_tau) * np.sin(after_up / up_tau)
    down = time >= 7e-6
    after_down = time[down] - 7e-6
    value[down] = low + (high - low) * np.exp(-after_down / down_tau)
    return time, value


def test_settle_up_and_down_known_answer():
    print("buffer: exponential steps up and down give their settling times")
    time, fast = two_steps(0.2e-6, 0.3e-6)
    _, slow = two_steps(0.4e-6, 0.5e-6)
    for copy_n, copy_p in ((fast, slow), (slow, fast)):
        result = buffer.settle_figures({"time": time, "copy_n": copy_n, "copy_p": copy_p}, 1e-6, 7e-6)
        assert result["time_us"] == pytest.approx(0.4 * math.log(15 / 0.16), rel=0.02)
        assert result["down_time_us"] == pytest.approx(0.5 * math.log(15 / 0.01), rel=0.02)
        assert result["overshoot_pct"] == pytest.approx(0, abs=1e-3)
        assert result["down_overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_settle_overshoot_known_answer():
    print("buffer: a ringing step reports its overshoot in percent of the final value")
    time, ringing = two_steps(0.2e-6, 0.3e-6, overshoot=3.0)
    _, plain = two_steps(0.2e-6, 0.3e-6)
    result = buffer.settle_figures({"time": time, "copy_n": ringing, "copy_p": plain}, 1e-6, 7e-6)
    after = (time > 1e-6) & (time < 7e-6)
    expected = 100 * (ringing[after].max() / 16 - 1)
    assert expected > 5
    assert result["overshoot_pct"] == pytest.approx(expected, rel=0.01)


def bumped_steps(up_bump, down_bump, low=1.0, high=16.0):
    time = np.linspace(0, 13e-6, 13001)
    value = np.full_like(time, low)
    up = (time >= 1e-6) & (time < 7e-6)
    value[up] = high - (high - low) * np.exp(-(time[up] - 1e-6) / 0.1e-6)
    value[up] += up_bump * high * np.exp(-((time[up] - 2e-6) / 0.1e-6) ** 2)
    down = time >= 7e-6
    value[down] = low + (high - low) * np.exp(-(time[down] - 7e-6) / 0.1e-6)
    value[down] -= down_bump * low * np.exp(-((time[down] - 8e-6) / 0.1e-6) ** 2)
    return time, value


@pytest.mark.parametrize("swap", [False, True])
def test_settle_overshoot_of_each_copy(swap):
    print("buffer: each copy's overshoot in both steps, and the worse of the two in either order")
    time, first = bumped_steps(0.30, 0.20)
    _, second = bumped_steps(0.10, 0.50)
    copies = {"copy_n": second, "copy_p": first} if swap else {"copy_n": first, "copy_p": second}
    result = buffer.settle_figures({"time": time, **copies}, 1e-6, 7e-6)
    n_up, n_down, p_up, p_down = (10, 50, 30, 20) if swap else (30, 20, 10, 50)
    assert result["n_overshoot_pct"] == pytest.approx(n_up, rel=0.01)
    assert result["n_down_overshoot_pct"] == pytest.approx(n_down, rel=0.01)
    assert result["p_overshoot_pct"] == pytest.approx(p_up, rel=0.01)
    assert result["p_down_overshoot_pct"] == pytest.approx(p_down, rel=0.01)
    assert result["overshoot_pct"] == pytest.approx(30, rel=0.01)
    assert result["down_overshoot_pct"] == pytest.approx(50, rel=0.01)


def test_settle_missing_copy_fails():
    print("buffer: a record without the p copy fails")
    time, value = bumped_steps(0.1, 0.1)
    with pytest.raises(waves.MeasureError):
        buffer.settle_figures({"time": time, "copy_n": value}, 1e-6, 7e-6)


def test_settle_garbled_record_fails(tmp_path):
    print("buffer: a settle record with a field that is not a number fails")
    path = tmp_path / "settle.txt"
    path.write_text(" time copy_n copy_p\n 0.0 1.0e-6 1.0e-6\n 1.0e-9 1.0e-6 x\n")
    with pytest.raises(waves.MeasureError):
        buffer.settle_figures(waves.read_wrdata(path), 1e-6, 7e-6)


def test_settle_without_step_fails():
    print("buffer: a copy that never steps fails")
    time, value = two_steps(0.2e-6, 0.3e-6)
    flat = np.ones_like(time)
    with pytest.raises(waves.MeasureError):
        buffer.settle_figures({"time": time, "copy_n": value, "copy_p": flat}, 1e-6, 7e-6)


def test_settle_short_record_fails():
    print("buffer: a record that ends before the down step fails")
    time, value = two_steps(0.2e-6, 0.3e-6)
    keep = time < 6e-6
    table = {"time": time[keep], "copy_n": value[keep], "copy_p": value[keep]}
    with pytest.raises(waves.MeasureError):
        buffer.settle_figures(table, 1e-6, 7e-6)


def copy_table(n_errors, p_errors, force=0.33):
    output = np.full(4, 10e-6)
    return {"drain_case": np.arange(4.0), "drain_v": np.array([0.3, 0.6, 0.9, force]),
            "drain_p_v": np.array([0.3, 0.6, 0.9, 0.39]), "output_current": output,
            "copy_n_current": output * (1 + np.array(n_errors) / 100),
            "copy_p_current": output * (1 + np.array(p_errors) / 100)}


def test_copy_known_answer():
    print("buffer: copy errors at each drain against the splitter output")
    result = buffer.copy_figures(copy_table([-1, 4, 7.5, 0.2], [0.5, -2, 3, -0.7]))
    assert result["n_copy_03_pct"] == pytest.approx(-1)
    assert result["n_copy_09_pct"] == pytest.approx(7.5)
    assert result["n_copy_force_pct"] == pytest.approx(0.2)
    assert result["p_copy_06_pct"] == pytest.approx(-2)
    assert result["p_copy_force_pct"] == pytest.approx(-0.7)
    assert result["force_level_mv"] == pytest.approx(330)
    assert result["p_force_level_mv"] == pytest.approx(390)


def test_copy_garbled_cases_fail():
    print("buffer: copy tables with a missing or misplaced drain fail")
    table = copy_table([0] * 4, [0] * 4)
    short = {name: column[:3] for name, column in table.items()}
    with pytest.raises(waves.MeasureError):
        buffer.copy_figures(short)
    swapped = copy_table([0] * 4, [0] * 4)
    swapped["drain_v"] = np.array([0.6, 0.3, 0.9, 0.33])
    with pytest.raises(waves.MeasureError):
        buffer.copy_figures(swapped)
    dead = copy_table([0] * 4, [0] * 4)
    dead["output_current"] = np.zeros(4)
    with pytest.raises(waves.MeasureError):
        buffer.copy_figures(dead)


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
    result = buffer.pm_code_figures(tmp_path, codes, write_levels(tmp_path, {0: 0.0, 1: 0.1, 16: 0.2, 4095: 0.5}))
    assert result["n_worst_code"] == 16
    assert result["n_min_deg"] == pytest.approx(expected["n"][16], abs=2.0)
    assert result["p_worst_code"] == 4095
    assert result["p_min_deg"] == pytest.approx(expected["p"][4095], abs=2.0)
    assert result["dump_min_deg"] == pytest.approx(expected["d"][1], abs=2.0)


def second_order_step(time, step_time, before, step, damping, natural_hz):
    """Underdamped second-order step response, whose overshoot is exp(-pi z / sqrt(1 - z^2))."""
    after = np.clip(time - step_time, 0, None)
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    response = 1 - np.exp(-damping * omega * after) * np.sin(damped * after + phase) / math.sqrt(1 - damping ** 2)
    return before + step * np.where(time >= step_time, response, 0.0)


def step_table(n_damping, p_damping, n_step=0.1e-6, p_step=-0.1e-6):
    time = np.linspace(0, 5.5e-6, 55001)
    copy_n = second_order_step(time, 0.5e-6, 10e-6, n_step, n_damping, 4e6)
    copy_p = second_order_step(time, 3e-6, 10e-6, p_step, p_damping, 4e6)
    return {"time": time, "copy_n": copy_n, "copy_p": copy_p}


def expected_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_step_overshoot_known_answer():
    print("buffer: overshoot of a small step in percent of the step, up and down")
    result = buffer.step_figures(step_table(0.5, 0.15), 0.5e-6, 3e-6, 5.5e-6)
    assert result["n_overshoot_pct"] == pytest.approx(expected_overshoot(0.5), abs=0.5)
    assert result["p_overshoot_pct"] == pytest.approx(expected_overshoot(0.15), abs=0.5)


def test_step_overshoot_other_order():
    print("buffer: the same with the copies' damping and step signs exchanged")
    result = buffer.step_figures(step_table(0.15, 0.5, n_step=-0.1e-6, p_step=0.1e-6), 0.5e-6, 3e-6, 5.5e-6)
    assert result["n_overshoot_pct"] == pytest.approx(expected_overshoot(0.15), abs=0.5)
    assert result["p_overshoot_pct"] == pytest.approx(expected_overshoot(0.5), abs=0.5)


def test_step_overdamped_has_no_overshoot():
    table = step_table(0.5, 0.5)
    time = table["time"]
    after = np.clip(time - 0.5e-6, 0, None)
    table["copy_n"] = 10e-6 + 0.1e-6 * (1 - np.exp(-after / 50e-9)) * (time >= 0.5e-6)
    assert buffer.step_figures(table, 0.5e-6, 3e-6, 5.5e-6)["n_overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_step_missing():
    print("buffer: a copy that does not step fails")
    table = step_table(0.5, 0.5)
    table["copy_p"] = np.full_like(table["time"], 10e-6)
    with pytest.raises(waves.MeasureError):
        buffer.step_figures(table, 0.5e-6, 3e-6, 5.5e-6)


def test_step_record_too_short():
    table = step_table(0.5, 0.5)
    short = {name: values[:50000] for name, values in table.items()}
    with pytest.raises(waves.MeasureError):
        buffer.step_figures(short, 0.5e-6, 3e-6, 5.5e-6)


def test_step_times_out_of_order():
    with pytest.raises(waves.MeasureError):
        buffer.step_figures(step_table(0.5, 0.5), 3e-6, 0.5e-6, 5.5e-6)
