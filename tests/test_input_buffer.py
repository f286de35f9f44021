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
