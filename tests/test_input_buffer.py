import pathlib
import sys
import unittest

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import input_buffer  # noqa: E402
import kit  # noqa: E402


def head(name, ohms):
    """A head path's arguments whose only segment is `ohms` at the kit's maximum Metal1 figure."""
    return (name, "BUFN", "rppd", ["BUFN", "VSS", "VSS"], [kit.wire("metal1", ohms / 0.135, 1.0)])


class HeadPaths(unittest.TestCase):
    def test_budget_split_by_drawn_share(self):
        paths, total = input_buffer.head_paths("load", 0.6, [head("a", 0.1), head("b", 0.3)])
        self.assertAlmostEqual(paths[0]["budget_ohm"], 0.15)
        self.assertAlmostEqual(paths[1]["budget_ohm"], 0.45)
        self.assertAlmostEqual(total["ohm_max"], 0.4)
        self.assertAlmostEqual(total["budget_ohm"], 0.6)

    def test_either_order(self):
        forward, _ = input_buffer.head_paths("load", 0.6, [head("a", 0.1), head("b", 0.3)])
        backward, _ = input_buffer.head_paths("load", 0.6, [head("b", 0.3), head("a", 0.1)])
        self.assertAlmostEqual(forward[0]["budget_ohm"], backward[1]["budget_ohm"])
        self.assertAlmostEqual(forward[1]["budget_ohm"], backward[0]["budget_ohm"])

    def test_over_in_sum_is_over_on_both_heads(self):
        # each head alone is under 0.5, together they are over
        paths, total = input_buffer.head_paths("load", 0.5, [head("a", 0.2), head("b", 0.35)])
        self.assertGreater(total["ohm_max"], total["budget_ohm"])
        for item in paths:
            self.assertGreater(item["ohm_max"], item["budget_ohm"])

    def test_head_without_segments_fails(self):
        with self.assertRaises(kit.WiringError):
            input_buffer.head_paths("load", 0.5, [head("a", 0.2), ("b", "VSS", "rppd", ["BUFN", "VSS", "VSS"], [])])


class Spread(unittest.TestCase):
    def test_third_of_reach_over_the_pad_height(self):
        segment = input_buffer.spread("metal1", (0.0, 10.0, 9.0, 20.0), 9.0)
        self.assertAlmostEqual(kit.segment_ohms(segment), 0.3 * 0.135)

    def test_bad_pad_fails(self):
        with self.assertRaises(kit.WiringError):
            input_buffer.spread("metal1", (0.0, 20.0, 9.0, 10.0), 9.0)


class FedPlate(unittest.TestCase):
    def squares(self, feed, ends=(0.0, 30.0), width=1.0):
        return input_buffer.fed_plate("metal2", ends, feed, width)["squares"]

    def test_fed_at_one_end_counts_a_third(self):
        self.assertAlmostEqual(self.squares((0.0, 0.0), width=2.0), 5.0)
        self.assertAlmostEqual(kit.segment_ohms(input_buffer.fed_plate("metal2", (0.0, 30.0), (30.0, 30.0), 2.0)),
                               5.0 * 0.103)

    def test_fed_in_the_middle(self):
        # two arms of 10 um, each with a third of the current
        self.assertAlmostEqual(self.squares((10.0, 20.0)), 2 * (1 / 3) ** 2 * 10 / 3)

    def test_unequal_arms_in_either_order(self):
        expected = (5 / 30) ** 2 * 5 / 3 + (20 / 30) ** 2 * 20 / 3
        self.assertAlmostEqual(self.squares((5.0, 10.0)), expected)
        self.assertAlmostEqual(self.squares((10.0, 5.0)), expected)
        self.assertAlmostEqual(self.squares((20.0, 25.0)), expected)

    def test_feed_off_the_plate_fails(self):
        for feed in ((-1.0, 5.0), (25.0, 31.0)):
            with self.assertRaises(kit.WiringError):
                self.squares(feed)
        with self.assertRaises(kit.WiringError):
            self.squares((5.0, 5.0), ends=(30.0, 0.0))


