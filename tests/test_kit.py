import json
import os
import subprocess
import unittest.mock
import pathlib
import sys
import tempfile
import unittest

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import kit  # noqa: E402


class PathResistance(unittest.TestCase):
    def test_known_stack(self):
        # one cut of each level from Metal1 to TopMetal1: 4 x 20 + 4 ohm at maximum, 4 x 9 + 2.2 at target
        stack = [kit.cuts(name, 1) for name in ("via1", "via2", "via3", "via4", "topvia1")]
        self.assertAlmostEqual(kit.resistance(stack, "max"), 84.0)
        self.assertAlmostEqual(kit.resistance(stack, "target"), 38.2)
        self.assertAlmostEqual(kit.resistance(stack, "min"), 21.0)

    def test_parallel_cuts_divide(self):
        one = kit.resistance([kit.cuts("via1", 1)])
        self.assertAlmostEqual(kit.resistance([kit.cuts("via1", 8)]), one / 8)
        self.assertAlmostEqual(kit.resistance([kit.cuts("contact", 10)]), 2.2)

    def test_squares(self):
        # 10 um of 0.5 um Metal2 is 20 squares; two straps side by side halve it
        self.assertAlmostEqual(kit.resistance([kit.wire("metal2", 10, 0.5)]), 2.06)
        self.assertAlmostEqual(kit.resistance([kit.wire("metal2", 10, 0.5, parallel=2)]), 1.03)
        self.assertAlmostEqual(kit.resistance([kit.wire("topmetal1", 20, 2)], "target"), 0.18)

    def test_gate_poly(self):
        # one 10 um finger of 0.13 um poly is 76.9 squares, 600 ohm at maximum
        self.assertAlmostEqual(kit.resistance([kit.wire("poly", 10, 0.13)]), 600.0, delta=0.1)
        self.assertAlmostEqual(kit.resistance([kit.wire("poly", 10, 0.13)], "min"), 476.9, delta=0.1)

    def test_series_adds(self):
        segments = [kit.cuts("via1", 4), kit.wire("metal1", 2, 1)]
        self.assertAlmostEqual(kit.resistance(segments), 5.0 + 0.27)

    def test_bad_segments_fail(self):
        with self.assertRaises(kit.WiringError):
            kit.cuts("via1", 0)
        with self.assertRaises(kit.WiringError):
            kit.cuts("metal1", 2)
        with self.assertRaises(kit.WiringError):
            kit.wire("via1", 2, 1)
        with self.assertRaises(kit.WiringError):
            kit.resistance([])
        with self.assertRaises(kit.WiringError):
            kit.resistance([kit.cuts("via1", 1)], "typical")


class CurrentLimits(unittest.TestCase):
    def test_narrow_and_wide(self):
        self.assertAlmostEqual(kit.wire_current_limit("metal1", 0.16), 0.36)
        self.assertAlmostEqual(kit.wire_current_limit("metal1", 2.0), 2.0)
        self.assertAlmostEqual(kit.wire_current_limit("metal3", 0.3), 0.6)
        self.assertAlmostEqual(kit.wire_current_limit("metal3", 1.0), 2.0)
        self.assertAlmostEqual(kit.wire_current_limit("topmetal1", 2.0), 30.0)

    def test_ratio(self):
        # a follower's inner drain stripe: 0.62 mA on 0.16 um of Metal1 and one Via1
        self.assertAlmostEqual(kit.current("stripe", "metal1", 0.62, width=0.16)["ratio"], 0.62 / 0.36)
        self.assertAlmostEqual(kit.current("via", "via1", 0.62, count=2)["ratio"], 0.62 / 0.8)
        with self.assertRaises(kit.WiringError):
            kit.current("via", "via1", 0.62)
        with self.assertRaises(kit.WiringError):
            kit.wire_current_limit("metal2", 0.1)


class Wells(unittest.TestCase):
    def test_pair_well(self):
        # 205 um2 and 79 um at 0.84 V: 8.8 fF area, 29.4 fF edge, 4.2 fF corner
        self.assertAlmostEqual(kit.well_capacitance(205, 79, 0.84), 42.3, delta=0.1)

    def test_falls_with_bias(self):
        self.assertGreater(kit.well_capacitance(90, 39, 0.4), kit.well_capacitance(90, 39, 0.9))

    def test_bad_well_fails(self):
        with self.assertRaises(kit.WiringError):
            kit.well_capacitance(0, 10, 0.5)


