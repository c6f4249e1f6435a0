"""Print figures for signoff and fail loudly"""
import math
import os
import re
import sys

from measure.waves import MeasureError


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None


def one_number(text, pattern, what):
    """The one finite number that text prints on a line matching pattern (its group), or an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {found[0]}, not a finite number")
    return value


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