class GateFeed(unittest.TestCase):
    PLANE = 16.03  # outer edge of each load's BUF plane

    def draw(self):
        cell = gdstk.Cell("pair")
        halves = {}
        for side, gate, drain, source in ((-1, "INP", "BUFN", "SOURCEP"), (1, "INN", "BUFP", "SOURCEN")):
            half = input_buffer.pair_half(cell, side, gate, drain, source)
            halves[side] = (half, input_buffer.gate_feed(cell, gate, half, side, side * self.PLANE, -33.0))
        return cell, halves

    def test_halves_are_mirror_images(self):
        cell, _ = self.draw()
        shapes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            key = (polygon.layer, polygon.datatype, round(y0, 3), round(y1, 3))
            shapes.setdefault(x0 < 0, set()).add(key + (round(x0, 3), round(x1, 3)))
        mirrored = {key[:4] + (round(-key[5], 3), round(-key[4], 3)) for key in shapes[True]}
        self.assertEqual(mirrored, shapes[False])

    def test_plate_and_riser_keep_clear(self):
        _, halves = self.draw()
        for side, (half, feed) in halves.items():
            plate = half["plate"]
            self.assertGreaterEqual(input_buffer.PAIR_Y - plate[3], 0.7 - 1e-9)
            self.assertGreaterEqual(half["drain_band"][0] - plate[3], 0.7 - 1e-9)
            riser = feed["riser"]
            gap = min(abs(riser[0] - side * self.PLANE), abs(riser[1] - side * self.PLANE))
            self.assertAlmostEqual(gap, input_buffer.RISER_GAP)
            self.assertTrue(plate[0] <= riser[0] < riser[1] <= plate[2])

    def test_path_ends_at_the_pair_gate(self):
        _, halves = self.draw()
        for side, net, line in ((-1, "INP", "X13 sourcep INP BUFN sourcep sg13_lv_pmos w=256u l=0.13u"),
                                (1, "INN", "X5 BUFP INN sourcen sourcen sg13_lv_pmos w=256u l=0.13u")):
            path = halves[side][1]["path"]
            self.assertEqual(path["net"], net)
            lines = [".subckt input_buffer VDD VSS INP INN VBPI BUFP BUFN", line, ".ends"]
            self.assertEqual(kit.path_devices(path, lines, 0, 2), [(1, 1)])

    def test_gates_counted_once_each(self):
        _, halves = self.draw()
        for half, feed in halves.values():
            kinds = {segment["kind"]: segment for segment in feed["path"]["segments"]}
            self.assertEqual(kinds["poly_contact"]["cuts"], 64)
            self.assertEqual(kinds["via1"]["cuts"], 64 * input_buffer.GATE_VIA_ROWS)
            # 0.3 um from the bar to the Activ and a third of the 4 um finger, 64 in parallel
            self.assertAlmostEqual(kinds["poly"]["squares"], (0.3 + 4 / 3) / 0.13 / 64)

    def test_feed_to_the_gate_contacts_under_one_ohm(self):
        _, halves = self.draw()
        for half, feed in halves.values():
            path = feed["path"]
            poly = [segment for segment in path["segments"] if segment["kind"] == "poly"]
            self.assertLess(path["ohm_target"] - kit.segment_ohms(poly[0], "target"), 1.0)
            self.assertLessEqual(path["ohm_max"], path["budget_ohm"])


class TailLists(unittest.TestCase):
    def fingers(self, gates, diffusions):
        counts = {}
        for index, gate in enumerate(gates):
            if gate == "VBPI":
                nets = {diffusions[index], diffusions[index + 1]} - {"VDD"}
                self.assertEqual(len(nets), 1)
                net = nets.pop()
                counts[net] = counts.get(net, 0) + 1
        return counts

    def test_each_tail_gets_its_fingers_over_both_rows(self):
        upper = self.fingers(*input_buffer.tail_lists("SOURCEP", "SOURCEN"))
        lower = self.fingers(*input_buffer.tail_lists("SOURCEN", "SOURCEP"))
        for net in ("SOURCEP", "SOURCEN"):
            self.assertEqual(upper[net] + lower[net], input_buffer.TAIL["fingers"])
        self.assertEqual(abs(upper["SOURCEP"] - upper["SOURCEN"]), 1)

    def test_rows_end_on_dummies(self):
        gates, diffusions = input_buffer.tail_lists("SOURCEP", "SOURCEN")
        self.assertEqual(len(diffusions), len(gates) + 1)
        self.assertEqual((gates[0], gates[-1]), ("VDD", "SOURCEN"))


class PairBands(unittest.TestCase):
    def test_bands_keep_topmetal1_spacing(self):
        half = input_buffer.pair_half(gdstk.Cell("pair"), -1, "INP", "BUFN", "SOURCEP")
        drain, source = half["drain_band"], half["source_band"]
        self.assertGreaterEqual(source[0] - drain[1], kit.MIN_SPACE[kit.TOPMETAL1] - 1e-9)
        for band in (drain, source):
            self.assertGreaterEqual(band[1] - band[0], 1.64 - 1e-9)
        self.assertAlmostEqual(drain[0], input_buffer.PAIR_Y)


if __name__ == "__main__":
    unittest.main()
