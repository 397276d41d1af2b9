"""Tests of the recovery bench's input staircase, decision slots and control delays"""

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


    def timings(self, cell_s, icarus_s):
        """Delays from their triggers of every timed control edge, all cell_s on the cells and icarus_s in Icarus."""
        keys = {(net, rising) for net, rising, _, _ in recovery.timed_edges()}
        return {key: [cell_s] for key in keys}, {key: [icarus_s] for key in keys}

    def test_every_control_edge_is_timed(self):
        print("recovery: both edges of every control are timed, and the reset after both decision signs")
        keys = {(net, rising) for net, rising, _, _ in recovery.timed_edges()}
        self.assertEqual(keys, {(net, rising) for net in recovery.CONTROLS for rising in (True, False)})
        resets = [start for net, rising, _, start in recovery.timed_edges() if (net, rising) == ("prst", False)]
        self.assertEqual(len(resets), len(recovery.TIMED_CYCLES))
        self.assertGreaterEqual(len(recovery.TIMED_CYCLES), 2)

    def test_added_delays(self):
        print("recovery: each edge gets the cells' delay less the Icarus run's, plus the picosecond it had, and "
              "prst's fall after the reset is not given latclk's falling delay a second time")
        cells, icarus = self.timings(3e-9, 1e-9)
        cells[("latclk", False)] = [1.5e-9]
        delays = recovery.added_delays(cells, icarus)
        expected = {("latclk", True): 2e-9, ("prst", True): 2e-9, ("latclk", False): 0.5e-9, ("prst", False): 1.5e-9}
        for key, added in expected.items():
            self.assertAlmostEqual(delays[key], added + recovery.MIN_DELAY_S, delta=1e-18)

    def test_later_in_icarus_fails(self):
        print("recovery: an edge that Icarus puts later than the cells do is refused")
        cells, icarus = self.timings(1e-9, 2e-9)
        with self.assertRaises(RuntimeError):
            recovery.added_delays(cells, icarus)


if __name__ == "__main__":
    unittest.main()
