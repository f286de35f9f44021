import contextlib
import io
import itertools
import math
import pathlib
import tempfile
import unittest

import numpy

from measure import MeasureError, post, raw, wake

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 250e-12
VDD = 1.2


def write_raw(path, names, kinds, columns, points=None, flags="real"):
    """A binary raw file as ngspice writes it, with voltages named v(NODE)."""
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(columns[0])}",
             "Variables:"]
    for index, (name, kind) in enumerate(zip(names, kinds)):
        shown = name if kind == "time" or kind == "current" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    body = numpy.column_stack(columns).astype("<f8").tobytes()
    pathlib.Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def clock(time, start):
    """PHI held high until `start`, then a 4 GHz clock high for the first half of each period."""
    phase = numpy.mod(time - start, PERIOD)
    wave = numpy.clip((PERIOD / 2 - phase) / 20e-12, 0, 1) * numpy.clip(phase / 20e-12, 0, 1)
    return numpy.where(time < start, VDD, VDD * wave)


def enable(time, rise, fall):
    return VDD * numpy.clip((time - rise) / 20e-12, 0, 1) * numpy.clip((fall - time) / 20e-12 + 1, 0, 1)


def settling_output(time, start, tau, final=0.07, step=-0.05):
    return numpy.where(time < start, 0.0, final + step * numpy.exp(-(time - start) / tau))


class SettlingTest(unittest.TestCase):
    def instants(self, tau, step):
        instants = numpy.arange(2e-9, 60e-9, PERIOD)
        samples = 0.07 + step * numpy.exp(-(instants - 2e-9) / tau)
        return instants, samples

    def test_known_time_both_directions(self):
        for step in (-0.05, 0.05):
            instants, samples = self.instants(4e-9, step)
            found = wake.settling(instants, samples, 2e-9, 1e-3, 10e-9)
            # 50 mV falls below 1 mV after 4 ns x ln(50), about 15.65 ns
            self.assertAlmostEqual(found, 4e-9 * math.log(50), delta=PERIOD)

    def test_factor_of_two_in_tau(self):
        instants, samples = self.instants(8e-9, -0.05)
        found = wake.settling(instants, samples, 2e-9, 1e-3, 10e-9)
        self.assertAlmostEqual(found, 8e-9 * math.log(50), delta=PERIOD)

    def test_still_moving_at_the_end_fails(self):
        instants, samples = self.instants(20e-9, -0.05)
        with self.assertRaises(MeasureError):
            wake.settling(instants, samples, 2e-9, 1e-3, 10e-9)

    def test_too_few_samples_fail(self):
        with self.assertRaises(MeasureError):
            wake.settling(numpy.array([1e-9]), numpy.array([0.1]), 0, 1e-3, 10e-9)


class WakeUpTest(unittest.TestCase):
    def test_from_the_enable_edge(self):
        time = numpy.arange(0, 60e-9, 1e-12)
        found, instants, samples, start, stop = wake.wake_up(
            time, enable(time, 2e-9, 55e-9), clock(time, 2.1e-9), settling_output(time, 2.5e-9, 4e-9), VDD,
            100e-12, 1e-3, 10e-9)
        self.assertAlmostEqual(start, 2.01e-9, delta=2e-12)
        self.assertAlmostEqual(stop, 55.01e-9, delta=2e-12)
        self.assertAlmostEqual(samples[-1], 0.07, delta=1e-4)
        self.assertTrue(numpy.all(instants > start) and numpy.all(instants < stop))
        self.assertAlmostEqual(found, 0.5e-9 + 4e-9 * math.log(50), delta=PERIOD)

    def test_enable_that_only_falls_fails(self):
        time = numpy.arange(0, 30e-9, 1e-12)
        falling = VDD - enable(time, 2e-9, 100e-9)
        with self.assertRaises(MeasureError):
            wake.wake_up(time, falling, clock(time, 0), settling_output(time, 0, 1e-9), VDD, 100e-12,
                         1e-3, 10e-9)


