import argparse
import concurrent.futures
import csv
import datetime
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model, post, spectrum  # noqa: E402
from sweeps.corners import commit, drawn, names  # noqa: E402

LIMITS = ROOT / "signoff" / "tha.limits.toml"
RUN = ROOT / "build" / "signoff" / "tha.sim.model" / "spec" / "model"
WORK = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
TYPICAL = "typ_1p20V_27C"
MODEL_BENCH = "signoff sim signoff/tha.toml model -j 4"

FULL_SCALE = 0.2                     # V amplitude at 0 dBFS, differential at the pins
SPECTRUM_RECORD = 4096
SPECTRUM_BIN = 993                   # 0.970 GHz
SWEEP_RECORD = post.RECORD
SWEEP_BIN = post.TONE_BIN
FREQUENCY_BINS = range(1, SWEEP_RECORD // 2, 2)
AMPLITUDES_DBFS = range(-20, 1)
WORKERS = 4
LOGGED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


# MODEL BENCH RUN
def corners():
    return names(LIMITS)


def fresh(path, since):
    """The file at `path`, which must exist and be no older than `since` (seconds since the epoch)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not written by the model bench")
    if since is not None and path.stat().st_mtime < since:
        raise MeasureError(f"{path}: older than this model bench run")
    return path


def logged_figures(path):
    """Every 'name = value' line of a model bench log. Any other line fails."""
    figures = {}
    for number, line in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LOGGED.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        figures[match[1]] = value
    return figures


def worst_corner(run, names, since=None):
    """The corner of lowest transistor SFDR in the model bench run, and that SFDR at every corner."""
    if not names:
        raise MeasureError("no corners to pick from")
    sfdr = {}
    for name in names:
        figures = logged_figures(fresh(pathlib.Path(run) / name / "command.log", since))
        if "transistor_sfdr_dbc" not in figures:
            raise MeasureError(f"{run}/{name}/command.log: no transistor_sfdr_dbc")
        sfdr[name] = figures["transistor_sfdr_dbc"]
    # ties go to the first corner in the limits file's order
    return min(names, key=lambda name: sfdr[name]), sfdr


def load_parameters(path, since=None):
    path = fresh(path, since)
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict) or not parameters:
        raise MeasureError(f"{path}: no parameters")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: parameter {name} is {value!r}")
    return {name: float(value) for name, value in parameters.items()}


def amplitude_v(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def reason(error):
    return f"failed: {error}".replace(f"{ROOT}/", "")


def describe_run(since):
    try:
        name = commit()
    except subprocess.CalledProcessError as error:
        raise MeasureError(f"git: {error.stderr.strip()}") from None
    started = datetime.datetime.fromtimestamp(since, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"the model bench run of {started} at {name} ({MODEL_BENCH})"


# MODEL RUNS
def measure_point(parameters, folder, record, tone_bin, dbfs, whole):
    samples = model.run_model(parameters, folder, tone_bin, amplitude_v(dbfs), record)
    return spectrum.sfdr(samples, tone_bin), (spectrum.dbc(samples, tone_bin) if whole else None)


def points(names):
    for name in names:
        yield "spectrum", name, SPECTRUM_RECORD, SPECTRUM_BIN, 0
    for name in names:
        for tone_bin in FREQUENCY_BINS:
            yield "frequency", name, SWEEP_RECORD, tone_bin, 0
        for dbfs in AMPLITUDES_DBFS:
            yield "amplitude", name, SWEEP_RECORD, SWEEP_BIN, dbfs


def run_points(names, parameters, failed):
    """Every point at every corner whose parameters were read, four at a time."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {}
        for point in points(names):
            kind, name, record, tone_bin, dbfs = point
            if name in failed:
                results[point] = failed[name]
                continue
            folder = WORK / "runs" / name / f"{kind}_{record}_{tone_bin}_{dbfs:+d}dBFS"
            futures[pool.submit(measure_point, parameters[name], folder, record, tone_bin, dbfs,
                                kind == "spectrum")] = point
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            kind, name, record, tone_bin, dbfs = point
            try:
                results[point] = future.result()
                label = f"{results[point][0]['sfdr_dbc']:.2f} dBc"
            except (MeasureError, OSError) as error:
                results[point] = reason(error)
                label = results[point]
            print(f"{name} {kind} bin {tone_bin}/{record} {dbfs:+d} dBFS: {label}", flush=True)
    return results


# RECORDS
def write(path, header, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def sweep_row(name, result, *point):
    if isinstance(result, str):
        return [name, *point, "", "", "", "", result]
    figures = result[0]
    return [name, *point, f"{figures['sfdr_dbc']:.2f}", f"{figures['hd2_dbc']:.2f}",
            f"{figures['hd3_dbc']:.2f}", figures["spur_bin"], "ok"]


def tables(names, results, unpicked=None):
    """Rows of the three records. A worst corner that could not be picked is a failed row of each."""
    spectra = {name: results[("spectrum", name, SPECTRUM_RECORD, SPECTRUM_BIN, 0)] for name in names}
    # the reasons are written once, in the frequency record's rows of 4096 samples
    reasons = [f"failed at {name}" for name, result in spectra.items() if isinstance(result, str)]
    if unpicked:
        reasons.append("failed: no worst corner")
    spectrum_rows = []
    for index in range(SPECTRUM_RECORD // 2 + 1):
        values = ["" if isinstance(result, str) else f"{result[1][index]:.2f}" for result in spectra.values()]
        spectrum_rows.append([index, f"{index * post.SAMPLE_RATE / SPECTRUM_RECORD / 1e9:.4f}", *values,
                              ", ".join(reasons) if reasons else "ok"])

    frequency_rows = []
    amplitude_rows = []
    for name in names:
        frequency_rows.append(sweep_row(name, spectra[name], SPECTRUM_RECORD, SPECTRUM_BIN,
                                        f"{SPECTRUM_BIN * post.SAMPLE_RATE / SPECTRUM_RECORD / 1e9:.4f}"))
        for tone_bin in FREQUENCY_BINS:
            frequency_rows.append(sweep_row(name, results[("frequency", name, SWEEP_RECORD, tone_bin, 0)],
                                            SWEEP_RECORD, tone_bin,
                                            f"{tone_bin * post.SAMPLE_RATE / SWEEP_RECORD / 1e9:.4f}"))
        for dbfs in AMPLITUDES_DBFS:
            amplitude_rows.append(sweep_row(name, results[("amplitude", name, SWEEP_RECORD, SWEEP_BIN, dbfs)],
                                            dbfs, f"{amplitude_v(dbfs):.5f}"))
    if unpicked:
        frequency_rows.append(sweep_row("", unpicked, "", "", ""))
        amplitude_rows.append(sweep_row("", unpicked, "", ""))
    return spectrum_rows, frequency_rows, amplitude_rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SFDR records of the model at typical and at the worst corner")
    parser.add_argument("--since", default=str(WORK / "started"),
                        help="a file touched before the model bench run, older than every file of that run")
    options = parser.parse_args(arguments)
    stamp = pathlib.Path(options.since)
    if not stamp.is_file():
        raise SystemExit(f"{stamp}: missing, so the model bench run can't be dated (run make records)")
    since = stamp.stat().st_mtime
    try:
        run = describe_run(since)
    except MeasureError as error:
        raise SystemExit(f"the model bench run can't be named: {error}") from None
    started = time.monotonic()

    # corners and their parameters
    names = [TYPICAL]
    unpicked = None
    try:
        worst, sfdr = worst_corner(RUN, corners(), since)
        print("transistor SFDR:", ", ".join(f"{name} {value:.2f} dBc" for name, value in sfdr.items()))
        if worst == TYPICAL:
            picked = f"at {TYPICAL}, which is also the corner of lowest transistor SFDR ({sfdr[worst]:.2f} dBc)"
        else:
            names.append(worst)
            picked = f"at {TYPICAL} and at {worst}, the corner of lowest transistor SFDR ({sfdr[worst]:.2f} dBc)"
    except MeasureError as error:
        unpicked = reason(f"no worst corner, {error}")
        picked = f"at {TYPICAL} alone, because no worst corner was picked"
        print(unpicked)
    parameters = {}
    failed = {}
    for name in names:
        try:
            parameters[name] = load_parameters(RUN / name / "parameters.json", since)
        except MeasureError as error:
            failed[name] = reason(error)
            print(failed[name])

    shutil.rmtree(WORK / "runs", ignore_errors=True)
    results = run_points(names, parameters, failed)
    spectrum_rows, frequency_rows, amplitude_rows = tables(names, results, unpicked)

    # records
    header = (f"# generated by make records (sweeps/records.py running model/track_hold.sv in Icarus {picked}, "
              f"with the parameters fitted by {run}, {drawn()})")
    RECORDS.mkdir(parents=True, exist_ok=True)
    write(RECORDS / "model_spectrum.csv", header,
          ["bin", "frequency_ghz", *[f"dbc_{name}" for name in names], "status"], spectrum_rows)
    write(RECORDS / "model_sfdr_frequency.csv", header,
          ["corner", "record", "bin", "frequency_ghz", "sfdr_dbc", "hd2_dbc", "hd3_dbc", "spur_bin", "status"],
          frequency_rows)
    write(RECORDS / "model_sfdr_amplitude.csv", header,
          ["corner", "amplitude_dbfs", "amplitude_v", "sfdr_dbc", "hd2_dbc", "hd3_dbc", "spur_bin", "status"],
          amplitude_rows)

    # the spectrum's own SFDR is a row of the frequency record, so its failure counts there
    count = sum(row[-1] != "ok" for row in frequency_rows + amplitude_rows)
    print(f"doc/records: {len(frequency_rows) + len(amplitude_rows)} points, {count} failed, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
