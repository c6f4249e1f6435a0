#!/usr/bin/env python3
"""Temtrim splitter layout"""
import argparse
import datetime
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "temtrim_splitter"
UNIT_WIDTH = 10
UNIT_LENGTH = 5

# Layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

# Rules used here, with margin over the kit's minimum
CONT_SIZE = 0.16
CONT_PITCH = 0.36
VIA_SIZE = 0.19
STUB = 0.30
TRACK = 0.30
TRACK_PITCH = 0.60
GAP = 0.70

# Ladder units, left to right, as (name, drain, gate, source, length in um).
# Common-centroid order: each rung device and its output switch sit at mirror positions about
# the centre, so a linear gradient of threshold or oxide cancels in the path that carries every
# tap to out. The dump switch sits beside its output switch and the series device beside its
# rung device, one pitch further out. Octaves alternate sides so that the series devices' residues
# alternate in sign along the ladder, and the top octaves sit nearest the centre, where a bowed
# gradient is smallest. Every unit has the same orientation (drain on the left), so an angled
# implant shifts all of them alike. The dummies close the row at both ends.
UNITS = [
    ("dummy_bottom", "vdd", "vdd", "vdd", UNIT_LENGTH),
    ("term_bottom", "dump", "vgate", "term", UNIT_LENGTH),
    ("out0", "out", "b0_n", "rung0", UNIT_LENGTH),
    ("series1", "n0", "vgate", "n1", UNIT_LENGTH),
    ("rung1", "rung1", "vgate", "n1", UNIT_LENGTH),
    ("dump2", "dump", "b2", "rung2", UNIT_LENGTH),
    ("out2", "out", "b2_n", "rung2", UNIT_LENGTH),
    ("series3", "n2", "vgate", "n3", UNIT_LENGTH),
    ("rung3", "rung3", "vgate", "n3", UNIT_LENGTH),
    ("dump4", "dump", "b4", "rung4", UNIT_LENGTH),
    ("out4", "out", "b4_n", "rung4", UNIT_LENGTH),
    ("series5", "n4", "vgate", "n5", UNIT_LENGTH),
    ("rung5", "rung5", "vgate", "n5", UNIT_LENGTH),
    ("dump6", "dump", "b6", "rung6", UNIT_LENGTH),
    ("out6", "out", "b6_n", "rung6", UNIT_LENGTH),
    ("series7", "n6", "vgate", "n7", UNIT_LENGTH),
    ("rung7", "rung7", "vgate", "n7", UNIT_LENGTH),
    ("dump8", "dump", "b8", "rung8", UNIT_LENGTH),
    ("out8", "out", "b8_n", "rung8", UNIT_LENGTH),
    ("series9", "n8", "vgate", "n9", UNIT_LENGTH),
    ("rung9", "rung9", "vgate", "n9", UNIT_LENGTH),
    ("dump10", "dump", "b10", "rung10", UNIT_LENGTH),
    ("out10", "out", "b10_n", "rung10", UNIT_LENGTH),
    ("series11", "n10", "vgate", "iin", UNIT_LENGTH),
    ("rung11", "rung11", "vgate", "iin", UNIT_LENGTH),
    ("dump0", "dump", "b0", "rung0", UNIT_LENGTH),
    ("out11", "out", "b11_n", "rung11", UNIT_LENGTH),
    ("dump11", "dump", "b11", "rung11", UNIT_LENGTH),
    ("rung10", "rung10", "vgate", "n10", UNIT_LENGTH),
    ("series10", "n9", "vgate", "n10", UNIT_LENGTH),
    ("out9", "out", "b9_n", "rung9", UNIT_LENGTH),
    ("dump9", "dump", "b9", "rung9", UNIT_LENGTH),
    ("rung8", "rung8", "vgate", "n8", UNIT_LENGTH),
    ("series8", "n7", "vgate", "n8", UNIT_LENGTH),
    ("out7", "out", "b7_n", "rung7", UNIT_LENGTH),
    ("dump7", "dump", "b7", "rung7", UNIT_LENGTH),
    ("rung6", "rung6", "vgate", "n6", UNIT_LENGTH),
    ("series6", "n5", "vgate", "n6", UNIT_LENGTH),
    ("out5", "out", "b5_n", "rung5", UNIT_LENGTH),
    ("dump5", "dump", "b5", "rung5", UNIT_LENGTH),
    ("rung4", "rung4", "vgate", "n4", UNIT_LENGTH),
    ("series4", "n3", "vgate", "n4", UNIT_LENGTH),
    ("out3", "out", "b3_n", "rung3", UNIT_LENGTH),
    ("dump3", "dump", "b3", "rung3", UNIT_LENGTH),
    ("rung2", "rung2", "vgate", "n2", UNIT_LENGTH),
    ("series2", "n1", "vgate", "n2", UNIT_LENGTH),
    ("out1", "out", "b1_n", "rung1", UNIT_LENGTH),
    ("dump1", "dump", "b1", "rung1", UNIT_LENGTH),
    ("rung0", "rung0", "vgate", "n0", UNIT_LENGTH),
    ("term_top", "term", "vgate", "n0", UNIT_LENGTH),
    ("dummy_top", "vdd", "vdd", "vdd", UNIT_LENGTH),
]

