"""Icarus run of sar_ctrl with an ideal comparator and DAC"""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SarCtrlTest(unittest.TestCase):
    def test_codes_and_reset(self):
        print("sar_ctrl: ten levels, over-range and reset in Icarus")
        with tempfile.TemporaryDirectory() as folder:
            binary = Path(folder) / "tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "sar_ctrl.sv"),
                            str(ROOT / "tests" / "sar_ctrl_tb.sv")], check=True)
            output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
        print(output)
        figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))
        self.assertEqual(figures.get("conversions"), "10")
        self.assertEqual(figures.get("failures"), "0")
        self.assertEqual(figures.get("unknown_outputs"), "0")


if __name__ == "__main__":
    unittest.main()
