import contextlib
import io
import math
import os
import pathlib
import shutil
import tempfile
import unittest
from unittest import mock

import numpy

from measure import MeasureError, droop, noise, post, sampling, spectrum, waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


def clock_wave(time, vdd=1.2, rise=20e-12):
    """A trapezoidal clock, high for the first half of each period."""
    phase = numpy.mod(time, PERIOD)
    half = PERIOD / 2
    wave = numpy.clip((half - phase) / rise, 0, 1) * numpy.clip(phase / rise, 0, 1)
    return vdd * wave


def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    numpy.savetxt(path, numpy.column_stack(columns))


class ToneTest(unittest.TestCase):
    frequency = post.TONE_HZ

    def tone(self, hd3_dbc, phase_deg, hd2_dbc=-70.0):
        time = numpy.linspace(0, 12e-9, 30001)
        omega = 2 * math.pi * self.frequency
        fundamental = 0.1
        signal = (fundamental * numpy.cos(omega * time + 0.7)
                  + fundamental * 10 ** (hd2_dbc / 20) * numpy.cos(2 * omega * time)
                  + fundamental * 10 ** (hd3_dbc / 20) * numpy.cos(3 * omega * time + 2.1 + math.radians(phase_deg)))
        return time, signal

    def test_known_third_harmonic(self):
        time, signal = self.tone(-52.0, 180.0)
        tone = spectrum.phasors(time, signal, self.frequency, 3, 8)
        figures = spectrum.distortion(tone)
        self.assertAlmostEqual(abs(tone[1]), 0.1, delta=1e-4)
        self.assertAlmostEqual(figures["hd3_dbc"], -52.0, delta=0.1)
        self.assertAlmostEqual(figures["hd2_dbc"], -70.0, delta=0.1)
        self.assertAlmostEqual(abs(figures["hd3_phase_deg"]), 180.0, delta=1.0)

    def test_factor_of_two_and_phase_sign(self):
        time, signal = self.tone(-52.0 + 20 * math.log10(2), 45.0)
        figures = spectrum.distortion(spectrum.phasors(time, signal, self.frequency, 3, 8))
        self.assertAlmostEqual(figures["hd3_dbc"], -45.98, delta=0.1)
        self.assertAlmostEqual(figures["hd3_phase_deg"], 45.0, delta=1.0)
        time, signal = self.tone(-52.0, -45.0)
        figures = spectrum.distortion(spectrum.phasors(time, signal, self.frequency, 3, 8))
        self.assertAlmostEqual(figures["hd3_phase_deg"], -45.0, delta=1.0)

    def test_short_record_fails(self):
        time, signal = self.tone(-52.0, 0.0)
        short = time < 5e-9
        with self.assertRaises(MeasureError):
            spectrum.phasors(time[short], signal[short], self.frequency, 3, 8)


class DetrendTest(unittest.TestCase):
    frequency = 0.25e9

    def held(self, ramp, level=0.05, amplitude=1e-6):
        time = numpy.arange(0, 10.5e-9, 1e-12)
        signal = (level + ramp * (time - time[-1] + 4e-9) / 8e-9
                  + amplitude * numpy.sin(2 * math.pi * self.frequency * time + 0.4))
        return time, signal

    def test_tone_under_ramp_both_signs(self):
        for ramp in (20e-6, -20e-6):
            with self.subTest(ramp=ramp):
                time, signal = self.held(ramp)
                amplitude, level = spectrum.detrended_tone(time, signal, self.frequency, 2)
                self.assertAlmostEqual(amplitude, 1e-6, delta=1e-8)
                self.assertAlmostEqual(level, 0.05, delta=1e-7)
                # the plain DFT takes the ramp's leak, 20 uV / (2 pi), for the tone
                self.assertGreater(abs(spectrum.phasors(time, signal, self.frequency, 1, 2)[1]), 2e-6)

    def test_level_sign(self):
        time, signal = self.held(0.0, level=-0.03, amplitude=2e-6)
        amplitude, level = spectrum.detrended_tone(time, signal, self.frequency, 2)
        self.assertAlmostEqual(amplitude, 2e-6, delta=2e-8)
        self.assertAlmostEqual(level, -0.03, delta=1e-7)

    def test_short_record_fails(self):
        time, signal = self.held(0.0)
        with self.assertRaises(MeasureError):
            spectrum.detrended_tone(time, signal, self.frequency, 3)