# Source and drain tracks above the row, lowest first
TRACKS = (["iin"] + [f"n{k}" for k in range(10, -1, -1)] + ["term"]
          + [f"rung{k}" for k in range(11, -1, -1)] + ["out", "dump"])


@dataclass
class Unit:
    name: str
    drain: str
    gate: str
    source: str
    cell: gdstk.Cell
    x: float
    width: float

    # the kit's unit has its contact strips 0.15 um inside the active edges
    @property
    def drain_x(self):
        return self.x + 0.15

    @property
    def source_x(self):
        return self.x + self.width - 0.15

    @property
    def centre_x(self):
        return self.x + self.width / 2


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, x0, x1, y):
    count = int((x1 - x0 - CONT_SIZE) // CONT_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
    for index in range(count):
        square(cell, CONT, start + index * CONT_PITCH, y, CONT_SIZE)


def contact_column(cell, x, y0, y1):
    count = int((y1 - y0 - CONT_SIZE) // CONT_PITCH) + 1
    start = (y0 + y1) / 2 - (count - 1) * CONT_PITCH / 2
    for index in range(count):
        square(cell, CONT, x, start + index * CONT_PITCH, CONT_SIZE)


def via(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)
    square(cell, METAL1, x, y, STUB)


def label(cell, text, x, y, size, metal):
    """Pin shape and text on metal, in the top cell."""
    pin, name = (METAL1_PIN, METAL1_TEXT) if metal == 1 else (METAL2_PIN, METAL2_TEXT)
    square(cell, pin, x, y, size)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=name[0], texttype=name[1]))


def kit_unit(library, length, folder):
    """Draw one unit through the kit's PCell in KLayout and import it."""
    output = Path(folder) / f"unit_l{length:g}.gds"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # The kit's PCell library writes each preprocessed module to a fixed name in the temporary
    # folder and removes it after loading, so two builds side by side remove each other's file.
    # Each KLayout run gets the private folder of this build.
    environment["TMPDIR"] = str(folder)
    subprocess.run(["klayout", "-zz", "-rd", f"width={UNIT_WIDTH}u", "-rd", f"length={length:g}u",
                    "-rd", f"output={output}", "-r", str(ROOT / "layout" / "unit_device.py")],
                   check=True, env=environment)
    cell = gdstk.read_gds(str(output)).cells[0]
    cell.name = f"splitter_unit_l{length:g}"
    library.add(cell)
    return cell


def place_units(library, folder):
    cells = {}
    units = []
    x = 0.0
    for name, drain, gate, source, length in UNITS:
        if length not in cells:
            cells[length] = kit_unit(library, length, folder)
        cell = cells[length]
        activ = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        width = max(box[1][0] for box in activ) - min(box[0][0] for box in activ)
        units.append(Unit(name, drain, gate, source, cell, x, width))
        x = snap(x + width + GAP)
    return units


