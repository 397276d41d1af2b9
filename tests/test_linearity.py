"""Sine-histogram linearity against quantisers of known transfer"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402

POINTS = 2 ** 18
LSB = 2.4 / 1024


def sine_codes(transitions, amplitude=1.25, offset=0.004):
    """Quantise a coherent overdriving sine with the given transition levels (volts)."""
    samples = np.arange(POINTS)
    volts = offset + amplitude * np.sin(2 * np.pi * 65537 * samples / POINTS + 0.2)
    return np.searchsorted(transitions, volts, side="right")


def ideal_transitions():
    return (np.arange(1, 1024) - 512) * LSB


class CodeDensity(unittest.TestCase):
    def test_ideal_quantiser_is_flat(self):
        print("linearity: an ideal quantiser gives zero DNL and INL")
        result = linearity.analyse(sine_codes(ideal_transitions()))
        self.assertLess(np.max(np.abs(result["dnl"])), 0.03)
        self.assertLess(np.max(np.abs(result["inl"])), 0.03)
        self.assertEqual(result["missing_codes"], 0)

    def test_wide_code(self):
        print("linearity: code 300 planted 1.5 LSB wide gives +0.5 and -0.5 LSB")
        transitions = ideal_transitions()
        # Transition 301 (between codes 300 and 301) moves up by half an LSB
        transitions[300] += 0.5 * LSB
        result = linearity.analyse(sine_codes(transitions))
        dnl = dict(zip(result["dnl_codes"], result["dnl"]))
        inl = dict(zip(result["inl_codes"], result["inl"]))
        self.assertAlmostEqual(dnl[300], 0.5, delta=0.03)
        self.assertAlmostEqual(dnl[301], -0.5, delta=0.03)
        self.assertAlmostEqual(inl[301], 0.5, delta=0.03)
        self.assertAlmostEqual(result["dnl_max"], 0.5, delta=0.03)
        self.assertAlmostEqual(result["dnl_min"], -0.5, delta=0.03)

    def test_missing_code(self):
        print("linearity: a code of no width reads -1 LSB and counts as missing")
        transitions = ideal_transitions()
        transitions[700] = transitions[699]
        result = linearity.analyse(sine_codes(transitions))
        self.assertAlmostEqual(dict(zip(result["dnl_codes"], result["dnl"]))[700], -1.0, delta=1e-9)
        self.assertEqual(result["missing_codes"], 1)

    def test_worst_in_both_orders(self):
        print("linearity: the largest DNL is found in either order")
        for early, late in ((0.3, 0.6), (0.6, 0.3)):
            transitions = ideal_transitions()
            transitions[200:] += early * LSB
            transitions[800:] += late * LSB
            result = linearity.analyse(sine_codes(transitions))
            self.assertAlmostEqual(result["dnl_max"], 0.6, delta=0.03)
            codes = result["dnl_codes"][result["dnl"] > 0.45]
            self.assertEqual(list(codes), [200] if early > late else [800])


class BadInput(unittest.TestCase):
    def test_garbled_records_fail(self):
        print("linearity: empty, out-of-range, fractional, garbled and unclipped records fail")
        good = sine_codes(ideal_transitions())
        for record in ([], None, np.append(good, 1024), np.append(good, -1), np.append(good, 3.5),
                       list(good[:10]) + ["x"], sine_codes(ideal_transitions(), amplitude=1.0)):
            with self.assertRaises(ValueError):
                linearity.analyse(record)

    def test_command_line(self):
        print("linearity: the command fails on a garbled file and prints figures on a good one")
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.txt"
            good.write_text("\n".join(str(code) for code in sine_codes(ideal_transitions())))
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text("0 1023 12,5\n")
            script = str(ROOT / "scripts" / "linearity.py")
            run = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertRegex(run.stdout, r"(?m)^dnl_max_lsb = -?\d+\.\d+$")
            for path in (garbled, Path(folder) / "missing.txt"):
                run = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
                self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
