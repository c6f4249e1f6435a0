"""The model's channel at each corner, from the block figures that model/collect.py gathered

Block figures used:
    trim        span_low_ua, span_high_ua       master current at codes 0 and 63
    oscillator  period_ns, dead_ns, ichg_ua     period and dead time at about 10 uA
    comparator  delay_ns                        delay from the ramp's crossing to trip
The ramp's charge C Vref follows from the oscillator bench: (period - dead) times its current.
"""
import csv
from pathlib import Path

from model.temtrim_model import Channel, Master, ModelError, Oscillator

FIGURES = Path(__file__).resolve().parent / "block_figures.csv"
NEEDED = {
    "trim": ("span_low_ua", "span_high_ua"),
    "oscillator": ("period_ns", "dead_ns", "ichg_ua"),
    "comparator": ("delay_ns",),
}


def read(path=FIGURES):
    """{corner: {(bench, figure): value}} from the figures file, which must hold every needed figure."""
    table = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            try:
                value = float(row["value"])
            except (TypeError, ValueError, KeyError) as error:
                raise ModelError(f"unparsed row in {path}: {row}") from error
            table.setdefault(row["corner"], {})[(row["bench"], row["figure"])] = value
    if not table:
        raise ModelError(f"{path} holds no figures")
    for corner, figures in table.items():
        for bench, names in NEEDED.items():
            for name in names:
                if (bench, name) not in figures:
                    raise ModelError(f"{path} has no {bench}.{name} at {corner}")
    return table


def channel(figures):
    master = Master.from_ends(figures[("trim", "span_low_ua")], figures[("trim", "span_high_ua")])
    period = figures[("oscillator", "period_ns")]
    dead = figures[("oscillator", "dead_ns")]
    oscillator = Oscillator(charge_fc=(period - dead) * figures[("oscillator", "ichg_ua")], dead_ns=dead,
                            delay_ns=figures[("comparator", "delay_ns")])
    return Channel(master, oscillator)


def channels(path=FIGURES):
    return {corner: channel(figures) for corner, figures in read(path).items()}
