"""Least-squares fits of the model's parameters: polynomials, block responses and the source nodes' capacitances."""

import math

import numpy

from measure import MeasureError


def _finite(name, *arrays):
    for array in arrays:
        if not numpy.all(numpy.isfinite(array)):
            raise MeasureError(f"{name}: data is not finite")


def polynomial(x, y, powers, tolerance):
    """Coefficients of sum(c_k x^k) over the given powers, in the order given.

    The fit fails when its largest residual exceeds `tolerance` (in the unit of y), so a curve
    that the powers can't follow is not passed on to the model.
    """
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    _finite("polynomial fit", x, y)
    if len(x) != len(y) or len(x) < 2 * len(powers):
        raise MeasureError(f"polynomial fit: {len(x)} points for {len(powers)} coefficients")
    basis = numpy.column_stack([x ** power for power in powers])
    coefficients, *_ = numpy.linalg.lstsq(basis, y, rcond=None)
    residual = numpy.max(numpy.abs(basis @ coefficients - y))
    if not residual <= tolerance:
        raise MeasureError(f"polynomial fit of powers {list(powers)}: residual {residual:.3g} "
                           f"over {tolerance:.3g}")
    return [float(value) for value in coefficients]


def linear(name, columns, y, tolerance):
    """Coefficients of sum(c_k column_k), for a fit in more than one variable.

    Like polynomial(), the fit fails when its largest residual exceeds `tolerance`.
    """
    columns = [numpy.asarray(column, dtype=float) for column in columns]
    y = numpy.asarray(y, dtype=float)
    _finite(name, y, *columns)
    if any(len(column) != len(y) for column in columns) or len(y) < 2 * len(columns):
        raise MeasureError(f"{name}: {len(y)} points for {len(columns)} coefficients")
    basis = numpy.column_stack(columns)
    coefficients, *_ = numpy.linalg.lstsq(basis, y, rcond=None)
    residual = numpy.max(numpy.abs(basis @ coefficients - y))
    if not residual <= tolerance:
        raise MeasureError(f"{name}: residual {residual:.3g} over {tolerance:.3g}")
    return [float(value) for value in coefficients]


