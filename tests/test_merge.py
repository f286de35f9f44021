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


def drawn(*rows):
    collected = ({}, {})
    for row in rows:
        kit.add_junctions(collected, *kit.row_junctions(*row))
    return list(collected[0].values()), collected[1]


# merge_fingers.spice as drawn: the switch's four fingers in a row of its own, then one finger
# each of the three devices that stay apart
FINGERS = drawn(("sg13_lv_nmos", 10, 0.13, [("B", 0.34), ("A", 0.38), ("B", 0.38), ("A", 0.38), ("B", 0.34)],
                 ["G"] * 4, "VSS"),
                ("sg13_lv_nmos", 10, 0.13, [("A", 0.34), ("OTHER", 0.34)], ["G"], "VSS"),
                ("sg13_lv_nmos", 10, 0.2, [("A", 0.34), ("B", 0.34)], ["G"], "VSS"),
                ("sg13_lv_pmos", 10, 0.13, [("A", 0.34), ("B", 0.34)], ["G"], "VSS"))
# merge_lumped.spice as drawn: two fingers, both outer diffusions and the shared one on HOLD
LUMPED = drawn(("sg13_lv_nmos", 10, 0.13, [("HOLD", 0.34), ("HOLD", 0.38), ("HOLD", 0.34)], ["PHIB"] * 2, "VSS"))


class Merge(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def run_merge(self, case, wells=(), junctions=None, diffusion=None):
        if junctions is None:
            junctions, diffusion = FINGERS
        with contextlib.redirect_stdout(io.StringIO()):
            kit.write_figures("cell", [], [kit.current("strap", "metal2", 0.1, width=1.0)], wells,
                              folder=self.folder, junctions=junctions, diffusion=diffusion)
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
        self.assertAlmostEqual(values["l"], 0.13e-6)

    def test_drawn_junctions_replace_magic(self):
        # drawn: A on the two inner diffusions, B on the middle one and both ends
        values = devices(self.run_merge("merge_fingers.spice"))["X0"][2]
        self.assertAlmostEqual(values["ad"], 2 * 0.38 * 10e-12)
        self.assertAlmostEqual(values["as"], (0.38 + 2 * 0.34) * 10e-12)
        self.assertAlmostEqual(values["pd"], 2 * 2 * (0.38 + 10) * 1e-6)
        self.assertAlmostEqual(values["ps"], (2 * (0.38 + 10) + 2 * 2 * (0.34 + 10)) * 1e-6)

    def test_drawn_junctions_follow_the_orientation(self):
        # the same row listed from B's side gives the same netlist
        junctions, diffusion = FINGERS
        flipped = [dict(item, nets=[item["nets"][2], item["nets"][1], item["nets"][0], item["nets"][3]],
                        ad_um2=item["as_um2"], as_um2=item["ad_um2"], pd_um=item["ps_um"], ps_um=item["pd_um"])
                   for item in junctions]
        self.assertEqual(self.run_merge("merge_fingers.spice", junctions=flipped, diffusion=diffusion),
                         self.run_merge("merge_fingers.spice"))

    def test_every_mos_carries_the_allowance(self):
        text = self.run_merge("merge_fingers.spice")
        for name, (nets, model, values) in devices(text).items():
            if model in kit.MOS_MODELS:
                self.assertEqual(values["pre_layout"], 1, name)
        self.assertNotIn("pre_layout=0", text)

    def test_lumped_node_gets_its_drawn_junctions(self):
        values = devices(self.run_merge("merge_lumped.spice", junctions=LUMPED[0], diffusion=LUMPED[1]))["X0"][2]
        self.assertEqual(values["ng"], 2)
        drawn = (2 * 0.34 + 0.38) * 10e-12
        self.assertAlmostEqual(values["ad"] + values["as"], drawn)
        self.assertAlmostEqual(values["ad"], values["as"])
        self.assertLess(values["as"], 28.494e-12 / 4)

    def test_device_missing_from_the_figures_fails(self):
        junctions, diffusion = FINGERS
        for missing in range(len(junctions)):
            with self.subTest(missing=missing), self.assertRaises(SystemExit):
                self.run_merge("merge_fingers.spice", junctions=junctions[:missing] + junctions[missing + 1:],
                               diffusion=diffusion)

    def test_entry_matching_no_device_fails(self):
        junctions, diffusion = FINGERS
        stray = kit.junction("sg13_lv_nmos", 0.13, ["A", "NOWHERE", "B", "VSS"], {"A": 1.0, "B": 1.0},
                             {"A": 4.0, "B": 4.0})
        with self.assertRaises(SystemExit):
            self.run_merge("merge_fingers.spice", junctions=junctions + [stray], diffusion=diffusion)

    def test_node_total_off_the_drawing_fails(self):
        junctions, diffusion = FINGERS
        for net, scale in (("A", 1.06), ("A", 0.94), ("OTHER", 1.06)):
            changed = {name: dict(total) for name, total in diffusion.items()}
            changed[net]["area_um2"] *= scale
            with self.subTest(net=net, scale=scale), self.assertRaises(SystemExit):
                self.run_merge("merge_fingers.spice", junctions=junctions, diffusion=changed)
        changed = {name: dict(total) for name, total in diffusion.items()}
        changed["A"]["area_um2"] *= 1.04
        self.run_merge("merge_fingers.spice", junctions=junctions, diffusion=changed)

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
