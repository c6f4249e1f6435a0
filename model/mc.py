#!/usr/bin/env python3
"""The model's calibrated error for one mismatch sample, from that sample's own block runs

Runs the trim sweep (benches/trim.sp) and the oscillator testbench (benches/oscillator.sp, its
reference current set to each of OSC_CURRENTS_UA in turn) on $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so that they carry the sample's mismatch, and feeds their figures through the model:

    trim curve      Master.fit over the 64 codes (each segment free)
    osc_ratio       1 + copy_match_pct / 100, the oscillator copy against the splitter copy
    oscillator      Oscillator.fit through (ichg, period) at the two currents: C (Vref + Voff) and the
                    dead time; the delay is the first osc edge after the ramp's start less C (Vref +
                    Voff) / ichg, the mean of the two runs. The comparator's offset and delay are in
                    these times as the testbench has them, with no threshold assumed.

and prints the search's code, each window's count, the calibrated master current and error_pct,
that current against 10 uA times the corner's MIM scale. The copies and the buffer mirror do not
enter, since the row holds the master current. Exits non-zero when a simulation or a figure fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import oscillator, report, waves
from measure.waves import MeasureError
from model.temtrim_model import Channel, Master, ModelError, Oscillator, error_pct

OSC_CURRENTS_UA = (9.0, 11.0)
OSC_REFERENCE = "Iref mref 0 10u"
# At the testbenches' default reltol, 5 of 90 mismatch samples stopped with 'timestep too small' at a
# trip of the oscillator (typical sample 3, fast_hot sample 30 at 11 uA); the offset testbench and
# the channel decks take the same tolerance for the same reason.
OPTIONS = ".options reltol=1e-4"
TIMEOUT_S = 600


def deck_text(bench, header, netlist, replace=None):
    """A testbench's deck with the sample's header and netlist after its title line, and one line
    replaced where replace = (old, new) names a line that the deck holds once."""
    lines = bench.read_text().splitlines()
    if replace is not None:
        old, new = replace
        if lines.count(old) != 1:
            raise ModelError(f"{bench} holds the line {old!r} {lines.count(old)} times, not once")
        lines[lines.index(old)] = new
    if not lines or not lines[0].strip():
        raise ModelError(f"{bench} has no title line")
    body = "\n".join(lines[1:])
    if ".include" in body.lower() or ".lib" in body.lower():
        raise ModelError(f"{bench} includes files of its own, which this command does not place")
    return f"{lines[0]} (model_mc)\n.include {header}\n.include {netlist}\n{OPTIONS}\n{body}\n"


def simulate(bench, name, root, work, header, netlist, replace=None):
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(root / "benches" / f"{bench}.sp", header, netlist, replace))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {deck}")
    # an error that ngspice reports without a non-zero exit voids the run too
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise ModelError(f"ngspice reported on {deck}: {errors[0]}")
    return log


def echoed(log, name):
    """A figure that a deck echoes as 'name = number', once."""
    try:
        return report.one_number(log, rf"^{name} = (\S+)\s*$", name)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def fit_oscillator(points):
    """The oscillator through two runs' ramp_timing figures at different currents."""
    (low, high) = points
    fitted = Oscillator.fit((low["ichg_ua"], low["period_ns"]), (high["ichg_ua"], high["period_ns"]), delay_ns=1.0)
    delays = [p["first_edge_ns"] - fitted.charge_fc / p["ichg_ua"] for p in points]
    return Oscillator(fitted.charge_fc, fitted.dead_ns, sum(delays) / len(delays))


def sample_channel(trim_currents, copy_match_pct, timings):
    """The model's channel from one sample's trim sweep, copy match and two oscillator runs."""
    return Channel(Master.fit(list(trim_currents)), fit_oscillator(timings), osc_ratio=1 + copy_match_pct / 100)


def figures(channel, mim_scale):
    code, current, decisions = channel.calibrate()
    result = {"code": code}
    for number, (_, count, _) in enumerate(decisions, start=1):
        result[f"count_{number}"] = count
    result["trimmed_ua"] = current
    result["error_pct"] = error_pct(current, mim_scale)
    return result


def trim_sweep(root, work, header, netlist, name="trim"):
    """The trim deck's 64 currents (uA) and its log, its table kept as name.txt."""
    log = simulate("trim", name, root, work, header, netlist)
    table = work / f"{name}.txt"
    if name != "trim":
        (work / "trim.txt").rename(table)
    return waves.column(waves.read_wrdata(table), "current"), log


def oscillator_timings(root, work, header, netlist, vdd):
    """ramp_timing of the oscillator deck at each of OSC_CURRENTS_UA."""
    timings = []
    for current in OSC_CURRENTS_UA:
        name = f"oscillator_{current:g}ua"
        simulate("oscillator", name, root, work, header, netlist, (OSC_REFERENCE, f"Iref mref 0 {current:g}u"))
        table = work / f"{name}.txt"
        (work / "oscillator.txt").rename(table)
        timings.append(oscillator.ramp_timing(waves.read_wrdata(table), vdd))
    return timings


def environment():
    """The run's folder, header and netlist that signoff gives a command."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise ModelError(f"{missing} is not set") from None


def main():
    root = Path.cwd()
    work, header, netlist = environment()
    vdd = report.environment_float("SIGNOFF_VDD")
    mim_scale = report.environment_float("SIGNOFF_MIM_SCALE")
    currents, trim_log = trim_sweep(root, work, header, netlist)
    timings = oscillator_timings(root, work, header, netlist, vdd)
    channel = sample_channel(currents, echoed(trim_log, "copy_match_pct"), timings)
    report.emit(figures(channel, mim_scale))


def run(main, name):
    """Run a model command's main, and exit non-zero with one line on any failure."""
    try:
        report.run(main)
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model_mc")