class RawTest(unittest.TestCase):
    def test_names_and_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.raw"
            time = numpy.linspace(0, 1e-9, 11)
            write_raw(path, ["time", "xdut.phi", "vsupply#branch"], ["time", "voltage", "current"],
                      [time, 2 * time, -time])
            vectors = raw.read(path)
            self.assertEqual(sorted(vectors), ["time", "vsupply#branch", "xdut.phi"])
            self.assertEqual(vectors["xdut.phi"][0], "voltage")
            self.assertAlmostEqual(vectors["xdut.phi"][1][-1], 2e-9)
            self.assertAlmostEqual(vectors["vsupply#branch"][1][5], -0.5e-9)

    def test_bad_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.raw"
            with self.assertRaises(MeasureError):
                raw.read(path)
            time = numpy.linspace(0, 1e-9, 11)
            write_raw(path, ["time", "a"], ["time", "voltage"], [time, time], points=12)
            with self.assertRaises(MeasureError):
                raw.read(path)
            write_raw(path, ["time", "a"], ["time", "voltage"], [time, time], flags="complex")
            with self.assertRaises(MeasureError):
                raw.read(path)
            path.write_bytes(b"Title: test\nNo. Variables: 2\ngarbled\nBinary:\n")
            with self.assertRaises(MeasureError):
                raw.read(path)
            path.write_text("Title: test\nNo. Variables: 2\n")
            with self.assertRaises(MeasureError):
                raw.read(path)


class RailsTest(unittest.TestCase):
    NETS = ("xdut.phi", "xdut.phib", "outp")

    def vectors(self, first, second):
        time = numpy.linspace(0, 10e-9, 101)
        bump = numpy.where((time > 4e-9) & (time < 6e-9), 1.0, 0.0)
        return {
            "time": ("time", time),
            "xdut.phi": ("voltage", VDD + first * bump),
            "xdut.phib": ("voltage", -second * bump),
            "outp": ("voltage", VDD + second * bump),
            "sourcep": ("voltage", VDD + 1.0 * bump),
            "n.xdut.xclock.xnphi.nsg13_lv_nmos#gp": ("voltage", VDD + 1.0 * bump),
            "xdut.xinput.xloadp.dt": ("voltage", 5.0 * bump),
            "vsupply#branch": ("current", 3.0 * bump),
        }

    def test_largest_net_both_orders(self):
        (above, net), (below, low_net) = wake.beyond_rails(self.vectors(0.12, 0.05), VDD, 0, 10e-9, self.NETS)
        self.assertAlmostEqual(above, 0.12)
        self.assertEqual(net, "xdut.phi")
        self.assertAlmostEqual(below, 0.05)
        self.assertEqual(low_net, "xdut.phib")
        (above, net), _ = wake.beyond_rails(self.vectors(0.05, 0.12), VDD, 0, 10e-9, self.NETS)
        self.assertAlmostEqual(above, 0.12)
        self.assertEqual(net, "outp")

    def test_unlisted_vectors_are_left_out(self):
        # the bench's source, a model node and a thermal node all go higher than any listed net
        (above, net), _ = wake.beyond_rails(self.vectors(0.12, 0.05), VDD, 0, 10e-9, self.NETS)
        self.assertAlmostEqual(above, 0.12)
        self.assertEqual(net, "xdut.phi")

    def test_window_outside_the_bump(self):
        (above, _), (below, _) = wake.beyond_rails(self.vectors(0.12, 0.05), VDD, 0, 3e-9, self.NETS)
        self.assertAlmostEqual(above, 0.0)
        self.assertAlmostEqual(below, 0.0)

    def test_empty_window_fails(self):
        with self.assertRaises(MeasureError):
            wake.beyond_rails(self.vectors(0.1, 0.1), VDD, 20e-9, 30e-9, self.NETS)

    def test_missing_or_unlisted_net_fails(self):
        vectors = self.vectors(0.1, 0.1)
        for nets in ((), ("xdut.phi", "xdut.holdp"), ("xdut.phi", "vsupply#branch")):
            with self.subTest(nets=nets), self.assertRaises(MeasureError):
                wake.beyond_rails(vectors, VDD, 0, 10e-9, nets)

    def test_default_list_needs_every_net(self):
        time = numpy.linspace(0, 10e-9, 101)
        vectors = {"time": ("time", time)}
        vectors.update({name: ("voltage", numpy.full_like(time, 0.5)) for name in wake.RAIL_NETS})
        vectors["xdut.xclock.clkb"] = ("voltage", numpy.where(time > 5e-9, -0.14, 0.5))
        _, (below, net) = wake.beyond_rails(vectors, VDD, 0, 10e-9)
        self.assertAlmostEqual(below, 0.14)
        self.assertEqual(net, "xdut.xclock.clkb")
        del vectors["xdut.xoutput.drainn"]
        with self.assertRaises(MeasureError):
            wake.beyond_rails(vectors, VDD, 0, 10e-9)