class SfdrTest(unittest.TestCase):
    def record(self, spurs):
        index = numpy.arange(128)
        samples = 0.2 * numpy.sin(2 * math.pi * 31 * index / 128 + 0.3)
        for spur_bin, dbc in spurs.items():
            samples += 0.2 * 10 ** (dbc / 20) * numpy.sin(2 * math.pi * spur_bin * index / 128 + 1.0)
        return samples

    def test_largest_spur_both_orders(self):
        first = spectrum.sfdr(self.record({35: -45.0, 62: -50.0}), 31)
        self.assertAlmostEqual(first["sfdr_dbc"], 45.0, delta=0.05)
        self.assertEqual(first["spur_bin"], 35)
        self.assertAlmostEqual(first["hd3_dbc"], -45.0, delta=0.05)
        self.assertAlmostEqual(first["hd2_dbc"], -50.0, delta=0.05)
        second = spectrum.sfdr(self.record({35: -50.0, 62: -45.0}), 31)
        self.assertAlmostEqual(second["sfdr_dbc"], 45.0, delta=0.05)
        self.assertEqual(second["spur_bin"], 62)

    def test_amplitude_and_dc_excluded(self):
        samples = self.record({35: -60.0}) + 0.5
        figures = spectrum.sfdr(samples, 31)
        self.assertAlmostEqual(figures["amplitude_v"], 0.2, delta=1e-6)
        self.assertAlmostEqual(figures["sfdr_dbc"], 60.0, delta=0.05)

    def test_spur_above_fundamental_is_negative(self):
        figures = spectrum.sfdr(self.record({35: 6.0}), 31)
        self.assertAlmostEqual(figures["sfdr_dbc"], -6.0, delta=0.05)

    def test_too_few_samples_fail(self):
        with self.assertRaises(MeasureError):
            spectrum.sfdr(numpy.ones(4), 31)


class SamplingTest(unittest.TestCase):
    def setUp(self):
        self.time = numpy.arange(0, 10e-9, 0.5e-12)
        self.clock = clock_wave(self.time)
        # a staircase that changes only inside each period's first 10 ps
        self.signal = numpy.floor(self.time / PERIOD) + numpy.mod(self.time, PERIOD) / PERIOD

    def test_falling_edges_and_delay(self):
        instants, samples = sampling.held_samples(self.time, self.clock, self.signal, 0.6, 100e-12,
                                                  8, 1e-9, PERIOD)
        # the clock falls from 105 ps to 125 ps, so half the supply is crossed at 115 ps
        expected = 4 * PERIOD + 115e-12 + PERIOD * numpy.arange(8)
        numpy.testing.assert_allclose(instants, expected, atol=0.1e-12)
        numpy.testing.assert_allclose(samples, numpy.interp(expected + 100e-12, self.time, self.signal),
                                      atol=1e-9)
        rising = 4 * PERIOD + 10e-12 + PERIOD * numpy.arange(8)
        self.assertGreater(numpy.min(numpy.abs(instants - rising)), 100e-12)

    def test_missing_edge_fails(self):
        clock = self.clock.copy()
        clock[(self.time > 2.0e-9) & (self.time < 2.25e-9)] = 1.2
        with self.assertRaises(MeasureError):
            sampling.held_samples(self.time, clock, self.signal, 0.6, 100e-12, 8, 1e-9, PERIOD)

    def test_too_few_edges_fail(self):
        with self.assertRaises(MeasureError):
            sampling.held_samples(self.time, self.clock, self.signal, 0.6, 100e-12, 64, 1e-9, PERIOD)

    def test_average(self):
        current = numpy.where(self.time < 5e-9, -10e-3, -30e-3)
        self.assertAlmostEqual(sampling.average(self.time, current, 4e-9, 6e-9), -20e-3, delta=1e-5)
        with self.assertRaises(MeasureError):
            sampling.average(self.time, current, 4e-9, 20e-9)


