"""Harmonics of a tone and the SFDR of a coherent record."""

import cmath
import math

import numpy

from measure import MeasureError

POINTS_PER_PERIOD = 256


def phasors(time, signal, frequency, harmonics, periods):
    """Complex amplitudes of the first `harmonics` harmonics over the last whole `periods` periods.

    The waveform is resampled on a uniform grid and taken through a rectangular DFT,
    which is exact for a periodic signal. Index k holds harmonic k (index 0 is DC).
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("tone frequency and period count must be positive")
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise MeasureError(f"record of {(stop - time[0]) * 1e9:.3f} ns is shorter than {periods} periods")
    points = POINTS_PER_PERIOD * periods
    if harmonics * periods >= points // 2:
        raise MeasureError("too many harmonics for the resampling grid")
    grid = start + numpy.arange(points) * (span / points)
    values = numpy.interp(grid, time, signal)
    spectrum = numpy.fft.rfft(values) / points
    result = [spectrum[0].real]
    for harmonic in range(1, harmonics + 1):
        result.append(2 * spectrum[harmonic * periods] * cmath.exp(-2j * math.pi * harmonic * periods * start / span))
    return result


def distortion(tone):
    """HD2 and HD3 in dBc, and the phase of HD3 against the fundamental's third power, in degrees."""
    fundamental = abs(tone[1])
    if fundamental == 0:
        raise MeasureError("fundamental is zero")
    phase = math.degrees(cmath.phase(tone[3]) - 3 * cmath.phase(tone[1]))
    phase = (phase + 180) % 360 - 180
    if phase == -180:
        phase = 180.0
    return {
        "hd2_dbc": 20 * math.log10(max(abs(tone[2]), 1e-300) / fundamental),
        "hd3_dbc": 20 * math.log10(max(abs(tone[3]), 1e-300) / fundamental),
        "hd3_phase_deg": phase,
    }


def sfdr(samples, fundamental_bin):
    """SFDR of a coherent record: the fundamental's bin over the largest other bin, DC excluded."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < fundamental_bin < count // 2:
        raise MeasureError(f"{count} samples can't hold bin {fundamental_bin}")
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    signal = power[fundamental_bin]
    if signal == 0:
        raise MeasureError("fundamental bin is empty")
    others = power.copy()
    others[0] = 0
    others[fundamental_bin] = 0
    spur_bin = int(numpy.argmax(others))
    spur = max(others[spur_bin], 1e-300 * signal)

    def folded(harmonic):
        return abs((harmonic * fundamental_bin + count // 2) % count - count // 2)

    def dbc(bin_index):
        return 10 * math.log10(max(power[bin_index], 1e-300 * signal) / signal)

    return {
        "sfdr_dbc": 10 * math.log10(signal / spur),
        "spur_bin": spur_bin,
        "hd2_dbc": dbc(folded(2)),
        "hd3_dbc": dbc(folded(3)),
        "amplitude_v": 2 * math.sqrt(signal) / count,
    }
