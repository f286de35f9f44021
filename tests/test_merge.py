import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

LAYOUT = pathlib.Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import kit  # noqa: E402
import merge  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def devices(text):
    """Device lines of a merged netlist by name, as nets, model and numeric parameters."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            device = merge.instance(line)
            values = {key: merge.number(value) for key, value in device["parameters"].items()}
            found[device["name"]] = (device["nets"], device["model"], values)
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def run_merge(self, case, wells=()):
        with contextlib.redirect_stdout(io.StringIO()):
            kit.write_figures("cell", [], [kit.current("strap", "metal2", 0.1, width=1.0)], wells,
                              folder=self.folder)
            merge.main(["cell", "--extracted", str(CASES / case), "--figures", str(self.folder),
                        "--output", str(self.folder / "merged.spice")])
        return (self.folder / "merged.spice").read_text()

    def test_fingers_in_both_orientations(self):
        found = devices(self.run_merge("merge_fingers.spice"))
        nets, model, values = found["X0"]
        self.assertEqual(nets, ["A", "G", "B", "VSS"])
        self.assertEqual(model, "sg13_lv_nmos")
        self.assertAlmostEqual(values["w"], 40e-6)
        self.assertEqual(values["ng"], 4)
        # X1 and X3 are flipped, so their source areas add to the drain
        self.assertAlmostEqual(values["ad"], 2 * 1e-12 + 2 * 4e-12)
        self.assertAlmostEqual(values["as"], 2 * 2e-12 + 2 * 3e-12)
        self.assertAlmostEqual(values["pd"], 2 * 10e-6 + 2 * 40e-6)
        self.assertAlmostEqual(values["ps"], 2 * 20e-6 + 2 * 30e-6)
        self.assertAlmostEqual(values["l"], 0.13e-6)

    def test_other_nets_length_and_model_stay_apart(self):
        found = devices(self.run_merge("merge_fingers.spice"))
        self.assertEqual(sorted(found), ["X0", "X4", "X5", "X6", "X7"])
        self.assertEqual(found["X4"][0], ["A", "G", "OTHER", "VSS"])
        self.assertAlmostEqual(found["X5"][2]["l"], 0.2e-6)
        self.assertEqual(found["X5"][2]["ng"], 1)
        self.assertEqual(found["X6"][1], "sg13_lv_pmos")
        self.assertEqual(found["X7"][:2], (["A", "VSS"], "cap_cmim"))
        self.assertAlmostEqual(found["X7"][2]["w"], 8.1e-6)

    def test_wire_capacitors_kept(self):
        text = self.run_merge("merge_fingers.spice")
        self.assertIn("Cw0 A B 4.6354e-16", text)
        self.assertIn("Cw1 A VSS 1.2f", text)

    def test_zero_area_stays_zero(self):
        # the kit would give a device with as=0 its own junctions from w and ng
        nets, _, values = devices(self.run_merge("merge_zero_area.spice"))["X0"]
        self.assertEqual(values["ng"], 2)
        for name in ("as", "ad"):
            self.assertGreater(values[name], 1e-50)
            self.assertLess(values[name], 1e-17)
        self.assertEqual(values["ps"], 0)

    def test_wells_added(self):
        wells = [kit.well("A", 90, 39, 0.86), kit.well("B", 205, 79, 0.84)]
        text = self.run_merge("merge_fingers.spice", wells)
        lines = [line.split() for line in text.splitlines() if line.startswith("Cwell")]
        self.assertEqual([line[1:3] for line in lines], [["A", "VSS"], ["B", "VSS"]])
        self.assertAlmostEqual(float(lines[0][3]), 22.4e-15, delta=0.1e-15)
        self.assertAlmostEqual(float(lines[1][3]), 42.3e-15, delta=0.1e-15)

    def test_well_on_an_inner_net(self):
        text = self.run_merge("merge_fingers.spice", [kit.well("other", 90, 39, 0.86)])
        self.assertIn("Cwell0 OTHER VSS", text)

    def test_well_off_the_netlist_fails(self):
        with self.assertRaises(SystemExit):
            self.run_merge("merge_fingers.spice", [kit.well("NOWHERE", 90, 39, 0.86)])

    def test_garbled_fails(self):
        for case in ("merge_garbled.spice", "merge_unended.spice", "empty.dat", "garbled.dat"):
            with self.subTest(case=case), self.assertRaises(SystemExit):
                self.run_merge(case)

    def test_merged_netlist_refused(self):
        text = self.run_merge("merge_fingers.spice")
        (self.folder / "again.spice").write_text(text)
        with self.assertRaises(SystemExit), contextlib.redirect_stdout(io.StringIO()):
            merge.main(["cell", "--extracted", str(self.folder / "again.spice"), "--figures", str(self.folder),
                        "--output", str(self.folder / "twice.spice")])

    def test_missing_inputs_fail(self):
        with self.assertRaises(SystemExit):
            self.run_merge("no_such_netlist.spice")
        # no wiring figures for the cell
        empty = pathlib.Path(tempfile.mkdtemp())
        with self.assertRaises(SystemExit), contextlib.redirect_stdout(io.StringIO()):
            merge.main(["cell", "--extracted", str(CASES / "merge_fingers.spice"),
                        "--figures", str(empty), "--output", str(empty / "merged.spice")])

    def test_numbers(self):
        self.assertAlmostEqual(merge.number("0.14294m"), 142.94e-6)
        self.assertAlmostEqual(merge.number("1.9p"), 1.9e-12)
        self.assertAlmostEqual(merge.number("2meg"), 2e6)
        self.assertAlmostEqual(merge.number("4.6354e-16"), 4.6354e-16)
        with self.assertRaises(merge.MergeError):
            merge.number("p1")


if __name__ == "__main__":
    unittest.main()
