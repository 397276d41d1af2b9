"""Tests of the gate netlist writer"""

import copy
import json
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gates_to_spice.py"
sys.path.insert(0, str(ROOT / "scripts"))

import gates_to_spice  # noqa: E402

EXPECTED = """.subckt small clk d q1 q0 vdd vss
x0 clk n6 vdd vss vss vdd vdd q0 test_dff
x1 clk q0 vdd vss vss vdd vdd q1 test_dff
x2 d vss vss vdd vdd n6 test_inv
.ends small
"""


class GatesToSpiceTest(unittest.TestCase):
    def setUp(self):
        self.design = json.loads((CASES / "gates_small.json").read_text())
        self.ports = gates_to_spice.subcircuit_ports((CASES / "cells_small.spice").read_text())

    def test_known_netlist(self):
        print("gates_to_spice: two flops and an inverter in the library's pin order")
        self.assertEqual(self.ports["test_dff"], ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertEqual(gates_to_spice.convert(self.design, self.ports, "small"), EXPECTED)

    def test_port_on_constant_fails(self):
        print("gates_to_spice: an output tied to a constant is refused")
        design = copy.deepcopy(self.design)
        design["modules"]["small"]["ports"]["q"]["bits"] = ["0", 5]
        with self.assertRaises(ValueError):
            gates_to_spice.convert(design, self.ports, "small")

    def test_unknown_cell_fails(self):
        print("gates_to_spice: a cell missing from the library is refused")
        design = copy.deepcopy(self.design)
        design["modules"]["small"]["cells"]["u_inv"]["type"] = "test_buf"
        with self.assertRaises(ValueError):
            gates_to_spice.convert(design, self.ports, "small")

    def test_garbled_inputs_fail(self):
        print("gates_to_spice: garbled or missing files end with an error")
        garbled = CASES / "gates_garbled.json"
        for netlist, library in ((garbled, CASES / "cells_small.spice"),
                                 (CASES / "gates_small.json", CASES / "absent.spice"),
                                 (CASES / "gates_small.json", CASES / "levels_line.csv")):
            result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(library), "--top", "small"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, f"{netlist.name} {library.name}")
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
