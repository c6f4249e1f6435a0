"""The check target refuses a tree without sign-off configurations"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def configurations(tmp_path, names):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    for name in names:
        (tmp_path / "signoff" / name).write_text("")
    return subprocess.run(["make", "-s", "configurations"], cwd=tmp_path, capture_output=True, text=True)


def test_no_configuration_fails(tmp_path):
    result = configurations(tmp_path, [])
    assert result.returncode != 0
    assert "no sign-off configuration" in result.stderr


def test_limits_alone_are_no_configuration(tmp_path):
    assert configurations(tmp_path, ["temtrim.limits.toml"]).returncode != 0


def test_configuration_found(tmp_path):
    result = configurations(tmp_path, ["temtrim.limits.toml", "temtrim.toml"])
    assert result.returncode == 0, result.stderr
    assert "signoff/temtrim.toml" in result.stdout
    assert "limits" not in result.stdout
