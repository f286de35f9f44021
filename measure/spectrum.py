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
    start, span, values = _resampled(time, signal, frequency, periods)
    points = len(values)
    if harmonics * periods >= points // 2:
        raise MeasureError("too many harmonics for the resampling grid")
    spectrum = numpy.fft.rfft(values) / points
    result = [spectrum[0].real]
    for harmonic in range(1, harmonics + 1):
        result.append(2 * spectrum[harmonic * periods] * cmath.exp(-2j * math.pi * harmonic * periods * start / span))
    return result


def detrended_tone(time, signal, frequency, periods):
    """The tone's amplitude and the mean level over the last whole `periods` periods, fitted with a straight line.

    A ramp of D across the window leaks D / (pi k) into bin k of a rectangular DFT, which can
    hide a tone far below the drift of a held node when the window holds few periods.
    """
    _, _, values = _resampled(time, signal, frequency, periods)
    phase = 2 * math.pi * periods * numpy.arange(len(values)) / len(values)
    ramp = numpy.linspace(-0.5, 0.5, len(values))
    basis = numpy.column_stack([numpy.ones_like(ramp), ramp, numpy.cos(phase), numpy.sin(phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[2], coefficients[3]), float(coefficients[0])


def _resampled(time, signal, frequency, periods):
    """The window's start, its span and the signal on a uniform grid of POINTS_PER_PERIOD a period."""
    if frequency <= 0 or periods < 1:
        raise MeasureError("tone frequency and period count must be positive")
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise MeasureError(f"record of {(stop - time[0]) * 1e9:.3f} ns is shorter than {periods} periods")
    points = POINTS_PER_PERIOD * periods
    grid = start + numpy.arange(points) * (span / points)
    return start, span, numpy.interp(grid, time, signal)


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


def dbc(samples, fundamental_bin, floor_dbc=-300.0):
    """Power of every bin from DC to Nyquist against the fundamental's bin, in dB."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < fundamental_bin < count // 2:
        raise MeasureError(f"{count} samples can't hold bin {fundamental_bin}")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    signal = power[fundamental_bin]
    if signal == 0 or signal < numpy.max(power[1:]):
        raise MeasureError(f"bin {fundamental_bin} is not the largest tone of the record")
    # empty bins of a noiseless model would give minus infinity
    return numpy.maximum(10 * numpy.log10(numpy.maximum(power, 1e-300) / signal), floor_dbc)
