"""Known answers and refusals of the model's agreement bench (model/agreement.py)"""
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from channel_records import VDD, square, trim_levels
from measure.waves import MeasureError
from model import agreement, mc
from model.temtrim_model import Channel, Master, ModelError, Oscillator

ROOT = Path(__file__).resolve().parent.parent
COUNTS = [81, 79, 80, 82, 78, 80]
TRIALS = [0b100000, 0b010000, 0b011000, 0b011100, 0b011010, 0b011011]
FINAL = 0b011011
WINDOWS = [(2.5e-6 + 9.5e-6 * k, 10.5e-6 + 9.5e-6 * k) for k in range(6)]
MODEL = Channel(Master.from_ends(8.0, 12.0), Oscillator(charge_fc=1000.0, dead_ns=3.0, delay_ns=2.0))
BLOCKS = ("temtrim_master", "temtrim_splitter", "sg13g2_buf_1")


def channel_record(copy_ua, counts=COUNTS):
    """A calibrating channel whose copy settles at copy_ua, with counts pulses in each window."""
    time = np.linspace(0, 64e-6, 640001)
    pulses = []
    for (start, stop), count in zip(WINDOWS, counts):
        spacing = (stop - start) / (count + 1)
        pulses += [(start + spacing * n, start + spacing * n + 20e-9) for n in range(1, count + 1)]
    table = {
        "time": time,
        "i(vdd)": np.full_like(time, -100e-6),
        "i(vcopy)": np.where(time < 59e-6, 9e-6, copy_ua * 1e-6),
        "v(rst_n)": square(time, [(2e-6, 1)]),
        "v(done)": square(time, [(59e-6, 1)]),
        "v(osc_run)": square(time, WINDOWS),
        "v(osc_clk)": square(time, pulses),
        "v(xchannel.isplit)": np.full_like(time, 0.6),
        "v(xchannel.xmaster.dosc)": np.full_like(time, 0.6),
        "v(xchannel.out)": np.full_like(time, 0.3),
        "v(xchannel.dump)": np.full_like(time, 0.3),
    }
    table.update(trim_levels(time, WINDOWS, TRIALS, FINAL))
    return table


def model_at(current_ua):
    """MODEL with the bias gain that puts its calibrated current at current_ua."""
    _, master_ua, _ = MODEL.calibrate()
    return dataclasses.replace(MODEL, bias_gain=current_ua / master_ua)


