#!/usr/bin/env python3
"""Comparator offset before and after the DCIA settles"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import benchdeck  # noqa: E402
import spicerun  # noqa: E402

SETTLE_CONVERSIONS = 32
STEPS = 10
SEARCH_V = 32e-3
READ_DELAY = 30e-9

# The fold reset's prst devices: NMOS whose gate is prst, between a fold node and a middle node of its stacks
FOLD_RESET = re.compile(r"^(X\S*\s+)(\S*f(?:[ab][pn]|m[12]))\s+prst\s+(\S*f(?:[ab][pn]|m[12]))\s", re.MULTILINE)


def bisection(conversion, label):
    """Control lines that search the input threshold over the ten decisions of one conversion."""
    lines = [f"let lo = {-SEARCH_V}", f"let hi = {SEARCH_V}"]
    for cycle in range(2, 2 + STEPS):
        read_at = benchdeck.edge_time(conversion, cycle, falling=True) + READ_DELAY
        lines += [
            "let vd = (lo + hi) / 2",
            "let vp = vcm_in + vd / 2",
            "let vn = vcm_in - vd / 2",
            "alter vinp dc = $&vp",
            "alter vinn dc = $&vn",
            f"stop when time = {read_at:.6e}",
            "resume",
            "let d = v(dec)[length(v(dec)) - 1]",
            "if d gt vdd_half",
            "  let hi = vd",
            "else",
            "  let lo = vd",
            "end",
        ]
    lines += ["let threshold = 1000 * (lo + hi) / 2", f'echo "{label} = $&threshold"']
    return lines


def hold_fold_reset(environment):
    """A copy of the cell netlist with the fold reset's prst gates at vss, to show its share of the offset."""
    text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    held, count = FOLD_RESET.subn(lambda found: f"{found.group(1)}{found.group(2)} vss {found.group(3)} ", text)
    if count == 0:
        sys.exit("offset: the cell netlist has no fold reset (a prst device on a fold node)")
    copy = Path(environment["SIGNOFF_DIR"]) / "cells_fold_reset_off.spice"
    copy.write_text(held)
    print(f"offset: the fold reset's prst gates held at vss on {count} devices")
    return {**environment, "SIGNOFF_NETLIST": str(copy)}


