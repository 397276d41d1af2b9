"""Tests of the recovery bench's input staircase and decision slots"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import recovery  # noqa: E402

DELAY_S = 3.8e-9


class RecoveryTest(unittest.TestCase):
    def test_slots(self):
        print("recovery: five decisions in each of conversions 2 to 5, signs alternating")
        slots = recovery.test_slots()
        self.assertEqual(len(slots), 20)
        self.assertEqual({conversion for conversion, _, _ in slots}, {2, 3, 4, 5})
        for conversion in (2, 3, 4, 5):
            signs = [sign for number, _, sign in slots if number == conversion]
            self.assertEqual(signs, [1, -1, 1, -1, 1])

    def test_small_input_leads_the_latch_edge(self):
        print("recovery: each small input steps 100 ns before latclk rises, the pin's edge plus the cells' delay")
        steps = recovery.input_steps(DELAY_S)
        small = [(time, level) for time, level in steps if abs(level) == recovery.SMALL_V]
        self.assertEqual(len(small), 20)
        for (time, _), (conversion, cycle, _) in zip(small, recovery.test_slots()):
            edge = recovery.benchdeck.edge_time(conversion, cycle, falling=True) + DELAY_S
            self.assertAlmostEqual(edge - time, recovery.LEAD_S, delta=1e-15)

    def test_full_scale_of_the_other_sign(self):
        print("recovery: each small input follows full scale of the other sign from 30 ns after the latch edge before")
        steps = recovery.input_steps(DELAY_S)
        pairs = [(first, second) for first, second in zip(steps, steps[1:]) if abs(first[1]) == recovery.FULL_SCALE_V]
        self.assertEqual(len(pairs), 20)
        for ((full_at, full), (_, small)), (conversion, cycle, _) in zip(pairs, recovery.test_slots()):
            self.assertLess(full * small, 0)
            before = recovery.benchdeck.edge_time(conversion, cycle - 2, falling=True) + DELAY_S
            self.assertAlmostEqual(full_at - before, recovery.READ_DELAY, delta=1e-15)

    def test_delay_moves_every_step(self):
        print("recovery: a longer cell delay moves every step of the staircase by as much")
        early = recovery.input_steps(DELAY_S)
        late = recovery.input_steps(DELAY_S + 1e-9)
        for (time_early, level_early), (time_late, level_late) in zip(early[1:], late[1:]):
            self.assertAlmostEqual(time_late - time_early, 1e-9, delta=1e-15)
            self.assertEqual(level_early, level_late)

    def test_input_back_to_zero(self):
        print("recovery: the input returns to zero after the last decision of each conversion")
        steps = recovery.input_steps(DELAY_S)
        zeros = [time for time, level in steps[1:] if level == 0.0]
        self.assertEqual(len(zeros), 4)


if __name__ == "__main__":
    unittest.main()
