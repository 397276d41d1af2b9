#!/usr/bin/env python3
"""Deck pieces shared by the command benches"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TCLK = 166.667e-9
TCLK_START = 20e-9
CYCLES = 12

# Clock duty cycle; signoff sets SIGNOFF_DUTY when a run asks for another (--at duty=0.55)
DUTY = float(os.environ.get("SIGNOFF_DUTY", "0.5"))
CORE_LEVELS = ("spice/comparator.spice", "spice/cmp_core.spice")

# Step cap of the comparator runs; at 10 ns the Icarus shim stops on a time reversal
TRAN_STEP = "5n"

# Breakpoints after each latch edge, where the StrongARM regenerates
CAP_SPACING_S = 50e-12
CAP_FROM_S = 2.5e-9
CAP_TO_S = 6.5e-9


def signoff_environment():
    """The corner, header and netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise RuntimeError(f"{name} names no file: {os.environ[name]}")
    environment = {name: os.environ[name] for name in names}

    # Temperature and mismatch seed, where signoff gives them
    for name in ("SIGNOFF_TEMP", "SIGNOFF_SEED"):
        if os.environ.get(name):
            environment[name] = os.environ[name]
    return environment


def edge_time(conversion, cycle, falling=False, duty=None):
    """Time of r(cycle) or f(cycle) of a conversion, counted from 1 after reset."""
    high = DUTY if duty is None else duty
    return TCLK_START + TCLK * (CYCLES * conversion - CYCLES + 1 + cycle + (high if falling else 0.0))


def latch_edges(conversions):
    """Falling edges f2 to f11, on which the latch decides, of the given conversions."""
    return [edge_time(conversion, cycle, falling=True) for conversion in conversions for cycle in range(2, 12)]


def step_cap_lines(edges):
    """A source into a resistor whose dense breakpoints hold the time step near 50 ps after each edge."""
    if not edges:
        raise ValueError("a step cap needs at least one edge")
    count = int(round((CAP_TO_S - CAP_FROM_S) / CAP_SPACING_S))
    points = ["0 0"]
    for edge in sorted(edges):
        points += [f"{edge + CAP_FROM_S + index * CAP_SPACING_S:.6e} {index % 2}" for index in range(count + 1)]
    lines = []
    for start in range(0, len(points), 8):
        lines.append(("vstep_cap step_cap 0 pwl(" if start == 0 else "+ ") + " ".join(points[start:start + 8]))
    lines[-1] += ")"
    return lines + ["rstep_cap step_cap 0 1k"]


def include_lines(environment, levels):
    """Models, leaf cells and the hand-written levels, by absolute path."""
    lines = [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in levels]
    return lines


def defined_subcircuits(environment):
    """Names of the subcircuits that the cell netlist defines."""
    text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def core_levels(environment):
    """The hand-written levels of the comparator core, unless the cell netlist holds cmp_core itself."""
    return [] if "cmp_core" in defined_subcircuits(environment) else list(CORE_LEVELS)


def core_node(environment, path):
    """A node inside cmp_core by its schematic path (xdcia.sp), as the cell netlist names it.

    The extracted core is flat, and its nets keep the schematic's path with underscores (xdcia_sp)."""
    return path if core_levels(environment) else path.replace(".", "_")


def fixture(name, duty=None):
    """A bench fragment with $ROOT and the clock duty filled in."""
    text = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
    high = DUTY if duty is None else duty
    if not 0.3 < high < 0.7:
        raise ValueError(f"clock duty {high} is outside 0.3 to 0.7")
    return re.sub(r"^\.param duty=0\.5$", f".param duty={high:g}", text, flags=re.MULTILINE)


def supply_lines(vdd):
    """The supply through 0.5 ohm and 2 nH."""
    return [f"vsupply vdd_ext 0 {vdd}", "rsupply vdd_ext vdd_l 0.5", "lsupply vdd_l vdd 2n"]


def standalone_environment(folder, corner="tt", vdd=1.8, temp=27, vref=1.2, rescap=None):
    """Header and cell netlist for a run outside signoff, from the kit's combined models and build/xschem.

    rescap (high or low) moves the resistors and capacitors to that corner, as signoff's ss and ff corners do."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk_root / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise RuntimeError(f"no models at {models}")
    header = folder / "header.spice"
    lines = [f".lib {models} {corner}"]
    if rescap:
        lines += [f".include {models.parent}/continuous/parameters_{kind}_{rescap}.spice" for kind in ("res", "cap")]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vref={vref}"]
    header.write_text("\n".join(lines) + "\n")
    netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not netlists:
        raise RuntimeError("no leaf netlists in build/xschem; run make build first")
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() for path in netlists))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_VREF": str(vref),
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": "0"}


def input_lines(environment, inputs, dcia_release_s):
    """The differential input as PWL points about vref / 2, and the DCIA's reset released at the given time."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    positive = " ".join(f"{time:.6e} {vref / 2 + level / 2:.6f}" for time, level in inputs)
    negative = " ".join(f"{time:.6e} {vref / 2 - level / 2:.6f}" for time, level in inputs)
    return [
        f"vinp inp_src 0 pwl({positive})",
        f"vinn inn_src 0 pwl({negative})",
        f"vdcia_rst dcia_rst_n 0 pwl(0 0 {dcia_release_s:.6e} 0 {dcia_release_s + 1e-9:.6e} {vdd})",
    ]


def run_lines(option, saved, end_s, control):
    """The option line, then a control block that saves the given nodes, runs the transient and the control
    lines, and prints the CPU time."""
    return [option, ".control", f"save {saved}", f"tran {TRAN_STEP} {end_s:.6e}"] + control + [
        "rusage", ".endc", ".end", ""]


def comparator_deck(environment, title, supply, inputs, dcia_release_s, end_s, control, decided=()):
    """The comparator fixture with the given supply lines, differential input points and control lines.

    The latch edges in decided get the local step cap; the rest of the run keeps the default tolerance.
    """
    lines = [f"* {title} at {environment['SIGNOFF_CORNER']}"]
    lines += include_lines(environment, core_levels(environment))
    lines += supply
    lines.append(fixture("cmp_fixture.spice"))
    lines += input_lines(environment, inputs, dcia_release_s)
    if decided:
        lines += step_cap_lines(decided)
    # Device bypass skips the evaluation of devices whose terminals have not moved, which most of the fixture's are
    # between clock edges (note 'CI past its time on a slower machine'); Gear integration takes about a fifth fewer
    # CPU-seconds here for the same decisions (note 'Recovery with the logic timed from its cells')
    lines += run_lines(".option klu method=gear bypass=1", "dec", end_s, control)
    return "\n".join(lines)


def step_points(steps, ramp_s=1e-9):
    """PWL points of a staircase given as (time, level) pairs, starting at time zero."""
    points = [(0.0, steps[0][1])]
    for (time, level), (_, previous) in zip(steps[1:], steps[:-1]):
        points += [(time, previous), (time + ramp_s, level)]
    return points