def deck(environment, decap=False):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    release = benchdeck.edge_time(3, 0) - 20e-9
    settled = benchdeck.edge_time(3 + SETTLE_CONVERSIONS, 1)
    end = benchdeck.edge_time(4 + SETTLE_CONVERSIONS, 11, falling=True) + 2 * READ_DELAY
    lines = [f"* offset search at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, benchdeck.core_levels(environment))
    lines += benchdeck.supply_lines(vdd)
    lines += [
        benchdeck.fixture("cmp_fixture.spice"),
        f"vinp inp_src 0 dc {vref / 2}",
        f"vinn inn_src 0 dc {vref / 2}",
        f"vdcia_rst dcia_rst_n 0 pwl(0 0 {release:.6e} 0 {release + 1e-9:.6e} {vdd})",
    ]

    # Hold the step small only where the searched decisions regenerate
    # (note 'Wrong latch decision from a loose time step'); settling decides nothing.
    searched = (1, 2, 3 + SETTLE_CONVERSIONS, 4 + SETTLE_CONVERSIONS)
    lines += benchdeck.step_cap_lines(benchdeck.latch_edges(searched))

    # Place the converter's decap after every other device, so that they keep their mismatch draws
    if decap:
        lines += ["xdecap vdd 0 decap"]
    # Gear integration takes fewer points than trapezoidal here, for the same decisions (note 'Gear integration in
    # the offset bench'). Device bypass takes about a quarter off and can move a threshold by one bisection step
    # (note 'CI past its time on a slower machine').
    lines += [
        ".option klu method=gear bypass=1",
        ".control",
        "save dec v(xcore.auxp) v(xcore.auxn)",
        f"let vcm_in = {vref / 2}",
        f"let vdd_half = {vdd / 2}",
        f"stop when time = {benchdeck.edge_time(1, 1):.6e}",
        f"tran {benchdeck.TRAN_STEP} {end:.6e}",
    ]

    # Search the raw offset with the integrators held in reset
    lines += bisection(1, "raw_chop1_mv") + bisection(2, "raw_chop0_mv")

    # Let the loop settle from reset with no input, then search again
    lines += [
        "alter vinp dc = vcm_in",
        "alter vinn dc = vcm_in",
        f"stop when time = {settled:.6e}",
        "resume",
    ]
    lines += bisection(3 + SETTLE_CONVERSIONS, "settled_chop1_mv") + bisection(4 + SETTLE_CONVERSIONS, "settled_chop0_mv")
    lines += ["resume"]

    # Read the DCIA's own offset at its output while its integrators are shorted, after the last raw decision
    lines.append("let dcia_held = v(xcore.auxp) - v(xcore.auxn)")
    for conversion, label in ((1, "chop1"), (2, "chop0")):
        held_at = benchdeck.edge_time(conversion, 11, falling=True) + READ_DELAY
        lines.append(f"meas tran dcia_reset_{label} find dcia_held at={held_at:.6e}")

    # Read the DCIA output after each null window of the settling run, for the datasheet's settling plot
    # (index 0 is just before the first window after reset)
    for index in range(SETTLE_CONVERSIONS + 1):
        if index == 0:
            read_at = benchdeck.edge_time(3, 0, falling=True) - 2e-9
        else:
            read_at = benchdeck.edge_time(2 + index, 1) + READ_DELAY
        lines.append(f"meas tran settle_{index} find dcia_held at={read_at:.6e}")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def write_settling(found, folder):
    """The DCIA output difference after each null window, conversion by conversion."""
    names = [f"settle_{index}" for index in range(SETTLE_CONVERSIONS + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"offset: the settling run measured no {', '.join(missing[:3])}")
    with open(Path(folder) / "settling.csv", "w") as handle:
        handle.write("conversion,dcia_output_mv\n")
        for index, name in enumerate(names):
            handle.write(f"{index},{1000 * found[name]:.4f}\n")


def main():
    parser = argparse.ArgumentParser(description="Comparator offset before and after the DCIA settles")
    parser.add_argument("--decap", action="store_true", help="the converter's 100 pF decap on the supply")
    parser.add_argument("--fold-reset-off", action="store_true",
                        help="the fold reset's prst gates held at vss, on a copy of the cell netlist")
    arguments = parser.parse_args()
    environment = benchdeck.signoff_environment()
    print(f"offset: corner {environment['SIGNOFF_CORNER']}, raw search, {SETTLE_CONVERSIONS} conversions of settling, settled search"
          + (", 100 pF decap on the supply" if arguments.decap else ""))
    if arguments.decap and "decap" not in benchdeck.defined_subcircuits(environment):
        sys.exit("offset: the cell netlist has no decap")
    if arguments.fold_reset_off:
        environment = hold_fold_reset(environment)
    log = spicerun.run(deck(environment, arguments.decap), Path(environment["SIGNOFF_DIR"]) / "offset",
                       timeout_s=3 * 3600)
    found = spicerun.figures(log)
    names = ("raw_chop1_mv", "raw_chop0_mv", "settled_chop1_mv", "settled_chop0_mv")
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"offset: the search printed no {', '.join(missing)}")
    for name in names:
        value = found[name]
        if abs(value) > 0.99 * SEARCH_V * 1000:
            print(f"offset: {name} reached the end of the +-{SEARCH_V * 1000:.0f} mV search range")
        print(f"{name} = {value:.4f}")

    # Report each state and the chopped and unchopped parts
    raw = (found["raw_chop1_mv"], found["raw_chop0_mv"])
    settled = (found["settled_chop1_mv"], found["settled_chop0_mv"])
    print(f"raw_sum_mv = {(raw[0] + raw[1]) / 2:.4f}")
    print(f"raw_difference_mv = {(raw[0] - raw[1]) / 2:.4f}")
    print(f"settled_sum_mv = {(settled[0] + settled[1]) / 2:.4f}")
    print(f"settled_difference_mv = {(settled[0] - settled[1]) / 2:.4f}")
    # The chopped DCIA amplifier shows its own offset with the state's sign while its integrators are shorted
    if "dcia_reset_chop1" not in found or "dcia_reset_chop0" not in found:
        sys.exit("offset: the DCIA output in reset was not measured")
    print(f"dcia_offset_mv = {500 * (found['dcia_reset_chop1'] - found['dcia_reset_chop0']):.4f}")
    write_settling(found, environment["SIGNOFF_DIR"])
    print(f"raw_mv = {max(abs(value) for value in raw):.4f}")
    print(f"offset_mv = {max(abs(value) for value in settled):.4f}")
    spicerun.print_usage("offset", environment["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
