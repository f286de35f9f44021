"""Slope of a held output."""

import numpy

from measure import MeasureError


def slope(time, signal, start, stop):
    """Least-squares slope of `signal` over [start, stop], in units per second."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 10:
        raise MeasureError(f"only {numpy.count_nonzero(inside)} points between "
                           f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    # the simulator's steps crowd round events, so fit on a uniform grid
    grid = numpy.linspace(start, stop, 1001)
    gradient, _ = numpy.polyfit(grid, numpy.interp(grid, time, signal), 1)
    return gradient


def worst(slopes):
    """The larger magnitude of the given slopes, with the label it came from."""
    if not slopes:
        raise MeasureError("no droop slope measured")
    label = max(slopes, key=lambda name: abs(slopes[name]))
    return label, abs(slopes[label])
