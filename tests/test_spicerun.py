"""Tests of the ngspice log reading"""

import os
import sys
import tempfile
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

    def test_rawfile_state(self):
        print("spicerun: a rawfile state is read and interpolated, with v() dropped")
        names, rows = spicerun.read_ascii_raw((CASES / "rawfile_small.txt").read_text())
        self.assertEqual(names, ["time", "xcore.xdcia.sp", "i(vsupply)"])
        state = spicerun.state_at(names, rows, 3e-6)
        self.assertAlmostEqual(state["xcore.xdcia.sp"], 1.007374785152338, places=14)
        self.assertAlmostEqual(state["i(vsupply)"], -2.5e-4)
        self.assertAlmostEqual(spicerun.state_at(names, rows, 1e-6)["xcore.xdcia.sp"], 1.007354785152338, places=14)
        with self.assertRaises(ValueError):
            spicerun.state_at(names, rows, 5e-6)

    def test_garbled_rawfile_fails(self):
        print("spicerun: a cut, renumbered or headless rawfile is refused")
        text = (CASES / "rawfile_small.txt").read_text()
        for garbled in (text.rsplit("\n", 3)[0], text.replace(" 1\t2.0", " 5\t2.0"),
                        text.replace("No. Points: 3", "No. Points: 4"), text.split("Values:")[1]):
            with self.assertRaises(ValueError):
                spicerun.read_ascii_raw(garbled)

    def test_usage_of_runs(self):
        print("spicerun: CPU adds up and peak memory is the largest run's")
        with tempfile.TemporaryDirectory() as base:
            for name, cpu, peak in (("a", "12.5", "300.0"), ("b", "7.5", "900.0"), ("c", "1.0", "100.0")):
                Path(base, name).mkdir()
                Path(base, name, "cpu_seconds").write_text(cpu + "\n")
                Path(base, name, "peak_mb").write_text(peak + "\n")
            self.assertEqual(spicerun.usage(base), (3, 21.0, 900.0))
            Path(base, "c", "peak_mb").unlink()
            with self.assertRaises(FileNotFoundError):
                spicerun.usage(base)
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaises(RuntimeError):
                spicerun.usage(empty)

    def test_workers_follow_cores(self):
        print("spicerun: a bench starts no more runs than its cores")
        cores = len(os.sched_getaffinity(0))
        self.assertEqual(spicerun.workers(1), 1)
        self.assertEqual(spicerun.workers(10 * cores), cores)
        self.assertEqual(spicerun.workers(0), 1)


if __name__ == "__main__":
    unittest.main()
