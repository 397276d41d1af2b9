"""Datasheet table script on small sign-off outputs"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


class DatasheetTest(unittest.TestCase):
    def test_worst_in_both_orders(self):
        print("datasheet: worst figure under a max, a min and no bound, in both orders")
        for values in ([0.2, 0.9, -0.4], [-0.4, 0.9, 0.2]):
            self.assertEqual(datasheet.worst(values, {"max": 1.0}), 0.9)
            self.assertEqual(datasheet.worst(values, {"min": 0.0}), -0.4)
        self.assertEqual(datasheet.worst([3.0, -4.0], {}), -4.0)
        self.assertEqual(datasheet.worst([-4.0, 3.0], {}), -4.0)
        self.assertIsNone(datasheet.worst([], {"max": 1.0}))

    def test_reads_table_and_values(self):
        print("datasheet: reading a spec table and its values")
        table = datasheet.read_table(CASES / "datasheet_table.md")
        self.assertEqual(table["phase margin of the DCIA offset loop"]["Worst"], "56.759")
        values = datasheet.read_values(CASES / "datasheet_values.csv")
        self.assertIn(("offset", "tt", 0.5938, "mV"), values)
        self.assertIn(("offset", "ss_1v62_m20c", 0.6562, "mV"), values)

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text({"max": 1.0, "unit": "mV"}), "at most 1 mV")
        self.assertEqual(datasheet.limit_text({"min": 56, "unit": "dB", "stretch": True}), "at least 56 dB (stretch)")

    def test_garbled_and_missing_inputs_fail(self):
        print("datasheet: garbled and missing inputs must fail")
        with self.assertRaises(ValueError):
            datasheet.read_table(CASES / "datasheet_table_garbled.md")
        with self.assertRaises(ValueError):
            datasheet.read_values(CASES / "datasheet_values_garbled.csv")
        with self.assertRaises(ValueError):
            datasheet.read_table(CASES / "datasheet_values.csv")
        with self.assertRaises(FileNotFoundError):
            datasheet.read_values(CASES / "no_such_values.csv")


if __name__ == "__main__":
    unittest.main()
