"""Wake-up time from the held samples, and the nets beyond the rails around power-down."""

import numpy

from measure import MeasureError, sampling

# top-level nets of the IP in the benches; every other net of the IP sits under its instance
PINS = ("enable", "inp", "inn", "clk", "ibias", "outp", "outn")
INSTANCE = "xdut."


def settling(instants, samples, start, band, span):
    """Time from `start` to the first sample after which every sample stays within `band` of the last.

    The samples that stay within the band must cover at least `span`, so a record that ends while
    the output still moves fails rather than settling on its own last sample.
    """
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} held samples after the start")
    outside = numpy.nonzero(numpy.abs(samples - samples[-1]) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first >= len(samples) or instants[-1] - instants[first] < span:
        raise MeasureError(f"not settled within {band * 1e3:g} mV for {span * 1e9:g} ns by the end "
                           f"of the record at {instants[-1] * 1e9:.2f} ns")
    return instants[first] - start


def wake_up(time, enable, clock, output, vdd, delay, band, span):
    """Wake-up time, the held samples with their instants, and ENABLE's rise and fall."""
    rises = sampling.falling_crossings(time, -enable, -vdd / 2)
    if len(rises) == 0:
        raise MeasureError("ENABLE never rises")
    start = rises[0]
    falls = sampling.falling_crossings(time, enable, vdd / 2)
    stop = falls[falls > start][0] if numpy.any(falls > start) else time[-1]
    edges = sampling.falling_crossings(time, clock, vdd / 2)
    instants = edges[(edges > start) & (edges + delay <= stop)] + delay
    samples = numpy.interp(instants, time, output)
    return settling(instants, samples, start, band, span), instants, samples, start, stop


def is_net(name):
    """True for a net of the IP, and not a model's internal or thermal node."""
    if "#" in name or name.endswith(".dt"):
        return False
    return name in PINS or name.startswith(INSTANCE)


def beyond_rails(vectors, vdd, start, stop):
    """The largest rise above VDD and dip below VSS of any net of the IP over [start, stop), with the nets."""
    time = vectors["time"][1]
    inside = (time >= start) & (time < stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    above, below = (-numpy.inf, None), (-numpy.inf, None)
    for name, (kind, values) in vectors.items():
        if kind != "voltage" or not is_net(name):
            continue
        window = values[inside]
        above = max(above, (float(window.max()) - vdd, name), key=lambda pair: pair[0])
        below = max(below, (-float(window.min()), name), key=lambda pair: pair[0])
    if above[1] is None:
        raise MeasureError("no net of the IP in the raw file")
    return above, below
