#!/usr/bin/env python3
"""ngspice runs for the project's command benches"""

import os
import re
import subprocess
import threading
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+\s*=.*)?\s*$")
FAILURES = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def figures(text):
    """Every 'name = number' line of a log; a name printed twice with different values is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, as {found[name]} and {value}")
        found[name] = value
    return found


def check_log(text):
    """Raise on any line where ngspice reports an error."""
    for line in text.splitlines():
        if FAILURES.search(line) and not line.lstrip().startswith("*"):
            raise RuntimeError(f"ngspice: {line.strip()}")


def run(deck, folder, timeout_s=3600):
    """Run one deck in its own folder with one thread; return its log, or raise if it failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / "run.sp"
    deck_path.write_text(deck)
    log_path = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    if not timer.is_alive() and process.returncode < 0:
        raise RuntimeError(f"ngspice in {folder} was stopped after {timeout_s} s")
    log = log_path.read_text()
    if process.returncode != 0:
        raise RuntimeError(f"ngspice in {folder} exited with {process.returncode}")
    check_log(log)
    return log


def cpu_seconds(folder):
    """CPU time of a finished run in a folder, as its run recorded it."""
    return float((Path(folder) / "cpu_seconds").read_text())
