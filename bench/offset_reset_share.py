#!/usr/bin/env python3
"""Fold reset's share of the settled offset on the worst samples"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from spicerun import figures  # noqa: E402

FIGURES = ("settled_chop1_mv", "settled_chop0_mv", "settled_sum_mv", "offset_mv")
FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


def header_value(header, pattern):
    match = re.search(pattern, header, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the sample's header has no {pattern}")
    return match.group(1)


def samples(run_folder, bench):
    """Each sample's folder and figures, from the signoff run's folders."""
    found = []
    for folder in sorted((Path(run_folder).resolve() / "spec" / bench).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        printed = figures((folder / "command.log").read_text()) if (folder / "command.log").is_file() else {}
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            sys.exit(f"offset_reset_share: {folder.name} printed no {', '.join(missing)}")
        found.append((int(match.group("sample")), match.group("corner"), folder, printed))
    if not found:
        sys.exit(f"offset_reset_share: no samples of {bench} under {run_folder}")
    return sorted(found)


def state_spread(found):
    """Standard deviation of the settled offsets of both chopper states over the samples."""
    return statistics.stdev(printed[name] for *_, printed in found for name in ("settled_chop1_mv", "settled_chop0_mv"))


def worst_samples(found, count):
    """The samples with the largest settled offset, largest first."""
    return sorted(found, key=lambda item: item[3]["offset_mv"], reverse=True)[:count]


def rerun(sample, corner, folder, out, bench_options):
    """The same sample, header and cell netlist with the fold reset's prst gates at vss."""
    out.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.spice").read_text()
    environment = {**os.environ,
                   "SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": corner,
                   "SIGNOFF_VDD": header_value(header, r"^\.param vdd=(\S+)"),
                   "SIGNOFF_VREF": header_value(header, r"^\.param vref=(\S+)"),
                   "SIGNOFF_TEMP": header_value(header, r"^\.temp (\S+)"),
                   "SIGNOFF_SEED": header_value(header, r"^\.option seed=(\d+)")}
    command = [sys.executable, "-u", str(ROOT / "bench" / "offset.py"), "--fold-reset-off"] + bench_options
    with open(out / "command.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (out / "command.log").read_text()
    if status != 0:
        raise RuntimeError(f"sample {sample} with the fold reset off failed; see {out / 'command.log'}")
    printed = figures(text)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise RuntimeError(f"sample {sample} with the fold reset off printed no {', '.join(missing)}")
    return printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the --out folder of a signoff sim run of an offset bench")
    parser.add_argument("--bench", default="offset_spread")
    parser.add_argument("--worst", type=int, default=3)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--decap", action="store_true", help="the run's bench had the decap on its supply")
    arguments = parser.parse_args()

    # Rank the samples by their settled offset
    found = samples(arguments.run_folder, arguments.bench)
    print(f"offset_reset_share: {len(found)} samples, worst settled offset "
          f"{max(printed['offset_mv'] for *_, printed in found):.4f} mV, "
          f"standard deviation of the settled states {state_spread(found):.4f} mV")
    worst = worst_samples(found, arguments.worst)

    # Run the worst again with the fold reset's prst gates at vss
    options = ["--decap"] if arguments.decap else []
    print(f"offset_reset_share: samples {', '.join(str(item[0]) for item in worst)} again with the fold reset off")
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        jobs = [pool.submit(rerun, sample, corner, folder,
                            Path(arguments.run_folder).resolve() / "fold_reset_off" / folder.name, options)
                for sample, corner, folder, _ in worst]
        results = []
        failed = False
        for job in jobs:
            try:
                results.append(job.result())
            except RuntimeError as error:
                print(f"offset_reset_share: {error}")
                results.append(None)
                failed = True

    # Print each worst sample with and without the reset
    print("| sample | settled, chopper high / low (mV) | half-sum (mV) | fold reset off: chopper high / low (mV) | half-sum (mV) |")
    print("|---|---|---|---|---|")
    for (sample, _, _, printed), held in zip(worst, results):
        off = ("failed", "failed") if held is None else (
            f"{held['settled_chop1_mv']:+.3f} / {held['settled_chop0_mv']:+.3f}", f"{held['settled_sum_mv']:+.3f}")
        print(f"| {sample} | {printed['settled_chop1_mv']:+.3f} / {printed['settled_chop0_mv']:+.3f} | "
              f"{printed['settled_sum_mv']:+.3f} | {off[0]} | {off[1]} |")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
