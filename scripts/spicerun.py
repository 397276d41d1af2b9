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


def read_ascii_raw(text):
    """Names and rows of an ASCII rawfile of one real plot; node voltages lose their v()."""
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise ValueError("not an ASCII rawfile")
    head, values = text.split("Values:\n", 1)
    counts = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.MULTILINE)
    if not counts or not points:
        raise ValueError("rawfile header gives no variable or point count")
    count, point_count = int(counts.group(1)), int(points.group(1))
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"rawfile variable line unreadable: {line!r}")
        name = parts[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(names) != count:
        raise ValueError(f"rawfile lists {len(names)} variables, its header {count}")
    words = values.split()
    if len(words) != point_count * (count + 1):
        raise ValueError(f"rawfile holds {len(words)} values, not {point_count} points of {count}")
    rows = []
    for start in range(0, len(words), count + 1):
        if int(words[start]) != len(rows):
            raise ValueError(f"rawfile point {len(rows)} is numbered {words[start]}")
        rows.append([float(word) for word in words[start + 1:start + 1 + count]])
    return names, rows


def state_at(names, rows, time):
    """Every variable interpolated at a time inside the rows, by the first column (time)."""
    if names[0] != "time":
        raise ValueError("rawfile's first variable is not time")
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            share = 0.0 if after[0] == before[0] else (time - before[0]) / (after[0] - before[0])
            return {name: low + share * (high - low) for name, low, high in zip(names, before, after)}
    raise ValueError(f"{time:.6e} s is outside the rawfile's {rows[0][0]:.6e} to {rows[-1][0]:.6e} s")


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
    (folder / "peak_mb").write_text(f"{usage.ru_maxrss / 1024:.1f}\n")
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


def peak_mb(folder):
    """Peak resident memory of a finished run in a folder, as its run recorded it."""
    return float((Path(folder) / "peak_mb").read_text())


def workers(wanted):
    """How many runs a bench may start at once: no more than the cores this process may use."""
    return max(1, min(wanted, len(os.sched_getaffinity(0))))


def usage(base):
    """Run count, summed CPU seconds and the largest peak memory of the runs below a folder."""
    folders = sorted(path.parent for path in Path(base).glob("*/cpu_seconds"))
    if not folders:
        raise RuntimeError(f"no finished ngspice run below {base}")
    return len(folders), sum(cpu_seconds(folder) for folder in folders), max(peak_mb(folder) for folder in folders)


def print_usage(bench, base, at_once=1):
    """Print a bench's CPU and memory line."""
    count, cpu, peak = usage(base)
    print(f"{bench}: CPU {cpu:.0f} s in {count} ngspice runs, at most {at_once} at once, "
          f"peak memory {peak:.0f} MB a run")