class Junctions(unittest.TestCase):
    # one half of the sampler core: charge dummy, four switch fingers, four dummy fingers, charge dummy
    ROLES = ["HOLD", "HOLD", "BUFP", "HOLD", "BUFP", "HOLD", "BUFN", "HOLD", "BUFN", "HOLD", "HOLD"]
    GATES = ["PHIB"] + ["PHI"] * 4 + ["VSS"] * 4 + ["PHIB"]

    def drawn(self, roles=ROLES, gates=GATES):
        lengths = [0.34] + [0.38] * (len(roles) - 2) + [0.34]
        return kit.row_junctions("sg13_lv_nmos", 10, 0.13, list(zip(roles, lengths)), gates, "VSS")

    def row(self):
        junctions, totals = self.drawn()
        return {item["nets"][1]: item for item in junctions}, totals

    def test_core_half(self):
        devices, totals = self.row()
        switch = devices["PHI"]
        self.assertEqual(sorted((switch["nets"][0], switch["nets"][2])), ["BUFP", "HOLD"])
        for name in ("ad_um2", "as_um2"):
            self.assertAlmostEqual(switch[name], 7.6)
        self.assertAlmostEqual(switch["pd_um"], 41.52)
        # the charge dummy owns both outer diffusions and half of each inner one beside them
        charge = devices["PHIB"]
        self.assertAlmostEqual(charge["ad_um2"] + charge["as_um2"], 2 * 3.4 + 2 * 1.9)
        self.assertAlmostEqual(charge["ad_um2"], charge["as_um2"])
        self.assertAlmostEqual(totals["HOLD"]["area_um2"], 25.8)
        self.assertAlmostEqual(totals["BUFP"]["perimeter_um"], 2 * 2 * 10.38)

    def test_shares_add_up_to_the_totals(self):
        devices, totals = self.row()
        for net in ("HOLD", "BUFP", "BUFN"):
            area = sum(item["ad_um2"] * (item["nets"][0] == net) + item["as_um2"] * (item["nets"][2] == net)
                       for item in devices.values())
            self.assertAlmostEqual(area, totals[net]["area_um2"])

    def test_rows_add_in_either_orientation(self):
        collected = ({}, {})
        kit.add_junctions(collected, *self.drawn())
        kit.add_junctions(collected, *self.drawn(self.ROLES[::-1], self.GATES[::-1]))
        switch = [item for item in collected[0].values() if item["nets"][1] == "PHI"][0]
        self.assertAlmostEqual(switch["ad_um2"], 15.2)
        self.assertAlmostEqual(switch["as_um2"], 15.2)
        self.assertAlmostEqual(collected[1]["HOLD"]["area_um2"], 51.6)

    def test_unequal_diffusions_stay_on_their_sides(self):
        junctions, _ = kit.row_junctions("sg13_lv_pmos", 5, 0.13, [("S", 0.34), ("D", 0.5)], ["G"], "S")
        self.assertAlmostEqual(junctions[0]["ad_um2"], 1.7)
        self.assertAlmostEqual(junctions[0]["as_um2"], 2.5)
        junctions, _ = kit.row_junctions("sg13_lv_pmos", 5, 0.13, [("D", 0.5), ("S", 0.34)], ["G"], "S")
        self.assertAlmostEqual(junctions[0]["ad_um2"], 2.5)
        self.assertAlmostEqual(junctions[0]["as_um2"], 1.7)

    def test_bad_rows_fail(self):
        with self.assertRaises(kit.WiringError):
            kit.row_junctions("sg13_lv_nmos", 10, 0.13, [("A", 0.34), ("B", 0.34)], ["G", "G"], "VSS")
        with self.assertRaises(kit.WiringError):
            kit.row_junctions("sg13_lv_nmos", 10, 0.13, [("A", 0.34), ("B", 0)], ["G"], "VSS")

    def test_garbled_entry_fails_on_reading(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        junctions, totals = self.row()
        bad = dict(list(junctions.values())[0], ad_um2=0)
        with unittest.mock.patch("builtins.print"):
            kit.write_figures("sampler", [], [kit.current("a", "metal2", 0.3, width=0.5)], folder=folder,
                              junctions=[bad], diffusion=totals)
        with self.assertRaises(kit.WiringError):
            kit.read_figures("sampler", folder=folder)


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.paths = [kit.path("hold capacitor", "HOLDP", "cap_cmim", ["HOLDP", "VSS"],
                               [kit.cuts("via2", 6), kit.cuts("topvia1", 2)], budget_ohm=2.0)]
        self.currents = [kit.current("a", "metal2", 0.3, width=0.5), kit.current("b", "via1", 0.5, count=2)]

    def write(self):
        with unittest.mock.patch("builtins.print"):
            return kit.write_figures("sampler", self.paths, self.currents, [kit.well("OUTP", 90, 39, 0.86)],
                                     folder=self.folder)

    def test_round_trip_and_worst(self):
        self.write()
        figures = kit.read_figures("sampler", folder=self.folder)
        self.assertAlmostEqual(figures["current_ratio"], 0.625)
        self.assertAlmostEqual(figures["paths"][0]["ohm_max"], 20 / 6 + 2)

    def test_worst_in_either_order(self):
        self.currents.reverse()
        self.assertAlmostEqual(self.write()["current_ratio"], 0.625)

    def test_missing_fails(self):
        with self.assertRaises(kit.WiringError):
            kit.read_figures("sampler", folder=self.folder)

    def test_garbled_fails(self):
        (self.folder / "sampler.json").write_text('{"cell": "sampler", "paths": [')
        with self.assertRaises(kit.WiringError):
            kit.read_figures("sampler", folder=self.folder)

    def test_edited_figure_fails(self):
        self.write()
        file = self.folder / "sampler.json"
        figures = json.loads(file.read_text())
        figures["paths"][0]["ohm_max"] /= 2
        file.write_text(json.dumps(figures))
        with self.assertRaises(kit.WiringError):
            kit.read_figures("sampler", folder=self.folder)

    def test_other_cell_fails(self):
        self.write()
        (self.folder / "sampler.json").rename(self.folder / "output_buffer.json")
        with self.assertRaises(kit.WiringError):
            kit.read_figures("output_buffer", folder=self.folder)

    def test_missing_key_fails(self):
        self.write()
        file = self.folder / "sampler.json"
        figures = json.loads(file.read_text())
        del figures["currents"]
        file.write_text(json.dumps(figures))
        with self.assertRaises(kit.WiringError):
            kit.read_figures("sampler", folder=self.folder)


class Netlists(unittest.TestCase):
    NETLIST = """* two cells
.subckt other A B
X1 A B cap_cmim l=1u w=1u
.ends other
.subckt sampler VSS PHI BUFP HOLDP
X1 BUFP PHI HOLDP VSS sg13_lv_nmos w=10u
+ l=0.13u ad=1.9p
X2 HOLDP PHI BUFP VSS sg13_lv_nmos w=10u l=0.13u
X3 HOLDP PHI HOLDP VSS sg13_lv_nmos w=10u l=0.13u
X4 HOLDP VSS cap_cmim l=8.1u w=8.1u
Cw0 BUFP HOLDP 4e-15
.ends sampler
"""
    SWITCH = ["BUFP", "PHI", "HOLDP", "VSS"]

    def test_subcircuit_joins_continuations(self):
        lines, start, end = kit.subcircuit(self.NETLIST, "sampler")
        self.assertEqual(lines[start].split()[:2], [".subckt", "sampler"])
        self.assertEqual(lines[end].split(), [".ends", "sampler"])
        self.assertEqual(kit.instance(lines[start + 1]), ("X1", self.SWITCH, "sg13_lv_nmos"))
        self.assertIsNone(kit.instance("Cw0 BUFP HOLDP 4e-15"))

    def test_missing_or_twice_defined_subcircuit_fails(self):
        with self.assertRaises(kit.WiringError):
            kit.subcircuit(self.NETLIST, "bias")
        with self.assertRaises(kit.WiringError):
            kit.subcircuit(self.NETLIST + self.NETLIST, "sampler")

    def test_either_orientation_selected(self):
        item = kit.path("switch", "HOLDP", "sg13_lv_nmos", self.SWITCH, [kit.cuts("via1", 1)])
        found = kit.path_devices(item, *kit.subcircuit(self.NETLIST, "sampler"))
        lines = kit.subcircuit(self.NETLIST, "sampler")[0]
        self.assertEqual([(lines[index].split()[0], terminal) for index, terminal in found], [("X1", 2), ("X2", 0)])

    def test_resistor_ends_either_way(self):
        item = {"model": "rppd", "nets": ["BUFP", "VDD", "VSS"]}
        self.assertTrue(kit.selects(item, ["VDD", "BUFP", "VSS"], "rppd"))
        self.assertFalse(kit.selects(item, ["VSS", "VDD", "BUFP"], "rppd"))
        self.assertFalse(kit.selects({"model": "cap_cmim", "nets": ["HOLDP", "VSS"]}, ["VSS", "HOLDP"], "cap_cmim"))

    def test_wrong_gate_or_model_not_selected(self):
        self.assertFalse(kit.selects({"model": "sg13_lv_nmos", "nets": self.SWITCH},
                                     ["PHI", "BUFP", "HOLDP", "VSS"], "sg13_lv_nmos"))
        self.assertFalse(kit.selects({"model": "sg13_lv_pmos", "nets": self.SWITCH}, self.SWITCH, "sg13_lv_nmos"))

    def test_missing_device_and_shared_terminal_fail(self):
        parsed = kit.subcircuit(self.NETLIST, "sampler")
        with self.assertRaises(kit.WiringError):
            kit.path_devices(kit.path("n", "HOLDP", "cap_cmim", ["HOLDP", "PHI"], [kit.cuts("via1", 1)]), *parsed)
        with self.assertRaises(kit.WiringError):
            kit.path_devices(kit.path("charge", "HOLDP", "sg13_lv_nmos", ["HOLDP", "PHI", "HOLDP", "VSS"],
                                      [kit.cuts("via1", 1)]), *parsed)

    def test_body_on_the_source_stays(self):
        lines = [".subckt output_buffer OUTP", "X0 DRAINP HOLDP OUTP OUTP sg13_lv_pmos w=96u", ".ends"]
        item = kit.path("source", "OUTP", "sg13_lv_pmos", ["drainp", "HOLDP", "OUTP", "OUTP"], [kit.cuts("via1", 2)])
        self.assertEqual(kit.path_devices(item, lines, 0, 2), [(1, 2)])

    def test_resistor_body_on_an_end_stays(self):
        lines = [".subckt input_buffer BUFN VSS", "X0 BUFN VSS VSS rppd w=20u l=1.9u", ".ends"]
        low = kit.path("load VSS", "VSS", "rppd", ["BUFN", "VSS", "VSS"], [kit.cuts("via1", 2)])
        high = kit.path("load", "BUFN", "rppd", ["BUFN", "VSS", "VSS"], [kit.cuts("via1", 2)])
        self.assertEqual(kit.path_devices(low, lines, 0, 2), [(1, 1)])
        self.assertEqual(kit.path_devices(high, lines, 0, 2), [(1, 0)])

    def test_case_ignored(self):
        item = {"model": "sg13_lv_pmos", "nets": ["drainp", "HOLDP", "OUTP", "OUTP"]}
        self.assertTrue(kit.selects(item, ["OUTP", "holdp", "DRAINP", "outp"], "sg13_lv_pmos"))


class PathsOnDevices(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.figures = {"cell": "output_buffer",
                        "paths": [kit.path("source", "OUTP", "sg13_lv_pmos", ["drainp", "HOLDP", "OUTP", "OUTP"],
                                           [kit.cuts("via1", 4)])]}

    def netlist(self, text):
        path = self.folder / "cells.spice"
        path.write_text(text)
        return path

    def test_device_found_in_any_order_and_case(self):
        netlist = self.netlist(".subckt output_buffer VDD OUTP\nX0 OUTP HOLDP DRAINP outp sg13_lv_pmos w=96u\n"
                               "+ l=0.13u ng=12\n.ends\n")
        kit.check_paths(self.figures, netlist)

    def test_missing_device_fails(self):
        netlist = self.netlist(".subckt output_buffer VDD OUTP\nX0 drainp HOLDN OUTP OUTP sg13_lv_pmos w=96u\n"
                               "X1 VDD OUTP VSS rppd l=4u\n.ends\n")
        with self.assertRaises(kit.WiringError):
            kit.check_paths(self.figures, netlist)

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(kit.WiringError):
            kit.check_paths(self.figures, self.folder / "none.spice")
        with self.assertRaises(kit.WiringError):
            kit.check_paths(self.figures, self.netlist("X0 w=1u\n"))


class Drawing(unittest.TestCase):
    def test_cut_array_counts(self):
        cell = gdstk.Cell("test")
        # 1.0 um holds two Via1 at 0.41 um pitch; a 3 x 3 array keeps the small spacing
        self.assertEqual(kit.cut_array(cell, kit.VIA1, 0, 0, 1.0, 1.0), 4)
        self.assertEqual(kit.cut_array(cell, kit.VIA1, 0, 0, 1.1, 1.1), 9)
        # 2 um square: five rows, and four columns at the large array spacing
        self.assertEqual(kit.cut_array(cell, kit.VIA1, 0, 0, 2.0, 2.0), 20)
        with self.assertRaises(kit.WiringError):
            kit.cut_array(cell, kit.VIA1, 0, 0, 0.1, 1.0)

    def test_array_off_the_grid_keeps_its_spacing(self):
        # 79 rows of Via2 leave 0.105 um in 32.375 um, so the array is centred 2.5 nm off the grid
        for start, stop in ((-34.5, -2.125), (-34.5, -2.13), (0.0025, 3.0)):
            cell = gdstk.Cell("array")
            kit.via_array(cell, 0.0, start, 5.0, stop, kit.METAL2, kit.METAL3)
            rows = sorted({round(polygon.bounding_box()[0][1], 4) for polygon in cell.polygons
                           if (polygon.layer, polygon.datatype) == kit.VIA2})
            with self.subTest(start=start, stop=stop):
                self.assertGreater(len(rows), 5)
                for lower, upper in zip(rows, rows[1:]):
                    self.assertAlmostEqual(upper - lower, 0.41, places=6)
                for row in rows:
                    self.assertAlmostEqual(row / 0.005, round(row / 0.005), places=6)
                self.assertGreaterEqual(rows[0], min(start, stop) + 0.05 - 0.0025 - 1e-9)
                self.assertLessEqual(rows[-1] + 0.19, max(start, stop) - 0.05 + 0.0025 + 1e-9)

    def test_exact_fit_survives_rounding(self):
        # a 0.29 um stripe less two 0.05 um enclosures leaves exactly one Via1, 0.18999... in floats
        self.assertEqual(kit.cut_count(0.29 - 2 * 0.05, kit.VIA1), 1)
        self.assertEqual(kit.cut_count(0.18, kit.VIA1), 0)

    def test_via_array_levels(self):
        cell = gdstk.Cell("test")
        counts = kit.via_array(cell, 0, 0, 1.1, 1.1, kit.METAL1, kit.METAL3)
        self.assertEqual(counts, {"via1": 4, "via2": 4})
        layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
        self.assertEqual(layers, {kit.METAL1, kit.METAL2, kit.METAL3, kit.VIA1, kit.VIA2})


class KitPCells(unittest.TestCase):
    def test_own_temporary_folder(self):
        # the kit writes ntap1_code_pre.py to the temporary folder; a folder of that name stands in
        # for another build's file, which would be removed under this one
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as build:
            (pathlib.Path(folder) / "ntap1_code_pre.py").mkdir()
            script = ("import pathlib, sys; sys.path.insert(0, 'layout'); import kit; "
                      f"kit.FIGURES_FOLDER = pathlib.Path({build!r}) / 'wiring'; "
                      "cell = kit.pcell('cmim', {'w': '5u', 'l': '5u'}, 'probe'); print(len(cell.polygons))")
            done = subprocess.run([sys.executable, "-c", script], cwd=kit.ROOT, env=os.environ | {"TMPDIR": folder},
                                  capture_output=True, text=True, timeout=120)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            self.assertGreater(int(done.stdout.split()[-1]), 0)
            self.assertEqual(sorted(path.name for path in pathlib.Path(folder).iterdir()), ["ntap1_code_pre.py"])


if __name__ == "__main__":
    unittest.main()
