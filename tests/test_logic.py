"""Calibration search in Icarus against an oscillator model"""
import math
import re
import shutil
import subprocess

import pytest

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "temtrim_cal.sv", ROOT / "tests" / "cases" / "cal_search_tb.sv"]
BASE_RATE = 0.0075
RATE_STEP = 0.0001
WINDOW_NS = 8000
PULSE_NS = 1


def expected_code(target):
    """Binary search on the count of edges in a window, as the logic forms it."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        period = 1.0 / (BASE_RATE + RATE_STEP * trial) + PULSE_NS
        count = math.floor(WINDOW_NS / period)
        if count <= target:
            code = trial
    return code


def simulate(tmp_path, target):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pcal_search_tb.TARGET_COUNT={target}", "-o", str(binary),
                    *map(str, SOURCES)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    match = re.search(r"final trim (\d+) cycles (\d+) osc_en (\S)", output)
    if match is None:
        pytest.fail(f"no result from the search bench:\n{output}")
    return int(match[1]), int(match[2]), match[3]


@pytest.mark.parametrize("target", [70, 80, 100])
def test_search_result(tmp_path, target):
    code, cycles, osc_en = simulate(tmp_path, target)
    assert code == expected_code(target)
    assert osc_en == "0"


def test_search_time(tmp_path):
    _, cycles, _ = simulate(tmp_path, 80)
    assert cycles == 115
