"""Figures that the benches' decks leave to Python, printed as 'name = value' for signoff."""

import argparse
import math
import os
import pathlib
import sys

import numpy

from measure import MeasureError, droop, noise, raw, report, sampling, spectrum, wake, waveform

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
ISOLATION_SPAN = 8e-9
HOLD_CAPACITANCE = 100e-15
FULL_SCALE = 0.2  # differential amplitude at the pins
GAIN_HZ = 100e6
DENSITY_DROP_DB = 20
RPPD_RATIO_BAND = (0.8, 1.25)
WAKE_BAND = 1e-3
WAKE_SPAN = 10e-9
HOLD_NODES = ("xdut.holdp", "xdut.holdn")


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


def isolation(folder, vdd, frequency=ISOLATION_HZ, detrend=False):
    """Track gain over hold gain at one frequency, from the output's tone with the clock high, then low."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"isolation frequency {frequency} Hz is not a positive number")
    periods = round(frequency * ISOLATION_SPAN)
    if periods < 1 or abs(frequency * ISOLATION_SPAN - periods) > 1e-6:
        raise MeasureError(f"{frequency / 1e9:g} GHz is not a whole number of periods in "
                           f"{ISOLATION_SPAN * 1e9:g} ns, so its tone is not coherent")
    span = periods / frequency
    amplitudes = {}
    detrended = {}
    for mode, clock_high in (("track", True), ("hold", False)):
        path = pathlib.Path(folder) / f"isolation_{mode}.dat"
        time, (clock, output) = waveform.read(path, 2)
        window = time >= time[-1] - span
        level = clock[window]
        static = numpy.all(level > 0.9 * vdd) if clock_high else numpy.all(level < 0.1 * vdd)
        if not static:
            raise MeasureError(f"{path}: clock is not static {'high' if clock_high else 'low'} "
                               f"over the last {span * 1e9:.0f} ns")
        tone = spectrum.phasors(time, output, frequency, 1, periods)
        amplitudes[mode] = abs(tone[1])
        # a deck run at another frequency than the one analysed leaves almost nothing in this bin
        if clock_high and amplitudes[mode] < 0.25 * numpy.ptp(output[window]):
            raise MeasureError(f"{path}: the track output holds no tone at {frequency / 1e9:g} GHz")
        if detrend:
            detrended[mode] = spectrum.detrended_tone(time, output, frequency, periods)
    if amplitudes["track"] == 0:
        raise MeasureError("no output in track")
    track_db = 20 * math.log10(amplitudes["track"])
    hold_db = 20 * math.log10(max(amplitudes["hold"], 1e-300))
    figures = {"track_output_dbv": track_db, "hold_output_dbv": hold_db, "isolation_db": track_db - hold_db}
    if detrend:
        (track_amplitude, _), (hold_amplitude, hold_level) = detrended["track"], detrended["hold"]
        hold_detrended_db = 20 * math.log10(max(hold_amplitude, 1e-300))
        figures["hold_output_detrended_dbv"] = hold_detrended_db
        figures["isolation_detrended_db"] = 20 * math.log10(track_amplitude) - hold_detrended_db
        figures["hold_output_level_mv"] = hold_level * 1e3
    return figures


def noise_figures(folder, temperature):
    """Noise estimate: the track-mode .noise integral referred to the pins, and the rppd noise check.

    ngspice has no periodic noise analysis and its devices are silent in transient, so every
    figure here is an estimate. A held sample carries the variance of the tracked node at the
    sampling instant, which the track-mode integral over the whole band already holds, switch
    kT/C included. kT/C of each hold node's capacitance in hold is printed beside it, as is the
    earlier estimate, which added kT/C of the 100 fF cmims on top of the integral.
    """
    folder = pathlib.Path(folder)
    kelvin = temperature + 273.15
    capacitance_band = (HOLD_CAPACITANCE, 10 * HOLD_CAPACITANCE)

    # OPERATING POINT
    # When every DC method fails, ngspice takes the end of a short transient as the operating point
    # and says so only in its log, so a run whose log mentions it is refused.
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: simulator log is missing")
    if "transient op" in log.read_text(errors="replace").lower():
        raise MeasureError(f"{log}: an operating point came from a transient, not a DC solution")

    frequency, (density,) = waveform.read(folder / "noise_density.dat", 1)
    gain_frequency, (output_gains, hold_gains) = waveform.read(folder / "noise_gain.dat", 2)
    capacitance_frequency, hold_capacitances = waveform.read(folder / "hold_capacitance.dat", 2)
    current, (voltage,) = waveform.read(folder / "rppd_dc.dat", 1)
    check_frequency, (check_density,) = waveform.read(folder / "rppd_density.dat", 1)

    # OUTPUT NOISE IN TRACK
    output_rms = noise.integrated_rms(frequency, density)
    drop_db = 20 * math.log10(noise.level_at(frequency, density, GAIN_HZ) / density[-1])
    if drop_db < DENSITY_DROP_DB:
        raise MeasureError(f"noise density falls only {drop_db:.1f} dB from {GAIN_HZ / 1e6:g} MHz to "
                           f"{frequency[-1] / 1e9:g} GHz, so its integral is cut short")

    # REFERRED TO THE PINS
    output_gain = noise.level_at(gain_frequency, output_gains, GAIN_HZ)
    hold_gain = noise.level_at(gain_frequency, hold_gains, GAIN_HZ)
    if output_gain <= 0 or hold_gain <= 0:
        raise MeasureError("no gain from the pins")
    estimate = output_rms / output_gain

    # KT/C OF THE HOLD NODES
    # Each side's capacitance in hold, all in, from the bench. It is referred to the pins by the
    # gain from the pins to the hold nodes in track, which is the input buffer's own gain.
    sides = [noise.level_at(capacitance_frequency, values, GAIN_HZ) for values in hold_capacitances]
    low, high = capacitance_band
    if not all(low <= side <= high for side in sides):
        found = ", ".join(f"{side * 1e15:.4g}" for side in sides)
        raise MeasureError(f"hold node capacitance {found} fF lies outside {low * 1e15:g} to "
                           f"{high * 1e15:g} fF")
    sampled_rms = math.hypot(*(noise.sampled_rms(side, kelvin, sides=1) for side in sides)) / hold_gain

    # EARLIER SUM
    # the integral plus kT/C of the two cmims alone, which counts the switches' kT/C twice
    summed = math.hypot(estimate, noise.sampled_rms(HOLD_CAPACITANCE, kelvin) / hold_gain)

    # RPPD CHECK
    if numpy.any(current <= 0):
        raise MeasureError("rppd_dc.dat: the check current must be positive")
    resistance = float(numpy.mean(voltage / current))
    ratio = noise.thermal_ratio(check_frequency, check_density, resistance, kelvin)
    low, high = RPPD_RATIO_BAND
    if not low <= ratio <= high:
        raise MeasureError(f"rppd noise is {ratio:.3g} times 4kTR, outside {low} to {high}, "
                           "so .noise can't be trusted with the kit's resistors")

    return {
        "noise_output_uv": output_rms * 1e6,
        "noise_estimate_uv": estimate * 1e6,
        "snr_estimate_db": 20 * math.log10(FULL_SCALE / math.sqrt(2) / estimate),
        "ktc_input_uv": sampled_rms * 1e6,
        "ktc_share_percent": 100 * (sampled_rms / estimate) ** 2,
        "holdp_capacitance_ff": sides[0] * 1e15,
        "holdn_capacitance_ff": sides[1] * 1e15,
        "summed_estimate_uv": summed * 1e6,
        "summed_overcount_percent": 100 * (summed / estimate - 1),
        "rppd_noise_ratio": ratio,
        "output_gain": output_gain,
        "hold_gain": hold_gain,
        "noise_density_drop_db": drop_db,
        "rppd_resistance_ohm": resistance,
    }


def wake_figures(folder, vdd):
    """Wake-up time from the held samples, and how far any net of the IP goes beyond the rails."""
    folder = pathlib.Path(folder)
    time, (enable, clock, output) = waveform.read(folder / "wake.dat", 3)
    wake_ns, _, samples, start, stop = wake.wake_up(time, enable, clock, output, vdd, SAMPLE_DELAY,
                                                    WAKE_BAND, WAKE_SPAN)
    if stop >= time[-1]:
        raise MeasureError("wake.dat: ENABLE never falls again, so the entry into power-down is missing")
    figures = {"wake_up_ns": wake_ns * 1e9, "wake_output_v": samples[-1]}

    vectors = raw.read(folder / "wake.raw")
    for label, (begin, end) in (("powerdown", (0, start)), ("wake", (start, stop)),
                                ("entry", (stop, vectors["time"][1][-1] + 1))):
        (above, above_net), (below, below_net) = wake.beyond_rails(vectors, vdd, begin, end)
        figures[f"{label}_above_vdd_v"] = above
        figures[f"{label}_below_vss_v"] = below
        print(f"{label}: highest above VDD {above_net}, lowest below VSS {below_net}", file=sys.stderr)

    missing = [name for name in HOLD_NODES if name not in vectors]
    if missing:
        raise MeasureError(f"wake.raw: no {', '.join(missing)}")
    powered_down = vectors["time"][1] < start
    figures["powerdown_hold_v"] = max(float(numpy.abs(vectors[name][1][powered_down]).max())
                                      for name in HOLD_NODES)
    return figures


# each job with the run condition that it needs
JOBS = {
    "tones": (tones, "vdd"),
    "sfdr": (sfdr, "vdd"),
    "droop": (droop_figures, "vdd"),
    "isolation": (isolation, "vdd"),
    "noise": (noise_figures, "temp"),
    "wake": (wake_figures, "vdd"),
}
CONDITIONS = {"vdd": ("SIGNOFF_VDD", "supply"), "temp": ("SIGNOFF_TEMP", "temperature")}


def condition(options, key):
    variable, label = CONDITIONS[key]
    value = getattr(options, key)
    if value is None:
        if variable not in os.environ:
            raise MeasureError(f"no {label} given: set --{key} or {variable}")
        value = float(os.environ[variable])
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=sorted(JOBS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts; default $SIGNOFF_VDD")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C; default $SIGNOFF_TEMP")
    parser.add_argument("--frequency", default=None,
                        help="isolation tone in hertz; default $SIGNOFF_ISOLATION_HZ, else 2 GHz")
    parser.add_argument("--detrend", action="store_true",
                        help="isolation: also fit each tone together with a straight line")
    options = parser.parse_args(arguments)

    def compute():
        job, key = JOBS[options.job]
        if options.job == "isolation":
            frequency = options.frequency or os.environ.get("SIGNOFF_ISOLATION_HZ") or ISOLATION_HZ
            return isolation(options.folder, condition(options, key), float(frequency), options.detrend)
        if options.frequency or options.detrend:
            raise MeasureError("--frequency and --detrend belong to the isolation job")
        return job(options.folder, condition(options, key))

    return report("measure", compute)


if __name__ == "__main__":
    sys.exit(main())
