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
GATE_BAND = (1e9, 1e10)
LOAD_SPREAD = 1e-3  # spread of the load resistance over the common-mode sweep
NODE_MARGIN = 0.02  # volts past the source nodes' swing in the differential sweep, for the DC fits
PAIR_TERMS = [(i, j) for j in range(7) for i in range(7 - j)]  # x^i z^j, to the sixth degree
PAIR_TOLERANCE = 1e-6  # amperes
TAIL_TOLERANCE = 1e-6
GATE_TOLERANCE = 1e-7
SPLIT_TOLERANCE = 2e-4  # volts
TAIL_C_TOLERANCE = 2e-15  # farads
JOINED_OHM = 1.0  # degeneration below which the source nodes count as one
SAMPLE_DELAY = 100e-12

# the pedestal deck's staircase: eleven levels from -0.25 to 0.25 V at the pins, stepped every
# 750 ps from 590 ps in 20 ps; the fit takes the nine within full scale
PEDESTAL_LEVELS = 11
PEDESTAL_FITTED = range(1, 10)
PEDESTAL_FIRST_STEP = 590e-12
PEDESTAL_SPACING = 750e-12
PEDESTAL_RAMP = 20e-12
SWITCH_GATE_PHASES = 8


def _input_sweep(path):
    """A DC sweep of the input buffer deck: the swept value and each node, as named."""
    scale, columns = waveform.read(path, 7)
    names = ("inp", "inn", "sourcep", "sourcen", "bufp", "bufn", "supply")
    return scale, dict(zip(names, columns))


def _levels(folder, stem):
    """The files STEM_LEVEL.dat of a deck's runs at several levels, by level."""
    found = {}
    for path in pathlib.Path(folder).glob(f"{stem}_*.dat"):
        match = re.fullmatch(rf"{stem}_(-?[0-9.]+)\.dat", path.name)
        if not match:
            raise MeasureError(f"{path.name}: level not read from the name")
        found[float(match[1])] = path
    return found


def _shifted_sweeps(folder):
    return {level: _input_sweep(path) for level, path in _levels(folder, "input_dc").items()}