class DroopTest(unittest.TestCase):
    def test_slope_and_worst_both_orders(self):
        time = numpy.linspace(0, 10e-9, 501)
        falling = 0.2 - 0.8e6 * time
        rising = -0.2 + 0.5e6 * time
        self.assertAlmostEqual(droop.slope(time, falling, 1e-9, 9e-9) * 1e-6, -0.8, delta=1e-6)
        self.assertAlmostEqual(droop.slope(time, rising, 1e-9, 9e-9) * 1e-6, 0.5, delta=1e-6)
        self.assertEqual(droop.worst({"negative": -0.8, "positive": 0.5}), ("negative", 0.8))
        self.assertEqual(droop.worst({"negative": 0.5, "positive": -0.8}), ("positive", 0.8))

    def test_empty_window_fails(self):
        time = numpy.linspace(0, 1e-9, 5)
        with self.assertRaises(MeasureError):
            droop.slope(time, time, 0, 1e-9)
        with self.assertRaises(MeasureError):
            droop.worst({})


class NoiseTest(unittest.TestCase):
    frequency = numpy.logspace(6, 10, 81)

    def test_flat_density(self):
        density = numpy.full_like(self.frequency, 10e-9)
        rms = noise.integrated_rms(self.frequency, density)
        self.assertAlmostEqual(rms, 10e-9 * math.sqrt(10e9 - 1e6), delta=1e-9)

    def test_single_pole(self):
        frequency = numpy.logspace(6, 12, 121)
        pole = 10e9
        density = 2e-9 / numpy.sqrt(1 + (frequency / pole) ** 2)
        expected = 2e-9 * math.sqrt(pole * (math.atan(1e12 / pole) - math.atan(1e6 / pole)))
        self.assertAlmostEqual(noise.integrated_rms(frequency, density) / expected, 1.0, delta=2e-3)

    def test_level_at(self):
        values = numpy.log10(self.frequency)
        self.assertAlmostEqual(noise.level_at(self.frequency, values, 1e8), 8.0, delta=1e-9)
        with self.assertRaises(MeasureError):
            noise.level_at(self.frequency, values, 1e11)

    def test_thermal_ratio(self):
        kelvin = 300.15
        thermal = math.sqrt(4 * noise.BOLTZMANN * kelvin * 28.2)
        density = numpy.full_like(self.frequency, thermal)
        self.assertAlmostEqual(noise.thermal_ratio(self.frequency, density, 28.2, kelvin), 1.0, delta=1e-9)
        self.assertAlmostEqual(noise.thermal_ratio(self.frequency, density * math.sqrt(2), 28.2, kelvin),
                               2.0, delta=1e-9)
        self.assertAlmostEqual(noise.thermal_ratio(self.frequency, density, 56.4, kelvin), 0.5, delta=1e-9)

    def test_sampled_rms(self):
        # sqrt(2 kT / C) for two 100 fF capacitors at 300 K
        self.assertAlmostEqual(noise.sampled_rms(100e-15, 300.0) * 1e6, 287.8, delta=0.1)
        self.assertAlmostEqual(noise.sampled_rms(100e-15, 300.0, sides=1) * 1e6, 203.5, delta=0.1)

    def test_bad_spectra_fail(self):
        density = numpy.full_like(self.frequency, 1e-9)
        for frequency, values in ((self.frequency[::-1], density), (self.frequency, density * 0),
                                  (self.frequency[:1], density[:1]), (self.frequency - 1e6, density)):
            with self.subTest(points=len(frequency)), self.assertRaises(MeasureError):
                noise.integrated_rms(frequency, values)


