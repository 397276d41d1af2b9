#!/usr/bin/env python3
"""CPU and memory of a CI run"""

import os
import re
import sys
import time
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
RSS = re.compile(r"^VmRSS:\s+(\d+) kB$", re.MULTILINE)
PARENT = re.compile(r"^PPid:\s+(\d+)$", re.MULTILINE)


def analysis_seconds(text):
    """CPU seconds of every analysis that an ngspice log reports; a log may hold several."""
    return [float(value) for value in ANALYSIS.findall(text)]


def bench_cpu(folder):
    """{bench: (CPU seconds, logs with a CPU line, logs without)} over a signoff run folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no signoff runs in {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds, timed, untimed = 0.0, 0, 0
        for log in sorted(bench.rglob("run.log")):
            values = analysis_seconds(log.read_text(errors="replace"))
            if values:
                seconds += sum(values)
                timed += 1
            else:
                untimed += 1
        table[bench.name] = (seconds, timed, untimed)
    return table


def tree_rss_kb(proc="/proc"):
    """Summed resident memory of every process and the parent links between them, from a /proc folder."""
    rss, parents = {}, {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            status = (entry / "status").read_text()
        except OSError:
            continue
        parent = PARENT.search(status)
        if not parent:
            continue
        parents[int(entry.name)] = int(parent.group(1))
        memory = RSS.search(status)
        rss[int(entry.name)] = int(memory.group(1)) if memory else 0
    return rss, parents


def descendants_kb(root, rss, parents):
    """Resident memory of a process and all below it."""
    total = 0
    for pid in rss:
        walk = pid
        while walk not in (0, 1) and walk != root:
            walk = parents.get(walk, 0)
        if walk == root:
            total += rss[pid]
    return total


def sample(root, out, interval_s=2.0):
    """Record the peak summed memory of a process tree until its root ends."""
    peak = 0
    while Path(f"/proc/{root}").exists():
        rss, parents = tree_rss_kb()
        peak = max(peak, descendants_kb(root, rss, parents))
        Path(out).write_text(f"{peak / 1024 / 1024:.2f}\n")
        time.sleep(interval_s)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "cpu":
        table = bench_cpu(sys.argv[2])
        total = 0.0
        print(f"{'bench':<12} {'CPU s':>9} {'runs':>5} {'no CPU line':>12}")
        for bench, (seconds, timed, untimed) in table.items():
            print(f"{bench:<12} {seconds:9.0f} {timed:5d} {untimed:12d}")
            total += seconds
        print(f"{'total':<12} {total:9.0f}  ({total / 60:.1f} CPU-minutes of ngspice analysis)")
        return
    if len(sys.argv) == 4 and sys.argv[1] == "sample":
        sample(int(sys.argv[2]), sys.argv[3])
        return
    sys.exit("usage: ciusage.py cpu SIGNOFF_FOLDER | ciusage.py sample PID OUT_FILE")


if __name__ == "__main__":
    main()
