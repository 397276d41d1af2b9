"""Tests of the shared deck pieces"""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import benchdeck  # noqa: E402


class BenchDeckTest(unittest.TestCase):
    def test_latch_edges(self):
        print("benchdeck: f2 of conversion 1 at 603.3 ns and ten edges a conversion")
        edges = benchdeck.latch_edges([1, 2])
        self.assertEqual(len(edges), 20)
        self.assertAlmostEqual(edges[0], 20e-9 + 3.5 * 166.667e-9, delta=1e-15)
        self.assertAlmostEqual(edges[10] - edges[0], 12 * 166.667e-9, delta=1e-15)
        self.assertAlmostEqual(edges[1] - edges[0], 166.667e-9, delta=1e-15)

    def test_step_cap_points(self):
        print("benchdeck: the step cap puts a breakpoint every 50 ps from 2.5 to 6.5 ns after each edge")
        lines = benchdeck.step_cap_lines([2e-6, 1e-6])
        self.assertTrue(lines[0].startswith("vstep_cap step_cap 0 pwl(0 0 "))
        self.assertEqual(lines[-1], "rstep_cap step_cap 0 1k")
        words = " ".join(lines[:-1]).replace("vstep_cap step_cap 0 pwl(", "").replace("+ ", "").rstrip(")").split()
        times = [float(word) for word in words[0::2]]
        self.assertEqual(len(times), 1 + 2 * 81)
        self.assertEqual(times, sorted(times))
        self.assertAlmostEqual(times[1], 1e-6 + 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(times[81], 1e-6 + 6.5e-9, delta=1e-15)
        self.assertAlmostEqual(times[2] - times[1], 50e-12, delta=1e-16)
        self.assertTrue(all(re.fullmatch(r"[01]", word) for word in words[1::2]))

    def test_fixture_clock_matches(self):
        print("benchdeck: the fixture's clock parameters are the ones the benches time by")
        text = (ROOT / "bench" / "cmp_fixture.spice").read_text()
        match = re.search(r"^\.param tclk=([0-9.]+)n tclk_start=([0-9.]+)n$", text, re.MULTILINE)
        self.assertIsNotNone(match)
        self.assertAlmostEqual(float(match.group(1)) * 1e-9, benchdeck.TCLK, delta=1e-18)
        self.assertAlmostEqual(float(match.group(2)) * 1e-9, benchdeck.TCLK_START, delta=1e-18)

    def test_clock_duty(self):
        print("benchdeck: 55% duty moves the latch edge 8.3 ns later and sets the fixture's duty")
        late = benchdeck.edge_time(1, 2, falling=True, duty=0.55) - benchdeck.edge_time(1, 2, falling=True, duty=0.5)
        self.assertAlmostEqual(late, 0.05 * 166.667e-9, delta=1e-15)
        self.assertEqual(benchdeck.edge_time(1, 2, duty=0.55), benchdeck.edge_time(1, 2, duty=0.5))
        text = benchdeck.fixture("cmp_fixture.spice", duty=0.45)
        self.assertIn("\n.param duty=0.45\n", text)
        self.assertNotIn(".param duty=0.5\n", text)
        self.assertIn("{tclk*duty-1n}", text)
        with self.assertRaises(ValueError):
            benchdeck.fixture("cmp_fixture.spice", duty=0.05)

    def test_step_cap_needs_edges(self):
        print("benchdeck: a step cap with no edge is refused")
        with self.assertRaises(ValueError):
            benchdeck.step_cap_lines([])


if __name__ == "__main__":
    unittest.main()
