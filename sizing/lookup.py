#!/usr/bin/env python3
"""Read the gm/ID tables: width, gm/gds, fT and VGS for a chosen gm/ID"""
import argparse
import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE = Path(__file__).resolve().parent.parent / "build" / "sizing" / "mos.csv"


@lru_cache(maxsize=None)
def _curve(device, corner, l_um, table=str(TABLE)):
    rows = []
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["device"] == device and row["corner"] == corner and float(row["l_um"]) == l_um:
                rows.append([float(row[k]) for k in ("vgs", "gm_id", "id_per_w", "gm_gds", "ft_hz")])
    if not rows:
        raise KeyError(f"no table for {device} {corner} L={l_um} um in {table}")
    data = np.array(rows)
    # keep the part where gm/ID falls with VGS, above the leakage floor
    peak = int(np.argmax(data[:, 1]))
    return data[peak:]


def point(device, corner, l_um, gm_id):
    """Table row at a gm/ID: vgs, id_per_w (A/um), gm_gds, ft_hz."""
    data = _curve(device, corner, float(l_um))
    gm_ids = data[::-1, 1]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.1f}..{gm_ids[-1]:.1f} "
                         f"for {device} L={l_um} um at {corner}")
    return {name: float(np.interp(gm_id, gm_ids, data[::-1, column]))
            for column, name in ((0, "vgs"), (2, "id_per_w"), (3, "gm_gds"), (4, "ft_hz"))}


def width_um(device, corner, l_um, gm_id, current):
    return current / point(device, corner, l_um, gm_id)["id_per_w"]


def main():
    parser = argparse.ArgumentParser(description="width for a current at a gm/ID")
    parser.add_argument("device", choices=("nmos", "pmos"))
    parser.add_argument("l_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("current", type=float, help="drain current in A")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    row = point(args.device, args.corner, args.l_um, args.gm_id)
    print(f"W = {args.current / row['id_per_w']:.3g} um, VGS = {row['vgs']:.3f} V, "
          f"gm/gds = {row['gm_gds']:.1f}, fT = {row['ft_hz']:.3g} Hz")


if __name__ == "__main__":
    main()
