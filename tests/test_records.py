import json
import math
import os
import pathlib
import shutil
import subprocess
import tempfile
import time
import tomllib
import unittest
import unittest.mock

import numpy

from measure import MeasureError, spectrum
from sweeps import corners, records

CORNERS = ["typ_1p20V_27C", "slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_85C"]


class SpectrumTest(unittest.TestCase):
    def setUp(self):
        index = numpy.arange(64)
        self.samples = (0.02 + 0.1 * numpy.sin(2 * math.pi * 5 * index / 64)
                        + 0.001 * numpy.sin(2 * math.pi * 15 * index / 64 + 0.3))

    def test_known_bins(self):
        dbc = spectrum.dbc(self.samples, 5)
        self.assertEqual(len(dbc), 33)
        self.assertAlmostEqual(dbc[5], 0.0, delta=1e-9)
        self.assertAlmostEqual(dbc[15], -40.0, delta=1e-6)
        # DC of 0.02 V against a 0.1 V sine's half-amplitude bin
        self.assertAlmostEqual(dbc[0], 20 * math.log10(0.02 / 0.05), delta=1e-6)
        self.assertEqual(dbc[7], -300.0)

    def test_spur_twice_as_large(self):
        index = numpy.arange(64)
        dbc = spectrum.dbc(self.samples + 0.001 * numpy.sin(2 * math.pi * 15 * index / 64 + 0.3), 5)
        self.assertAlmostEqual(dbc[15], -40.0 + 20 * math.log10(2), delta=1e-6)

    def test_bad_record_fails(self):
        with self.assertRaises(MeasureError):
            spectrum.dbc(self.samples, 7)
        with self.assertRaises(MeasureError):
            spectrum.dbc(self.samples, 15)
        with self.assertRaises(MeasureError):
            spectrum.dbc(self.samples, 32)
        garbled = self.samples.copy()
        garbled[3] = numpy.nan
        with self.assertRaises(MeasureError):
            spectrum.dbc(garbled, 5)


class AmplitudeTest(unittest.TestCase):
    def test_full_scale_and_steps(self):
        self.assertAlmostEqual(records.amplitude_v(0), 0.2, delta=1e-12)
        self.assertAlmostEqual(records.amplitude_v(-20), 0.02, delta=1e-12)
        self.assertAlmostEqual(records.amplitude_v(-20 * math.log10(2)), 0.1, delta=1e-12)
        self.assertEqual(list(records.AMPLITUDES_DBFS)[0], -20)
        self.assertEqual(list(records.AMPLITUDES_DBFS)[-1], 0)


