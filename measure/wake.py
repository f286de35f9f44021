"""Wake-up time from the held samples, and the nets beyond the rails around power-down."""

import numpy

from measure import MeasureError, sampling

# RAIL CHECK NETS
# Every net that the schematics name, flattened as the wake bench saves them. Magic's floating metal
# islands and the kit devices' own nodes are left out.
PINS = ("enable", "inp", "inn", "clk", "ibias", "outp", "outn")
INSTANCE = "xdut."
INNER_NETS = (
    "vbpi", "bufp_driver", "bufn_driver", "bufp", "bufn", "phi_driver", "phib_driver", "phi", "phib",
    "holdp", "holdn", "holdp_follower", "holdn_follower", "outp_follower", "outn_follower",
    "xbias.enableb", "xbias.reference", "xbias.nbias",
    "xinput.centre", "xinput.sourcep", "xinput.sourcen",
    "xclock.disable", "xclock.clkb", "xclock.stack", "xclock.phione", "xclock.phitwo", "xclock.phibpass",
    "xclock.phibone",
    "xoutput.drainp", "xoutput.drainn",
)
RAIL_NETS = PINS + tuple(INSTANCE + name for name in INNER_NETS)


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


def beyond_rails(vectors, vdd, start, stop, nets=RAIL_NETS):
    """The largest rise above VDD and dip below VSS of any of `nets` over [start, stop), with the nets."""
    if not nets:
        raise MeasureError("no net to check")
    missing = [name for name in nets if vectors.get(name, ("",))[0] != "voltage"]
    if missing:
        raise MeasureError(f"no voltage of {', '.join(missing)} in the raw file")
    time = vectors["time"][1]
    inside = (time >= start) & (time < stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    above, below = (-numpy.inf, None), (-numpy.inf, None)
    for name in nets:
        window = vectors[name][1][inside]
        above = max(above, (float(window.max()) - vdd, name), key=lambda pair: pair[0])
        below = max(below, (-float(window.min()), name), key=lambda pair: pair[0])
    return above, below
