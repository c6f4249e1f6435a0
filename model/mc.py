#!/usr/bin/env python3
"""The model's calibrated error for one mismatch sample, from that sample's own block runs

Runs the trim sweep (benches/trim.sp), the oscillator testbench in both chop states
(benches/oscillator.sp, its reference current set to each of OSC_CURRENTS_UA in turn) and the bias
gain deck (benches/bias_gain.sp) on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that they carry the
sample's mismatch, and feeds their figures through the model:

    trim curve      Master.fit over the 64 codes (each segment free)
    oscillator      fit_oscillator through each chop state's runs at the two currents
    osc_ratio       1 + copy_match / 100 at the calibrated code, the oscillator copy against the
                    splitter copy, both from the trim sweep (matched_channel)
    bias_gain       the user copy on vbn at full scale against the splitter's input current, with
                    the trim at the calibrated code and the copy's drain at 0.3 V as in the channel

and prints the search's code, each window's count, trimmed_ua (the master current at that code
times bias_gain, the channel's trimmed_ua), bias_gain and error_pct, trimmed_ua against 10 uA times
the corner's MIM scale. Exits non-zero when a simulation or a figure fails.

The oscillator testbench sinks its comparator's bias into a master instance of its own, with osc_en
high, as the channel does. Its control block sets that master's trim before the transients with the
search of benches/calibrate.ctl, to the code whose splitter input current is nearest 10 uA times the
MIM scale, so the comparator runs near the current that it has in a calibrated channel. The ramp's
charging current stays the testbench's own reference, which this command sets to each of
OSC_CURRENTS_UA.
"""
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import oscillator, report, waves
from measure.waves import MeasureError
from model.temtrim_model import (CHOP_STATES, RESET_CODE, TRIM_CODES, Channel, Master, ModelError, Oscillator,
                                 error_pct)

OSC_CURRENTS_UA = (9.0, 11.0)
OSC_REFERENCE = "Iref mref 0 10u"
OSC_STATES = ("a", "b")
BIAS_TRIM = ".param trim_code=32"
# At the testbenches' default reltol, 5 of 90 mismatch samples stopped with 'timestep too small' at a
# trip of the oscillator (typical sample 3, fast_hot sample 30 at 11 uA); the offset testbench and
# the channel decks take the same tolerance for the same reason.
OPTIONS = ".options reltol=1e-4"
TIMEOUT_S = 600
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\b", re.IGNORECASE)
NESTING = 4


def inlined(path, root, depth=0):
    """A deck's lines with each .include replaced by the lines of that file, named from the
    project's root, as signoff places them in its own runs."""
    if depth > NESTING:
        raise ModelError(f"{path} is included more than {NESTING} files deep")
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if LIBRARY.match(line):
            raise ModelError(f"{path} loads a library of its own, which the sample's header replaces")
        match = INCLUDE.match(line)
        if match is None:
            lines.append(line)
        else:
            lines += inlined(root / match[1].strip("\"'"), root, depth + 1)
    return lines


def deck_text(bench, header, netlist, replace=None, root=None):
    """A testbench's deck with the sample's header and netlist after its title line, its includes
    inlined, and one line replaced where replace = (old, new) names a line that the deck holds once."""
    lines = inlined(bench, Path.cwd() if root is None else root)
    if replace is not None:
        old, new = replace
        if lines.count(old) != 1:
            raise ModelError(f"{bench} holds the line {old!r} {lines.count(old)} times, not once")
        lines[lines.index(old)] = new
    if not lines or not lines[0].strip():
        raise ModelError(f"{bench} has no title line")
    body = "\n".join(lines[1:])
    return f"{lines[0]} (model_mc)\n.include {header}\n.include {netlist}\n{OPTIONS}\n{body}\n"


def simulate(bench, name, root, work, header, netlist, replace=None):
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(root / "benches" / f"{bench}.sp", header, netlist, replace, root))
    return run_deck(deck, TIMEOUT_S)