def draw(top, units):
    unit_height = UNIT_WIDTH
    gate_bar_y = -0.67
    gate_bus_y = -1.9
    pin_y = -3.0
    first_track_y = unit_height + 1.0
    track_y = {net: first_track_y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    vdd_bar_y = unit_height + 0.5
    ring = 0.6
    inner = (units[0].x - 1.3, pin_y - 0.9, units[-1].x + units[-1].width + 1.3,
             first_track_y + (len(TRACKS) - 1) * TRACK_PITCH + 0.9)

    # place the kit's units
    for unit in units:
        top.add(gdstk.Reference(unit.cell, (unit.x, 0)))

    # connect every gate through a poly extension and a contacted bar
    for unit in units:
        rect(top, GATPOLY, unit.x + 0.34, -1.0, unit.x + unit.width - 0.34, -0.18)
        contact_row(top, unit.x + 0.5, unit.x + unit.width - 0.5, gate_bar_y)
        rect(top, METAL1, unit.x + 0.42, gate_bar_y - 0.15, unit.x + unit.width - 0.42, gate_bar_y + 0.15)

    # tie the dummies to the ring, gate, drain and source alike
    for unit, side in ((units[0], -1), (units[-1], 1)):
        outer_x = inner[0] if side < 0 else inner[2]
        near_x = unit.x + 0.42 if side < 0 else unit.x + unit.width - 0.42
        rect(top, METAL1, min(outer_x, near_x), gate_bar_y - 0.15, max(outer_x, near_x), gate_bar_y + 0.15)
        for x in (unit.drain_x, unit.source_x):
            rect(top, METAL1, x - STUB / 2, unit_height - 0.1, x + STUB / 2, vdd_bar_y + 0.2)
        far_x = unit.x + unit.width if side < 0 else unit.x
        rect(top, METAL1, min(outer_x, far_x), vdd_bar_y - 0.2, max(outer_x, far_x), vdd_bar_y + 0.2)

    # run the gates of the ladder to the vgate bus and the switch gates to their pins
    ladder = units[1:-1]
    on_bus = [unit.centre_x for unit in ladder if unit.gate == "vgate"]
    rect(top, METAL2, min(on_bus) - 0.3, gate_bus_y - 0.2, max(on_bus) + 0.3, gate_bus_y + 0.2)
    for unit in ladder:
        if unit.gate == "vgate":
            rect(top, METAL1, unit.centre_x - STUB / 2, gate_bus_y - 0.2, unit.centre_x + STUB / 2, gate_bar_y)
            via(top, unit.centre_x, gate_bus_y)
        else:
            rect(top, METAL1, unit.centre_x - STUB / 2, pin_y, unit.centre_x + STUB / 2, gate_bar_y)
            square(top, METAL1, unit.centre_x, pin_y, 0.6)
            label(top, unit.gate, unit.centre_x, pin_y, 0.5, 1)
    label(top, "vgate", min(on_bus), gate_bus_y, 0.3, 2)

    # run drains and sources up to their tracks
    spans = {}
    for unit in ladder:
        for net, x in ((unit.drain, unit.drain_x), (unit.source, unit.source_x)):
            y = track_y[net]
            rect(top, METAL1, x - STUB / 2, unit_height - 0.1, x + STUB / 2, y + STUB / 2)
            via(top, x, y)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net in TRACKS:
        low, high = spans[net]
        y = track_y[net]
        rect(top, METAL2, low - 0.25, y - TRACK / 2, high + 0.25, y + TRACK / 2)
    for net in ("iin", "out", "dump"):
        label(top, net, spans[net][0], track_y[net], 0.25, 2)

    # draw the guard ring, which is also the n-well tie
    x0, y0, x1, y1 = inner
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        rect(top, ACTIV, *box)
        rect(top, METAL1, *box)
    contact_row(top, x0 - ring + 0.1, x1 + ring - 0.1, y0 - ring / 2)
    contact_row(top, x0 - ring + 0.1, x1 + ring - 0.1, y1 + ring / 2)
    contact_column(top, x0 - ring / 2, y0 + 0.1, y1 - 0.1)
    contact_column(top, x1 + ring / 2, y0 + 0.1, y1 - 0.1)
    rect(top, NWELL, x0 - ring - 0.6, y0 - ring - 0.6, x1 + ring + 0.6, y1 + ring + 0.6)
    label(top, "vdd", x0 - ring / 2, (y0 + y1) / 2, 0.4, 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("splitter: PDK_ROOT is not set")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    with tempfile.TemporaryDirectory() as folder:
        units = place_units(library, folder)
    draw(top, units)

    output = Path(arguments.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output), timestamp=datetime.datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"splitter: {len(units)} units, {x1 - x0:.2f} by {y1 - y0:.2f} um, written to {output}")


if __name__ == "__main__":
    main()
