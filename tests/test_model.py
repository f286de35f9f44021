import math
import pathlib
import shutil
import tempfile
import unittest

import numpy

from measure import MeasureError, blocks, fit, model, spectrum, waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_real(path, scale, vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    numpy.savetxt(path, numpy.column_stack(columns))


def write_complex(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, numpy.real(vector), numpy.imag(vector)]
    numpy.savetxt(path, numpy.column_stack(columns))


class FitTest(unittest.TestCase):
    def test_odd_polynomial_recovered(self):
        x = numpy.linspace(-0.3, 0.3, 61)
        y = 0.9 * x - 1.5 * x ** 3 + 4.0 * x ** 5
        coefficients = fit.polynomial(x, y, [1, 3, 5], 1e-9)
        numpy.testing.assert_allclose(coefficients, [0.9, -1.5, 4.0], rtol=1e-6)

    def test_polynomial_that_cannot_follow_fails(self):
        x = numpy.linspace(-0.3, 0.3, 61)
        with self.assertRaises(MeasureError):
            fit.polynomial(x, 0.9 * x - 1.5 * x ** 3, [1], 1e-4)

    def test_polynomial_with_nan_or_too_few_points_fails(self):
        x = numpy.linspace(-0.3, 0.3, 61)
        y = 0.9 * x
        y[10] = numpy.nan
        with self.assertRaises(MeasureError):
            fit.polynomial(x, y, [1], 1e-4)
        with self.assertRaises(MeasureError):
            fit.polynomial(x[:3], x[:3], [1, 3], 1e-4)

    def test_pole_recovered_and_half_told_apart(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        gain, pole, zero = fit.pole_zero(frequency, 0.7 / (1 + s * 20e-12), (1e8, 6e9))
        self.assertAlmostEqual(gain, 0.7, delta=1e-9)
        self.assertAlmostEqual(pole * 1e12, 20.0, delta=1e-6)
        self.assertAlmostEqual(zero * 1e12, 0.0, delta=1e-6)
        self.assertAlmostEqual(fit.pole_zero(frequency, 0.7 / (1 + s * 10e-12), (1e8, 6e9))[1] * 1e12, 10.0,
                               delta=1e-6)

    def test_three_poles_fail_a_pole_zero_fit(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        response = 0.7 / ((1 + s * 20e-12) * (1 + s * 15e-12) * (1 + s * 15e-12))
        with self.assertRaises(MeasureError):
            fit.pole_zero(frequency, response, (1e8, 6e9))

    def test_pole_and_zero_recovered_either_sign(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        for zero in (4.7e-12, -1.2e-12):
            gain, pole, found = fit.pole_zero(frequency, 0.69 * (1 + s * zero) / (1 + s * 9.6e-12), (1e8, 6e9))
            self.assertAlmostEqual(gain, 0.69, delta=1e-9)
            self.assertAlmostEqual(pole * 1e12, 9.6, delta=1e-6)
            self.assertAlmostEqual(found * 1e12, zero * 1e12, delta=1e-6)

    def test_biquad_recovered_with_real_and_complex_poles(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        # real poles of 9.7 and 30.5 ps with a right-half-plane zero, then a pole pair at
        # 22 +- 6.6j ps
        for known in ((1.37, 12.4e-12, -5.5e-23, 40.2e-12, 2.96e-22), (29.1, 31.2e-12, 7.7e-23, 44.0e-12, 5.28e-22)):
            gain, n1, n2, d1, d2 = known
            found = fit.biquad(frequency, gain * (1 + n1 * s + n2 * s * s) / (1 + d1 * s + d2 * s * s), (1e8, 6e9))
            numpy.testing.assert_allclose(found, known, rtol=1e-6)

    def test_biquad_tells_a_halved_pole_apart(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        _, _, _, d1, d2 = fit.biquad(frequency, 1 / ((1 + s * 20e-12) * (1 + s * 5e-12)), (1e8, 6e9))
        self.assertAlmostEqual(d1 * 1e12, 25.0, delta=1e-4)
        self.assertAlmostEqual(d2 * 1e24, 100.0, delta=1e-3)
        _, _, _, d1, d2 = fit.biquad(frequency, 1 / ((1 + s * 10e-12) * (1 + s * 5e-12)), (1e8, 6e9))
        self.assertAlmostEqual(d1 * 1e12, 15.0, delta=1e-4)
        self.assertAlmostEqual(d2 * 1e24, 50.0, delta=1e-3)

    def test_biquad_gives_way_to_one_pole_when_the_band_holds_one(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        # one pole and a right-half-plane zero, then a second pole at 0.5 ps, far past the band,
        # which the fit takes as a zero of -0.5 ps
        cases = ((0.7 * (1 - s * 1.2e-12) / (1 + s * 20e-12), -1.2, 20.0),
                 (0.7 / ((1 + s * 20e-12) * (1 + s * 0.5e-12)), -0.5, 20.0))
        for response, zero, pole in cases:
            gain, n1, n2, d1, d2 = fit.biquad(frequency, response, (1e8, 6e9))
            self.assertEqual((n2, d2), (0.0, 0.0))
            self.assertAlmostEqual(gain, 0.7, delta=1e-3)
            self.assertAlmostEqual(n1 * 1e12, zero, delta=0.05)
            self.assertAlmostEqual(d1 * 1e12, pole, delta=0.05)

    def test_biquad_fails_on_four_poles_an_unstable_pair_or_nan(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        with self.assertRaises(MeasureError):
            fit.biquad(frequency, 1 / (1 + s * 30e-12) ** 4, (1e8, 6e9))
        with self.assertRaises(MeasureError):
            fit.biquad(frequency, 1 / (1 - s * 15e-12 + s * s * 2e-22), (1e8, 6e9))
        response = 1 / (1 + s * 15e-12)
        response[30] = numpy.nan
        with self.assertRaises(MeasureError):
            fit.biquad(frequency, response, (1e8, 6e9))

    def test_linear_fit_in_two_variables(self):
        x = numpy.tile(numpy.linspace(-0.1, 0.1, 21), 5)
        y = numpy.repeat(numpy.linspace(-0.05, 0.05, 5), 21)
        z = 0.009 + 0.044 * x - 0.1 * x ** 3 + y * (0.003 + 0.015 * x)
        found = fit.linear("test", [x ** 0, x, x ** 3, y, x * y], z, 1e-12)
        numpy.testing.assert_allclose(found, [0.009, 0.044, -0.1, 0.003, 0.015], rtol=1e-6)
        with self.assertRaises(MeasureError):
            fit.linear("test", [x ** 0, x, x ** 3, y], z, 1e-6)
        z[7] = numpy.nan
        with self.assertRaises(MeasureError):
            fit.linear("test", [x ** 0, x, x ** 3, y, x * y], z, 1e-6)

    def test_high_pass_recovered_and_low_pass_refused(self):
        frequency = numpy.logspace(8, 10.5, 80)
        s = 2j * math.pi * frequency
        for share, tau in ((0.233, 2.6e-9), (0.117, 0.4e-9)):
            found = fit.high_pass(frequency, share * s * tau / (1 + s * tau), (1e8, 8e9))
            numpy.testing.assert_allclose(found, (share, tau), rtol=1e-6)
        with self.assertRaises(MeasureError):
            fit.high_pass(frequency, 0.233 / (1 + s * 2.6e-9), (1e8, 8e9))

    def test_gate_line_recovered_and_a_swapped_current_refused(self):
        frequency = numpy.logspace(9, 10, 21)
        s = 2j * math.pi * frequency
        gate = numpy.full(len(s), 1.0 + 0.01j)
        source = -0.9 + 0.29j + 0 * s
        current = s * (2.52e-12 * gate + 2 * 489e-15 * (gate - source))
        line, drain = fit.gate_line(frequency, gate, source, current, (1e9, 1e10))
        self.assertAlmostEqual(line * 1e15, 2520.0, delta=1e-6)
        self.assertAlmostEqual(drain * 1e15, 489.0, delta=1e-6)
        with self.assertRaises(MeasureError):
            fit.gate_line(frequency, gate, source, -current, (1e9, 1e10))


class SourceNodeFitTest(unittest.TestCase):
    """Responses of the source-node equations with known capacitances, as fit.source_nodes takes them."""

    conductance = (0.0438, 0.0029, -0.0142, 0.0532, 489e-15, 52.7)
    capacitance = (457e-15, 666e-15, 191e-15, 89e-15)  # source, bypass, gate, drain

    def responses(self, capacitance, conductance):
        c_source, c_bypass, c_gate, c_drain = capacitance
        g_pair, g_drain, g_tail_source, g_tail, c_tail, resistance = conductance
        g_node = g_pair + g_drain - g_tail_source
        frequency = numpy.logspace(8, 10.6, 105)
        s = 2j * math.pi * frequency
        bias = 0.233 * s * 2.6e-9 / (1 + s * 2.6e-9)
        drain = -0.8 / (1 + s * 30e-12)
        output = 1.2 / (1 + s * 40e-12)
        common = (g_pair + s * c_gate + (g_drain + s * c_drain) * drain) / (
            s * (c_source + c_gate + c_drain + c_tail * (1 - bias)) + g_node + g_tail * bias)
        difference = (g_pair + s * c_gate - (g_drain + s * c_drain) * output) / (
            s * (c_source + 2 * c_bypass + c_gate + c_drain + c_tail) + g_node + 2 / resistance)
        return frequency, (common, drain, bias), (difference, output)

    def test_capacitances_recovered(self):
        frequency, common, difference = self.responses(self.capacitance, self.conductance)
        found = fit.source_nodes(frequency, common, difference, self.conductance, (1e8, 8e9))
        numpy.testing.assert_allclose(found, self.capacitance, rtol=1e-6)

    def test_joined_sources_take_the_common_mode_alone(self):
        capacitance = (914e-15, 0.0, 382e-15, 178e-15)
        conductance = self.conductance[:5] + (None,)
        frequency, common, _ = self.responses(capacitance, self.conductance)
        found = fit.source_nodes(frequency, common, None, conductance, (1e8, 8e9))
        numpy.testing.assert_allclose(found, capacitance, rtol=1e-6, atol=1e-21)
        with self.assertRaises(MeasureError):
            fit.source_nodes(frequency, common, (common[0], common[1]), conductance, (1e8, 8e9))

    def test_either_response_off_its_equation_fails(self):
        frequency, common, difference = self.responses(self.capacitance, self.conductance)
        s = 2j * math.pi * frequency
        # an extra pole at 20 GHz in one response and then in the other
        lagged = (common[0] / (1 + s * 8e-12), *common[1:])
        with self.assertRaises(MeasureError):
            fit.source_nodes(frequency, lagged, difference, self.conductance, (1e8, 8e9))
        lagged = (difference[0] / (1 + s * 8e-12), difference[1])
        with self.assertRaises(MeasureError):
            fit.source_nodes(frequency, common, lagged, self.conductance, (1e8, 8e9))

    def test_nan_response_fails(self):
        frequency, common, difference = self.responses(self.capacitance, self.conductance)
        broken = difference[1].copy()
        broken[40] = numpy.nan
        with self.assertRaises(MeasureError):
            fit.source_nodes(frequency, common, (difference[0], broken), self.conductance, (1e8, 8e9))


class InputBufferTest(unittest.TestCase):
    """A synthetic input buffer whose parameters are known, written as the deck writes it."""

    load_r, degeneration_r, tail_gate = 25.0, 50.0, 0.05
    # pair current against x^i z^j, source-gate and source-drain voltage
    pair = {(0, 0): 0.008, (1, 0): 0.045, (2, 0): 0.06, (3, 0): -0.1, (0, 1): 0.003, (1, 1): 0.015}
    tail = (0.008, -0.015, -0.08, 0.0, 0.0)
    tail_c = (480e-15, 1.9e-12, 9.8e-12, 0.0)
    capacitance = (457e-15, 666e-15, 191e-15, 89e-15)  # source, bypass, gate, drain
    share, bias_tau = 0.233, 2.6e-9
    gain, tau_in = 0.997, 9e-12
    load = (12.4e-12, -5.5e-23, 40.2e-12, 2.96e-22)  # num1, num2, den1, den2
    impedance_r, impedance = 29.0, (31.2e-12, 7.7e-23, 44.0e-12, 5.28e-22)
    gate_quiet, source_quiet = 0.15, 0.9
    levels = numpy.arange(0.03, 0.2701, 0.02)
    shifted = (0.09, 0.12, 0.18, 0.21)

    @staticmethod
    def shape(s, num1, num2, den1, den2):
        return (1 + num1 * s + num2 * s * s) / (1 + den1 * s + den2 * s * s)

    def pair_current(self, x, z):
        return sum(value * x ** i * z ** j for (i, j), value in self.pair.items())

    def tail_current(self, y):
        return sum(value * y ** power for power, value in enumerate(self.tail))

    def sweep_rows(self, gatep, gaten, shift):
        """Both halves at DC for arrays of gate offsets and tails' gate offsets, by Newton's method.

        Each half's drain is its load's voltage, so the unknowns are both source nodes and both
        currents.
        """
        quiet = self.pair[(0, 0)]

        def residual(unknown):
            yp, yn, currentp, currentn = unknown
            drainp, drainn = self.load_r * (currentp - quiet), self.load_r * (currentn - quiet)
            nodep = self.tail_current(yp) - self.tail_gate * shift - currentp
            noden = self.tail_current(yn) - self.tail_gate * shift - currentn
            if self.degeneration_r == 0:
                nodes = [nodep + noden, yp - yn]
            else:
                nodes = [nodep - (yp - yn) / self.degeneration_r, noden - (yn - yp) / self.degeneration_r]
            return numpy.array([currentp - self.pair_current(yp - gatep, yp - drainp),
                                currentn - self.pair_current(yn - gaten, yn - drainn), *nodes])

        unknown = numpy.zeros((4, len(gatep)))
        unknown[2:] = quiet
        for _ in range(30):
            base = residual(unknown)
            jacobian = numpy.stack([(residual(unknown + step[:, None]) - base) / 1e-9 for step in numpy.eye(4) * 1e-9],
                                   axis=-1)
            unknown = unknown - numpy.linalg.solve(jacobian.transpose(1, 0, 2), base.T[:, :, None])[:, :, 0].T
        yp, yn, currentp, currentn = unknown
        return [self.gate_quiet + gatep, self.gate_quiet + gaten, self.source_quiet + yp, self.source_quiet + yn,
                self.load_r * currentn, self.load_r * currentp, -(currentp + currentn)]

    def write(self, folder):
        swept = numpy.linspace(-0.35, 0.35, 141)
        write_real(folder / "input_dc.dat", swept, self.sweep_rows(self.gain * swept / 2, -self.gain * swept / 2, 0 * swept))
        for level in self.shifted:
            offset = level - self.gate_quiet
            write_real(folder / f"input_dc_{level:.2f}.dat", swept,
                       self.sweep_rows(offset + self.gain * swept / 2, offset - self.gain * swept / 2, 0 * swept))
        common = numpy.linspace(-0.05, 0.35, 161)
        common_rows = self.sweep_rows(common - 0.15, common - 0.15, 0 * common)
        write_real(folder / "input_common_dc.dat", common, common_rows)
        offset = numpy.linspace(-0.01, 0.01, 21)
        write_real(folder / "tail_gate_dc.dat", offset, self.sweep_rows(0 * offset, 0 * offset, offset))

        # tails' gate driven at each common-mode level
        frequency = numpy.logspace(9, 10, 21)
        s = 2j * math.pi * frequency
        for level in self.levels:
            y = numpy.interp(level, common, common_rows[2]) - self.source_quiet
            c_drain = sum(value * y ** power for power, value in enumerate(self.tail_c))
            gate = 1.0 + 0.01j + 0 * s
            source = (-0.9 + 0.29j) / (1 + s * 5e-12)
            current = s * (2.52e-12 * gate + 2 * c_drain * (gate - source))
            write_complex(folder / f"tail_gate_ac_{level:.2f}.dat", frequency, [gate, source, source, -current])

        # small-signal responses at the quiet point
        c_source, c_bypass, c_gate, c_drain = self.capacitance
        g_pair, g_drain, g_tail_source = self.pair[(1, 0)], self.pair[(0, 1)], self.tail[1]
        g_node = g_pair + g_drain - g_tail_source
        frequency = numpy.logspace(8, 10.6, 105)
        s = 2j * math.pi * frequency
        load = self.shape(s, *self.load) * self.load_r
        pins = 0.5 * self.gain / (1 + s * self.tau_in)
        # difference d and output o:
        #   d (s c_diff + g_node + 2 / r) + (g_drain + s c_drain) o = g (g_pair + s c_gate)
        #   load (g_pair + g_drain) d + (1 + load g_drain) o = load g_pair g
        diagonal = s * (c_source + 2 * c_bypass + c_gate + c_drain + self.tail_c[0]) + g_node + 2 / self.degeneration_r
        coupling = g_drain + s * c_drain
        determinant = diagonal * (1 + load * g_drain) - coupling * load * (g_pair + g_drain)
        split = pins * ((g_pair + s * c_gate) * (1 + load * g_drain) - coupling * load * g_pair) / determinant
        output = pins * (diagonal * load * g_pair - load * (g_pair + g_drain) * (g_pair + s * c_gate)) / determinant
        write_complex(folder / "input_ac.dat", frequency, [pins / 2, -pins / 2, split / 2, -split / 2, output / 2, -output / 2])
        gate = 1 / (1 + s * 6e-12)
        drain = -0.8 * gate / (1 + s * 30e-12)
        bias = self.share * s * self.bias_tau / (1 + s * self.bias_tau)
        source = gate * (g_pair + s * c_gate) + coupling * drain
        source = source / (s * (c_source + c_gate + c_drain + self.tail_c[0] * (1 - bias)) + g_node + self.tail_gate * bias)
        write_complex(folder / "input_common_ac.dat", frequency, [gate, gate, source, source, drain, drain, bias * source])
        write_complex(folder / "output_impedance.dat", frequency, [self.impedance_r * self.shape(s, *self.impedance)])

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.write(self.folder)

    def test_known_buffer_recovered(self):
        found = blocks.input_buffer(self.folder)
        self.assertAlmostEqual(found["load_r"], 25.0, delta=1e-6)
        self.assertAlmostEqual(found["degeneration_r"], 50.0, delta=1e-3)
        self.assertAlmostEqual(found["tail_gate"] * 1e3, 50.0, delta=1e-3)
        for (i, j), value in self.pair.items():
            self.assertAlmostEqual(found[f"pair_i{i}{j}"], value, delta=1e-6 * 10 ** (i + j))
        self.assertAlmostEqual(found["pair_i40"], 0.0, delta=1e-2)
        for power in range(3):
            self.assertAlmostEqual(found[f"tail_i{power}"], self.tail[power], delta=1e-6 * 10 ** power)
        self.assertAlmostEqual(found["tail_c0"] * 1e15, 480.0, delta=0.01)
        self.assertAlmostEqual(found["tail_c1"] * 1e12, 1.9, delta=1e-3)
        for name, known in zip(("source_c", "bypass_c", "gate_c", "drain_c"), self.capacitance):
            self.assertAlmostEqual(found[name] / known, 1, delta=1e-4)
        # the tails' gate line: share = 2 c_tail / (bias_c + 2 c_tail), bias_tau = (bias_c + 2 c_tail) / bias_g
        total = 2 * 480e-15 / self.share
        self.assertAlmostEqual(found["bias_c"] / (total - 2 * 480e-15), 1, delta=1e-4)
        self.assertAlmostEqual(found["bias_g"] / (total / self.bias_tau), 1, delta=1e-4)
        self.assertAlmostEqual(found["input_gain"], 0.997, delta=1e-6)
        self.assertAlmostEqual(found["input_tau"] * 1e12, 9.0, delta=0.01)
        self.assertAlmostEqual(found["common_c0"], 0.2, delta=1e-4)
        for name, known in zip(("num1", "num2", "den1", "den2"), self.load):
            self.assertAlmostEqual(found[f"load_{name}"] / known, 1, delta=1e-3)
        self.assertAlmostEqual(found["buffer_r"], 29.0, delta=0.01)

    def test_joined_sources_leave_one_node(self):
        self.degeneration_r = 0
        # the differential AC response is still written, but with no resistor between the nodes
        self.write_joined()
        found = blocks.input_buffer(self.folder)
        self.assertEqual(found["degeneration_r"], 0.0)
        self.assertEqual(found["bypass_c"], 0.0)
        self.assertAlmostEqual(found["pair_i30"], -0.1, delta=1e-3)
        self.assertAlmostEqual(found["source_c"] / self.capacitance[0], 1, delta=1e-4)

    def write_joined(self):
        # as write(), with the DC sweeps of joined sources and no split in AC
        self.degeneration_r, resistor = 50.0, self.degeneration_r
        self.write(self.folder)
        self.degeneration_r = resistor
        swept = numpy.linspace(-0.35, 0.35, 141)
        for level in (self.gate_quiet, *self.shifted):
            name = "input_dc.dat" if level == self.gate_quiet else f"input_dc_{level:.2f}.dat"
            offset = level - self.gate_quiet
            write_real(self.folder / name, swept,
                       self.sweep_rows(offset + self.gain * swept / 2, offset - self.gain * swept / 2, 0 * swept))
        frequency, (inp, inn, sourcep, sourcen, bufp, bufn) = waveform.read_complex(self.folder / "input_ac.dat", 6)
        s = 2j * math.pi * frequency
        load = self.shape(s, *self.load) * self.load_r
        output = load * self.pair[(1, 0)] * (inp - inn) / (1 + load * self.pair[(0, 1)])
        write_complex(self.folder / "input_ac.dat", frequency, [inp, inn, 0 * inp, 0 * inp, output / 2, -output / 2])

    def test_shifted_sweeps_short_on_either_side_fail(self):
        for level in (0.09, 0.21):
            with self.subTest(level=level):
                (self.folder / f"input_dc_{level:.2f}.dat").unlink()
                with self.assertRaises(MeasureError):
                    blocks.input_buffer(self.folder)
                self.write(self.folder)

    def test_unequal_loads_fail_either_way(self):
        for side in (4, 5):
            with self.subTest(side=side):
                data = numpy.loadtxt(self.folder / "input_common_dc.dat")
                data[:, 2 * side + 1] *= numpy.linspace(1.0, 1.01, len(data))
                numpy.savetxt(self.folder / "input_common_dc.dat", data)
                with self.assertRaises(MeasureError):
                    blocks.input_buffer(self.folder)
                self.write(self.folder)

    def test_tail_gate_levels_short_of_either_end_fail(self):
        # the differential sweep takes the source nodes from -76 to +53 mV, and the levels below
        # 0.06 V and above 0.22 V are the only ones past either end
        for cut in (self.levels[self.levels < 0.06], self.levels[self.levels > 0.22]):
            with self.subTest(cut=cut):
                for level in cut:
                    (self.folder / f"tail_gate_ac_{level:.2f}.dat").unlink()
                with self.assertRaises(MeasureError):
                    blocks.input_buffer(self.folder)
                self.write(self.folder)

    def test_missing_or_negative_output_impedance_fails(self):
        (self.folder / "output_impedance.dat").unlink()
        with self.assertRaises(MeasureError):
            blocks.input_buffer(self.folder)
        self.impedance_r = -29.0
        self.write(self.folder)
        with self.assertRaises(MeasureError):
            blocks.input_buffer(self.folder)

    def test_missing_and_garbled_files_fail(self):
        for name in ("input_ac.dat", "input_common_ac.dat", "tail_gate_dc.dat", "input_common_dc.dat"):
            with self.subTest(name=name):
                (self.folder / name).unlink()
                with self.assertRaises(MeasureError):
                    blocks.input_buffer(self.folder)
                self.write(self.folder)
        shutil.copy(CASES / "garbled.dat", self.folder / "input_dc.dat")
        with self.assertRaises(MeasureError):
            blocks.input_buffer(self.folder)

    def test_short_sweep_fails(self):
        data = numpy.loadtxt(self.folder / "input_dc.dat")
        numpy.savetxt(self.folder / "input_dc.dat", data[40:100])
        with self.assertRaises(MeasureError):
            blocks.input_buffer(self.folder)


class SamplerTest(unittest.TestCase):
    """Admittances and currents as ngspice reports them: into each source's positive node."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        omega = 2 * math.pi * 1e9
        for level in numpy.arange(0.05, 0.501, 0.025):
            name = f"{level:.3f}".rstrip("0")
            offset = level - 0.25
            conductance = 0.043 - 0.1 * offset
            track_c = 282e-15 - 15e-15 * offset
            hold_c = 285e-15
            write_complex(self.folder / f"sampler_admittance_{name}.dat", numpy.array([1e9]),
                          [numpy.array([-(conductance + 1j * omega * track_c)]), numpy.array([-1j * omega * hold_c])])
            write_complex(self.folder / f"sampler_near_{name}.dat", numpy.array([1e9]), [numpy.array([1j * omega * 4.4e-15])])
            write_complex(self.folder / f"sampler_far_{name}.dat", numpy.array([1e9]), [numpy.array([1j * omega * 4.3e-15])])
            write_real(self.folder / f"sampler_leak_{name}.dat", numpy.array([level, level + 0.05]),
                       [numpy.array([3e-10, 3e-10 + 0.05 * 7e-11])])

    def test_known_switch_and_node_recovered(self):
        found = blocks.sampler(self.folder, 0.25)
        self.assertAlmostEqual(found["switch_g0"], 0.043, delta=1e-9)
        self.assertAlmostEqual(found["switch_g1"], -0.1, delta=1e-7)
        self.assertAlmostEqual(found["track_c0"] * 1e15, 282.0, delta=1e-6)
        self.assertAlmostEqual(found["track_c1"] * 1e15, -15.0, delta=1e-5)
        self.assertAlmostEqual(found["hold_c0"] * 1e15, 285.0, delta=1e-6)
        self.assertAlmostEqual(found["near_c"] * 1e15, 4.4, delta=1e-9)
        self.assertAlmostEqual(found["far_c"] * 1e15, 4.3, delta=1e-9)
        self.assertAlmostEqual(found["leak_i0"] * 1e9, 0.3, delta=1e-9)
        self.assertAlmostEqual(found["leak_g"] * 1e12, 70.0, delta=1e-6)

    def test_missing_level_file_fails(self):
        (self.folder / "sampler_far_0.3.dat").unlink()
        with self.assertRaises(MeasureError):
            blocks.sampler(self.folder, 0.25)


class PedestalTest(unittest.TestCase):
    """A clock whose falling edge comes early or late in each period, with a known pedestal."""

    def record(self, edge_phase, folder):
        time = numpy.arange(0, 9e-9, 0.5e-12)
        phase = numpy.mod(time - edge_phase, 250e-12)
        # falls through 0.6 V at each edge, low for 125 ps, 10 ps edges
        clock = numpy.interp(phase, [0, 5e-12, 120e-12, 130e-12, 245e-12, 250e-12], [0.6, 0, 0, 1.2, 1.2, 0.6])
        steps = [590e-12 + 750e-12 * level + ramp for level in range(11) for ramp in (0, 20e-12)]
        values = [value for level in range(11)
                  for value in (-0.25 + 0.05 * (level - 1) if level else 0.0, -0.25 + 0.05 * level)]
        levels = numpy.interp(time, [0] + steps, [0.0] + values)
        bufp = 0.25 + 0.35 * levels
        bufn = 0.25 - 0.35 * levels
        # each hold node follows its buffer in track and keeps buffer plus pedestal in hold
        falling = numpy.nonzero((clock[:-1] > 0.6) & (clock[1:] <= 0.6))[0]
        holdp, holdn = bufp.copy(), bufn.copy()
        for index in falling:
            stop = min(index + 250, len(time))
            holdp[index:stop] = bufp[index] - 0.006 + 0.02 * (bufp[index] - 0.25)
            holdn[index:stop] = bufn[index] - 0.007 + 0.01 * (bufn[index] - 0.25)
        write_real(folder / "pedestal.dat", time, [clock, bufp, bufn, holdp, holdn])

    def test_known_pedestal_at_early_and_late_edges(self):
        for edge_phase in (225e-12, 25e-12):
            with self.subTest(edge_phase=edge_phase):
                folder = pathlib.Path(tempfile.mkdtemp())
                self.addCleanup(shutil.rmtree, folder)
                self.record(edge_phase, folder)
                found = blocks.pedestal(folder, 1.2, 0.25)
                self.assertAlmostEqual(found["holdp_pedestal0"] * 1e3, -6.0, delta=0.05)
                self.assertAlmostEqual(found["holdp_pedestal1"], 0.02, delta=1e-3)
                self.assertAlmostEqual(found["holdn_pedestal0"] * 1e3, -7.0, delta=0.05)
                self.assertAlmostEqual(found["holdn_pedestal1"], 0.01, delta=1e-3)

    def test_missing_record_fails(self):
        with self.assertRaises(MeasureError):
            blocks.pedestal(CASES, 1.2, 0.25)


class SwitchGateTest(unittest.TestCase):
    """PHI lifted above the supply at one point of each track phase, as the clock driver does."""

    def record(self, folder, kick_phase, duration=9e-9):
        time = numpy.arange(0, duration, 0.5e-12)
        phase = numpy.mod(time, 250e-12)
        # rises through 0.6 V at 10 ps, falls through it at 135 ps
        clock = numpy.interp(phase, [0, 5e-12, 15e-12, 130e-12, 140e-12, 250e-12], [0, 0, 1.2, 1.2, 0, 0])
        # a 0.1 V kick 10 ps wide, centred kick_phase into the period
        clock += 0.1 * numpy.clip(1 - numpy.abs(phase - kick_phase) / 5e-12, 0, None)
        zeros = numpy.zeros_like(time)
        write_real(folder / "pedestal.dat", time, [clock, zeros, zeros, zeros, zeros])

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_kick_found_late_or_early_in_track(self):
        for kick_phase in (110e-12, 40e-12):
            with self.subTest(kick_phase=kick_phase):
                self.record(self.folder, kick_phase)
                self.assertAlmostEqual(blocks.switch_gate(self.folder, 1.2), 1.3, delta=1e-3)

    def test_kick_in_hold_is_left_out(self):
        self.record(self.folder, 200e-12)
        self.assertAlmostEqual(blocks.switch_gate(self.folder, 1.2), 1.2, delta=1e-3)

    def test_short_or_missing_record_fails(self):
        self.record(self.folder, 110e-12, duration=1.5e-9)
        with self.assertRaises(MeasureError):
            blocks.switch_gate(self.folder, 1.2)
        (self.folder / "pedestal.dat").unlink()
        with self.assertRaises(MeasureError):
            blocks.switch_gate(self.folder, 1.2)
        shutil.copy(CASES / "garbled.dat", self.folder / "pedestal.dat")
        with self.assertRaises(MeasureError):
            blocks.switch_gate(self.folder, 1.2)


class ComposeTest(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.deck = self.folder / "deck.sp"
        self.deck.write_text("title line\n.include ../circuit/track_hold.spice\n.param tone = 1g\nv1 a 0 1\n.end\n")

    def test_include_and_parameter_replaced(self):
        text = model.compose(self.deck, "/corner/header.spice", "/corner/cells.spice", {"tone": "2e9"})
        lines = text.splitlines()
        self.assertEqual(lines[0], "title line")
        self.assertEqual(lines[1:3], [".include /corner/header.spice", ".include /corner/cells.spice"])
        self.assertIn(".subckt track_hold VDD VSS ENABLE INP INN CLK IBIAS OUTP OUTN", text)
        self.assertIn(".param tone = 2e9", lines)
        self.assertNotIn("../circuit/track_hold.spice", text)

    def test_block_decks_take_the_switch_gate(self):
        for name in ("input_buffer.sp", "sampler.sp"):
            text = model.compose(model.BLOCK_DECKS / name, "h", "n", {"phi_track": "1.19"})
            self.assertIn(".param phi_track = 1.19", text.splitlines())

    def test_unknown_parameter_or_missing_include_fails(self):
        with self.assertRaises(MeasureError):
            model.compose(self.deck, "h", "n", {"frequency": "2e9"})
        self.deck.write_text("title line\nv1 a 0 1\n.end\n")
        with self.assertRaises(MeasureError):
            model.compose(self.deck, "h", "n")


class SamplesTest(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_count_garbled_and_missing(self):
        path = self.folder / "samples.txt"
        path.write_text("0.1\n-0.2\n0.3\n")
        numpy.testing.assert_allclose(model.read_samples(path, 3), [0.1, -0.2, 0.3])
        with self.assertRaises(MeasureError):
            model.read_samples(path, 4)
        path.write_text("0.1\nnan\n0.3\n")
        with self.assertRaises(MeasureError):
            model.read_samples(path, 3)
        path.write_text("0.1\nx\n0.3\n")
        with self.assertRaises(MeasureError):
            model.read_samples(path, 3)
        path.unlink()
        with self.assertRaises(MeasureError):
            model.read_samples(path, 3)


class ModelTest(unittest.TestCase):
    """The SystemVerilog model against answers worked by hand for a linear chain and one cubic."""

    linear = {
        "input_gain": 1.0, "input_tau": 1e-15, "input_zero": 0.0,
        # a pair of 0.7 S on a one-ohm load, its sources joined, so a differential input leaves
        # the source node still
        "load_r": 1.0, **{f"pair_i{i}{j}": 0.0 for j in range(7) for i in range(7 - j)}, "pair_i00": 0.01, "pair_i10": 0.7,
        "tail_i0": 0.01, "tail_i1": 0.0, "tail_i2": 0.0, "tail_i3": 0.0, "tail_i4": 0.0, "tail_gate": 0.0,
        "tail_c0": 0.0, "tail_c1": 0.0, "tail_c2": 0.0, "tail_c3": 0.0, "degeneration_r": 0.0,
        "source_c": 4e-12, "bypass_c": 0.0, "gate_c": 0.0, "drain_c": 0.0, "bias_c": 1e-12, "bias_g": 0.0,
        # two poles of 1 ps stand for an instant load and buffer impedance, since the model's
        # second-order sections refuse a pole faster than half a step
        "load_num1": 0.0, "load_num2": 0.0, "load_den1": 2e-12, "load_den2": 1e-24, "common_c0": 0.25, "common_c2": 0.0, "common_c4": 0.0,
        "buffer_r": 0.0, "buffer_num1": 0.0, "buffer_num2": 0.0, "buffer_den1": 2e-12, "buffer_den2": 1e-24,
        "hold_centre": 0.25, "switch_g0": 1.0, "switch_g1": 0.0, "switch_g2": 0.0, "switch_g3": 0.0,
        "track_c0": 100e-15, "track_c1": 0.0, "track_c2": 0.0, "track_c3": 0.0,
        "hold_c0": 100e-15, "hold_c1": 0.0, "hold_c2": 0.0, "hold_c3": 0.0,
        "holdp_pedestal0": 0.0, "holdp_pedestal1": 0.0, "holdp_pedestal2": 0.0, "holdp_pedestal3": 0.0,
        "holdn_pedestal0": 0.0, "holdn_pedestal1": 0.0, "holdn_pedestal2": 0.0, "holdn_pedestal3": 0.0,
        "near_c": 0.0, "far_c": 0.0, "leak_i0": 0.0, "leak_i1": 0.0, "leak_g": 0.0,
        "output_o0": 0.9, "output_o1": 0.5, "output_o2": 0.0, "output_o3": 0.0,
        "output_tau": 1e-15, "output_zero": 0.0,
    }

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_linear_chain_gain(self):
        samples = model.run_model(self.linear, self.folder, 31)
        figures = spectrum.sfdr(samples, 31)
        # 0.2 V through 0.7 and then 0.5, with a 0.1 ps switch time constant
        self.assertAlmostEqual(figures["amplitude_v"], 0.07, delta=2e-4)
        self.assertGreater(figures["sfdr_dbc"], 100)

    def test_output_cubic_gives_known_third_harmonic(self):
        parameters = dict(self.linear, output_o3=-2.0)
        figures = spectrum.sfdr(model.run_model(parameters, self.folder, 31), 31)
        # each hold node swings a = 0.07 V, and each side's cubic gives a third harmonic of
        # o3 a^3 / 4 against o1 a + 3 o3 a^3 / 4
        side = 0.07
        expected = 20 * math.log10(2.0 * side ** 3 / 4 / (0.5 * side - 3 * 2.0 * side ** 3 / 4))
        self.assertAlmostEqual(figures["hd3_dbc"], expected, delta=0.1)
        self.assertAlmostEqual(figures["sfdr_dbc"], -expected, delta=0.1)

    def test_pedestal_slope_changes_gain_only(self):
        parameters = dict(self.linear, holdp_pedestal1=0.1, holdn_pedestal1=0.1)
        figures = spectrum.sfdr(model.run_model(parameters, self.folder, 31), 31)
        self.assertAlmostEqual(figures["amplitude_v"], 0.07 * 1.1, delta=2e-4)

    def test_buffer_impedance_leaves_a_linear_sampler_nearly_alone(self):
        # the load fit already holds a linear sampler's loading, so only the kickback at each
        # track start is left, and it has all but settled 100 ps later
        sampler = dict(self.linear, switch_g0=0.04, track_c0=300e-15, hold_c0=300e-15)
        omega = 2 * math.pi * 31 / 128 * 4e9
        # the instant load's two 1 ps poles included
        expected = 0.07 / math.hypot(1, omega * 300e-15 / 0.04) / (1 + (omega * 1e-12) ** 2)
        for resistance, tolerance in ((0.0, 1e-5), (29.0, 0.003)):
            parameters = dict(sampler, buffer_r=resistance, buffer_num1=31.2e-12, buffer_num2=7.7e-23,
                              buffer_den1=44.0e-12, buffer_den2=5.28e-22)
            figures = spectrum.sfdr(model.run_model(parameters, self.folder, 31), 31)
            self.assertAlmostEqual(figures["amplitude_v"] / expected, 1, delta=tolerance)
            self.assertGreater(figures["sfdr_dbc"], 90)

    def test_load_section_gives_its_gain_at_the_tone(self):
        load = (12.4e-12, -5.5e-23, 40.2e-12, 2.96e-22)
        parameters = dict(self.linear, **dict(zip(("load_num1", "load_num2", "load_den1", "load_den2"), load)))
        # 0.986 at 0.97 GHz and 0.948 at 1.97 GHz, where numerator and denominator swapped would
        # give 1.040 and 1.163
        for tone_bin in (31, 63):
            s = 2j * math.pi * tone_bin / 128 * 4e9
            expected = 0.07 * abs(InputBufferTest.shape(s, *load))
            figures = spectrum.sfdr(model.run_model(parameters, self.folder, tone_bin), tone_bin)
            self.assertAlmostEqual(figures["amplitude_v"] / expected, 1, delta=5e-4)

    def test_first_order_section_gives_its_gain_at_the_tone(self):
        parameters = dict(self.linear, load_num1=-1.2e-12, load_num2=0.0, load_den1=20e-12, load_den2=0.0)
        omega = 2 * math.pi * 63 / 128 * 4e9
        expected = 0.07 * math.hypot(1, omega * 1.2e-12) / math.hypot(1, omega * 20e-12)
        figures = spectrum.sfdr(model.run_model(parameters, self.folder, 63), 63)
        self.assertAlmostEqual(figures["amplitude_v"] / expected, 1, delta=5e-4)

    def test_degenerated_pair_gain_at_the_tone(self):
        # ideal tails, so the source nodes follow d (s c_diff + g + 2 / r) = gate (g + s c_gate)
        # with c_diff = c_source + 2 c_bypass + c_gate, and the drive is the load times g (gate - d)
        capacitance = {"source_c": 0.5e-12, "bypass_c": 0.7e-12, "gate_c": 0.2e-12}
        parameters = dict(self.linear, load_r=25.0, pair_i10=0.045, degeneration_r=50.0, **capacitance)
        for tone_bin in (31, 63):
            s = 2j * math.pi * tone_bin / 128 * 4e9
            split = (0.045 + s * 0.2e-12) / (s * (0.5e-12 + 1.4e-12 + 0.2e-12) + 0.045 + 2 / 50.0)
            # the instant load's two 1 ps poles included
            expected = 0.2 * abs(25.0 * 0.045 * (1 - split)) * 0.5 / abs(1 + s * 1e-12) ** 2
            figures = spectrum.sfdr(model.run_model(parameters, self.folder, tone_bin), tone_bin)
            self.assertAlmostEqual(figures["amplitude_v"] / expected, 1, delta=5e-4)

    def test_tail_conductance_sets_the_common_mode_third_harmonic(self):
        # With the sources joined, a pair current I0 + g x + a x^2 a side and a tail I0 + t y hold
        # the source node at 2 a y^2 - 2 (t - g) y + a v^2 / 2 = 0 for a differential gate v, and
        # the drive is g v + 2 a y v. The source node's 4 ps time constant is left out.
        phase = numpy.linspace(0, 2 * math.pi, 4096, endpoint=False)
        gate = 0.2 * numpy.sin(phase)
        for tail_slope in (-0.3, 0.0):
            with self.subTest(tail_slope=tail_slope):
                node = (tail_slope - 0.7 + numpy.sqrt((tail_slope - 0.7) ** 2 - gate ** 2)) / 2
                harmonics = numpy.abs(numpy.fft.rfft(0.7 * gate + 2 * node * gate))
                expected = 20 * math.log10(harmonics[3] / harmonics[1])
                parameters = dict(self.linear, pair_i20=1.0, tail_i1=tail_slope)
                figures = spectrum.sfdr(model.run_model(parameters, self.folder, 31), 31)
                self.assertAlmostEqual(figures["hd3_dbc"], expected, delta=0.05)

    def test_pair_drain_takes_the_opposite_output(self):
        # Each half's source-drain voltage falls as its own drain, the opposite output, rises, so
        # a drain conductance z feeds the output back: o = R g v / (1 + R z) with the sources joined.
        parameters = dict(self.linear, pair_i01=0.3)
        figures = spectrum.sfdr(model.run_model(parameters, self.folder, 31), 31)
        self.assertAlmostEqual(figures["amplitude_v"] / (0.2 * 0.7 / 1.3 * 0.5), 1, delta=1e-3)

    def test_source_nodes_that_cant_be_stepped_stop_the_model(self):
        for change in ({"source_c": 0.2e-12}, {"source_c": -4e-12}, {"bias_c": 0.0}):
            with self.subTest(change=change), self.assertRaises(MeasureError):
                model.run_model(dict(self.linear, **change), self.folder, 31)

    def test_pole_faster_than_half_a_step_stops_the_model(self):
        for den1, den2 in ((0.4e-12, 0.04e-24), (0.4e-12, 0.0), (-20e-12, 0.0)):
            with self.subTest(den1=den1, den2=den2), self.assertRaises(MeasureError):
                model.run_model(dict(self.linear, load_den1=den1, load_den2=den2), self.folder, 31)

    def test_incoherent_tone_and_bad_parameter_fail(self):
        with self.assertRaises(MeasureError):
            model.run_model(self.linear, self.folder, 32)
        with self.assertRaises(MeasureError):
            model.run_model(dict(self.linear, pair_i10=float("nan")), self.folder, 31)
        with self.assertRaises(MeasureError):
            model.run_model(dict(self.linear, no_such_parameter=1.0), self.folder, 31)


if __name__ == "__main__":
    unittest.main()
