#!/usr/bin/env python3
"""Model against the channel deck"""
import dataclasses
import re
from pathlib import Path

from measure import channel, report, waves
from model import mc
from model.temtrim_model import TARGET_COUNT, ModelError

CHANNEL_DECK = Path("benches") / "channel.sp"
CHANNEL_TIMEOUT_S = 80 * 60
ROOT_PATH = re.compile(r"\$ROOT/([^\"'\s\]]+)")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined_cells(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def channel_text(root, work, header, netlist):
    """The channel deck as signoff runs it: the header and netlist after its title line, its includes
    inlined and each logic file under $ROOT linked into the run's folder."""
    lines = mc.inlined(root / CHANNEL_DECK, root)
    if not lines or not lines[0].strip():
        raise ModelError(f"{CHANNEL_DECK} has no title line")
    body = "\n".join(lines[1:])

    # The netlist carries the blocks, the splitter extracted; a second copy from the deck would hide it.
    twice = defined_cells(body) & defined_cells(Path(netlist).read_text())
    if twice:
        raise ModelError(f"{CHANNEL_DECK} defines {', '.join(sorted(twice))}, which the netlist holds")

    # link d_cosim's files beside the deck, as signoff's run folders do
    links = {}
    for path in dict.fromkeys(ROOT_PATH.findall(body)):
        target = root / path
        if not target.is_file():
            raise ModelError(f"{CHANNEL_DECK} names $ROOT/{path}, which is not built")
        link = work / f"cosim{len(links)}"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        links[path] = link.name
    body = ROOT_PATH.sub(lambda match: f"./{links[match[1]]}", body)
    if "$ROOT" in body:
        raise ModelError(f"{CHANNEL_DECK} names $ROOT in a form that this command can't place")
    return f"{lines[0]} (model)\n.include {header}\n.include {netlist}\n{body}\n"


def channel_run(root, work, header, netlist):
    """The channel deck's record, from its own tolerances and stop time."""
    deck = work / "channel.sp"
    deck.write_text(channel_text(root, work, header, netlist))
    mc.run_deck(deck, CHANNEL_TIMEOUT_S)
    return waves.read_wrdata(work / "channel.txt")


def figures(model, table, vdd, mim_scale):
    """error_pct, both codes and each window's counts, the model's at its own trial codes and the
    channel's at the codes that its logic tried."""
    code, model_ua, decisions = model.calibrate()
    measured = channel.figures(table, vdd, mim_scale)
    counts = channel.window_counts(table, vdd)
    trials = channel.window_trials(table, vdd)
    channel.check_decisions(counts, trials, measured["trim_code"], TARGET_COUNT)
    if len(decisions) != len(counts):
        raise ModelError(f"the model makes {len(decisions)} decisions and the channel {len(counts)}")

    result = {
        "error_pct": 100 * (model_ua / measured["trimmed_ua"] - 1),
        "model_code": code,
        "channel_code": measured["trim_code"],
        "model_ua": model_ua,
        "channel_ua": measured["trimmed_ua"],
        "bias_gain": model.bias_gain,
    }
    for number, ((trial, count, margin), channel_trial, channel_count) in enumerate(
            zip(decisions, trials, counts), start=1):
        result[f"model_trial_{number}"] = trial
        result[f"model_count_{number}"] = count
        result[f"model_margin_{number}"] = margin
        result[f"channel_trial_{number}"] = channel_trial
        result[f"channel_count_{number}"] = channel_count
    return result


def main():
    root = Path.cwd()
    work, header, netlist = mc.environment()
    vdd = report.environment_float("SIGNOFF_VDD")
    mim_scale = report.environment_float("SIGNOFF_MIM_SCALE")

    # fit the model from the block runs alone
    currents, copy_match = mc.trim_sweep(root, work, header, netlist)
    timings = mc.oscillator_timings(root, work, header, netlist, vdd)
    model = mc.sample_channel(currents, copy_match, timings)
    code, _, _ = model.calibrate()
    model = dataclasses.replace(model, bias_gain=mc.bias_run(root, work, header, netlist, code))

    # then the transistors
    table = channel_run(root, work, header, netlist)
    report.emit(figures(model, table, vdd, mim_scale))


if __name__ == "__main__":
    mc.run(main, "model")
