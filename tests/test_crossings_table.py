"""The crossings table keeps every figure and refuses a missing run"""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings_table.py"


def run(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("| Row | Status |\n|---|---|\n| Largest trim step | missed on the schematic |\n")
    if values is not None:
        (spec / "values.csv").write_text(values)
    out = tmp_path / "crossings.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec), "--out", str(out), "--command", "make crossings"],
                            capture_output=True, text=True)
    return result, out


def test_figures_by_corner(tmp_path):
    values = ("row,where,value,unit,netlist\n"
              "trim_step,slow_cold_high_supply,2.5,%,schematic\n"
              "trim_step,fast_hot_low_supply,1.7,%,schematic\n"
              "trim_span_low,fast_hot_low_supply,8.4,uA,schematic\n")
    result, out = run(tmp_path, values)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| trim_step | % | 2.5 | 1.7 |" in text
    assert "| trim_span_low | uA | no figure | 8.4 |" in text
    assert "missed on the schematic" in text


def test_missing_values(tmp_path):
    result, out = run(tmp_path, None)
    assert result.returncode != 0
    assert not out.exists()


def test_empty_values(tmp_path):
    result, _ = run(tmp_path, "row,where,value,unit,netlist\n")
    assert result.returncode != 0
