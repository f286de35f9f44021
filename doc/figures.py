#!/usr/bin/env python3
"""Plots for the datasheet: the held-sample spectrum, the track response and the wake-up from the benches' run folders, hold isolation against frequency and the model's records from doc/records, and the drawn blocks from their GDS."""

import argparse
import csv
import pathlib
import re
import sys

import gdstk
import matplotlib
import matplotlib.ticker
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import post, sampling, wake, waveform  # noqa: E402
from sweeps.corners import drawn_cells  # noqa: E402

CORNERS = ("typ_1p20V_27C", "slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_85C")
TYPICAL = "typ_1p20V_27C"
RECORDS = ROOT / "doc" / "records"
RECORD_FILES = ("model_spectrum.csv", "model_sfdr_frequency.csv", "model_sfdr_amplitude.csv")
SFDR_LIMIT = 37
EXTRACTED = ", ".join(drawn_cells()) + " extracted"


def spectrum_plot(runs, out):
    folder = runs / "tha.sim.sfdr" / "spec" / "sfdr" / "typ_1p20V_27C"
    time, (clock, output, _) = waveform.read(folder / "sfdr.dat", 3)
    _, samples = sampling.held_samples(time, clock, output, 0.6, post.SAMPLE_DELAY, post.RECORD,
                                       post.SETTLE, 1 / post.SAMPLE_RATE)
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    dbc = 10 * numpy.log10(numpy.maximum(power, 1e-30) / power[post.TONE_BIN])
    frequency = numpy.arange(len(power)) * post.SAMPLE_RATE / post.RECORD / 1e9
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.vlines(frequency[1:], -140, dbc[1:], linewidth=1.2)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"held samples, 0.97 GHz full scale, typ_1p20V_27C (sfdr bench)\n{EXTRACTED}", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sfdr_typical.png", dpi=90)