def subcircuits():
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit in circuit/."""
    found = {}
    current = None
    for path in sorted((ROOT / "circuit").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.lower().split()
            words = list(itertools.takewhile(lambda word: "=" not in word, words))
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def flattened_nets(cells, name, prefix, ports):
    """Every net of subcircuit `name` and those below it, as ngspice names them in a flat run."""
    formal, instances = cells[name]
    mapping = dict(zip(formal, ports))
    nets = set()
    for instance, nodes, model in instances:
        actual = [mapping.get(node, prefix + node) for node in nodes]
        nets.update(actual)
        if model in cells:
            nets |= flattened_nets(cells, model, f"{prefix}{instance}.", actual)
    return nets


class DeckTest(unittest.TestCase):
    def deck(self):
        return (ROOT / "benches" / "wake.sp").read_text().lower().replace("\n+", " ")

    def test_deck_saves_the_listed_nets(self):
        saved = [line for line in self.deck().splitlines() if line.startswith(".save")]
        self.assertEqual(len(saved), 1)
        names = saved[0].split()[1:]
        self.assertTrue(all(name.startswith("v(") and name.endswith(")") for name in names))
        self.assertEqual(sorted(name[2:-1] for name in names), sorted(wake.RAIL_NETS))

    def test_list_holds_every_net_of_the_schematics(self):
        instance = [line.split() for line in self.deck().splitlines() if line.startswith(wake.INSTANCE[:-1] + " ")]
        self.assertEqual(len(instance), 1)
        *ports, top = instance[0][1:]
        nets = flattened_nets(subcircuits(), top, wake.INSTANCE, ports) - {"vdd", "0"}
        self.assertIn("xdut.xclock.clkb", nets)
        self.assertEqual(sorted(nets), sorted(wake.RAIL_NETS))


class WakeJobTest(unittest.TestCase):
    def write_run(self, folder, fall=50e-9, end=52e-9, dropped=()):
        time = numpy.arange(0, end, 1e-12)
        signal = enable(time, 2e-9, fall)
        phi = clock(time, 2.1e-9)
        output = settling_output(time, 2.5e-9, 4e-9)
        columns = []
        for vector in (signal, phi, output):
            columns += [time, vector]
        numpy.savetxt(pathlib.Path(folder) / "wake.dat", numpy.column_stack(columns)[::4])
        sparse = time[::20]
        hold = numpy.where(sparse < 2.05e-9, 0.02, 0.25)
        overshoot = numpy.where((sparse > 2.89e-9) & (sparse < 2.94e-9), 0.08, 0.0)
        nets = {name: numpy.full_like(sparse, 0.5) for name in wake.RAIL_NETS if name not in dropped}
        nets.update({"enable": enable(sparse, 2e-9, fall), "xdut.phi": clock(sparse, 2.1e-9) + overshoot,
                     "xdut.holdp": hold, "xdut.holdn": -hold})
        write_raw(pathlib.Path(folder) / "wake.raw", ["time", *nets], ["time"] + ["voltage"] * len(nets),
                  [sparse, *nets.values()])

    def run_job(self, folder):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = post.main(["wake", "--folder", folder, "--vdd", str(VDD)])
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        return status, {name: float(value) for name, value in figures.items()}

    def test_job(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            status, figures = self.run_job(folder)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["wake_up_ns"], 0.49 + 4 * math.log(50), delta=0.25)
            self.assertAlmostEqual(figures["wake_above_vdd_v"], 0.08, delta=1e-6)
            self.assertAlmostEqual(figures["powerdown_above_vdd_v"], 0.0, delta=1e-6)
            self.assertAlmostEqual(figures["powerdown_hold_v"], 0.02, delta=1e-6)

    def test_missing_raw_or_entry_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            (pathlib.Path(folder) / "wake.raw").unlink()
            self.assertEqual(self.run_job(folder)[0], 1)
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, fall=80e-9)
            self.assertEqual(self.run_job(folder)[0], 1)
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, dropped=("xdut.xclock.clkb",))
            self.assertEqual(self.run_job(folder)[0], 1)


if __name__ == "__main__":
    unittest.main()
