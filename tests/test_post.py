"""The figure script refuses what it can't read"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"


def run(tmp_path, *arguments, environment=None):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(POST), *arguments], env=env, capture_output=True, text=True)


def test_unknown_bench(tmp_path):
    result = run(tmp_path, "nokit")
    assert result.returncode == 1
    assert "usage" in result.stderr


def test_missing_waveform(tmp_path):
    result = run(tmp_path, "startup")
    assert result.returncode == 1
    assert "missing waveform file" in result.stderr


def test_garbled_waveform(tmp_path):
    (tmp_path / "trim.txt").write_text(" code current\n 0 1.0\n 1 oops\n")
    result = run(tmp_path, "trim")
    assert result.returncode == 1
    assert "trim.txt:3" in result.stderr


def test_channel_needs_its_corner(tmp_path):
    (tmp_path / "channel.txt").write_text(" time i(vdd)\n 0 0\n 1e-9 0\n")
    result = run(tmp_path, "channel", environment={"SIGNOFF_VDD": "1.2"})
    assert result.returncode == 1
    assert "SIGNOFF_MIM_SCALE" in result.stderr


def test_known_trim_figures(tmp_path):
    lines = [" code current"] + [f" {code} {6.0 * 1.015 ** code:.9e}" for code in range(64)]
    (tmp_path / "trim.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "trim")
    assert result.returncode == 0, result.stderr
    assert "step_max_pct = 1.5\n" in result.stdout
    assert "span_low_ua = 6\n" in result.stdout


def test_oscillator_needs_both_chop_states(tmp_path):
    (tmp_path / "oscillator_a.txt").write_text(" time v(ramp) v(osc)\n 0 0 0\n 1e-9 0.1 0\n")
    result = run(tmp_path, "oscillator", environment={"SIGNOFF_VDD": "1.2"})
    assert result.returncode == 1
    assert "missing waveform file" in result.stderr and "oscillator_b.txt" in result.stderr