def input_buffer(folder):
    """Input network, pair and tails a side with their source nodes, load, and output impedance.

    Currents are in amperes, from the buffer outputs over the load resistor, and voltages are
    offsets from the quiet point.
    """
    folder = pathlib.Path(folder)
    swept, sweep = _input_sweep(folder / "input_dc.dat")
    levels, common = _input_sweep(folder / "input_common_dc.dat")
    inside = numpy.abs(swept) <= INPUT_SPAN
    if numpy.count_nonzero(inside) < 20 or swept.min() > -INPUT_SPAN or swept.max() < INPUT_SPAN:
        raise MeasureError("input_dc.dat: the sweep does not cover the input span")
    quiet = int(numpy.argmin(numpy.abs(swept)))
    if abs(swept[quiet]) > 1e-6:
        raise MeasureError("input_dc.dat: no point at zero input")
    pins = (sweep["inp"] - sweep["inn"])[inside]
    parameters = {}

    # load resistor, from the common-mode sweep, where the supply current is the pair's alone
    load = (common["bufp"] + common["bufn"]) / -common["supply"]
    if not (numpy.all(numpy.isfinite(load)) and load.min() > 0 and load.max() / load.min() - 1 <= LOAD_SPREAD):
        raise MeasureError(f"input_common_dc.dat: load resistance {load.min():.4g} to {load.max():.4g} ohm")
    parameters["load_r"] = resistance = float(numpy.mean(load))

    # quiet point, and the span of each side's source node
    gate_quiet = (sweep["inp"][quiet] + sweep["inn"][quiet]) / 2
    source_quiet = (sweep["sourcep"][quiet] + sweep["sourcen"][quiet]) / 2
    drain_quiet = (sweep["bufp"][quiet] + sweep["bufn"][quiet]) / 2

    def side(data, gate, source, drain):
        """Source-gate voltage, source-drain voltage, current and source node of one half."""
        node = data[source] - source_quiet
        return (data[source] - data[gate] - (source_quiet - gate_quiet),
                data[source] - data[drain] - (source_quiet - drain_quiet), data[drain] / resistance, node)

    positive = side(sweep, "inp", "sourcep", "bufn")
    negative = side(sweep, "inn", "sourcen", "bufp")
    swing = (min(positive[3][inside].min(), negative[3][inside].min()),
             max(positive[3][inside].max(), negative[3][inside].max()))
    node_span = (swing[0] - NODE_MARGIN, swing[1] + NODE_MARGIN)
    common_positive = side(common, "inp", "sourcep", "bufn")
    common_negative = side(common, "inn", "sourcen", "bufp")
    near = (common_positive[3] >= node_span[0]) & (common_positive[3] <= node_span[1])
    if numpy.count_nonzero(near) < 12 or common_positive[3].min() > node_span[0] or common_positive[3].max() < node_span[1]:
        raise MeasureError("input_common_dc.dat: the sweep does not cover the source nodes' span")

    # pair: against its source-gate voltage x and source-drain voltage z, as its body is tied to
    # its source, from the differential sweeps at each common-mode level and the common-mode sweep
    halves = [positive, negative]
    shifted = _shifted_sweeps(folder)
    if sum(level < gate_quiet for level in shifted) < 2 or sum(level > gate_quiet for level in shifted) < 2:
        raise MeasureError(f"differential sweeps at {sorted(shifted)} V, need two either side of {gate_quiet:.3f} V")
    for level, (other, data) in sorted(shifted.items()):
        if len(other) != len(swept) or numpy.any(other != swept):
            raise MeasureError(f"input_dc_{level}.dat: the sweep differs from input_dc.dat")
        halves += [side(data, "inp", "sourcep", "bufn"), side(data, "inn", "sourcen", "bufp")]
    x, z, current = (numpy.concatenate([half[k][inside] for half in halves]
                                       + [common_positive[k][near], common_negative[k][near]]) for k in range(3))
    pair = fit.linear("pair fit", [x ** i * z ** j for i, j in PAIR_TERMS], current, PAIR_TOLERANCE)
    for (i, j), value in zip(PAIR_TERMS, pair):
        parameters[f"pair_i{i}{j}"] = value
    slope, drain_slope = pair[PAIR_TERMS.index((1, 0))], pair[PAIR_TERMS.index((0, 1))]

    # tail: against its source node, where it carries its own pair's current
    tail = fit.polynomial(numpy.concatenate([common_positive[3][near], common_negative[3][near]]),
                          numpy.concatenate([common_positive[2][near], common_negative[2][near]]),
                          range(5), TAIL_TOLERANCE)
    for power, value in enumerate(tail):
        parameters[f"tail_i{power}"] = value

    def tail_current(node):
        return sum(value * node ** power for power, value in enumerate(tail))

    # degeneration resistor, from the current that each tail leaves past its pair
    through = numpy.concatenate([tail_current(positive[3]) - positive[2], tail_current(negative[3]) - negative[2]])[
        numpy.concatenate([inside, inside])]
    split = numpy.concatenate([sweep["sourcep"] - sweep["sourcen"], sweep["sourcen"] - sweep["sourcep"]])[
        numpy.concatenate([inside, inside])]
    (degeneration,) = fit.polynomial(through, split, [1], SPLIT_TOLERANCE)
    joined = degeneration < JOINED_OHM
    parameters["degeneration_r"] = 0.0 if joined else degeneration

    # tails' transconductance from their shared gate
    offset, gate_sweep = _input_sweep(folder / "tail_gate_dc.dat")
    lost = [tail_current(half[3]) - half[2] for half in (side(gate_sweep, "inp", "sourcep", "bufn"),
                                                         side(gate_sweep, "inn", "sourcen", "bufp"))]
    if offset.min() > -0.005 or offset.max() < 0.005:
        raise MeasureError("tail_gate_dc.dat: the sweep does not cover 5 mV either way")
    parameters["tail_gate"] = fit.polynomial(numpy.concatenate([offset, offset]), numpy.concatenate(lost),
                                             range(4), GATE_TOLERANCE)[1]
    if not parameters["tail_gate"] > 0:
        raise MeasureError(f"tail transconductance {parameters['tail_gate']:.3g} S is not positive")

    # tails' gate-drain capacitance against the source node, from their gate driven at each level
    files = _levels(folder, "tail_gate_ac")
    nodes, capacitances = [], []
    for level, path in sorted(files.items()):
        if not levels.min() <= level <= levels.max():
            raise MeasureError(f"{path.name}: level outside the common-mode sweep")
        frequency, (gate, sourcep, sourcen, current) = waveform.read_complex(path, 4)
        # ngspice gives vtailgate's current from its positive node, the input buffer's gate line
        _, drain = fit.gate_line(frequency, gate, (sourcep + sourcen) / 2, -current, GATE_BAND)
        nodes.append(numpy.interp(level, levels, (common["sourcep"] + common["sourcen"]) / 2) - source_quiet)
        capacitances.append(drain)
    nodes = numpy.array(nodes)
    if len(nodes) < 8 or nodes.min() > swing[0] or nodes.max() < swing[1]:
        raise MeasureError(f"{len(nodes)} tail gate levels, which do not span the source nodes' swing")
    tail_c = fit.polynomial(nodes, capacitances, range(4), TAIL_C_TOLERANCE)
    for power, value in enumerate(tail_c):
        parameters[f"tail_c{power}"] = value

    # pins, shared gate and source nodes in AC
    frequency, (inp, inn, sourcep, sourcen, bufp, bufn) = waveform.read_complex(folder / "input_ac.dat", 6)
    # the source is one volt differential open circuit, so the pins see half of it
    gain, parameters["input_tau"], parameters["input_zero"] = fit.pole_zero(frequency, (inp - inn) / 0.5, POLE_BAND)
    (parameters["input_gain"],) = fit.polynomial(swept[inside], pins, [1], 1e-3)
    if abs(gain / parameters["input_gain"] - 1) > 0.01:
        raise MeasureError(f"input gain {gain:.4f} in AC against {parameters['input_gain']:.4f} in DC")
    difference = ((sourcep - sourcen) / (inp - inn), (bufp - bufn) / (inp - inn))
    common_frequency, (inp_c, inn_c, sourcep_c, sourcen_c, bufp_c, bufn_c, shared) = waveform.read_complex(
        folder / "input_common_ac.dat", 7)
    if len(common_frequency) != len(frequency) or numpy.any(common_frequency != frequency):
        raise MeasureError("input_common_ac.dat: frequencies differ from input_ac.dat")
    source_c = (sourcep_c + sourcen_c) / 2
    if joined:
        # one node carries both tails and both halves, and the other hangs on it through the
        # degeneration resistor and bypass, so it lags; the model's node is the leading one
        top = int(numpy.argmax(frequency * (frequency <= LOOP_BAND[1])))
        source_c = sourcep_c if abs(sourcep_c[top]) >= abs(sourcen_c[top]) else sourcen_c
    share, tau = fit.high_pass(frequency, shared / source_c, LOOP_BAND)
    parameters["bias_g"] = 2 * tail_c[0] / (share * tau)
    parameters["bias_c"] = tau * parameters["bias_g"] - 2 * tail_c[0]
    if not parameters["bias_c"] > 0:
        raise MeasureError(f"tails' gate line: {share:.3g} of the source nodes, which their capacitance can't give")
    gate_c = (inp_c + inn_c) / 2
    s = 2j * math.pi * frequency
    conductance = (slope, drain_slope, tail[1], parameters["tail_gate"], tail_c[0], None if joined else degeneration)
    capacitances = fit.source_nodes(
        frequency, (source_c / gate_c, (bufp_c + bufn_c) / 2 / gate_c, share * s * tau / (1 + s * tau)),
        None if joined else difference, conductance, LOOP_BAND)
    for name, value in zip(("source_c", "bypass_c", "gate_c", "drain_c"), capacitances):
        parameters[name] = value

    # load: output over the pair's drive, R (I_n - I_p), where each half's source-drain voltage
    # takes the other side's output
    drive = resistance * (slope * (inp - inn - (sourcep - sourcen)) - drain_slope * (sourcep - sourcen + bufp - bufn))
    gain, *shape = fit.biquad(frequency, (bufp - bufn) / drive, POLE_BAND)
    parameters.update(zip(("load_num1", "load_num2", "load_den1", "load_den2"), shape))
    if abs(gain - 1) > 0.02:
        raise MeasureError(f"load gain {gain:.4f} in AC against the pair's drive")
    output_common = ((sweep["bufp"] + sweep["bufn"]) / 2)[inside]
    for power, value in zip((0, 2, 4), fit.polynomial(pins, output_common, [0, 2, 4], 2e-5)):
        parameters[f"common_c{power}"] = value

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


def sampler(folder, centre):
    """Switch conductance, hold capacitance, hold-mode coupling and leakage against the hold level."""
    kinds = ("admittance", "near", "far", "leak")
    files = {kind: _levels(folder, f"sampler_{kind}") for kind in kinds}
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