def track_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        path = runs / "tha.sim.track" / "spec" / "track" / corner / "track_response.dat"
        frequency, (response,) = waveform.read(path, 1)
        axes.semilogx(frequency / 1e9, response - response[0], label=corner)
    axes.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0.1, 50)
    axes.set_ylim(-15, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from 100 MHz (dB)")
    axes.set_title(f"track-mode response (track bench)\n{EXTRACTED}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "track_response.png", dpi=90)


def wake_plot(runs, out, corner="slow_1p08V_m40C"):
    folder = runs / "tha.sim.wake" / "spec" / "wake" / corner
    time, (enable, clock, output) = waveform.read(folder / "wake.dat", 3)
    vdd = enable.max()
    found, instants, samples, start, _ = wake.wake_up(time, enable, clock, output, vdd, post.SAMPLE_DELAY,
                                                      post.WAKE_BAND, post.WAKE_SPAN)
    settled = samples[-1]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot((instants - start) * 1e9, (samples - settled) * 1e3, ".", markersize=2)
    axes.axhspan(-post.WAKE_BAND * 1e3, post.WAKE_BAND * 1e3, color="grey", alpha=0.3)
    axes.axvline(found * 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_yscale("symlog", linthresh=2)
    axes.set_ylim(-150, 10)
    axes.set_xlabel("time after ENABLE rises (ns)")
    axes.set_ylabel("held sample less the last (mV)")
    axes.set_title(f"wake-up at three quarters of full scale, {corner}, {found * 1e9:.1f} ns to 1 mV (wake bench)",
                   fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake_up.png", dpi=90)


def read_isolation(record):
    if not record.is_file():
        raise SystemExit(f"{record} is missing: run make isolation_sweep first")
    curves = {}
    with open(record, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            try:
                point = [float(row[name]) for name in ("frequency_ghz", "isolation_detrended_db", "isolation_db")]
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{record}:{rows.line_num}: unreadable row {row}") from None
            curves.setdefault(row["corner"], []).append(point)
    if not curves:
        raise SystemExit(f"{record} holds no rows")
    return {corner: numpy.array(sorted(points)) for corner, points in curves.items()}


def isolation_plot(record, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, points in read_isolation(record).items():
        frequency, detrended, plain = points.T
        line, = axes.semilogx(frequency, detrended, marker="o", markersize=3, label=corner)
        row = frequency == post.ISOLATION_HZ / 1e9
        axes.plot(frequency[row], plain[row], linestyle="none", marker="s", markersize=6,
                  markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="s", markerfacecolor="none", color="grey",
              label="row figure at 2 GHz, drift not fitted")
    axes.axhline(40, color="grey", linewidth=0.8, linestyle="--", label="limit, 40 dB")
    axes.set_xticks([0.25, 0.5, 1, 2, 4], ["0.25", "0.5", "1", "2", "4"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylim(30, 140)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("track over hold output (dB)")
    axes.set_title(f"hold-mode isolation, drift fitted out (hold bench, make isolation_sweep)\n{EXTRACTED}",
                   fontsize=8)
    axes.legend(fontsize=6, loc="lower right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "isolation_frequency.png", dpi=90)


# layer, colour and label of what the layout plots show, bottom up
LAYOUT_LAYERS = [
    ((31, 0), "#17becf", "NWell"),
    ((1, 0), "#2ca02c", "Activ"),
    ((14, 0), "#bcbd22", "pSD"),
    ((5, 0), "#d62728", "GatPoly"),
    ((128, 0), "#393b79", "PolyRes"),
    ((8, 0), "#1f77b4", "Metal1"),
    ((10, 0), "#9467bd", "Metal2"),
    ((30, 0), "#ff7f0e", "Metal3"),
    ((50, 0), "#8c6d31", "Metal4"),
    ((67, 0), "#7f7f7f", "Metal5"),
    ((36, 0), "#8c564b", "MIM"),
    ((126, 0), "#e377c2", "TopMetal1"),
]

# drawn block, its title, and the plot's size in inches
LAYOUTS = [
    ("sampler", "sampler core, layout/sampler.py (HOLDP half left, HOLDN half right)", (5.2, 5.6)),
    ("input_buffer", "input buffer, layout/input_buffer.py", (7.5, 5.6)),
    ("output_buffer", "output buffer, layout/output_buffer.py", (6.0, 5.0)),
]


def layout_plot(gds, title, size, out):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=size)
    for (layer, datatype), colour, name in LAYOUT_LAYERS:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        for polygon in shapes:
            axes.fill(*polygon.points.T, color=colour, alpha=0.35, linewidth=0)
        axes.fill([], [], color=colour, alpha=0.35, label=name)
    for label in top.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center")
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(out / f"{gds.stem}_layout.png", dpi=110)


def layout_plots(folder, out):
    """One plot a drawn block; a missing GDS fails, because make layout builds every one."""
    for cell, title, size in LAYOUTS:
        gds = folder / f"{cell}.gds"
        if not gds.exists():
            raise SystemExit(f"{gds} is missing: run make layout first")
        layout_plot(gds, title, size, out)


# MODEL RECORDS
def read_record(path):
    """The rows of a record written by make records, and the model bench run that it names."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing, run make records to write the model's records")
    with open(path, newline="") as handle:
        header = handle.readline()
        rows = list(csv.DictReader(handle))
    run = re.search(r"model bench run of (.+?) \(signoff sim", header)
    if not header.startswith("# generated by make records") or not run or not rows:
        raise SystemExit(f"{path}: not a record of make records")
    return rows, run[1]


def sweep(rows, key):
    """Each corner's points in the order written, and how many failed."""
    corners = {}
    failed = 0
    for row in rows:
        if row["status"] != "ok":
            failed += 1
            continue
        corners.setdefault(row["corner"], []).append((float(row[key]), float(row["sfdr_dbc"])))
    return corners, failed


def record_title(axes, text, run, failed):
    note = f", {failed} point{'s' if failed > 1 else ''} failed" if failed else ""
    axes.set_title(f"{text}{note}\nmake records, model bench run of {run}", fontsize=8)


def model_spectrum_plot(records, out):
    rows, run = records["model_spectrum.csv"]
    column = f"dbc_{TYPICAL}"
    if column not in rows[0] or any(row[column] == "" for row in rows):
        raise SystemExit(f"{RECORDS / 'model_spectrum.csv'}: no spectrum at {TYPICAL} ({rows[0]['status']})")
    frequency = numpy.array([float(row["frequency_ghz"]) for row in rows])
    dbc = numpy.array([float(row[column]) for row in rows])
    fundamental = int(numpy.argmax(dbc[1:])) + 1
    spurs = numpy.delete(dbc[1:], fundamental - 1)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.vlines(frequency[1:], -300, dbc[1:], linewidth=0.8)
    axes.set_ylim(-200, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBc")
    record_title(axes, f"model, {TYPICAL}, {len(rows) * 2 - 2} samples, {frequency[fundamental]:.2f} GHz at 0 dBFS, "
                       f"SFDR {-numpy.max(spurs):.1f} dBc", run, 0)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)


def model_sweep_plot(records, name, key, label, out):
    rows, run = records[f"{name}.csv"]
    if key == "frequency_ghz":
        rows = [row for row in rows if row["record"] in ("128", "")]
    corners, failed = sweep(rows, key)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, points in corners.items():
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhline(SFDR_LIMIT, color="grey", linewidth=0.8, linestyle="--", label=f"sfdr row, {SFDR_LIMIT} dBc")
    axes.set_xlabel(label)
    axes.set_ylabel("SFDR (dBc)")
    if key == "frequency_ghz":
        text = f"model SFDR against frequency, 0 dBFS, 128 samples, {' and '.join(corners)}"
    else:
        text = f"model SFDR against amplitude, 0.97 GHz, 128 samples, {' and '.join(corners)}"
    record_title(axes, text, run, failed)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"{name}.png", dpi=90)


def records_plots(out):
    records = {name: read_record(RECORDS / name) for name in RECORD_FILES}
    model_spectrum_plot(records, out)
    model_sweep_plot(records, "model_sfdr_frequency", "frequency_ghz", "input frequency (GHz)", out)
    model_sweep_plot(records, "model_sfdr_amplitude", "amplitude_dbfs", "amplitude (dBFS, 0 dBFS = 0.4 Vpp at the pins)",
                     out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--isolation", default=str(ROOT / "doc" / "records" / "isolation_frequency.csv"))
    parser.add_argument("--records", action="store_true", help="plot the model's records alone")
    parser.add_argument("--layouts", action="store_true", help="plot the drawn blocks alone")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.layouts:
        layout_plots(pathlib.Path(arguments.gds), out)
        return
    records_plots(out)
    if arguments.records:
        return
    # a missing record stops here, before any other plot is rewritten
    read_isolation(pathlib.Path(arguments.isolation))
    spectrum_plot(pathlib.Path(arguments.runs), out)
    track_plot(pathlib.Path(arguments.runs), out)
    wake_plot(pathlib.Path(arguments.runs), out)
    isolation_plot(pathlib.Path(arguments.isolation), out)
    layout_plots(pathlib.Path(arguments.gds), out)


if __name__ == "__main__":
    main()
