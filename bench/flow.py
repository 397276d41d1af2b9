#!/usr/bin/env python3
"""Stock OpenROAD flow of sar_ctrl and its timing at the slow and fast corners"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# The slow library at -40 C is slower on the dec path than the slow corner at 100 C, so it is timed with the
# slow corner's edges and reported beside, outside the worst of the two corners.
COLD = LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
TIMING_FIGURES = ("unannotated_nets", "setup_problems", "setup_slack_ns", "hold_slack_ns", "dec_slack_ns", "dec_hold_slack_ns",
                  "dec_pin_ff", "dec_wire_ff", "valid_pin_ff", "valid_wire_ff")
FIGURE = re.compile(r"^([a-z_]+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def route_violations(log, report):
    """Violations left by the detailed router: its last count in the log, or the entries of its report."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("the router's log gives no violation count")
    entries = len(re.findall(r"violation type", report))
    return max(int(counts[-1]), entries)


def antenna_violations(log):
    """Net and pin antenna violations of the router's last antenna check."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise ValueError("the router's log gives no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(count, database):
    """KLayout's DRC markers: the flow's count, checked against the items of its report database."""
    if not re.fullmatch(r"\s*\d+\s*", count):
        raise ValueError(f"the DRC count reads {count.strip()[:40]!r}")
    if "<categories>" not in database or "</report-database>" not in database:
        raise ValueError("the DRC report database is incomplete")
    return max(int(count), database.count("<item>"))


def timing_figures(log):
    """The figures that one corner's timing run printed; each must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the timing run printed no {', '.join(missing)}")
    return found


def worst(by_corner, name):
    """Least value of a figure over the corners, with the corner that gave it."""
    corner = min(by_corner, key=lambda key: by_corner[key][name])
    return by_corner[corner][name], corner


def loads(netlist, net):
    """Sorted (instance, cell, pin) of every cell pin on a net of a Verilog netlist."""
    found = []
    for match in CELL.finditer(netlist):
        for pin, connected in CONNECTION.findall(match.group(3)):
            if connected == net:
                found.append((match.group(2), match.group(1), pin))
    return sorted(found)


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        print(Path(log_path).read_text()[-3000:])
        sys.exit(f"flow: {' '.join(map(str, command))} exited with {result.returncode}")
    return Path(log_path).read_text()


def main():
    start = time.time()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    base = work / "results/sky130hd/sar_ctrl/base"
    reports = work / "reports/sky130hd/sar_ctrl/base"
    logs = work / "logs/sky130hd/sar_ctrl/base"

    # Run the flow from an empty folder
    print(f"flow: running flow/run.sh in {work}", flush=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    if subprocess.run(["bash", str(ROOT / "flow/run.sh")], env=environment, cwd=ROOT).returncode != 0:
        sys.exit("flow: flow/run.sh failed")

    # Count the router's, the antenna check's and KLayout's violations
    try:
        route_log = (logs / "5_2_route.log").read_text()
        router = route_violations(route_log, (reports / "5_route_drc.rpt").read_text())
        antenna = antenna_violations(route_log)
        drc = drc_violations((reports / "6_drc_count.rpt").read_text(), (reports / "6_drc.lyrdb").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
    print(f"flow: {router} router, {antenna} antenna and {drc} DRC violations", flush=True)

    # Check that nothing was put between the latch outputs and the cells that the margin bench loads them with
    synthesised = (base / "1_2_yosys.v").read_text()
    routed = (base / "6_final.v").read_text()
    for net in ("dec", "valid"):
        before, after = loads(synthesised, net), loads(routed, net)
        if not before or before != after:
            sys.exit(f"flow: the loads of {net} changed from {before} to {after}")
        print(f"flow: {net} drives {len(after)} pins, as synthesised", flush=True)

    # Time each corner in a session of its own
    by_corner = {}
    for corner, edges, liberty in [(name, name, path) for name, path in CORNERS.items()] + [("cold", "slow", COLD)]:
        print(f"flow: timing at the {corner} corner ({liberty.name})", flush=True)
        environment = dict(os.environ, SAR_CTRL_CORNER=edges, SAR_CTRL_RESULTS=str(base),
                           SAR_CTRL_LIBERTY=str(liberty), SAR_CTRL_SDC=str(ROOT / "flow/constraint.sdc"))
        log = run(["sta", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")], work / f"timing_{corner}.log",
                  environment)
        try:
            by_corner[corner] = timing_figures(log)
        except ValueError as error:
            sys.exit(f"flow: {corner}: {error}")
        if by_corner[corner]["unannotated_nets"] != 0:
            sys.exit(f"flow: {corner}: loaded nets without parasitics, see {work}/timing_{corner}.log")
        if by_corner[corner]["setup_problems"] != 0:
            sys.exit(f"flow: {corner}: unconstrained or unclocked timing, see {work}/timing_{corner}.log")
        for name in ("setup_slack_ns", "hold_slack_ns", "dec_slack_ns"):
            print(f"{name.replace('_ns', '')}_{corner}_ns = {by_corner[corner][name]:.4f}")

    # Print the worst of the slow and fast corners
    print(f"violations = {router + antenna + drc}")
    cold = by_corner.pop("cold")
    if cold["setup_slack_ns"] < 0:
        print("flow: the slow library at -40 C misses setup, see the note 'Timing of dec against valid in the logic's flow'")
    for name in ("setup_slack_ns", "hold_slack_ns", "dec_slack_ns"):
        value, corner = worst(by_corner, name)
        print(f"flow: worst {name} at the {corner} corner")
        print(f"{name} = {value:.4f}")
    for name in ("dec_pin_ff", "dec_wire_ff", "valid_pin_ff", "valid_wire_ff"):
        print(f"{name} = {by_corner['slow'][name]:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.time() - start:.0f} s, "
          f"peak memory {usage.ru_maxrss / 1024:.0f} MB a process")


if __name__ == "__main__":
    main()
