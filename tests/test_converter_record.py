"""Converter sine record against known answers"""

import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = np.arange(16)


def tone(amplitude, frequency_bin, phase):
    return amplitude * np.sin(2 * np.pi * frequency_bin * SAMPLES / 16 + phase)


def environment(folder):
    """Header and cell netlist files that hold only what the deck writer reads."""
    header = Path(folder) / "header.spice"
    cells = Path(folder) / "cells.spice"
    header.write_text(".temp 85\n")
    cells.write_text(".subckt cmp_core inp inn vss\n.ends cmp_core\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SIGNOFF_CORNER": "ff_1v98_85c", "SIGNOFF_VDD": "1.98", "SIGNOFF_VREF": "1.2"}


class RecordDeck(unittest.TestCase):
    def test_tone_lines(self):
        print("converter record: 93750 Hz, 0.534751 V a side in antiphase about 0.6 V, from time zero")
        with tempfile.TemporaryDirectory() as folder:
            deck = records.converter_deck(environment(folder))
        phase = f"{records.converter_phase_deg():.6f}"
        lines = deck.splitlines()
        for line in (f"vinp inp_src 0 sin(0.6 0.534751 93750.000000 0 0 {phase})",
                     f"vinn inn_src 0 sin(0.6 -0.534751 93750.000000 0 0 {phase})"):
            self.assertTrue(line in lines, f"the deck has no line {line}")
        self.assertAlmostEqual(records.converter_hz(), 3 / 16 * 500e3, places=9)
        self.assertAlmostEqual(2 * 0.534751, 1.2 * 10 ** (-1 / 20), delta=1e-6)
        self.assertNotIn("pwl", " ".join(line for line in deck.splitlines() if line.startswith("vin")))

    def test_reset_and_reads(self):
        print("converter record: logic and DCIA released at 100 ns, 18 conversions read, extracted core only")
        with tempfile.TemporaryDirectory() as folder:
            deck = records.converter_deck(environment(folder))
        self.assertIn("vrst rst_n 0 pwl(0 0 100n 0 101n 1.98)", deck)
        self.assertIn("vdcia dcia_rst_n 0 pwl(0 0 1.000000e-07 0 1.010000e-07 1.98)", deck)
        self.assertIn(".option klu reltol=1e-4", deck)
        self.assertIn("meas tran state17 find", deck)
        self.assertNotIn("state18", deck)
        self.assertNotIn("comparator.spice", deck)
        self.assertNotIn(".ic", deck)

    def test_model_sees_the_same_tone(self):
        print("converter record: the model's input at each sampling edge is the transistor tone's, within 0.02 LSB")
        amplitude = records.fit.tone_amplitude_v(1.2)
        self.assertAlmostEqual(records.model_edge_time(1, 0), 250e-9, delta=1e-12)
        for conversion in range(1, 19):
            model = amplitude * math.sin(2 * math.pi * records.model_tone_hz() * records.model_edge_time(conversion, 2))
            self.assertAlmostEqual(records.converter_input(conversion, 1.2), model, delta=0.02 * 2.4 / 1024)

    def test_ideal_model_codes(self):
        print("converter record: the silent ideal model gives the ideal quantiser's codes, conversion by conversion")
        with tempfile.TemporaryDirectory() as folder:
            result = run.sine_records(run.ideal_parameters(), folder, signal_bin=3, points=16, discard=2, noise=False)
        self.assertEqual([code for code, _, _ in result], records.ideal_codes(1.2))

    def test_model_clock_missing(self):
        print("converter record: a model testbench without its clock constants fails")
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "run.sv"
            garbled.write_text("localparam real HALF_PERIOD_NS = 83.333333;\n")
            with mock.patch.object(records, "MODEL_RUN", garbled):
                with self.assertRaises(RuntimeError):
                    records.model_clock()


class RecordIndices(unittest.TestCase):
    def test_recorded_conversions(self):
        print("converter record: conversions 3 to 18 of the run are recorded, after 2 to settle")
        self.assertEqual(records.record_indices(), list(range(2, 18)))
        self.assertEqual(records.recorded(range(18)), list(range(2, 18)))

    def test_wrong_count_fails(self):
        print("converter record: a run of 17 or 19 conversions fails")
        for count in (0, 16, 17, 19):
            with self.assertRaises(ValueError):
                records.recorded(range(count))


class RecordSpectrum(unittest.TestCase):
    def test_known_sixteen_points(self):
        print("converter record: 16 points, tone in bin 3, fs/2 of 3 and bin 5 of 2, SNDR 38.62 dB, SFDR 39.49 dB")
        record = 512 + tone(400, 3, 0.4) + 3.0 * (-1.0) ** SAMPLES + tone(2, 5, 1.1)
        result = spectrum.analyse(list(record), signal_bin=3)
        signal = 400 ** 2 / 2
        self.assertAlmostEqual(result["sndr_db"], 10 * math.log10(signal / (3.0 ** 2 + 2 ** 2 / 2)), places=6)
        self.assertAlmostEqual(result["sndr_db"], 38.62, delta=0.005)
        self.assertAlmostEqual(result["sfdr_db"], 10 * math.log10(signal / 3.0 ** 2), places=6)
        self.assertEqual(result["spur_bin"], 8)
        self.assertAlmostEqual(result["signal_dbfs"], 20 * math.log10(400 / 512), places=6)

    def test_garbled_or_short_fails(self):
        print("converter record: short, odd, garbled and non-finite 16-point records fail, as does bin 8")
        good = list(512 + tone(400, 3, 0.4))
        for record in ([], None, good[:15], good[:14], good + [512], good[:-1] + ["x"], good[:-1] + [math.nan]):
            with self.assertRaises(ValueError):
                spectrum.analyse(record, signal_bin=3)
        with self.assertRaises(ValueError):
            spectrum.analyse(good, signal_bin=8)

    def test_code_difference(self):
        print("converter record: largest and rms code difference, model minus transistors")
        largest, rms = records.code_difference([10, 20, 33, 40], [12, 20, 30, 40])
        self.assertEqual(largest, 3)
        self.assertAlmostEqual(rms, math.sqrt((4 + 9) / 4), places=12)
        with self.assertRaises(ValueError):
            records.code_difference([1, 2], [1, 2, 3])
        with self.assertRaises(ValueError):
            records.code_difference([], [])


if __name__ == "__main__":
    unittest.main()
