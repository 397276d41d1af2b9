"""Tests of the ngspice log reading"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402


class SpiceRunTest(unittest.TestCase):
    def test_known_figures(self):
        print("spicerun: figures of a committed log")
        found = spicerun.figures((CASES / "ngspice_log.txt").read_text())
        self.assertEqual(found["raw_chop1_mv"], 3.125)
        self.assertEqual(found["raw_chop0_mv"], -2.5)
        self.assertAlmostEqual(found["supply_a"], -1.2345e-4)
        self.assertAlmostEqual(found["current_a"], -1.327044e-4)
        self.assertEqual(found["code0_bit3"], 1.79)
        self.assertNotIn("v(a)", found)

    def test_conflicting_figures_fail(self):
        print("spicerun: one name with two values is refused, in both orders")
        for text in ("x = 1\nx = 2\n", "x = 2\nx = 1\n"):
            with self.assertRaises(ValueError):
                spicerun.figures(text)

    def test_errors_fail(self):
        print("spicerun: ngspice errors in a log are refused")
        for line in ("Error: no such vector dec", "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                     "Error on line 12 : xcore inp inn"):
            with self.assertRaises(RuntimeError):
                spicerun.check_log("Circuit: * run\n" + line + "\n")
        spicerun.check_log((CASES / "ngspice_log.txt").read_text())


if __name__ == "__main__":
    unittest.main()
