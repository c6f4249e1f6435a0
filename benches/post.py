#!/usr/bin/env python3
"""Print a testbench's figures from the waveforms it wrote"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import buffer, channel, noise, oscillator, report, splitter, startup, stress, trim, waves  # noqa: E402
from model import trim_law  # noqa: E402

PM_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024, 2048, 4095)
UP_STEP_S = 1e-6
DOWN_STEP_S = 7e-6
N_FORCE_STEP_S = 0.5e-6
P_FORCE_STEP_S = 3e-6
FORCE_STEP_END_S = 5.5e-6


def table(folder, name):
    path = folder / f"{name}.txt"
    print(f"post: reading {path}", file=sys.stderr)
    return waves.read_wrdata(path)


def channel_figures(name):
    return lambda folder: channel.figures(
        table(folder, name), report.environment_float("SIGNOFF_VDD"),
        report.environment_float("SIGNOFF_MIM_SCALE"))


FIGURES = {
    "channel": channel_figures("channel"),
    "channel_ramp": channel_figures("channel_ramp"),
    "trim": lambda folder: trim.figures(waves.column(table(folder, "trim"), "current")),
    "model_trim": lambda folder: trim_law.figures(waves.column(table(folder, "trim"), "current")),
    "startup": lambda folder: startup.figures(
        {code: table(folder, f"startup_{code}") for code in startup.CODES},
        {code: report.one_number((folder / "run.log").read_text(), rf"^dc_ua_{code} = (\S+)$", f"dc_ua_{code}")
         for code in startup.CODES}),
    "comparator": lambda folder: oscillator.comparator_figures(
        table(folder, "comparator"), report.environment_float("SIGNOFF_VDD")),
    "oscillator": lambda folder: oscillator.chopped_figures(
        [table(folder, f"oscillator_{state}") for state in oscillator.CHOP_STATES],
        report.environment_float("SIGNOFF_VDD")),
    "offset": lambda folder: oscillator.offset_figures(
        table(folder, "offset"), report.environment_float("SIGNOFF_VDD")),
    "stress": lambda folder: stress.figures(table(folder, "stress"), report.environment_float("SIGNOFF_VDD")),
    "pm": buffer.pm_figures,
    "pm_step": lambda folder: buffer.step_figures(
        table(folder, "pm_step"), N_FORCE_STEP_S, P_FORCE_STEP_S, FORCE_STEP_END_S),
    "pm_codes": lambda folder: buffer.pm_code_figures(folder, PM_CODES, table(folder, "pm_levels")),
    "taps": lambda folder: buffer.tap_figures(table(folder, "taps"), table(folder, "taps_levels")),
    "settle": lambda folder: buffer.settle_figures(table(folder, "settle"), UP_STEP_S, DOWN_STEP_S),
    "copy": lambda folder: buffer.copy_figures(table(folder, "copy")),
    "splitter": lambda folder: splitter.figures(table(folder, "splitter")),
    "noise": lambda folder: noise.figures(
        table(folder, "noise"), report.one_number((folder / "run.log").read_text(), r"^copy_ua = (\S+)$", "copy_ua")),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        raise waves.MeasureError(f"usage: post.py {{{','.join(FIGURES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report.emit(FIGURES[sys.argv[1]](folder))


if __name__ == "__main__":
    report.run(main)
