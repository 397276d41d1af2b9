"""Tests of the supply bench's square wave and test plan"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import benchdeck  # noqa: E402
import supply  # noqa: E402


def edge_before(points, moment):
    """Start and direction of the last wave edge that starts before a moment."""
    found = None
    for (time, value), (_, after) in zip(points, points[1:]):
        if time < moment and after != value:
            found = (time, after > value)
    return found


class SupplyWaveTest(unittest.TestCase):
    def groups(self):
        return [[(lead, inverted) for lead in supply.LEADS_S] for inverted in (False, True)]

    def test_points_rise_in_time(self):
        print("supply: the wave's points are in strictly rising time, within +-25 mV")
        for phases in self.groups():
            points = supply.wave_points(phases)
            times = [time for time, _ in points]
            self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))
            self.assertEqual({value for _, value in points}, {-supply.WAVE_V / 2, supply.WAVE_V / 2})

    def test_each_phase_leads_by_its_own_time(self):
        print("supply: in every tested conversion the edge before f2 leads by the phase's time, rising or falling")
        for phases in self.groups():
            points = supply.wave_points(phases)
            for phase, (lead, inverted) in enumerate(phases):
                conversions = sorted({conversion for conversion, _, _ in supply.test_slots(phase)})
                for conversion in conversions:
                    latch = benchdeck.edge_time(conversion, 2, falling=True)
                    start, rising = edge_before(points, latch)
                    self.assertAlmostEqual(latch - start - supply.EDGE_S / 2, lead, delta=1e-12)
                    self.assertEqual(rising, not inverted)

    def test_tested_conversions_keep_their_states(self):
        print("supply: every phase is tested in one odd and one even conversion, 20 decisions with both signs")
        for phase in range(len(supply.LEADS_S)):
            slots = supply.test_slots(phase)
            conversions = sorted({conversion for conversion, _, _ in slots})
            self.assertEqual([conversion % 2 for conversion in conversions], [1, 0])
            self.assertEqual(len(slots), 20)
            self.assertEqual(sum(level > 0 for _, _, level in slots), 10)
            self.assertGreater(conversions[0], supply.SETTLE_CONVERSIONS)

    def test_phases_do_not_overlap(self):
        print("supply: a phase's wave starts after the last read of the phase before it")
        for phase in range(1, len(supply.LEADS_S)):
            last_conversion = supply.test_slots(phase - 1)[-1][0]
            last_read = benchdeck.edge_time(last_conversion, 11, falling=True) + supply.READ_DELAY
            self.assertGreater(supply.boundary(phase), last_read)
            self.assertLess(supply.boundary(phase), benchdeck.edge_time(supply.test_slots(phase)[0][0], 0))


if __name__ == "__main__":
    unittest.main()
