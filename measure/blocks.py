"""The model's parameters, fitted from the block simulations in a run folder.

Each function reads the files that one deck of benches/model writes and returns parameters
named as in model/track_hold.sv, in lower case, in volts, amperes, siemens, farads and seconds.
"""

import math
import pathlib
import re

import numpy

from measure import MeasureError, fit, sampling, waveform

INPUT_SPAN = 0.3  # differential volts at the pins either way, 1.5 times full scale
HOLD_SPAN = 0.15  # volts either side of the hold common mode, past the 0.07 V swing a side
LOOP_BAND = (1e8, 8e9)
POLE_BAND = (1e8, 6e9)
UNDEGENERATED = 0.01  # loop gain below which the pair counts as having no degeneration
SAMPLE_DELAY = 100e-12

# the pedestal deck's staircase: eleven levels from -0.25 to 0.25 V at the pins, stepped every
# 750 ps from 590 ps in 20 ps; the fit takes the nine within full scale
PEDESTAL_LEVELS = 11
PEDESTAL_FITTED = range(1, 10)
PEDESTAL_FIRST_STEP = 590e-12
PEDESTAL_SPACING = 750e-12
PEDESTAL_RAMP = 20e-12
SWITCH_GATE_PHASES = 8


def input_buffer(folder):
    folder = pathlib.Path(folder)
    _, (source, pins, degeneration, bufp, bufn) = waveform.read(folder / "input_dc.dat", 5)
    drive = source / 2
    inside = numpy.abs(drive) <= INPUT_SPAN
    if numpy.count_nonzero(inside) < 20 or drive.min() > -INPUT_SPAN or drive.max() < INPUT_SPAN:
        raise MeasureError("input_dc.dat: the sweep does not cover the input span")
    drive, pins, degeneration = drive[inside], pins[inside], degeneration[inside]
    output = (bufp - bufn)[inside]
    common = ((bufp + bufn) / 2)[inside]

    # static parts: pins, pair and load, degeneration node, common mode
    parameters = {}
    (parameters["input_gain"],) = fit.polynomial(drive, pins, [1], 1e-3)
    gate_source = pins - degeneration
    pair = fit.polynomial(gate_source, output, [1, 3, 5, 7], 3e-5)
    node = fit.polynomial(output, degeneration, [1, 3, 5], 2e-5)
    common_mode = fit.polynomial(pins, common, [0, 2, 4], 2e-5)
    for index, power in enumerate((1, 3, 5, 7)):
        parameters[f"drive_d{power}"] = pair[index]
    for index, power in enumerate((1, 3, 5)):
        parameters[f"degeneration_q{power}"] = node[index]
    for index, power in enumerate((0, 2, 4)):
        parameters[f"common_c{power}"] = common_mode[index]

    # dynamics: input pole, degeneration loop and load
    frequency, (pins_ac, degeneration_ac, output_ac) = waveform.read_complex(folder / "input_ac.dat", 3)
    # the source is one volt differential open circuit, so the pins see half of it
    gain, parameters["input_tau"], parameters["input_zero"] = fit.pole_zero(frequency, pins_ac / 0.5, POLE_BAND)
    if abs(gain / parameters["input_gain"] - 1) > 0.01:
        raise MeasureError(f"input gain {gain:.4f} in AC against {parameters['input_gain']:.4f} in DC")
    loop_gain = parameters["drive_d1"] * parameters["degeneration_q1"]
    if abs(loop_gain) < UNDEGENERATED:
        # a pair whose sources are joined has no source node to step
        parameters["tau_z"] = parameters["tau_g"] = 0.0
    else:
        t1, parameters["tau_z"], parameters["tau_g"] = fit.degeneration(
            frequency, degeneration_ac / pins_ac, LOOP_BAND)
        if abs(t1 / loop_gain - 1) > 0.03:
            raise MeasureError(f"loop gain {t1:.4f} in AC against {loop_gain:.4f} in DC")
    gain, *shape = fit.biquad(frequency, output_ac / (pins_ac - degeneration_ac), POLE_BAND)
    parameters.update(zip(("load_num1", "load_num2", "load_den1", "load_den2"), shape))
    if abs(gain / parameters["drive_d1"] - 1) > 0.02:
        raise MeasureError(f"pair gain {gain:.4f} in AC against {parameters['drive_d1']:.4f} in DC")

    # output impedance of one side, sampler in hold
    frequency, (impedance,) = waveform.read_complex(folder / "output_impedance.dat", 1)
    parameters["buffer_r"], *shape = fit.biquad(frequency, impedance, POLE_BAND)
    parameters.update(zip(("buffer_num1", "buffer_num2", "buffer_den1", "buffer_den2"), shape))
    if not parameters["buffer_r"] > 0:
        raise MeasureError(f"buffer output resistance {parameters['buffer_r']:.3g} ohm is not positive")
    return parameters


def output_buffer(folder, centre):
    folder = pathlib.Path(folder)
    hold, (output,) = waveform.read(folder / "output_dc.dat", 1)
    inside = numpy.abs(hold - centre) <= HOLD_SPAN
    if numpy.count_nonzero(inside) < 20:
        raise MeasureError("output_dc.dat: the sweep does not cover the hold span")
    coefficients = fit.polynomial(hold[inside] - centre, output[inside], [0, 1, 2, 3], 2e-4)
    parameters = {f"output_o{power}": value for power, value in enumerate(coefficients)}
    frequency, (response,) = waveform.read_complex(folder / "output_ac.dat", 1)
    gain, parameters["output_tau"], parameters["output_zero"] = fit.pole_zero(frequency, response, POLE_BAND)
    if abs(gain / parameters["output_o1"] - 1) > 0.02:
        raise MeasureError(f"output gain {gain:.4f} in AC against {parameters['output_o1']:.4f} in DC")
    return parameters


