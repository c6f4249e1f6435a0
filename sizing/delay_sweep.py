#!/usr/bin/env python3
"""Delay tables for the comparator stages and the ramp discharge"""
import argparse
import csv
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import kit

CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_nor2_1")
LOADS_FF = (5, 20, 50)
DISCHARGE_W_UM = (5, 10, 20, 40, 80)
RAMP_PF = 2.4
RAMP_V = 0.4


def stdcell_spice():
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def cell_deck(corner):
    lines = [f"* kit cell delays {corner['name']}", kit.model_lines(corner),
             f".include {stdcell_spice()}",
             "Vdd vdd 0 {vdd}",
             "Vin in 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)"]
    measures = []
    for cell in CELLS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            pins = "in vss" if cell.startswith("sg13g2_nor2") else "in"
            extra = " 0" if cell.startswith("sg13g2_nor2") else ""
            lines.append(f"X{tag} y{tag} in{extra} vdd 0 {cell}")
            lines.append(f"C{tag} y{tag} 0 {load}f")
            inverting = "inv" in cell or "nor" in cell
            out_rise, out_fall = ("fall", "rise") if inverting else ("rise", "fall")
            measures.append(f"meas tran r_{tag} trig v(in) val={{vdd/2}} rise=1 "
                            f"targ v(y{tag}) val={{vdd/2}} {out_rise}=1")
            measures.append(f"meas tran f_{tag} trig v(in) val={{vdd/2}} fall=1 "
                            f"targ v(y{tag}) val={{vdd/2}} {out_fall}=1")
    lines += [".control", "set num_threads=1", "tran 5p 12n"] + measures
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{vdd/2}", str(corner["vdd"] / 2)).replace(
        "{vdd}", str(corner["vdd"])) + "\n"


def discharge_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* ramp discharge {corner['name']}", kit.model_lines(corner),
             f"Vg g 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)"]
    measures = []
    for width in DISCHARGE_W_UM:
        lines.append(f"Xm{width} r{width} g 0 0 sg13_lv_nmos w={width}u l=0.13u ng={max(1, int(width // 5))}")
        lines.append(f"C{width} r{width} 0 {RAMP_PF}p ic={RAMP_V}")
        measures.append(f"meas tran d_{width} trig v(g) val={vdd / 2} rise=1 "
                        f"targ v(r{width}) val=0.004 fall=1")
    lines += [".control", "set num_threads=1", "tran 5p 15n uic"] + measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, prefix):
    values = {}
    for line in log.splitlines():
        if "=" in line and line.strip().startswith(prefix):
            name, value = line.split("=", 1)
            values[name.strip()] = float(value.split()[0])
    return values


def run(job):
    corner, kind, workdir = job
    folder = Path(workdir) / f"{kind}_{corner['name']}"
    if kind == "cells":
        values = parse(kit.run_deck(cell_deck(corner), folder), ("r_", "f_"))
        rows = []
        for cell in CELLS:
            for load in LOADS_FF:
                tag = f"{cell}_{load}"
                rows.append({"corner": corner["name"], "item": cell, "size": f"{load}fF",
                             "rise_ps": 1e12 * values[f"r_{tag}"], "fall_ps": 1e12 * values[f"f_{tag}"]})
        return rows
    values = parse(kit.run_deck(discharge_deck(corner), folder), ("d_",))
    return [{"corner": corner["name"], "item": "discharge_nmos_l0.13", "size": f"{width}um",
             "rise_ps": "", "fall_ps": 1e12 * values[f"d_{width}"]} for width in DISCHARGE_W_UM]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing/delay.csv")
    parser.add_argument("--work", default="build/sizing/runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    kit.need_ngspice()
    corners = kit.corners()
    jobs = [(corners[name], kind, args.work)
            for name in kit.SWEEP_CORNERS for kind in ("cells", "discharge")]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for table in pool.map(run, jobs) for row in table]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"delay_sweep: {len(rows)} rows in {out}")


if __name__ == "__main__":
    main()
