#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of `signoff sim`.

    python3 doc/plots.py --trim DIR --channel DIR --settle DIR --taps DIR --out doc

--trim is a trim bench's spec folder (one subfolder a corner); the others are single run folders.
Each picture's title names the corner and says that it comes from the schematic (the splitter
from its extraction where the bench holds it).
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import buffer, waves  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


def save(figure, path):
    for axis in figure.axes:
        axis.title.set_fontsize(9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def label(axis, xlabel, ylabel, title, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    if legend:
        axis.legend(fontsize=7)


def trim_curve(folder, out):
    figure, axis = plt.subplots(figsize=SIZE)
    corners = sorted(p for p in Path(folder).iterdir() if (p / "trim.txt").exists())
    if not corners:
        raise waves.MeasureError(f"no trim.txt under {folder}")
    for corner in corners:
        current = waves.column(waves.read_wrdata(corner / "trim.txt"), "current")
        axis.plot(range(len(current)), current, label=corner.name)
    axis.axhline(10.0, color="grey", linewidth=0.8, linestyle="--")
    label(axis, "trim code", "master current (uA)", "Master current against trim code (schematic, trim bench)")
    save(figure, out / "plot_trim.png")


def calibration(folder, out):
    table = waves.read_wrdata(Path(folder) / "channel.txt")
    time = 1e6 * waves.column(table, "time")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(time, 1e6 * abs(waves.column(table, "i(vcopy)")), linewidth=0.8)
    top.set_ylabel("bias copy (uA)")
    top.set_title("Calibration at typical (schematic, extracted splitter, channel bench)")
    vdd = max(waves.column(table, "v(rst_n)"))
    code = sum((waves.column(table, f"v(trim{bit})") > vdd / 2).astype(int) << bit for bit in range(6))
    bottom.step(time, code, where="post", linewidth=0.8, label="trim code")
    bottom.plot(time, 60 * (waves.column(table, "v(osc_run)") > vdd / 2), linewidth=0.5, label="osc_run")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    save(figure, out / "plot_calibration.png")


def settling(folder, out):
    table = waves.read_wrdata(Path(folder) / "settle.txt")
    time = 1e6 * waves.column(table, "time")
    figure, axis = plt.subplots(figsize=SIZE)
    for name in ("copy_n", "copy_p"):
        axis.plot(time, 1e6 * abs(waves.column(table, name)), label=name, linewidth=0.8)
    label(axis, "time (us)", "copy current (uA)",
          "Code step 1/16 to full scale and back into 10 pF (typical, settle bench)")
    save(figure, out / "plot_settle.png")


def tap_errors(folder, out):
    # the taps bench's own figures, err0_pct to err11_pct
    figures = buffer.tap_figures(waves.read_wrdata(Path(folder) / "taps.txt"),
                                 waves.read_wrdata(Path(folder) / "taps_levels.txt"))
    taps = list(range(buffer.TAPS))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(taps, [figures[f"err{tap}_pct"] for tap in taps])
    label(axis, "tap (bit of the code)", "error against its ideal share (%)",
          "Tap errors, untrimmed, nominal devices (typical, taps bench)", legend=False)
    save(figure, out / "plot_taps.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    for name in ("trim", "channel", "settle", "taps"):
        parser.add_argument(f"--{name}", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)
    trim_curve(args.trim, out)
    calibration(args.channel, out)
    settling(args.settle, out)
    tap_errors(args.taps, out)


if __name__ == "__main__":
    main()
