"""Known answers for the timepoint histogram"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import timepoints, waves

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "timepoints_channel.txt"
VDD = 1.2


def test_kinds_of_the_small_record():
    counts, trips, done = timepoints.by_kind(waves.read_wrdata(CASE), VDD)
    assert counts == {"trips": 4, "clk edges": 3, "windows, between trips": 4, "between windows": 5,
                      "after done": 3}
    assert trips == 2
    assert done == pytest.approx(3.0e-6)


def test_per_microsecond():
    assert timepoints.per_microsecond(waves.read_wrdata(CASE)["time"]) == [(0, 4), (1, 8), (2, 4), (3, 3)]


def test_record_without_done_counts_nothing_after_it():
    table = waves.read_wrdata(CASE)
    table["v(done)"] = np.zeros_like(table["time"])
    counts, _, done = timepoints.by_kind(table, VDD)
    assert done is None
    assert counts["after done"] == 0
    assert sum(counts.values()) == 19


def test_near():
    events = np.array([1.0, 5.0])
    assert list(timepoints.near(np.array([0.0, 0.9, 3.0, 5.2, 9.0]), events, 0.25)) == [False, True, False, True,
                                                                                         False]
    assert not timepoints.near(np.array([1.0]), np.array([]), 1.0).any()


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.timepoints", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_each_kind():
    result = run(str(CASE))
    assert result.returncode == 0, result.stderr
    assert "19 timepoints" in result.stdout
    assert "windows, between trips            4" in result.stdout
    assert "      1          8" in result.stdout


@pytest.mark.parametrize("text, message", [
    (" time v(done) v(osc_run)\n 0 0 0\n 1e-9 0 0\n", "v(osc_clk)"),
    (" time v(done) v(osc_run) v(osc_clk)\n 0 0 0 0\n 2e-9 0 0 0\n 1e-9 0 0 0\n", "strictly increasing"),
], ids=["missing column", "garbled time axis"])
def test_command_refuses_a_bad_record(tmp_path, text, message):
    path = tmp_path / "channel.txt"
    path.write_text(text)
    result = run(str(path))
    assert result.returncode == 1
    assert message in result.stderr


def test_command_refuses_a_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode == 1
    assert "missing waveform file" in result.stderr
