#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos"""
import argparse
import csv
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import kit

LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 10.0
STEP_V = 0.005
FIELDS = ("ids", "gm", "gds", "cgg")


def deck(corner, device):
    sign = 1 if device == "nmos" else -1
    vdd = corner["vdd"]
    lines = [f"* gm/ID sweep {device} {corner['name']}", kit.model_lines(corner)]
    lines.append(f"Vg g 0 0")
    lines.append(f"Vd d 0 {sign * vdd / 2}")
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"X{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u")
    saves = " ".join(f"@n.x{i}.nsg13_lv_{device}[{f}]"
                     for i in range(len(LENGTHS_UM)) for f in FIELDS)
    stop = sign * vdd
    step = sign * STEP_V
    lines += [
        ".control",
        "set num_threads=1",
        f"save g {saves}",
        f"dc Vg 0 {stop} {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(g) {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(job):
    corner, device, workdir = job
    folder = Path(workdir) / f"{device}_{corner['name']}"
    kit.run_deck(deck(corner, device), folder)
    path = folder / "sweep.txt"
    header = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    sign = 1 if device == "nmos" else -1
    gate = header.index("v(g)")
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        columns = [header.index(f"@n.x{index}.nsg13_lv_{device}[{f}]") for f in FIELDS]
        for line in data:
            vgs = sign * line[gate]
            ids, gm, gds, cgg = (abs(line[c]) for c in columns)
            if ids <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                continue
            rows.append({
                "corner": corner["name"], "device": device, "l_um": length,
                "vgs": round(vgs, 4), "id_per_w": ids / WIDTH_UM,
                "gm_id": gm / ids, "gm_gds": gm / gds,
                "ft_hz": gm / (2 * math.pi * cgg), "cgg_per_w": cgg / WIDTH_UM,
            })
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing/mos.csv")
    parser.add_argument("--work", default="build/sizing/runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    kit.need_ngspice()
    corners = kit.corners()
    jobs = [(corners[name], device, args.work)
            for name in kit.SWEEP_CORNERS for device in ("nmos", "pmos")]

    # run each corner and device in its own folder
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        tables = list(pool.map(sweep, jobs))
    rows = [row for table in tables for row in table]
    if not rows:
        raise SystemExit("no rows swept")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"mos_sweep: {len(rows)} rows in {out}")


if __name__ == "__main__":
    main()
