"""Measurements of the track-and-hold benches."""

import sys


class MeasureError(Exception):
    """A waveform or figure that can't be measured."""


def report(label, compute):
    """Print the figures that `compute` returns as 'name = value', or its error; the exit code."""
    try:
        figures = compute()
    except (MeasureError, ValueError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