def _in_band(name, frequency, response, band):
    """The points of a response inside the band, at least six of them, all finite."""
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    _finite(name, frequency, response.real, response.imag)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if numpy.count_nonzero(inside) < 6:
        raise MeasureError(f"{name}: fewer than 6 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return frequency, response, inside


def _check_response(name, response, fitted, inside, tolerance):
    error = numpy.max(numpy.abs(fitted[inside] / response[inside] - 1))
    if not error <= tolerance:
        raise MeasureError(f"{name}: fit differs from the response by {error:.3g} in the band")


def pole_zero(frequency, response, band, tolerance=0.02):
    """Gain and time constants of g (1 + s tau_zero) / (1 + s tau_pole).

    A negative tau_zero is a right-half-plane zero, as a drain's gate-drain capacitance makes.
    """
    frequency, response, inside = _in_band("pole-zero fit", frequency, response, band)
    s = 2j * math.pi * frequency[inside]
    h = response[inside]
    # H = g + (g tau_zero) s - tau_pole s H
    columns = numpy.column_stack([numpy.ones_like(h), s, -s * h])
    basis = numpy.concatenate([columns.real, columns.imag])
    target = numpy.concatenate([h.real, h.imag])
    (gain, product, tau_pole), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if gain == 0:
        raise MeasureError("pole-zero fit: no gain")
    tau_zero = product / gain
    if not (tau_pole > 0 and abs(tau_zero) < tau_pole):
        raise MeasureError(f"pole-zero fit: pole {tau_pole:.3g} s, zero {tau_zero:.3g} s")
    s = 2j * math.pi * frequency
    fitted = gain * (1 + s * tau_zero) / (1 + s * tau_pole)
    _check_response("pole-zero fit", response, fitted, inside, tolerance)
    return float(gain), float(tau_pole), float(tau_zero)


def biquad(frequency, response, band, tolerance=0.02):
    """Gain and coefficients of g (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), as (g, n1, n2, d1, d2).

    The numerator may have either sign, as a drain's gate-drain capacitance gives a right-half-plane
    zero. A response with one pole in the band leaves the second root of the denominator wherever
    the fit puts it, so a root in the right half-plane or beyond ten times the band's top frequency
    gives way to one pole and one zero, with n2 = d2 = 0.
    """
    frequency, response, inside = _in_band("biquad fit", frequency, response, band)
    # s in units of 10 ps keeps the columns of one size; each row is divided by the response, so
    # the fit weighs relative error evenly across the band
    scale = 1e-11
    s = 2j * math.pi * frequency[inside] * scale
    h = response[inside]
    # H = g + (g n1) s + (g n2) s^2 - d1 s H - d2 s^2 H
    columns = numpy.column_stack([numpy.ones_like(h), s, s * s, -s * h, -s * s * h]) / h[:, None]
    basis = numpy.concatenate([columns.real, columns.imag])
    target = numpy.concatenate([numpy.ones(len(h)), numpy.zeros(len(h))])
    (gain, first, second, d1, d2), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if gain == 0:
        raise MeasureError("biquad fit: no gain")
    n1, n2 = first / gain * scale, second / gain * scale ** 2
    d1, d2 = d1 * scale, d2 * scale ** 2
    roots = numpy.roots([d2, d1, 1.0])
    if not (d2 > 0 and numpy.all(roots.real < 0) and numpy.all(abs(roots) <= 20 * math.pi * band[1])):
        gain, pole, zero = pole_zero(frequency, response, band, tolerance)
        return gain, zero, 0.0, pole, 0.0
    s = 2j * math.pi * frequency
    fitted = gain * (1 + n1 * s + n2 * s * s) / (1 + d1 * s + d2 * s * s)
    _check_response("biquad fit", response, fitted, inside, tolerance)
    return float(gain), float(n1), float(n2), float(d1), float(d2)


def high_pass(frequency, response, band, tolerance=0.02):
    """Gain above the corner and time constant of g s tau / (1 + s tau)."""
    frequency, response, inside = _in_band("high-pass fit", frequency, response, band)
    s = 2j * math.pi * frequency[inside]
    h = response[inside]
    # H = (g tau) s - tau s H, each row over H so that relative error weighs evenly
    columns = numpy.column_stack([s, -s * h]) / h[:, None]
    basis = numpy.concatenate([columns.real, columns.imag])
    target = numpy.concatenate([numpy.ones(len(h)), numpy.zeros(len(h))])
    (product, tau), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if not (tau > 0 and product > 0):
        raise MeasureError(f"high-pass fit: gain times tau {product:.3g} s, tau {tau:.3g} s")
    s = 2j * math.pi * frequency
    _check_response("high-pass fit", response, product * s / (1 + s * tau), inside, tolerance)
    return float(product / tau), float(tau)


def gate_line(frequency, gate, source, current, band, tolerance=0.02):
    """Capacitance of a gate line to AC ground and to each of two drains that move together.

    `current` flows into the line, which is driven to `gate` while the drains follow to `source`:
    I = s (c_line gate + 2 c_drain (gate - source)). Returns (c_line, c_drain).
    """
    frequency, current, inside = _in_band("gate line fit", frequency, current, band)
    gate = numpy.asarray(gate, dtype=complex)
    source = numpy.asarray(source, dtype=complex)
    _finite("gate line fit", gate.real, gate.imag, source.real, source.imag)
    s = 2j * math.pi * frequency
    columns = numpy.column_stack([s * gate, 2 * s * (gate - source)])[inside]
    h = current[inside]
    basis = numpy.concatenate([columns.real, columns.imag]) / numpy.concatenate([abs(h), abs(h)])[:, None]
    target = numpy.concatenate([h.real, h.imag]) / numpy.concatenate([abs(h), abs(h)])
    (line, drain), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if not (line > 0 and drain > 0):
        raise MeasureError(f"gate line fit: {line:.3g} F to ground, {drain:.3g} F to each drain")
    fitted = s * (line * gate + 2 * drain * (gate - source))
    _check_response("gate line fit", current, fitted, inside, tolerance)
    return float(line), float(drain)


def source_nodes(frequency, common, difference, conductance, band, tolerance=0.02):
    """Capacitances of the pair's two source nodes, from their common-mode and differential responses.

    Each side's source node y takes the pair's current against its gate g and its drain b,
    the tail's against the tails' shared gate v, and the degeneration resistor's:
      (c_source + c_tail) y' + c_bypass (y - y~)' + c_gate (y - g)' + c_drain (y - b)' - c_tail v'
        = -g_node y + g_pair g + g_drain b - g_tail v - (y - y~) / r
    with g_node = g_pair + g_drain - g_tail_source, where g_drain is the pair's source-drain
    conductance. `common` is (source / gate, drain / gate, v / source) for a common-mode input,
    `difference` is (source / gate, output / gate) for a differential one, the output being the
    second side's drain less the first's, or None when the sources are joined. `conductance` holds
    g_pair, g_drain, g_tail_source, g_tail, c_tail and r (None when joined). Returns (c_source,
    c_bypass, c_gate, c_drain), with c_bypass zero when joined.
    """
    g_pair, g_drain, g_tail_source, g_tail, c_tail, resistance = conductance
    g_node = g_pair + g_drain - g_tail_source
    frequency, source, inside = _in_band("source node fit", frequency, common[0], band)
    responses = [numpy.asarray(response, dtype=complex) for response in (*common[1:], *(difference or ()))]
    _finite("source node fit", *[part for response in responses for part in (response.real, response.imag)])
    s = 2j * math.pi * frequency
    drain, bias = responses[0], responses[1]

    # common mode: c (s (c_source + c_gate + c_drain + c_tail (1 - v/c)) + g_node + g_tail v/c)
    #   = g (g_pair + s c_gate) + (g_drain + s c_drain) b
    rows = [numpy.column_stack([source * s, 0 * s, (source - 1) * s, (source - drain) * s]) / source[:, None]]
    targets = [(g_pair + g_drain * drain - source * (g_node + g_tail * bias + s * c_tail * (1 - bias))) / source]
    if difference is not None:
        if resistance is None or not resistance > 0:
            raise MeasureError("source node fit: a differential response needs the degeneration resistor")
        split, output = responses[2], responses[3]
        # difference: d (s (c_source + 2 c_bypass + c_gate + c_drain + c_tail) + g_node + 2 / r)
        #   = g (g_pair + s c_gate) - (g_drain + s c_drain) o
        rows.append(numpy.column_stack([split * s, 2 * split * s, (split - 1) * s, (split + output) * s]) / split[:, None])
        targets.append((g_pair - g_drain * output - split * (g_node + 2 / resistance + s * c_tail)) / split)
    basis = numpy.concatenate([row[inside] for row in rows])
    target = numpy.concatenate([value[inside] for value in targets])
    if difference is None:
        basis = basis[:, [0, 2, 3]]
    solution, *_ = numpy.linalg.lstsq(numpy.concatenate([basis.real, basis.imag]),
                                      numpy.concatenate([target.real, target.imag]), rcond=None)
    if difference is None:
        solution = numpy.insert(solution, 1, 0.0)
    c_source, c_bypass, c_gate, c_drain = (float(value) for value in solution)
    if not (c_source > 0 and c_bypass >= 0 and c_gate >= 0 and c_drain >= 0):
        raise MeasureError(f"source node fit: {c_source:.3g} F to the supplies, {c_bypass:.3g} F between, "
                           f"{c_gate:.3g} F to the gate, {c_drain:.3g} F to the drain")

    fitted = (g_pair + s * c_gate + (g_drain + s * c_drain) * drain) / (
        s * (c_source + c_gate + c_drain + c_tail * (1 - bias)) + g_node + g_tail * bias)
    _check_response("source node fit, common mode", source, fitted, inside, tolerance)
    if difference is not None:
        fitted = (g_pair + s * c_gate - (g_drain + s * c_drain) * output) / (
            s * (c_source + 2 * c_bypass + c_gate + c_drain + c_tail) + g_node + 2 / resistance)
        _check_response("source node fit, differential", split, fitted, inside, tolerance)
    return c_source, c_bypass, c_gate, c_drain
