"""Least-squares fits of the model's parameters: polynomials, a pole with a zero, and the degeneration loop."""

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


def degeneration(frequency, ratio, band, tolerance=0.02):
    """Loop gain t1 and time constants tau_z, tau_g of a source-degenerated pair.

    `ratio` is the source node over the gate, S / G = (t1 + s tau_g) / (1 + t1 + s (tau_z + tau_g)),
    where tau_z is the degeneration resistor times the source node's capacitance and tau_g the
    same resistor times the gate-source capacitance.
    """
    frequency, ratio, inside = _in_band("degeneration fit", frequency, ratio, band)
    omega = 2 * math.pi * frequency[inside]
    h = ratio[inside]
    # t1 (H - 1) + tau_z (j w H) + tau_g (j w (H - 1)) = -H
    columns = numpy.column_stack([h - 1, 1j * omega * h, 1j * omega * (h - 1)])
    basis = numpy.concatenate([columns.real, columns.imag])
    target = numpy.concatenate([-h.real, -h.imag])
    (t1, tau_z, tau_g), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if not (t1 > 0 and tau_z > 0 and tau_g >= 0):
        raise MeasureError(f"degeneration fit: t1 {t1:.3g}, tau_z {tau_z:.3g} s, tau_g {tau_g:.3g} s")
    s = 2j * math.pi * frequency
    fitted = (t1 + s * tau_g) / (1 + t1 + s * (tau_z + tau_g))
    _check_response("degeneration fit", ratio, fitted, inside, tolerance)
    return float(t1), float(tau_z), float(tau_g)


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
