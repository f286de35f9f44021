import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import kit  # noqa: E402
import output_buffer  # noqa: E402


class Collected(unittest.TestCase):
    def test_whole_stripe_is_a_third(self):
        self.assertAlmostEqual(output_buffer.collected(0, 8, 8), 8 / 3)

    def test_parts_add_up(self):
        # the far half carries little current, so it counts for an eighth of the near half
        far, near = output_buffer.collected(0, 4, 8), output_buffer.collected(4, 8, 8)
        self.assertAlmostEqual(far + near, 8 / 3)
        self.assertAlmostEqual(near / far, 7.0)


class StackCurrents(unittest.TestCase):
    def test_each_layer_at_its_worst_share(self):
        entries = output_buffer.stack_currents("stripe", 0.6, ["metal2", "metal3"], 0.21)
        # own sheet at 73 mohm against the other at 103 mohm: 103 / 176 of the current
        for entry in entries:
            self.assertAlmostEqual(entry["current_ma"], 0.6 * 0.103 / 0.176, places=6)
        self.assertGreater(sum(entry["current_ma"] for entry in entries), 0.6)

    def test_metal1_share_in_either_order(self):
        forward = output_buffer.stack_currents("stripe", 0.6, ["metal1", "metal2"], 0.21)
        backward = output_buffer.stack_currents("stripe", 0.6, ["metal2", "metal1"], 0.21)
        self.assertAlmostEqual(forward[0]["current_ma"], backward[1]["current_ma"])
        self.assertLess(forward[0]["current_ma"], forward[1]["current_ma"])

    def test_unknown_layer_fails(self):
        with self.assertRaises(KeyError):
            output_buffer.stack_currents("stripe", 0.6, ["metal9"], 0.21)


if __name__ == "__main__":
    unittest.main()
