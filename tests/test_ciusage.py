"""Tests of the CI usage report"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ciusage  # noqa: E402


class CiUsageTest(unittest.TestCase):
    def test_bench_cpu_adds_every_analysis(self):
        print("ciusage: analysis CPU adds up per bench, and a log without it is counted")
        with tempfile.TemporaryDirectory() as base:
            runs = {"offset/tt_sample_1/offset": "Total analysis time (seconds) = 120.5\n",
                    "offset/tt_sample_2/offset": "Total analysis time (seconds) = 1.5e2\n",
                    "noise/tt": "noise_uv = 128\n",
                    "supply/tt/phase0": "Total analysis time (seconds) = 10\nTotal analysis time (seconds) = 2.5\n"}
            for folder, text in runs.items():
                Path(base, "spec", folder).mkdir(parents=True)
                Path(base, "spec", folder, "run.log").write_text(text)
            table = ciusage.bench_cpu(base)
        self.assertEqual(table["offset"], (270.5, 2, 0))
        self.assertEqual(table["noise"], (0.0, 0, 1))
        self.assertEqual(table["supply"], (12.5, 1, 0))

    def test_missing_run_folder_fails(self):
        print("ciusage: a folder with no signoff runs is refused")
        with tempfile.TemporaryDirectory() as base:
            with self.assertRaises(FileNotFoundError):
                ciusage.bench_cpu(base)

    def test_garbled_cpu_line_is_not_read(self):
        print("ciusage: a cut CPU line gives no figure")
        self.assertEqual(ciusage.analysis_seconds("Total analysis time (seconds) = \n"), [])
        self.assertEqual(ciusage.analysis_seconds("Total analysis time (seconds) = 3.0 s\n"), [])

    def test_tree_memory(self):
        print("ciusage: memory of a process tree, from both ends")
        with tempfile.TemporaryDirectory() as proc:
            table = {10: (1, 100), 11: (10, 200), 12: (11, None), 13: (1, 5000), 14: (11, 50)}
            for pid, (parent, rss) in table.items():
                Path(proc, str(pid)).mkdir()
                text = f"Name:\tx\nPPid:\t{parent}\n" + (f"VmRSS:\t    {rss} kB\n" if rss else "")
                Path(proc, str(pid), "status").write_text(text)
            Path(proc, "self").mkdir()
            rss, parents = ciusage.tree_rss_kb(proc)
        self.assertEqual(ciusage.descendants_kb(10, rss, parents), 350)
        self.assertEqual(ciusage.descendants_kb(11, rss, parents), 250)
        self.assertEqual(ciusage.descendants_kb(13, rss, parents), 5000)
        self.assertEqual(ciusage.descendants_kb(99, rss, parents), 0)


if __name__ == "__main__":
    unittest.main()
