"""Spectrum script against records of known content"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spectrum  # noqa: E402

POINTS = 2048
BIN = 509
SAMPLES = np.arange(POINTS)


def tone(amplitude, frequency_bin, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency_bin * SAMPLES / POINTS + phase)


def direct_bin_power(record, frequency_bin):
    """One-sided power of one bin from the DFT sum itself."""
    value = np.sum(record * np.exp(-2j * np.pi * frequency_bin * SAMPLES / POINTS)) / POINTS
    return (2 if 0 < frequency_bin < POINTS // 2 else 1) * abs(value) ** 2


class KnownTones(unittest.TestCase):
    def test_two_harmonics(self):
        print("spectrum: tone with HD2 and HD3 of known size")
        # HD3 of bin 509 folds to bin 521
        record = 512 + tone(400, BIN) + tone(1.2, 2 * BIN, 1.0) + tone(0.8, 3 * BIN, 2.0)
        result = spectrum.analyse(record, BIN)
        self.assertAlmostEqual(result["sndr_db"], 10 * math.log10(400 ** 2 / (1.2 ** 2 + 0.8 ** 2)), places=6)
        self.assertAlmostEqual(result["sfdr_db"], 20 * math.log10(400 / 1.2), places=6)
        self.assertEqual(result["spur_bin"], 2 * BIN)
        self.assertAlmostEqual(result["harmonics_dbc"][2], 20 * math.log10(1.2 / 400), places=6)
        self.assertAlmostEqual(result["harmonics_dbc"][3], 20 * math.log10(0.8 / 400), places=6)
        self.assertAlmostEqual(result["enob"], (result["sndr_db"] - 1.76) / 6.02, places=9)
        self.assertAlmostEqual(result["signal_dbfs"], 20 * math.log10(400 / 512), places=6)

    def test_signal_is_its_own_bin(self):
        print("spectrum: a tone beside the signal bin counts as noise")
        record = tone(300, BIN) + tone(3, BIN + 1)
        self.assertAlmostEqual(spectrum.analyse(record, BIN)["sndr_db"], 40.0, places=6)
        # Asked for the neighbour, the big tone is the noise
        self.assertAlmostEqual(spectrum.analyse(record, BIN + 1)["sndr_db"], -40.0, places=6)

    def test_white_noise(self):
        print("spectrum: tone in seeded white noise against Parseval")
        noise = np.random.default_rng(7).normal(0, 0.5, POINTS)
        record = tone(400, BIN) + noise
        expected_noise = np.mean((noise - noise.mean()) ** 2) - direct_bin_power(noise, BIN)
        signal = direct_bin_power(record, BIN)
        result = spectrum.analyse(record, BIN)
        self.assertAlmostEqual(result["sndr_db"], 10 * math.log10(signal / expected_noise), places=6)

    def test_largest_spur_in_both_orders(self):
        print("spectrum: SFDR takes the larger spur wherever it lies")
        for low, high in ((2.0, 1.0), (1.0, 2.0)):
            record = tone(400, BIN) + tone(low, 100) + tone(high, 900)
            result = spectrum.analyse(record, BIN)
            self.assertAlmostEqual(result["sfdr_db"], 20 * math.log10(400 / 2.0), places=6)
            self.assertEqual(result["spur_bin"], 100 if low > high else 900)

    def test_ideal_quantiser(self):
        print("spectrum: ideal 10-bit quantiser at -1 dBFS")
        volts = 1.2 * 10 ** (-1 / 20) * np.sin(2 * np.pi * BIN * SAMPLES / POINTS + 0.3)
        codes = np.clip(np.floor((volts + 1.2) / (2.4 / 1024)), 0, 1023).astype(int)
        result = spectrum.analyse(list(codes), BIN)
        # 6.02 N + 1.76 - 1 dB for uniform quantisation noise
        self.assertAlmostEqual(result["sndr_db"], 60.96, delta=0.3)
        self.assertAlmostEqual(result["signal_dbfs"], -1.0, delta=0.05)


class ChopperResidual(unittest.TestCase):
    def test_alternating_sequence_counts_once(self):
        print("spectrum: alternating offset lands in the fs/2 bin, counted once")
        amplitude = 400.0
        alternating = 2.0 * (-1.0) ** SAMPLES
        result = spectrum.analyse(tone(amplitude, BIN) + alternating, BIN)
        self.assertAlmostEqual(result["sndr_db"], 10 * math.log10(amplitude ** 2 / 2 / 2.0 ** 2), places=6)
        self.assertAlmostEqual(result["nyquist_dbc"], -10 * math.log10(amplitude ** 2 / 2 / 2.0 ** 2), places=6)
        self.assertEqual(result["spur_bin"], POINTS // 2)

    def test_dc_offset_is_excluded(self):
        print("spectrum: a DC offset leaves SNDR alone")
        record = tone(400, BIN) + tone(1.0, 77)
        shifted = spectrum.analyse(record + 37.0, BIN)
        self.assertAlmostEqual(shifted["sndr_db"], spectrum.analyse(record, BIN)["sndr_db"], places=9)
        self.assertAlmostEqual(shifted["sndr_db"], 20 * math.log10(400), places=6)
        self.assertAlmostEqual(shifted["dc"], 37.0, places=6)

    def test_decaying_alternating_burst(self):
        print("spectrum: a decaying alternating burst spreads around fs/2 and is summed whole")
        burst = 20.0 * (-1.0) ** SAMPLES * 0.83 ** SAMPLES
        record = tone(400, BIN) + burst
        expected_noise = np.mean((burst - burst.mean()) ** 2) - direct_bin_power(burst, BIN)
        signal = direct_bin_power(record, BIN)
        result = spectrum.analyse(record, BIN)
        self.assertAlmostEqual(result["sndr_db"], 10 * math.log10(signal / expected_noise), places=6)
        # The burst's own fs/2 bin holds much less than its whole power
        self.assertLess(direct_bin_power(burst, POINTS // 2), 0.1 * expected_noise)


class BadInput(unittest.TestCase):
    def test_garbled_records_fail(self):
        print("spectrum: missing, short, odd, garbled and non-finite records fail")
        good = list(tone(400, BIN))
        for record in ([], None, good[:8], good[:-1], good[:-1] + ["x"], good[:-1] + [float("nan")],
                       [good, good]):
            with self.assertRaises(ValueError):
                spectrum.analyse(record, BIN)

    def test_bad_signal_bin_fails(self):
        print("spectrum: signal bin outside the record, or empty, fails")
        for signal_bin in (0, POINTS // 2, -3, 2.5, True):
            with self.assertRaises(ValueError):
                spectrum.analyse(tone(400, BIN), signal_bin)
        with self.assertRaises(ValueError):
            spectrum.analyse(tone(400, 100), BIN)

    def test_command_line(self):
        print("spectrum: the command fails on a garbled or missing file and prints figures on a good one")
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.txt"
            codes = np.clip(np.floor((tone(450, BIN) + 512)), 0, 1023).astype(int)
            good.write_text("\n".join(str(code) for code in codes))
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text("512 513 5x4\n")
            script = str(ROOT / "scripts" / "spectrum.py")
            run = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertRegex(run.stdout, r"(?m)^sndr_db = \d+\.\d+$")
            for path in (garbled, Path(folder) / "missing.txt"):
                run = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
                self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
