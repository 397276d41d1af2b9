"""Tests of the recovery deck writer"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import recovery_deck  # noqa: E402


class RecoveryDeckTest(unittest.TestCase):
    def test_committed_deck_is_current(self):
        print("recovery_deck: the committed deck is the script's output")
        self.assertEqual(recovery_deck.DECK.read_text(), recovery_deck.deck_text())

    def test_known_times(self):
        print("recovery_deck: first read 30 ns after f3 of conversion 9, small input 100 ns before it")
        text = recovery_deck.deck_text()
        self.assertIn("meas tran dec0 find v(dec) at=16800.034n", text)
        self.assertIn("meas tran dec9 find v(dec) at=20133.374n", text)
        self.assertIn("16670.034n 0.000000 16671.033n 0.600500", text)
        self.assertEqual(text.count("meas tran dec"), 10)

    def test_settling_count_moves_every_time(self):
        print("recovery_deck: one more settling conversion moves every read by twelve periods")
        shift = 12 * recovery_deck.benchdeck.TCLK
        for (first, second) in zip(recovery_deck.test_slots(8), recovery_deck.test_slots(9)):
            self.assertEqual(second[0] - first[0], 1)
            self.assertEqual(first[1:], second[1:])
        eight = recovery_deck.input_steps(8)
        nine = recovery_deck.input_steps(9)
        for (time_8, level_8), (time_9, level_9) in zip(eight[1:], nine[1:]):
            self.assertAlmostEqual(time_9 - time_8, shift, delta=1e-15)
            self.assertEqual(level_8, level_9)

    def test_signs_alternate(self):
        print("recovery_deck: each small input has the other sign of the full scale before it")
        levels = [level for _, level in recovery_deck.input_steps()]
        pairs = [(full, small) for full, small in zip(levels, levels[1:]) if abs(full) == 1.2]
        self.assertEqual(len(pairs), 10)
        for full, small in pairs:
            self.assertAlmostEqual(abs(small), 1e-3)
            self.assertLess(full * small, 0)

    def test_no_settling_fails(self):
        print("recovery_deck: a settling count of zero is refused")
        with self.assertRaises(ValueError):
            recovery_deck.deck_text(0)


if __name__ == "__main__":
    unittest.main()
