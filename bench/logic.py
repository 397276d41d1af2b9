#!/usr/bin/env python3
"""Logic bench: self-checking bench and reset test of sar_ctrl around the model"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402

BENCHES = ("logic_tb", "logic_reset_tb")
FIGURES = ("failures", "unknown_outputs")


def run_bench(name, folder, parameter_path):
    """Compile and run one Icarus bench; returns its figures."""
    binary = folder / f"{name}.vvp"
    sources = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "himmel_sar.sv", ROOT / "bench" / f"{name}.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_path}", "+seed=1", "+noise=0"],
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise RuntimeError(f"{name}: vvp exited with {result.returncode}\n{log[-3000:]}")

    # Read the bench's figures, each exactly once
    figures = {}
    for figure in FIGURES:
        values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
        if len(values) != 1:
            raise RuntimeError(f"{name}: {len(values)} lines of {figure} in its log")
        figures[figure] = int(values[0])
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "unknown output ")):
            print(f"{name}: {line}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "ideal_parameters.txt"
    run.write_parameters(run.ideal_parameters(), parameter_path)

    totals = dict.fromkeys(FIGURES, 0)
    try:
        for name in BENCHES:
            print(f"logic: running {name}", flush=True)
            figures = run_bench(name, folder, parameter_path)
            print(f"logic: {name} " + ", ".join(f"{key} {value}" for key, value in figures.items()), flush=True)
            for key in FIGURES:
                totals[key] += figures[key]
    except RuntimeError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: CPU {usage.ru_utime + usage.ru_stime:.1f} s in {len(BENCHES)} Icarus benches, one at once, "
          f"peak memory {usage.ru_maxrss / 1024:.0f} MB a run")
    for key in FIGURES:
        print(f"{key} = {totals[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
