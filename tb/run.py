#!/usr/bin/env python3
"""Run the logic's self-checking bench and its reset test in Icarus, and print their figures.

Prints failures (failed checks of tb/temtrim_logic_tb.sv) and reset_unknown (unknown output bits
over the reset test's samples, with latch and cal_start low, with latch high and with cal_start
high). Exits non-zero when a simulation does not build, does not end, or does not print its result.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/temtrim_cal.sv", "rtl/temtrim_serial.sv", "rtl/temtrim_code_latch.sv", "rtl/temtrim_logic.sv"]
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def result(output, name):
    """The integer that a bench printed as 'name = N'; anything else is an error."""
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise BenchError(f"the bench printed {name} as {found or 'nothing'}:\n{output[-2000:]}")
    return int(found[0])


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(root / path) for path in RTL]
    try:
        run([sys.executable, "-m", "model.tb_corners", "--out", str(work / "corners.svh")], root)
        run(["iverilog", "-g2012", "-Wall", "-I", str(work), "-o", "logic_tb.vvp", "-s", "temtrim_logic_tb",
             *sources, str(root / "tb/temtrim_logic_tb.sv")], work)
        run(["iverilog", "-g2012", "-Wall", "-o", "reset_tb.vvp", "-s", "temtrim_reset_tb",
             *sources, str(root / "tb/temtrim_reset_tb.sv")], work)
        logic = run(["vvp", "-n", "logic_tb.vvp"], work)
        for line in logic.splitlines():
            if line.startswith("FAIL"):
                print(line)
        failures = result(logic, "failures")
        checks = result(logic, "checks")
        unknown = 0
        for plusargs in ([], ["+latch_high"], ["+cal_start_high"]):
            reset = run(["vvp", "-n", "reset_tb.vvp", *plusargs], work)
            unknown += result(reset, "reset_unknown")
            if result(reset, "samples") != 5:
                raise BenchError(f"the reset test took {result(reset, 'samples')} samples, not 5")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
