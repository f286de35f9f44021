"""Noise densities from ngspice .noise: integration, levels and the thermal noise of a resistor."""

import math

import numpy

from measure import MeasureError

BOLTZMANN = 1.380649e-23


def check_spectrum(frequency, density):
    if len(frequency) < 2:
        raise MeasureError(f"noise spectrum holds {len(frequency)} points")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must be positive and strictly increasing")
    if numpy.any(density <= 0):
        raise MeasureError("noise density must be positive")


def integrated_rms(frequency, density):
    """RMS of a density in units per root hertz, integrated over the whole grid.

    Each interval is taken as a power law between its end points, which is exact for a flat
    density, a pole's skirt and a 1/f corner alike.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    power = density ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = numpy.log(power[1:] / power[:-1]) / numpy.log(ratio)
    rising = slope + 1
    inverse = numpy.abs(rising) < 1e-9
    safe = numpy.where(inverse, 1.0, rising)
    pieces = numpy.where(inverse,
                         power[:-1] * frequency[:-1] * numpy.log(ratio),
                         power[:-1] * frequency[:-1] * (ratio ** safe - 1) / safe)
    return math.sqrt(numpy.sum(pieces))


def level_at(frequency, values, at):
    """Value at frequency `at`, interpolated on a logarithmic frequency axis."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at / 1e6:g} MHz lies outside {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz")
    return float(numpy.interp(math.log(at), numpy.log(frequency), values))


def thermal_ratio(frequency, density, resistance, kelvin):
    """Mean noise power of a resistor's density over 4kTR."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    if resistance <= 0 or kelvin <= 0:
        raise MeasureError("resistance and temperature must be positive")
    return float(numpy.mean(density ** 2)) / (4 * BOLTZMANN * kelvin * resistance)


def sampled_rms(capacitance, kelvin, sides=2):
    """kT/C noise of `sides` equal hold capacitors, taken together as a differential voltage."""
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("capacitance and temperature must be positive")
    return math.sqrt(sides * BOLTZMANN * kelvin / capacitance)
