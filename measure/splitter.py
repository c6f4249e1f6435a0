"""Figures of the drawn splitter's own testbench"""
import sys

from measure import waves

BITS = 12
TAPS = tuple(range(11, 3, -1))
INPUT_A = 10e-6
INPUT_TOLERANCE = 0.2


def figures(table):
    taps = waves.column(table, "tap")
    inputs = waves.column(table, "input_current")
    outputs = waves.column(table, "tap_current")
    numbers = [int(round(tap)) for tap in taps]
    if any(abs(tap - number) > 1e-6 for tap, number in zip(taps, numbers)):
        raise waves.MeasureError(f"tap numbers are not whole: {list(taps)}")
    if sorted(numbers) != sorted(TAPS):
        raise waves.MeasureError(f"expected taps {TAPS[0]} down to {TAPS[-1]}, got {numbers}")

    # refuse a dead bench mirror, which would still give plausible ratios
    for tap, current in zip(numbers, inputs):
        if abs(current / INPUT_A - 1) > INPUT_TOLERANCE:
            raise waves.MeasureError(f"input is {1e6 * current:.3g} uA at tap {tap}, not near 10 uA")

    errors = {tap: waves.tap_error_pct(out, inp, tap, BITS) for tap, inp, out in zip(numbers, inputs, outputs)}
    for tap in TAPS:
        print(f"splitter: tap {tap} error {errors[tap]:+.3f} %", file=sys.stderr)
    result = {f"err{tap}_pct": errors[tap] for tap in TAPS}
    result["tap_worst_pct"] = waves.worst(errors.values())
    result["input_ua"] = 1e6 * float(inputs.mean())
    return result
