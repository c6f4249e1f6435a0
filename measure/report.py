"""Print figures for signoff and fail loudly"""
import os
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


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