def _levels(folder, kind):
    found = {}
    for path in pathlib.Path(folder).glob(f"sampler_{kind}_*.dat"):
        match = re.fullmatch(rf"sampler_{kind}_(-?[0-9.]+)\.dat", path.name)
        if not match:
            raise MeasureError(f"{path.name}: level not read from the name")
        found[float(match[1])] = path
    return found


def sampler(folder, centre):
    """Switch conductance, hold capacitance, hold-mode coupling and leakage against the hold level."""
    kinds = ("admittance", "near", "far", "leak")
    files = {kind: _levels(folder, kind) for kind in kinds}
    levels = sorted(level for level in files["admittance"] if abs(level - centre) <= HOLD_SPAN + 1e-9)
    if len(levels) < 8:
        raise MeasureError(f"{len(levels)} sampler levels within {HOLD_SPAN} V of {centre:.3f} V")
    rows = []
    for level in levels:
        if any(level not in files[kind] for kind in kinds):
            raise MeasureError(f"sampler level {level} V lacks one of its files")
        frequency, (track, hold) = waveform.read_complex(files["admittance"][level], 2, rows=1)
        _, (near,) = waveform.read_complex(files["near"][level], 1, rows=1)
        _, (far,) = waveform.read_complex(files["far"][level], 1, rows=1)
        apart, (leak,) = waveform.read(files["leak"][level], 1)
        if len(frequency) != 1 or len(apart) != 2:
            raise MeasureError(f"sampler level {level} V: unexpected point count")
        omega = 2 * math.pi * frequency[0]
        # ngspice gives a source's current into its positive node, so the admittance is -I / V
        rows.append((level, -track[0].real, -track[0].imag / omega, -hold[0].imag / omega,
                     near[0].imag / omega, far[0].imag / omega, leak[0], (leak[1] - leak[0]) / (apart[1] - apart[0])))
    level, conductance, track_c, hold_c, near_c, far_c, leak, off = (numpy.array(column) for column in zip(*rows))
    offset = level - centre
    if numpy.any(conductance <= 0) or numpy.any(track_c <= 0) or numpy.any(hold_c <= 0):
        raise MeasureError("sampler: conductance or capacitance is not positive")
    parameters = {}
    for name, values, tolerance in (("switch_g", conductance, 2e-4), ("track_c", track_c, 2e-16),
                                    ("hold_c", hold_c, 2e-16)):
        for power, value in enumerate(fit.polynomial(offset, values, [0, 1, 2, 3], tolerance)):
            parameters[f"{name}{power}"] = value
    parameters["near_c"] = float(numpy.mean(near_c))
    parameters["far_c"] = float(numpy.mean(far_c))
    parameters["leak_i0"], parameters["leak_i1"] = fit.polynomial(offset, leak, [0, 1], 1e-9)
    parameters["leak_g"] = float(numpy.mean(off))
    return parameters


def switch_gate(folder, vdd):
    """PHI's level at the end of the track phase, from the pedestal deck's clock driver.

    PHI rises above the supply just before it falls, as the clock driver's last stage couples its
    rising input through its gate-drain capacitance, and that is when the held level is set. The
    model's switch is therefore fitted at PHI's highest point in each whole track phase, averaged.
    """
    time, (clock, *_) = waveform.read(pathlib.Path(folder) / "pedestal.dat", 5)
    falling = sampling.falling_crossings(time, clock, vdd / 2)
    rising = sampling.falling_crossings(time, -clock, -vdd / 2)
    peaks = []
    for start in rising:
        after = falling[falling > start]
        if len(after):
            inside = (time >= start) & (time <= after[0])
            peaks.append(clock[inside].max())
    if len(peaks) < SWITCH_GATE_PHASES:
        raise MeasureError(f"pedestal.dat: {len(peaks)} whole track phases, need {SWITCH_GATE_PHASES}")
    return float(numpy.mean(peaks))


def pedestal(folder, vdd, centre):
    """Held level less track level, against the track level, for each side.

    The clock driver's delay moves with the corner, so each level's sample is the last one whose
    whole track phase follows the step and whose sample instant comes before the next step.
    """
    time, (clock, bufp, bufn, holdp, holdn) = waveform.read(pathlib.Path(folder) / "pedestal.dat", 5)
    falling = sampling.falling_crossings(time, clock, vdd / 2)
    rising = sampling.falling_crossings(time, -clock, -vdd / 2)
    instants = []
    for level in PEDESTAL_FITTED:
        step = PEDESTAL_FIRST_STEP + level * PEDESTAL_SPACING
        chosen = None
        for edge in falling:
            before = rising[rising < edge]
            if (len(before) and before[-1] >= step + PEDESTAL_RAMP
                    and edge + SAMPLE_DELAY <= step + PEDESTAL_SPACING):
                chosen = edge
        if chosen is None:
            raise MeasureError(f"pedestal.dat: no whole track phase and sample at level {level}")
        instants.append(chosen + SAMPLE_DELAY)
    instants = numpy.array(instants)
    if instants[-1] > time[-1]:
        raise MeasureError("pedestal.dat: record ends before the last sample")
    # each side is fitted on its own, since the drawn halves' pedestals differ by a few percent at
    # the slow corners
    parameters = {}
    for side, buffer, hold in (("holdp", bufp, holdp), ("holdn", bufn, holdn)):
        track = numpy.interp(instants, time, buffer)
        held = numpy.interp(instants, time, hold)
        for power, value in enumerate(fit.polynomial(track - centre, held - track, [0, 1, 2, 3], 1e-4)):
            parameters[f"{side}_pedestal{power}"] = value
    return parameters