class RunTest(unittest.TestCase):
    """A model bench run folder, one command.log and parameters.json a corner."""

    def setUp(self):
        self.run = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.run)
        self.since = time.time() - 60

    def log(self, corner, text):
        folder = self.run / corner
        folder.mkdir(exist_ok=True)
        (folder / "command.log").write_text(text)

    def logs(self, values):
        for corner, value in zip(CORNERS, values):
            self.log(corner, f"sfdr_dbc = 50.1\ntransistor_sfdr_dbc = {value}\nsfdr_error_db = 0.3\n")

    def test_lowest_transistor_sfdr_picked_either_order(self):
        self.logs([50.49, 47.13, 47.49, 49.43])
        worst, sfdr = records.worst_corner(self.run, CORNERS, self.since)
        self.assertEqual(worst, "slow_1p08V_m40C")
        self.assertEqual(sfdr["slow_1p08V_85C"], 47.49)
        self.logs([50.49, 47.49, 47.13, 49.43])
        self.assertEqual(records.worst_corner(self.run, CORNERS, self.since)[0], "slow_1p08V_85C")
        self.logs([46.0, 47.49, 47.13, 49.43])
        self.assertEqual(records.worst_corner(self.run, CORNERS, self.since)[0], "typ_1p20V_27C")

    def test_model_sfdr_is_not_read_as_transistor_sfdr(self):
        self.logs([50.49, 47.13, 47.49, 49.43])
        self.log("fast_1p32V_85C", "sfdr_dbc = 30.0\ntransistor_sfdr_dbc = 49.43\n")
        self.assertEqual(records.worst_corner(self.run, CORNERS, self.since)[0], "slow_1p08V_m40C")

    def test_missing_garbled_or_stale_log_fails(self):
        self.logs([50.49, 47.13, 47.49, 49.43])
        (self.run / "fast_1p32V_85C" / "command.log").unlink()
        with self.assertRaises(MeasureError):
            records.worst_corner(self.run, CORNERS, self.since)
        for text in ("sfdr_dbc = 50.1\n", "transistor_sfdr_dbc = nan\n", "transistor_sfdr_dbc = 4x.1\n",
                     "transistor_sfdr_dbc = 49.4\nmodel: ngspice exited with 1\n"):
            with self.subTest(text=text):
                self.log("fast_1p32V_85C", text)
                with self.assertRaises(MeasureError):
                    records.worst_corner(self.run, CORNERS, self.since)
        self.logs([50.49, 47.13, 47.49, 49.43])
        old = self.since - 3600
        os.utime(self.run / "typ_1p20V_27C" / "command.log", (old, old))
        with self.assertRaises(MeasureError):
            records.worst_corner(self.run, CORNERS, self.since)

    def test_parameters_read_and_bad_files_fail(self):
        path = self.run / "parameters.json"
        path.write_text(json.dumps({"drive_d1": 1.33, "tau_z": 3.2e-11}))
        self.assertEqual(records.load_parameters(path, self.since), {"drive_d1": 1.33, "tau_z": 3.2e-11})
        for text in ('{"drive_d1": 1.33, "tau_z": ', "{}", '{"drive_d1": "1.33"}', '{"drive_d1": NaN}',
                     "[1.33]"):
            with self.subTest(text=text):
                path.write_text(text)
                with self.assertRaises(MeasureError):
                    records.load_parameters(path, self.since)
        path.unlink()
        with self.assertRaises(MeasureError):
            records.load_parameters(path, self.since)
        path.write_text(json.dumps({"drive_d1": 1.33}))
        old = self.since - 3600
        os.utime(path, (old, old))
        with self.assertRaises(MeasureError):
            records.load_parameters(path, self.since)


