import contextlib
import io
import pathlib
import re
import shutil
import sys
import tempfile
import unittest

from measure import MeasureError, wiring

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import kit  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SWITCH = ["BUFP", "PHI", "HOLDP", "VSS"]


def resistors(text):
    return re.findall(r"^(x\S+) (\S+) (\S+) Rparasitic r=(\S+)$", text, re.MULTILINE)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


class Insertion(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.text = (CASES / "wiring_core.spice").read_text()

    def write(self, paths, cell="core"):
        currents = [kit.current("strap", "metal2", 0.1, width=1.0)]
        with contextlib.redirect_stdout(io.StringIO()):
            return kit.write_figures(cell, paths, currents, folder=self.folder)

    def test_hold_terminal_split_once_at_target(self):
        # two Via1 cuts: 4.5 ohm at target, 10 at maximum
        figures = self.write([kit.path("hold", "HOLDP", "sg13_lv_nmos", SWITCH, [kit.cuts("via1", 2)])])
        text, count = wiring.insert_paths(self.text, "core", figures)
        self.assertEqual(count, 1)
        [(name, net, node, ohm)] = resistors(text)
        self.assertEqual(net, "HOLDP")
        self.assertAlmostEqual(float(ohm), 4.5)
        self.assertEqual(instance(text, "X1")[1:5], ["BUFP", "PHI", node, "VSS"])
        self.assertEqual(instance(text, "X5")[1:3], ["HOLDP", "VSS"])
        self.assertLess(text.index(name), text.index(".ends core"))

    def test_either_orientation_shares_one_node(self):
        figures = self.write([kit.path("buffer", "BUFP", "sg13_lv_nmos", SWITCH, [kit.cuts("via2", 4)])])
        text, _ = wiring.insert_paths(self.text, "core", figures)
        [(_, net, node, ohm)] = resistors(text)
        self.assertEqual((net, float(ohm)), ("BUFP", 2.25))
        self.assertEqual(instance(text, "X1")[1], node)
        self.assertEqual(instance(text, "X2")[3], node)
        # the feedthrough dummy on the other buffer is not the switch
        self.assertEqual(instance(text, "X3")[1:4], ["BUFN", "VSS", "HOLDP"])

    def test_two_paths_on_one_device(self):
        figures = self.write([kit.path("hold", "HOLDP", "sg13_lv_nmos", SWITCH, [kit.cuts("via1", 2)]),
                              kit.path("buffer", "BUFP", "sg13_lv_nmos", SWITCH, [kit.cuts("via1", 4)]),
                              kit.path("cap", "VSS", "cap_cmim", ["HOLDP", "VSS"], [kit.cuts("via1", 1)])])
        text, count = wiring.insert_paths(self.text, "core", figures)
        self.assertEqual(count, 3)
        nodes = {net: node for _, net, node, _ in resistors(text) if net != "VSS"}
        self.assertEqual(instance(text, "X2")[1:5], [nodes["HOLDP"], "PHI", nodes["BUFP"], "VSS"])
        cap_node = next(node for _, net, node, _ in resistors(text) if net == "VSS")
        self.assertEqual(instance(text, "X5")[1:3], ["HOLDP", cap_node])
        self.assertEqual(instance(text, "X6")[1:3], ["HOLDN", "VSS"])

    def test_missing_device_fails(self):
        figures = self.write([kit.path("hold", "HOLDN", "sg13_lv_nmos", ["BUFN", "PHI", "HOLDN", "VSS"],
                                       [kit.cuts("via1", 2)])])
        with self.assertRaises(MeasureError):
            wiring.insert_paths(self.text, "core", figures)

    def test_net_on_two_terminals_fails(self):
        figures = self.write([kit.path("charge", "HOLDP", "sg13_lv_nmos", ["HOLDP", "PHIB", "HOLDP", "VSS"],
                                       [kit.cuts("via1", 2)])])
        with self.assertRaises(MeasureError):
            wiring.insert_paths(self.text, "core", figures)

    def test_missing_cell_fails(self):
        figures = self.write([kit.path("hold", "HOLDP", "sg13_lv_nmos", SWITCH, [kit.cuts("via1", 2)])],
                             cell="other")
        with self.assertRaises(MeasureError):
            wiring.insert_paths(self.text, "other", figures)

    def test_cell_without_figures_fails(self):
        with self.assertRaises(MeasureError):
            wiring.wired_netlist(self.text, self.folder)

    def test_garbled_figures_fail(self):
        shutil.copy(CASES / "wiring_garbled.json", self.folder / "core.json")
        with self.assertRaises(MeasureError):
            wiring.wired_netlist(self.text, self.folder)

    def test_other_blocks_come_from_their_schematics(self):
        self.write([kit.path("hold", "HOLDP", "sg13_lv_nmos", SWITCH, [kit.cuts("via1", 2)])])
        text, count = wiring.wired_netlist(self.text, self.folder)
        self.assertEqual(count, 1)
        for block in ("bias", "input_buffer", "clock_driver", "sampler", "output_buffer"):
            self.assertEqual(len(re.findall(rf"^\.subckt {block} ", text, re.MULTILINE)), 1, block)


class TrackLog(unittest.TestCase):
    def test_figures_read(self):
        figures = wiring.read_figures(CASES / "wiring_track.log")
        self.assertAlmostEqual(figures["bandwidth_ghz"], 7.27897)
        self.assertAlmostEqual(figures["gain_db"], -6.8932)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            wiring.read_figures(CASES / "garbled.dat")


if __name__ == "__main__":
    unittest.main()
