"""Figures that the benches' decks leave to Python, printed as 'name = value' for signoff."""

import argparse
import math
import os
import pathlib
import sys

import numpy

from measure import MeasureError, droop, report, sampling, spectrum, waveform

SAMPLE_RATE = 4e9
RECORD = 128
TONE_BIN = 31
TONE_HZ = TONE_BIN / RECORD * SAMPLE_RATE
TONE_PERIODS = 8
SAMPLE_DELAY = 100e-12
SETTLE = 3e-9
HOLD_SKIP = 1e-9
HOLD_SPAN = 8e-9
ISOLATION_HZ = 2e9
ISOLATION_PERIODS = 16


def tones(folder, vdd):
    """HD2, HD3 and HD3 phase of every tone_LABEL.dat in the run folder."""
    files = sorted(pathlib.Path(folder).glob("tone_*.dat"))
    if not files:
        raise MeasureError(f"{folder}: no tone_*.dat written by the deck")
    figures = {}
    for path in files:
        label = path.stem[len("tone_"):]
        time, (signal,) = waveform.read(path, 1)
        tone = spectrum.phasors(time, signal, TONE_HZ, 3, TONE_PERIODS)
        figures[f"{label}_amplitude_v"] = abs(tone[1])
        for name, value in spectrum.distortion(tone).items():
            figures[f"{label}_{name}"] = value
    return figures


def sfdr(folder, vdd, tone_bin=TONE_BIN):
    """SFDR of 128 held samples, and the power over the same 128 periods."""
    time, (clock, output, supply) = waveform.read(pathlib.Path(folder) / "sfdr.dat", 3)
    period = 1 / SAMPLE_RATE
    instants, samples = sampling.held_samples(time, clock, output, vdd / 2, SAMPLE_DELAY,
                                              RECORD, SETTLE, period)
    figures = spectrum.sfdr(samples, tone_bin)
    # the supply source's current is negative while it delivers power
    current = sampling.average(time, supply, instants[0], instants[0] + RECORD * period)
    return {
        "sfdr_dbc": figures["sfdr_dbc"],
        "hd2_dbc": figures["hd2_dbc"],
        "hd3_dbc": figures["hd3_dbc"],
        "spur_bin": figures["spur_bin"],
        "held_amplitude_v": figures["amplitude_v"],
        "power_mw": -current * vdd * 1e3,
    }


def droop_figures(folder, vdd):
    """Differential droop in hold, both signs of full scale, and the larger of the two."""
    slopes = {}
    for sign in ("negative", "positive"):
        time, (clock, output) = waveform.read(pathlib.Path(folder) / f"droop_{sign}.dat", 2)
        edges = sampling.falling_crossings(time, clock, vdd / 2)
        if len(edges) == 0:
            raise MeasureError(f"droop_{sign}.dat: the clock never falls")
        start = edges[-1] + HOLD_SKIP
        if time[-1] < start + HOLD_SPAN or clock[-1] > vdd / 2:
            raise MeasureError(f"droop_{sign}.dat: hold lasts less than {(HOLD_SKIP + HOLD_SPAN) * 1e9:.0f} ns")
        slopes[sign] = droop.slope(time, output, start, start + HOLD_SPAN) * 1e-6
    label, magnitude = droop.worst(slopes)
    return {
        "droop_negative_mv_per_ns": slopes["negative"],
        "droop_positive_mv_per_ns": slopes["positive"],
        "droop_mv_per_ns": magnitude,
    }


def isolation(folder, vdd):
    """Track gain over hold gain at 2 GHz, from the output's tone with the clock high, then low."""
    amplitudes = {}
    for mode, clock_high in (("track", True), ("hold", False)):
        path = pathlib.Path(folder) / f"isolation_{mode}.dat"
        time, (clock, output) = waveform.read(path, 2)
        span = ISOLATION_PERIODS / ISOLATION_HZ
        window = time >= time[-1] - span
        level = clock[window]
        static = numpy.all(level > 0.9 * vdd) if clock_high else numpy.all(level < 0.1 * vdd)
        if not static:
            raise MeasureError(f"{path}: clock is not static {'high' if clock_high else 'low'} "
                               f"over the last {span * 1e9:.0f} ns")
        tone = spectrum.phasors(time, output, ISOLATION_HZ, 1, ISOLATION_PERIODS)
        amplitudes[mode] = abs(tone[1])
    if amplitudes["track"] == 0:
        raise MeasureError("no output in track")
    track_db = 20 * math.log10(amplitudes["track"])
    hold_db = 20 * math.log10(max(amplitudes["hold"], 1e-300))
    return {"track_output_dbv": track_db, "hold_output_dbv": hold_db, "isolation_db": track_db - hold_db}


JOBS = {"tones": tones, "sfdr": sfdr, "droop": droop_figures, "isolation": isolation}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=sorted(JOBS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    def compute():
        vdd = options.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("no supply given: set --vdd or SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        return JOBS[options.job](options.folder, vdd)

    return report("measure", compute)


if __name__ == "__main__":
    sys.exit(main())
