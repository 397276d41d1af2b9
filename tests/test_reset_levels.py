"""Tests of the reset-start converter bench's reading"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import reset_levels  # noqa: E402


class ResetLevelsTest(unittest.TestCase):
    def test_zero_codes_by_state(self):
        print("reset_levels: 0 V codes split by chopper state, spread from the extremes")
        by_state, spread = reset_levels.zero_report([513, 509, 515, 508], [1, 0, 1, 0])
        self.assertEqual(by_state, {1: [513, 515], 0: [509, 508]})
        self.assertEqual(spread, 7)
        by_state, spread = reset_levels.zero_report([508, 515, 509, 513], [0, 1, 0, 1])
        self.assertEqual(by_state, {1: [515, 513], 0: [508, 509]})
        self.assertEqual(spread, 7)

    def test_one_state_fails(self):
        print("reset_levels: 0 V codes of one chopper state only are refused")
        with self.assertRaises(RuntimeError):
            reset_levels.zero_report([512, 512], [1, 1])
        with self.assertRaises(RuntimeError):
            reset_levels.zero_report([], [])

    def test_plan_gives_each_state_both_signs(self):
        print("reset_levels: with states alternating from 1, each state converts both signs in every run")
        for run in reset_levels.RUNS_V:
            states = [(reset_levels.ZERO_CONVERSIONS + index) % 2 == 0 for index in range(len(run))]
            pairs = [(level, 0, 1 if state else 0) for level, state in zip(run, states)]
            reset_levels.check_signs(pairs)

    def test_one_sign_in_a_state_fails(self):
        print("reset_levels: a state that saw one sign only is refused")
        pairs = [(-1.0, 100, 1), (-0.5, 300, 0), (-0.2, 400, 1), (0.5, 700, 0)]
        with self.assertRaises(RuntimeError):
            reset_levels.check_signs(pairs)
        swapped = [(level, code, 1 - state) for level, code, state in pairs]
        with self.assertRaises(RuntimeError):
            reset_levels.check_signs(swapped)


if __name__ == "__main__":
    unittest.main()
