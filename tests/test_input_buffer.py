import pathlib
import sys
import unittest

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


if __name__ == "__main__":
    unittest.main()