def run_deck(deck, timeout_s):
    """ngspice's log of a deck run in its own folder, refused when the run stopped or reported an error."""
    work = deck.parent
    print(f"{deck.stem}: running {deck}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                          timeout=timeout_s)
    log = done.stdout + done.stderr
    (work / f"{deck.stem}.log").write_text(log)

    # a stopped transient can exit with 0 and leave a short table
    stops = [line for line in log.splitlines() if "timestep too small" in line.lower()]
    if stops:
        raise ModelError(f"ngspice stopped on {deck}: {stops[0].strip()}")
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


def fit_oscillator(timings, vref_v=0.4):
    """The oscillator through each chop state's ramp_timing figures at two currents.

    timings holds one list of runs for each chop state, in state order. Each state s has its own
    ramp charge and dead time through its two (ichg, period) points:

        T_s(I) = Q_s / I + t_dead,s        Q_s = C (Vref + Voff_s)

    An offset common to both states can't be told apart from C Vref, so it is kept in the common
    charge, and the two states' offsets come out equal and opposite about it:

        Q       = (Q_0 + Q_1) / 2
        Voff_s  = Vref (Q_s / Q - 1)       Voff_1 = -Voff_0 = Vref (Q_1 - Q_0) / (Q_0 + Q_1)
        t_dead  = (t_dead,0 + t_dead,1) / 2
        t_delay = mean over state 0's runs of (t_first - Q_0 / I)

    so that the model's ramp Q (1 + Voff_s / Vref) / I is Q_s / I in each state. The delay comes
    from state 0 alone, because every window starts in it.
    """
    if len(timings) != CHOP_STATES:
        raise ModelError(f"the oscillator needs runs in {CHOP_STATES} chop states, not {len(timings)}")
    fits = []
    for state, points in enumerate(timings):
        if len(points) != 2:
            raise ModelError(f"chop state {state} needs runs at two currents, not {len(points)}")
        low, high = points
        fits.append(Oscillator.fit((low["ichg_ua"], low["period_ns"]), (high["ichg_ua"], high["period_ns"]),
                                   delay_ns=1.0, vref_v=vref_v))

    charge = sum(fit.charge_fc for fit in fits) / CHOP_STATES
    offsets = tuple(vref_v * (fit.charge_fc / charge - 1) for fit in fits)
    dead = sum(fit.dead_ns for fit in fits) / CHOP_STATES
    delays = [point["first_edge_ns"] - fits[0].charge_fc / point["ichg_ua"] for point in timings[0]]
    return Oscillator(charge, dead, sum(delays) / len(delays), vref_v, offsets)


def matched_channel(master, oscillator, copy_match_pct):
    """The channel with the copy match read at its own calibrated code, in two passes: the search
    runs on the reset code's match, then again on the match at the code that it found."""
    if len(copy_match_pct) != TRIM_CODES:
        raise ModelError(f"the copy match needs {TRIM_CODES} codes, not {len(copy_match_pct)}")
    first, _, _ = Channel(master, oscillator, osc_ratio=1 + float(copy_match_pct[RESET_CODE]) / 100).calibrate()
    return Channel(master, oscillator, osc_ratio=1 + float(copy_match_pct[first]) / 100)


def sample_channel(trim_currents, copy_match_pct, timings):
    """The model's channel from one sample's trim sweep, copy match at every code and oscillator runs."""
    return matched_channel(Master.fit(list(trim_currents)), fit_oscillator(timings), copy_match_pct)


def bias_gain(log):
    """The user copy's current against the splitter's input current, from the bias gain deck's log."""
    input_ua, copy_ua = (echoed(log, name) for name in ("bias_input_ua", "bias_copy_ua"))
    if input_ua <= 0 or copy_ua <= 0:
        raise ModelError(f"the bias gain deck gives {copy_ua} uA from {input_ua} uA: a current is not positive")
    return copy_ua / input_ua


def figures(channel, mim_scale):
    code, current, decisions = channel.calibrate()
    result = {"code": code}
    for number, (_, count, _) in enumerate(decisions, start=1):
        result[f"count_{number}"] = count
    for name, offset in zip(OSC_STATES, channel.oscillator.offsets_v):
        result[f"offset_{name}_mv"] = 1000 * offset
    result["copy_match_pct"] = 100 * (channel.osc_ratio - 1)
    result["trimmed_ua"] = current
    result["bias_gain"] = channel.bias_gain
    result["error_pct"] = error_pct(current, mim_scale)
    return result


def trim_sweep(root, work, header, netlist, name="trim"):
    """The trim deck's 64 currents (uA) and copy matches (%), its table kept as name.txt."""
    simulate("trim", name, root, work, header, netlist)
    table = work / f"{name}.txt"
    if name != "trim":
        (work / "trim.txt").rename(table)
    columns = waves.read_wrdata(table)
    return waves.column(columns, "current"), waves.column(columns, "copy_match")


def oscillator_timings(root, work, header, netlist, vdd):
    """ramp_timing of the oscillator deck in each chop state, at each of OSC_CURRENTS_UA."""
    timings = [[] for _ in OSC_STATES]
    for current in OSC_CURRENTS_UA:
        name = f"oscillator_{current:g}ua"
        simulate("oscillator", name, root, work, header, netlist, (OSC_REFERENCE, f"Iref mref 0 {current:g}u"))
        for state, suffix in enumerate(OSC_STATES):
            table = work / f"{name}_{suffix}.txt"
            (work / f"oscillator_{suffix}.txt").rename(table)
            timings[state].append(oscillator.ramp_timing(waves.read_wrdata(table), vdd))
    return timings


def bias_run(root, work, header, netlist, code):
    """bias_gain of the sample with the trim at code."""
    log = simulate("bias_gain", f"bias_gain_{code}", root, work, header, netlist,
                   (BIAS_TRIM, f".param trim_code={code}"))
    return bias_gain(log)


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
    currents, copy_match = trim_sweep(root, work, header, netlist)
    timings = oscillator_timings(root, work, header, netlist, vdd)
    channel = sample_channel(currents, copy_match, timings)

    # the user copy at the code that the search finds
    code, _, _ = channel.calibrate()
    gain = bias_run(root, work, header, netlist, code)
    report.emit(figures(dataclasses.replace(channel, bias_gain=gain), mim_scale))


def run(main, name):
    """Run a model command's main, and exit non-zero with one line on any failure."""
    try:
        report.run(main)
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model_mc")
