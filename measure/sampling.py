"""Sample instants taken from the clock, and the held samples."""

import numpy

from measure import MeasureError


def falling_crossings(time, clock, level):
    """Times at which `clock` falls through `level`, linearly interpolated."""
    above = clock > level
    edges = numpy.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = clock[edges], clock[edges + 1]
    fraction = (start - level) / (start - stop)
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def held_samples(time, clock, signal, level, delay, count, after, period):
    """`count` values of `signal` taken `delay` after the clock's falling crossings that follow `after`.

    The crossings must be one `period` apart within 5 %, so a missing or extra edge fails.
    """
    instants = falling_crossings(time, clock, level)
    instants = instants[instants >= after][:count]
    if len(instants) < count:
        raise MeasureError(f"found {len(instants)} falling clock edges after {after * 1e9:.3f} ns, "
                           f"need {count}")
    spacing = numpy.diff(instants)
    if numpy.any(numpy.abs(spacing - period) > 0.05 * period):
        worst = spacing[numpy.argmax(numpy.abs(spacing - period))]
        raise MeasureError(f"clock edges {worst * 1e12:.1f} ps apart, expected {period * 1e12:.1f} ps")
    taken = instants + delay
    if taken[-1] > time[-1]:
        raise MeasureError("record ends before the last sample instant")
    return instants, numpy.interp(taken, time, signal)


def average(time, signal, start, stop):
    """Time average of `signal` over [start, stop], trapezoidal on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the record")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, signal)
    return numpy.trapezoid(values, points) / (stop - start)
