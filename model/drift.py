#!/usr/bin/env python3
"""The master current's drift with temperature after calibration, with the trim frozen

At the corner's process, supply and resistor and capacitor models, with its temperature replaced:
the trim sweep and the oscillator runs at 27 C give the model's calibrated code (as model_mc does);
the trim sweep at 0 C and at 70 C then gives the master current at that code. Prints the code, the
current at 27 C, and the drift at 0 C and 70 C in per cent of it. The logic holds the trim after
calibration, so this is the drift that a part calibrated at 27 C shows. Exits non-zero when a
simulation or a figure fails.
"""
import re
from pathlib import Path

from measure import report
from model import mc
from model.temtrim_model import ModelError, drift_pct

CALIBRATION_C = 27
DRIFT_C = (0, 70)


def header_at(text, temp_c):
    """The sample's header with its one .temp line set to temp_c."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise ModelError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp_c:g}"
    return "\n".join(lines) + "\n"


def main():
    root = Path.cwd()
    work, header, netlist = mc.environment()
    vdd = report.environment_float("SIGNOFF_VDD")
    text = Path(header).read_text()
    headers = {}
    for temp in (CALIBRATION_C, *DRIFT_C):
        headers[temp] = work / f"header_{temp}c.spice"
        headers[temp].write_text(header_at(text, temp))

    currents, copy_match = mc.trim_sweep(root, work, headers[CALIBRATION_C], netlist, f"trim_{CALIBRATION_C}c")
    timings = mc.oscillator_timings(root, work, headers[CALIBRATION_C], netlist, vdd)
    code, _, _ = mc.sample_channel(currents, copy_match, timings).calibrate()
    # the current that the trim sweep read at the frozen code, at each temperature
    reference = float(currents[code])
    figures = {"code": code, "trimmed_27c_ua": reference}
    for temp in DRIFT_C:
        frozen, _ = mc.trim_sweep(root, work, headers[temp], netlist, f"trim_{temp}c")
        figures[f"drift_{temp}c_pct"] = drift_pct(float(frozen[code]), reference)
    report.emit(figures)


if __name__ == "__main__":
    mc.run(main, "model_drift")
