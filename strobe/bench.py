"""Figure printing and exit status of the command benches."""
import sys

import numpy as np

from strobe.measure import MeasurementError
from strobe.spice import SimulationError

KNOWN_ERRORS = (SimulationError, MeasurementError, OSError, ValueError)


def show(figures, out=None):
    """Print FIGURES as `name = value` lines; a figure that is not finite raises."""
    out = out or sys.stdout
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            print(f"{name} = {value}", file=out)
            continue
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=out)


def main(name, run, errors=()):
    """Call run(figures), which fills the dict it is given, and print the figures.

    On one of the known errors, or one of ERRORS, the figures found so far go to
    stderr with the error, and the bench exits with status 1.
    """
    figures = {}
    try:
        run(figures)
        show(figures)
    except KNOWN_ERRORS + tuple(errors) as error:
        for figure, value in figures.items():
            print(f"found before the failure: {figure} = {value}", file=sys.stderr)
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