def test_figures_known_answer():
    result = agreement.figures(model_at(10.1), channel_record(10.0), VDD, 1.0)
    code, _, decisions = MODEL.calibrate()
    assert result["error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["model_code"] == code
    assert result["channel_code"] == FINAL
    assert result["model_ua"] == pytest.approx(10.1)
    assert result["channel_ua"] == pytest.approx(10.0, rel=1e-4)
    for number, (trial, count, margin) in enumerate(decisions, start=1):
        assert result[f"model_trial_{number}"] == trial
        assert result[f"model_count_{number}"] == count
        assert result[f"model_margin_{number}"] == count - 80
        assert result[f"channel_trial_{number}"] == TRIALS[number - 1]
        assert result[f"channel_count_{number}"] == COUNTS[number - 1]


def test_figures_sign_follows_the_model():
    assert agreement.figures(model_at(10.0), channel_record(10.1), VDD, 1.0)["error_pct"] == pytest.approx(
        100 * (10.0 / 10.1 - 1), rel=1e-3)


def test_figures_refuse_counts_against_the_logic():
    with pytest.raises(MeasureError):
        agreement.figures(model_at(10.0), channel_record(10.0, [80] + COUNTS[1:]), VDD, 1.0)


def test_figures_refuse_a_record_without_the_clock():
    table = channel_record(10.0)
    del table["v(osc_clk)"]
    with pytest.raises(MeasureError):
        agreement.figures(model_at(10.0), table, VDD, 1.0)


def project(tmp_path, deck=None, vvp=True):
    """A project folder with a channel deck, its include, a built logic file, a header and a netlist."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches" / "channel.sp").write_text(deck or (
        "Channel title\n"
        '.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/logic.vvp"]\n'
        ".include benches/channel.inc\n"
        ".options reltol=1e-4 chgtol=3e-15\n"
        ".end\n"))
    (tmp_path / "benches" / "channel.inc").write_text("* channel\n.include spice/analog.spice\nVbench b 0 1\n")
    (tmp_path / "spice" / "analog.spice").write_text(".subckt analog a b\nR1 a b 1k\n.ends analog\n")
    if vvp:
        (tmp_path / "build" / "rtl").mkdir(parents=True)
        (tmp_path / "build" / "rtl" / "logic.vvp").write_text("#! vvp\n")
    work = tmp_path / "work"
    work.mkdir()
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "netlist.spice").write_text("".join(f".subckt {name} a\n.ends\n" for name in BLOCKS))
    return work


def test_channel_text_places_header_netlist_includes_and_logic(tmp_path):
    work = project(tmp_path)
    text = agreement.channel_text(tmp_path, work, tmp_path / "header.spice", tmp_path / "netlist.spice")
    lines = text.splitlines()
    assert lines[:3] == ["Channel title (model)", f".include {tmp_path / 'header.spice'}",
                         f".include {tmp_path / 'netlist.spice'}"]
    assert 'sim_args=["./cosim0"]' in text and "$ROOT" not in text
    assert (work / "cosim0").resolve() == tmp_path / "build" / "rtl" / "logic.vvp"
    assert ".subckt analog a b" in lines and "Vbench b 0 1" in lines
    assert ".options reltol=1e-4 chgtol=3e-15" in lines
    assert not any(line.startswith(".include") for line in lines[3:])


def test_channel_text_replaces_an_old_link(tmp_path):
    work = project(tmp_path)
    (work / "cosim0").symlink_to(tmp_path / "header.spice")
    agreement.channel_text(tmp_path, work, tmp_path / "header.spice", tmp_path / "netlist.spice")
    assert (work / "cosim0").resolve() == tmp_path / "build" / "rtl" / "logic.vvp"


@pytest.mark.parametrize("deck, vvp", [
    (None, False),                                                            # logic not built
    ("Title\n.include benches/missing.inc\n.end\n", True),                    # include missing
    ("Title\n.subckt temtrim_splitter a\n.ends\n.end\n", True),               # second copy of a block
    ('Title\n.model c d_cosim sim_args=["$ROOT"]\n.end\n', True),             # $ROOT without a path
    ("Title\n.lib /kit/models.lib tt\n.end\n", True),                         # own models
    ("\n.end\n", True),                                                       # no title
])
def test_channel_text_refuses(tmp_path, deck, vvp):
    work = project(tmp_path, deck, vvp)
    with pytest.raises(ModelError):
        agreement.channel_text(tmp_path, work, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_channel_text_reads_the_project_deck(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {name} a\n.ends\n" for name in BLOCKS))
    if not (ROOT / "build" / "rtl" / "temtrim_cosim.vvp").is_file():
        pytest.fail("build/rtl/temtrim_cosim.vvp is not built: run make first")
    text = agreement.channel_text(ROOT, tmp_path, "/h.spice", netlist)
    assert ".subckt temtrim_analog" in text.lower()
    assert "tran 5n 64u" in text
    assert "wrdata channel.txt" in text


def test_inlined_follows_nested_includes_and_refuses_a_loop(tmp_path):
    (tmp_path / "a.sp").write_text("Title\n.include b.inc\n.end\n")
    (tmp_path / "b.inc").write_text("R1 a 0 1k\n.INCLUDE 'c.inc'\n")
    (tmp_path / "c.inc").write_text("R2 a 0 2k\n")
    assert mc.inlined(tmp_path / "a.sp", tmp_path) == ["Title", "R1 a 0 1k", "R2 a 0 2k", ".end"]
    (tmp_path / "c.inc").write_text(".include b.inc\n")
    with pytest.raises(ModelError):
        mc.inlined(tmp_path / "a.sp", tmp_path)


def test_oscillator_deck_inlines_the_master_bias_and_its_search():
    text = mc.deck_text(ROOT / "benches" / "oscillator.sp", "/h.spice", "/n.spice",
                        (mc.OSC_REFERENCE, "Iref mref 0 9u"), ROOT)
    lines = text.splitlines()
    assert "Iref mref 0 9u" in lines and mc.OSC_REFERENCE not in lines
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert any(line.startswith("Xmaster ") and " icomp " in line for line in lines)
    assert text.index("foreach bit 5 4 3 2 1 0") < text.index("tran 5n 1600n")


def test_channel_run_refuses_a_stopped_transient(tmp_path, monkeypatch):
    work = project(tmp_path)

    def run(command, cwd, **_):
        return subprocess.CompletedProcess(command, 0, stdout="doAnalyses: TRAN:  Timestep too small\n", stderr="")
    monkeypatch.setattr(mc.subprocess, "run", run)
    with pytest.raises(ModelError, match="stopped"):
        agreement.channel_run(tmp_path, work, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_channel_run_refuses_a_missing_record(tmp_path, monkeypatch):
    work = project(tmp_path)
    monkeypatch.setattr(mc.subprocess, "run",
                        lambda command, cwd, **_: subprocess.CompletedProcess(command, 0, stdout="", stderr=""))
    with pytest.raises(MeasureError, match="missing"):
        agreement.channel_run(tmp_path, work, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_command_fails_without_its_environment(tmp_path):
    environment = {"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "model.agreement"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "model: 'SIGNOFF_DIR' is not set" in done.stderr