class TablesTest(unittest.TestCase):
    def results(self, names, failing=None):
        figures = {"sfdr_dbc": 50.0, "hd2_dbc": -100.0, "hd3_dbc": -50.0, "spur_bin": 35}
        dbc = numpy.full(records.SPECTRUM_RECORD // 2 + 1, -120.0)
        found = {point: (figures, dbc) for point in records.points(names)}
        if failing:
            found[failing] = "failed: vvp exited with 1"
        return found

    def test_failed_point_is_a_failed_row(self):
        names = ["typ_1p20V_27C", "slow_1p08V_m40C"]
        failing = ("amplitude", "slow_1p08V_m40C", 128, 31, -7)
        spectrum_rows, frequency_rows, amplitude_rows = records.tables(names, self.results(names, failing))
        self.assertEqual(len(frequency_rows), 2 * 33)
        self.assertEqual(len(amplitude_rows), 2 * 21)
        self.assertTrue(all(row[-1] == "ok" for row in spectrum_rows + frequency_rows))
        failed = [row for row in amplitude_rows if row[-1] != "ok"]
        self.assertEqual(failed, [["slow_1p08V_m40C", -7, "0.08934", "", "", "", "", "failed: vvp exited with 1"]])

    def test_failed_spectrum_and_unpicked_corner_fail_their_rows(self):
        names = ["typ_1p20V_27C"]
        failing = ("spectrum", "typ_1p20V_27C", 4096, 993, 0)
        spectrum_rows, frequency_rows, amplitude_rows = records.tables(
            names, self.results(names, failing), "failed: no worst corner, no command.log")
        self.assertEqual(len(spectrum_rows), 2049)
        self.assertTrue(all(row[2] == "" and row[-1] == "failed at typ_1p20V_27C, failed: no worst corner"
                            for row in spectrum_rows))
        self.assertTrue(frequency_rows[0][-1].startswith("failed"))
        self.assertTrue(frequency_rows[-1][-1].startswith("failed: no worst corner"))
        self.assertTrue(amplitude_rows[-1][-1].startswith("failed: no worst corner"))


class SweptNetlists(unittest.TestCase):
    def cells(self, config):
        with open(pathlib.Path(__file__).resolve().parent.parent / config, "rb") as handle:
            return {cell["name"]: (cell.get("layout"), cell.get("extracted"))
                    for cell in tomllib.load(handle).get("cell", [])}

    def test_sweeps_simulate_the_rows_netlists(self):
        rows = self.cells("signoff/tha.toml")
        self.assertEqual(sorted(corners.drawn_cells()), ["input_buffer", "output_buffer", "sampler"])
        for config in ("sweeps/crossed.toml", "sweeps/isolation.toml"):
            with self.subTest(config=config):
                self.assertEqual(self.cells(config), rows)
                self.assertEqual(corners.drawn_cells(config), corners.drawn_cells())

    def test_header_names_its_own_configuration(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "sweep.toml").write_text('[[cell]]\nname = "sampler"\nlayout = "build/gds/sampler.gds"\n')
        with unittest.mock.patch.object(corners.pathlib.Path, "resolve", return_value=folder / "sweeps" / "x.py"):
            self.assertEqual(corners.drawn("sweep.toml"),
                             "with sampler extracted from their drawn layouts and the other blocks as schematics")
        (folder / "bare.toml").write_text("")
        with unittest.mock.patch.object(corners.pathlib.Path, "resolve", return_value=folder / "sweeps" / "x.py"):
            self.assertEqual(corners.drawn("bare.toml"), "from the schematics")


class RunName(unittest.TestCase):
    def git(self, *arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                       cwd=self.folder, check=True, capture_output=True)

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp()).resolve()
        for name in ("deck.sp", "record.csv"):
            (self.folder / name).write_text("first\n")
        self.git("init", "-q")
        self.git("add", ".")
        self.git("commit", "-q", "-m", "first")
        patcher = unittest.mock.patch.object(corners, "ROOT", self.folder)
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_clean_and_changed(self):
        record = self.folder / "record.csv"
        clean = corners.run(record)
        self.assertRegex(clean, r"^at commit [0-9a-f]{7,} on \d{4}-\d{2}-\d{2}$")
        record.write_text("rewritten\n")
        self.assertEqual(corners.run(record), clean)
        (self.folder / "doc" / "records").mkdir(parents=True)
        (self.folder / "doc" / "records" / "other.csv").write_text("first\n")
        self.git("add", ".")
        self.git("commit", "-q", "-m", "second")
        clean = corners.run(record)
        (self.folder / "doc" / "records" / "other.csv").write_text("rewritten\n")
        self.assertEqual(corners.run(record), clean)
        (self.folder / "deck.sp").write_text("changed\n")
        self.assertIn(" with local changes on ", corners.run(record))

    def test_outside_a_checkout_fails(self):
        with unittest.mock.patch.object(corners, "ROOT", pathlib.Path(tempfile.mkdtemp()).resolve()):
            with self.assertRaises(subprocess.CalledProcessError):
                corners.run()
        with unittest.mock.patch.object(corners, "ROOT", pathlib.Path(tempfile.mkdtemp()).resolve()):
            with self.assertRaises(MeasureError):
                records.describe_run(0)

    def test_model_run_named_by_its_commit(self):
        name = records.describe_run(0)
        self.assertRegex(name, r"^the model bench run of 1970-01-01 00:00 UTC at [0-9a-f]{7,} \(")
        (self.folder / "deck.sp").write_text("changed\n")
        self.assertIn(" with local changes (", records.describe_run(0))


if __name__ == "__main__":
    unittest.main()
