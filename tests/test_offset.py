"""Tests of the offset bench's fold reset copy and of the worst-sample ranking"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import offset  # noqa: E402
import offset_reset_share  # noqa: E402


class FoldResetTest(unittest.TestCase):
    def hold(self, netlist):
        folder = tempfile.mkdtemp()
        environment = {"SIGNOFF_DIR": folder, "SIGNOFF_NETLIST": str(netlist)}
        return Path(offset.hold_fold_reset(environment)["SIGNOFF_NETLIST"]).read_text()

    def test_only_the_prst_devices_of_the_stacks_move(self):
        print("offset: the fold reset copy moves the gates of the two prst devices of the stacks to vss")
        held = self.hold(CASES / "fold_reset_cells.spice").splitlines()
        self.assertIn("X120 xcmp_xgm1_fm1 vss xcmp_fap vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 "
                      "ps=1.58 w=0.5 l=0.15", held)
        self.assertIn("X297 xcmp_fan vss xcmp_xgm1_fm2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 "
                      "ps=1.58 w=0.5 l=0.15", held)
        original = (CASES / "fold_reset_cells.spice").read_text().splitlines()
        changed = [line for line in held if line not in original]
        self.assertEqual(len(changed), 2)

    def test_output_resets_and_latclk_devices_keep_their_gates(self):
        print("offset: the output resets, Gm2's reset and the latclk devices keep their gates")
        held = self.hold(CASES / "fold_reset_cells.spice")
        for name in ("X57 xcmp_fan latclk", "X114 xcmp_g1p prst", "X132 xcmp_xgm1_fm2 latclk", "X79 prep prst"):
            self.assertIn(name, held)

    def test_netlist_without_a_fold_reset_fails(self):
        print("offset: a cell netlist with no fold reset stops the bench")
        with self.assertRaises(SystemExit):
            self.hold(CASES / "cells_small.spice")


class WorstSampleTest(unittest.TestCase):
    def test_ranking(self):
        print("offset_reset_share: samples ranked by settled offset, largest first")
        found = offset_reset_share.samples(CASES / "offset_run", "offset_spread")
        self.assertEqual([sample for sample, *_ in found], [1, 2, 3])
        self.assertEqual([item[0] for item in offset_reset_share.worst_samples(found, 2)], [1, 2])

    def test_spread_of_the_states(self):
        print("offset_reset_share: standard deviation over both states of every sample")
        found = offset_reset_share.samples(CASES / "offset_run", "offset_spread")
        states = [0.9688, 0.6562, -0.2812, -0.3438, 0.1562, 0.0938]
        mean = sum(states) / 6
        expected = (sum((value - mean) ** 2 for value in states) / 5) ** 0.5
        self.assertAlmostEqual(offset_reset_share.state_spread(found), expected, places=12)

    def test_sample_without_its_offset_fails(self):
        print("offset_reset_share: a sample that printed no offset_mv stops the script")
        with self.assertRaises(SystemExit):
            offset_reset_share.samples(CASES / "offset_run_short", "offset_spread")


if __name__ == "__main__":
    unittest.main()