class WaveformTest(unittest.TestCase):
    def test_bad_files_fail(self):
        for name in ("empty.dat", "garbled.dat", "short_row.dat", "not_finite.dat", "one_point.dat",
                     "time_reversed.dat", "absent.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                waveform.read(CASES / name, 1 if name != "short_row.dat" else 2)

    def test_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "two.dat"
            time = numpy.linspace(0, 1e-9, 11)
            write_columns(path, time, [time * 2, time * 3])
            scale, (first, second) = waveform.read(path, 2)
            numpy.testing.assert_allclose(first, time * 2)
            numpy.testing.assert_allclose(second, time * 3)
            with self.assertRaises(MeasureError):
                waveform.read(path, 1)


class PostTest(unittest.TestCase):
    def run_post(self, arguments, environment=None):
        output = io.StringIO()
        errors = io.StringIO()
        with mock.patch.dict(os.environ, environment or {}, clear=False), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = post.main(arguments)
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures, errors.getvalue()

    def sfdr_record(self, folder, hd3_dbc):
        time = numpy.arange(0, 36e-9, 1e-12)
        clock = clock_wave(time)
        edges = sampling.falling_crossings(time, clock, 0.6)
        omega = 2 * math.pi * post.TONE_HZ
        held = numpy.zeros_like(time)
        for edge in edges:
            value = 0.2 * math.sin(omega * edge) + 0.2 * 10 ** (hd3_dbc / 20) * math.sin(3 * omega * edge)
            held[time >= edge] = value
        # between edges the output tracks a tone with a gross third harmonic, which a rising-edge
        # sample would catch
        tracking = clock > 0.6
        held[tracking] = 0.2 * numpy.sin(omega * time[tracking]) + 0.05 * numpy.sin(3 * omega * time[tracking])
        supply = numpy.full_like(time, -20e-3)
        write_columns(pathlib.Path(folder) / "sfdr.dat", time, [clock, held, supply])

    def test_sfdr_job(self):
        with tempfile.TemporaryDirectory() as folder:
            self.sfdr_record(folder, -46.0)
            status, figures, _ = self.run_post(["sfdr", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["sfdr_dbc"], 46.0, delta=0.2)
            self.assertAlmostEqual(figures["power_mw"], 24.0, delta=0.01)

    def test_sfdr_job_fails_without_file_or_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            status, figures, errors = self.run_post(["sfdr", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn("missing", errors)
            self.sfdr_record(folder, -46.0)
            with mock.patch.dict(os.environ, {}, clear=True):
                status, figures, errors = self.run_post(["sfdr", "--folder", folder])
            self.assertEqual(status, 1)
            self.assertIn("supply", errors)

    def test_droop_job(self):
        with tempfile.TemporaryDirectory() as folder:
            for sign, rate in (("negative", 0.3e6), ("positive", -0.6e6)):
                time = numpy.arange(0, 14e-9, 2e-12)
                clock = numpy.where(time < 3e-9, clock_wave(time), 0.0)
                output = numpy.where(time < 3e-9, 0.0, rate * (time - 3e-9)) + (0.2 if sign == "positive" else -0.2)
                write_columns(pathlib.Path(folder) / f"droop_{sign}.dat", time, [clock, output])
            status, figures, _ = self.run_post(["droop", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["droop_negative_mv_per_ns"], 0.3, delta=1e-3)
            self.assertAlmostEqual(figures["droop_positive_mv_per_ns"], -0.6, delta=1e-3)
            self.assertAlmostEqual(figures["droop_mv_per_ns"], 0.6, delta=1e-3)
            (pathlib.Path(folder) / "droop_positive.dat").write_text("")
            status, _, errors = self.run_post(["droop", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)

    def isolation_records(self, folder, track_amplitude, hold_amplitude, hold_clock=0.0,
                          frequency=post.ISOLATION_HZ, hold_level=0.05, hold_ramp=0.0):
        time = numpy.arange(0, 10.5e-9, 1e-12)
        omega = 2 * math.pi * frequency
        for mode, amplitude, clock in (("track", track_amplitude, 1.2), ("hold", hold_amplitude, hold_clock)):
            output = 0.05 + amplitude * numpy.sin(omega * time + 0.4)
            if mode == "hold":
                output += hold_level - 0.05 + hold_ramp * (time - 6.5e-9) / 8e-9
            write_columns(pathlib.Path(folder) / f"isolation_{mode}.dat", time,
                          [numpy.full_like(time, clock), output])

    def test_isolation_job(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001)
            status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["isolation_db"], 40.0, delta=0.01)
            self.assertAlmostEqual(figures["track_output_dbv"], -20.0, delta=0.01)
            self.isolation_records(folder, 0.001, 0.1)
            status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"])
            self.assertAlmostEqual(figures["isolation_db"], -40.0, delta=0.01)

    def test_isolation_job_needs_static_clock(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001, hold_clock=1.2)
            status, _, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)
            self.assertIn("static", errors)
            (pathlib.Path(folder) / "isolation_hold.dat").unlink()
            status, _, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)
            self.assertIn("missing", errors)

    def noise_run(self, folder, pole=10e9, log="Note: Dynamic gmin stepping completed\n", holdp=280e-15,
                  holdn=300e-15):
        """A run at 27 C: a 2 nV/rtHz single pole, gains of 0.5 and 0.8, hold nodes of 280 and 300 fF
        below 1 GHz, and a 28.2 ohm rppd check."""
        folder = pathlib.Path(folder)
        resistance = 28.2
        frequency = numpy.logspace(6, 12, 121)
        density = 2e-9 / numpy.sqrt(1 + (frequency / pole) ** 2)
        write_columns(folder / "noise_density.dat", frequency, [density])
        gain_frequency = numpy.logspace(7, 9, 21)
        write_columns(folder / "noise_gain.dat", gain_frequency,
                      [numpy.full_like(gain_frequency, 0.5), numpy.full_like(gain_frequency, 0.8)])
        capacitance_frequency = numpy.logspace(7, 10, 31)
        rise = 1 + (capacitance_frequency / 10e9) ** 2
        write_columns(folder / "hold_capacitance.dat", capacitance_frequency, [holdp * rise, holdn * rise])
        current = numpy.array([50e-6, 100e-6, 150e-6])
        write_columns(folder / "rppd_dc.dat", current, [current * resistance])
        check_frequency = numpy.logspace(6, 8, 21)
        thermal = math.sqrt(4 * noise.BOLTZMANN * 300.15 * resistance)
        write_columns(folder / "rppd_density.dat", check_frequency, [numpy.full_like(check_frequency, thermal)])
        (folder / "run.log").write_text(log)
        return 2e-9 * math.sqrt(pole * (math.atan(1e12 / pole) - math.atan(1e6 / pole)))

    def test_noise_job(self):
        with tempfile.TemporaryDirectory() as folder:
            output = self.noise_run(folder)
            status, figures, _ = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 0)
            kelvin = 300.15
            estimate = output / 0.5
            sampled = math.sqrt(noise.BOLTZMANN * kelvin / 280e-15 + noise.BOLTZMANN * kelvin / 300e-15) / 0.8
            summed = math.hypot(estimate, math.sqrt(2 * noise.BOLTZMANN * kelvin / 100e-15) / 0.8)
            self.assertAlmostEqual(figures["noise_output_uv"] / (output * 1e6), 1.0, delta=2e-3)
            self.assertAlmostEqual(figures["noise_estimate_uv"] / (estimate * 1e6), 1.0, delta=2e-3)
            self.assertAlmostEqual(figures["snr_estimate_db"], 20 * math.log10(0.2 / math.sqrt(2) / estimate),
                                   delta=0.02)
            self.assertAlmostEqual(figures["holdp_capacitance_ff"], 280.0, delta=0.1)
            self.assertAlmostEqual(figures["holdn_capacitance_ff"], 300.0, delta=0.1)
            self.assertAlmostEqual(figures["ktc_input_uv"] / (sampled * 1e6), 1.0, delta=1e-3)
            self.assertAlmostEqual(figures["ktc_share_percent"], 100 * (sampled / estimate) ** 2, delta=0.1)
            self.assertAlmostEqual(figures["summed_estimate_uv"] / (summed * 1e6), 1.0, delta=2e-3)
            self.assertAlmostEqual(figures["summed_overcount_percent"], 100 * (summed / estimate - 1), delta=0.3)
            self.assertAlmostEqual(figures["rppd_noise_ratio"], 1.0, delta=1e-4)
            self.assertAlmostEqual(figures["rppd_resistance_ohm"], 28.2, delta=1e-4)
            self.assertAlmostEqual(figures["noise_density_drop_db"], 40.0, delta=0.1)

    def test_noise_job_hold_capacitance(self):
        with tempfile.TemporaryDirectory() as folder:
            # a hold node at half its capacitance doubles that side's kT/C power
            self.noise_run(folder, holdp=140e-15, holdn=140e-15)
            _, half, _ = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.noise_run(folder, holdp=280e-15, holdn=280e-15)
            _, full, _ = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertAlmostEqual(half["ktc_input_uv"] / full["ktc_input_uv"], math.sqrt(2), delta=1e-3)
            self.assertAlmostEqual(half["noise_estimate_uv"], full["noise_estimate_uv"], delta=1e-6)

            # picofarads written as farads, and a node below its own 100 fF cmim
            for holdp in (0.28, 50e-15):
                self.noise_run(folder, holdp=holdp)
                status, figures, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
                self.assertEqual(status, 1)
                self.assertEqual(figures, {})
                self.assertIn("hold node capacitance", errors)

    def test_noise_job_rppd_band(self):
        with tempfile.TemporaryDirectory() as folder:
            # a resistor that makes half of 4kTR, and a check run at 27 C read as -40 C
            self.noise_run(folder)
            path = pathlib.Path(folder) / "rppd_density.dat"
            rows = numpy.loadtxt(path)
            rows[:, 1] /= math.sqrt(2)
            numpy.savetxt(path, rows)
            status, figures, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn("4kTR", errors)
            self.noise_run(folder)
            status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "-40"])
            self.assertEqual(status, 1)
            self.assertIn("4kTR", errors)

    def test_noise_job_fails_on_bad_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("noise_gain.dat", "hold_capacitance.dat"):
                self.noise_run(folder)
                (pathlib.Path(folder) / name).unlink()
                status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
                self.assertEqual(status, 1)
                self.assertIn("missing", errors)

            self.noise_run(folder)
            (pathlib.Path(folder) / "hold_capacitance.dat").write_text((CASES / "short_row.dat").read_text())
            status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 1)
            self.assertIn("hold_capacitance.dat", errors)

            self.noise_run(folder)
            (pathlib.Path(folder) / "noise_density.dat").write_text((CASES / "garbled.dat").read_text())
            status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 1)
            self.assertIn("noise_density.dat", errors)

            self.noise_run(folder, log="Note: Transient op started\nNote: Transient op finished successfully\n")
            status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 1)
            self.assertIn("transient", errors)

            # a density still flat at the top of the span
            self.noise_run(folder, pole=1e14)
            status, _, errors = self.run_post(["noise", "--folder", folder, "--temp", "27"])
            self.assertEqual(status, 1)
            self.assertIn("cut short", errors)

            self.noise_run(folder)
            with mock.patch.dict(os.environ, {}, clear=True):
                status, _, errors = self.run_post(["noise", "--folder", folder])
            self.assertEqual(status, 1)
            self.assertIn("temperature", errors)

    def test_isolation_job_at_another_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001, frequency=0.5e9)
            status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                                "--frequency", "0.5e9"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["isolation_db"], 40.0, delta=0.01)
            self.assertAlmostEqual(figures["track_output_dbv"], -20.0, delta=0.01)
            self.assertNotIn("isolation_detrended_db", figures)
            status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"],
                                               {"SIGNOFF_ISOLATION_HZ": "500000000.0"})
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["isolation_db"], 40.0, delta=0.01)
            self.isolation_records(folder, 0.001, 0.1, frequency=3e9)
            status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                                "--frequency", "3e9"])
            self.assertAlmostEqual(figures["isolation_db"], -40.0, delta=0.01)

    def test_isolation_job_needs_the_deck_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001, frequency=1e9)
            with mock.patch.dict(os.environ, {}, clear=True):
                status, _, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)
            self.assertIn("no tone at 2 GHz", errors)
            status, _, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                               "--frequency", "0.5e9"])
            self.assertEqual(status, 1)
            self.assertIn("no tone at 0.5 GHz", errors)

    def test_isolation_frequency_must_be_coherent_and_finite(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001)
            for frequency, words in (("1.3e9", "coherent"), ("0.1e9", "coherent"), ("-2e9", "positive"),
                                     ("nan", "positive"), ("inf", "positive"), ("2 GHz", "could not convert")):
                with self.subTest(frequency=frequency):
                    status, figures, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                                             f"--frequency={frequency}"])
                    self.assertEqual(status, 1)
                    self.assertEqual(figures, {})
                    self.assertIn(words, errors)

    def test_isolation_job_detrended(self):
        with tempfile.TemporaryDirectory() as folder:
            for level, ramp in ((0.05, 20e-6), (-0.03, -20e-6)):
                with self.subTest(level=level, ramp=ramp):
                    self.isolation_records(folder, 0.1, 1e-6, frequency=0.25e9, hold_level=level, hold_ramp=ramp)
                    status, figures, _ = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                                        "--frequency", "0.25e9", "--detrend"])
                    self.assertEqual(status, 0)
                    self.assertAlmostEqual(figures["isolation_detrended_db"], 100.0, delta=0.1)
                    self.assertAlmostEqual(figures["hold_output_detrended_dbv"], -120.0, delta=0.1)
                    self.assertAlmostEqual(figures["hold_output_level_mv"], level * 1e3, delta=0.01)
                    # the plain window takes the ramp's leak for the tone
                    self.assertLess(figures["isolation_db"], 94.0)

    def test_isolation_job_fails_on_bad_records(self):
        with tempfile.TemporaryDirectory() as folder:
            self.isolation_records(folder, 0.1, 0.001, frequency=0.5e9)
            shutil.copy(CASES / "garbled.dat", pathlib.Path(folder) / "isolation_hold.dat")
            status, figures, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                                     "--frequency", "0.5e9", "--detrend"])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn("isolation_hold.dat", errors)
            (pathlib.Path(folder) / "isolation_track.dat").unlink()
            status, _, errors = self.run_post(["isolation", "--folder", folder, "--vdd", "1.2",
                                               "--frequency", "0.5e9", "--detrend"])
            self.assertEqual(status, 1)
            self.assertIn("missing", errors)

    def test_isolation_options_belong_to_isolation(self):
        with tempfile.TemporaryDirectory() as folder:
            for option in (["--detrend"], ["--frequency", "1e9"]):
                with self.subTest(option=option):
                    status, _, errors = self.run_post(["droop", "--folder", folder, "--vdd", "1.2", *option])
                    self.assertEqual(status, 1)
                    self.assertIn("isolation job", errors)

    def test_tones_job_needs_files(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = self.run_post(["tones", "--folder", folder, "--vdd", "1.2"])
            self.assertEqual(status, 1)
            self.assertIn("tone_", errors)


if __name__ == "__main__":
    unittest.main()
