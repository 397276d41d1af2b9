"""Tests of the line fit"""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import linefit  # noqa: E402

STEP_V = 2.4 / 1024


def ideal(steps, gain=1.0):
    return [(step * STEP_V, 512 + round(gain * step)) for step in steps]


class LineFitTest(unittest.TestCase):
    def test_ideal_line(self):
        print("linefit: ideal codes fit with no error")
        result = linefit.fit(ideal([-400, -100, 0, 170, 400]))
        self.assertAlmostEqual(result["fit_error_lsb"], 0.0, places=9)
        self.assertAlmostEqual(result["gain_error_pct"], 0.0, places=6)

    def test_known_deviation(self):
        print("linefit: 3 LSB on the middle of three levels leaves 2 LSB")
        levels = ideal([-300, 0, 300])
        levels[1] = (levels[1][0], levels[1][1] + 3)
        result = linefit.fit(levels)
        self.assertAlmostEqual(result["fit_error_lsb"], 2.0, places=9)
        self.assertAlmostEqual(result["offset_lsb"], 1.0, places=9)

    def test_gain_factor_and_sign(self):
        print("linefit: doubled and inverted slopes give +100 % and -200 %")
        self.assertAlmostEqual(linefit.fit(ideal([-200, 0, 200], gain=2))["gain_error_pct"], 100.0, places=6)
        self.assertAlmostEqual(linefit.fit(ideal([-200, 0, 200], gain=-1))["gain_error_pct"], -200.0, places=6)

    def test_worst_in_both_orders(self):
        print("linefit: the worst distance does not depend on the order or sign")
        levels = ideal([-300, -100, 100, 300])
        levels[0] = (levels[0][0], levels[0][1] + 1)
        levels[2] = (levels[2][0], levels[2][1] - 4)
        forward = linefit.fit(levels)["fit_error_lsb"]
        backward = linefit.fit(list(reversed(levels)))["fit_error_lsb"]
        self.assertAlmostEqual(forward, backward, places=9)
        self.assertGreater(forward, 2.5)

    def test_csv_case(self):
        print("linefit: command line on a committed case")
        output = subprocess.run([sys.executable, str(ROOT / "scripts" / "linefit.py"), str(CASES / "levels_line.csv")],
                                capture_output=True, text=True, check=True).stdout
        self.assertIn("fit_error_lsb = 0.0000", output)

    def test_bad_inputs_fail(self):
        print("linefit: garbled, missing and short inputs fail")
        for name in ("levels_garbled.csv", "levels_no_code.csv", "absent.csv"):
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "linefit.py"), str(CASES / name)],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, name)
        with self.assertRaises(ValueError):
            linefit.fit(ideal([0, 10]))


if __name__ == "__main__":
    unittest.main()
