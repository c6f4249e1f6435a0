#!/usr/bin/env python3
"""Run the logic through the kit's stock OpenROAD flow and time the routed design.

The flow (make in $FLOW_HOME with flow/config.mk) synthesises, places, builds the clock trees and
routes temtrim_logic with slow and fast Liberty. flow/sta.tcl then extracts the routing's
parasitics and times 6_final.odb against its SDC (with the 5 % derate) at each Liberty corner,
one corner loaded at a time. Prints setup and hold slack at both corners, the detailed router's
violations and the logic's areas. Exits non-zero when the flow or a timing run fails or a figure
is missing.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import report  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 600


class FlowError(RuntimeError):
    pass


def slack(log, kind):
    """The figure of 'worst slack max|min N' in a timing log; an infinite slack means that nothing was timed."""
    try:
        return report.one_number(log, rf"^worst slack {kind} (\S+)$", f"worst slack {kind}")
    except MeasureError as error:
        raise FlowError(f"the timing log: {error}") from None


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics have no {key}")
    return metrics[key]


def run(command, log, timeout, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text()[-3000:]
        raise FlowError(f"{' '.join(command)} exited with {done.returncode}; the end of {log}:\n{tail}")
    return Path(log).read_text()


def main():
    root = Path.cwd().resolve()
    work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    platform = flow_home / "platforms" / "ihp-sg13g2"
    results = work / "results" / "ihp-sg13g2" / "temtrim_logic" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "temtrim_logic" / "base"
    env = dict(os.environ, TEMTRIM_ROOT=str(root))
    figures = {}
    try:
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
             f"TEMTRIM_ROOT={root}", f"NUM_CORES={os.environ.get('FLOW_CORES', '1')}"],
            work / "flow.log", FLOW_TIMEOUT_S, env)
        for corner, lib in CORNERS.items():
            sta_env = dict(env, TEMTRIM_ODB=str(results / "6_final.odb"), TEMTRIM_SDC=str(results / "6_final.sdc"),
                           TEMTRIM_LIBS=str(platform / "lib" / lib), TEMTRIM_RCX=str(platform / "rcx_patterns.rules"),
                           PLATFORM_DIR=str(platform))
            log = run(["openroad", "-no_init", "-exit", str(root / "flow" / "sta.tcl")],
                      work / f"sta_{corner}.log", STA_TIMEOUT_S, sta_env)
            figures[f"setup_{corner}_ns"] = slack(log, "max")
            figures[f"hold_{corner}_ns"] = slack(log, "min")
        route = json.loads((logs / "5_2_route.json").read_text())
        figures["route_violations"] = int(metric(route, "detailedroute__route__drc_errors"))
        report = json.loads((logs / "6_report.json").read_text())
        figures["cell_area_um2"] = float(metric(report, "finish__design__instance__area__stdcell"))
        figures["core_area_um2"] = float(metric(report, "finish__design__core__area"))
        figures["die_area_um2"] = float(metric(report, "finish__design__die__area"))
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
