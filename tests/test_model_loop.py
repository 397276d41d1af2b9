"""Offset loop of the real-number model"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402

LSB = 2.4 / 1024
CONVERSIONS = 40


def settle(offset_sum, offset_difference, loop_factor=0.33):
    parameters = run.ideal_parameters()
    parameters.update(offset_sum_v=offset_sum, offset_difference_v=offset_difference, loop_factor=loop_factor)
    with tempfile.TemporaryDirectory() as folder:
        return run.run_levels(parameters, folder, [0.0] * CONVERSIONS, noise=False)


def state_offset(offset_sum, offset_difference, chop_state, x):
    """Input-referred offset that the comparator decides with in one chopper state."""
    sign = 1 if chop_state else -1
    return offset_sum + sign * (offset_difference + x)


class OffsetLoop(unittest.TestCase):
    def test_difference_follows_loop_factor(self):
        print("model loop: 10 mV half-difference from reset against (1 - a)^n")
        for loop_factor in (0.33, 0.17):
            records = settle(0.0, 10e-3, loop_factor)
            for index, (code, chop_state, x) in enumerate(records):
                # Each conversion's own null window comes before its decisions
                expected = 10e-3 * (1 - loop_factor) ** (index + 1)
                self.assertAlmostEqual(10e-3 + x, expected, delta=1e-12, msg=f"conversion {index}")
            self.assertEqual([state for _, state, _ in records[:4]], [1, 0, 1, 0])
            if loop_factor == 0.33:
                self.assertLess(abs(10e-3 + records[31][2]), 1e-3)

    def test_codes_carry_the_offset(self):
        print("model loop: the first codes move with each state's offset")
        records = settle(0.0, 10e-3)
        for code, chop_state, x in records[:6]:
            offset = state_offset(0.0, 10e-3, chop_state, x)
            self.assertEqual(code, 512 + math.floor(offset / LSB))
        self.assertNotEqual(records[0][0], records[1][0])

    def test_half_sum_stays(self):
        print("model loop: the half-difference goes to zero and the half-sum stays")
        offset_sum, loop_factor = 3e-3, 0.33
        records = settle(offset_sum, 10e-3, loop_factor)
        last = {state: state_offset(offset_sum, 10e-3, state, x) for _, state, x in records[-2:]}
        half_sum = (last[1] + last[0]) / 2
        half_difference = (last[1] - last[0]) / 2
        self.assertLess(abs(half_difference), 1e-6)
        # The window just before the decisions trims the sum by the same loop, to 2 (1 - a) / (2 - a)
        self.assertAlmostEqual(half_sum, offset_sum * 2 * (1 - loop_factor) / (2 - loop_factor), delta=1e-6)
        self.assertGreater(half_sum, 0.5 * offset_sum)
        for code, _, _ in records[-2:]:
            self.assertEqual(code, 512 + math.floor(half_sum / LSB))


if __name__ == "__main__":
    unittest.main()
