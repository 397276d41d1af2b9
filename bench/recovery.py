#!/usr/bin/env python3
"""Comparator recovery from a full-scale input, with the logic on the kit's cells"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import benchdeck  # noqa: E402
import spicerun  # noqa: E402

# The offset loop runs from the logic's reset on; conversion 1 is not counted, conversions 2 to 5 are
SETTLE_CONVERSIONS = 1
TESTED_CONVERSIONS = 4
FULL_SCALE_V = 1.2
SMALL_V = 1e-3
LEAD_S = 100e-9
READ_DELAY = 30e-9
RAMP_S = 1e-9
DECIDED_CYCLES = (3, 5, 7, 9, 11)

# The latch edge may stand this far from 100 ns after the small input's step before the run counts as unmeasured
LEAD_TOLERANCE_S = 0.1e-9

# Latch edges of conversion 1 that time the cells; prst falls after the rising edge that follows each
TIMED_CYCLES = (2, 3, 4)

# The local step cap starts this long before latclk rises
CAP_BEFORE_LATCH_S = 0.3e-9

# The preamplifier output is read this long before each counted latch edge
PREAMP_READ_S = 1e-9

CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def test_slots(settle=SETTLE_CONVERSIONS, tested=TESTED_CONVERSIONS):
    """(conversion, cycle, sign of the small input) for every decision that is counted."""
    slots = []
    for conversion in range(settle + 1, settle + tested + 1):
        for number, cycle in enumerate(DECIDED_CYCLES):
            slots.append((conversion, cycle, 1 if number % 2 == 0 else -1))
    return slots


def latch_edge(conversion, cycle, delay_s):
    """Where latclk rises at the comparator: the start of the clock source's falling edge plus the delay that
    the timing run measured through the clock buffer and the logic's cells."""
    return benchdeck.edge_time(conversion, cycle, falling=True) + delay_s


def input_steps(delay_s, settle=SETTLE_CONVERSIONS, tested=TESTED_CONVERSIONS):
    """(time, differential level) of the staircase: full scale from 30 ns after one latch edge, then the small
    input of the other sign from 100 ns before the next counted one."""
    steps = [(0.0, 0.0)]
    for conversion, cycle, sign in test_slots(settle, tested):
        full_from = latch_edge(conversion, cycle - 2, delay_s) + READ_DELAY
        small_from = latch_edge(conversion, cycle, delay_s) - LEAD_S
        steps += [(full_from, -sign * FULL_SCALE_V), (small_from, sign * SMALL_V)]
        if cycle == DECIDED_CYCLES[-1]:
            steps.append((latch_edge(conversion, cycle, delay_s) + READ_DELAY, 0.0))
    return steps


def levels(environment):
    """Hand-written levels and netlists that the cell netlist does not hold."""
    paths = benchdeck.core_levels(environment) + ["build/rtl/sar_ctrl.spice"]
    if "decap" not in benchdeck.defined_subcircuits(environment):
        paths.append("build/xschem/decap.spice")
    for path in paths:
        if not (benchdeck.ROOT / path).is_file():
            raise RuntimeError(f"no {path}; run make build first")
    if not CELL_LIBRARY.is_file():
        raise RuntimeError(f"no cell library at {CELL_LIBRARY}")
    return paths


def deck(environment, title, points, dcia_release_s, end_s, control, decided=()):
    """The cell fixture with a differential input given as PWL points, and the given control lines."""
    lines = [f"* {title} at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, levels(environment))
    lines.append(f".include {CELL_LIBRARY}")
    lines += benchdeck.supply_lines(float(environment["SIGNOFF_VDD"]))
    lines.append(benchdeck.fixture("cmp_cells_fixture.spice"))
    lines += benchdeck.input_lines(environment, points, dcia_release_s)
    if decided:
        lines += benchdeck.step_cap_lines(decided)
    lines += benchdeck.run_lines(".option klu", "dec latclk clk prst chop xcore.prep xcore.pren", end_s, control)
    return "\n".join(lines)


def cell_delay(environment):
    """Delays from the start of the clock source's falling edge to latclk rising and from the start of its rising
    edge to prst falling, and from the falling clock's mid-point at the pin to latclk rising, averaged over the
    first latch edges of conversion 1 with the input at zero and the DCIA in reset."""
    vdd = float(environment["SIGNOFF_VDD"])
    control = []
    for cycle in TIMED_CYCLES:
        pin_fall = benchdeck.edge_time(1, cycle, falling=True)
        pin_rise = benchdeck.edge_time(1, cycle + 1)
        control += [
            f"meas tran pinf{cycle} when v(clk)={vdd / 2:.4f} fall=1 from={pin_fall - 5e-9:.6e}",
            f"meas tran lat{cycle} when v(latclk)={vdd / 2:.4f} rise=1 from={pin_fall - 5e-9:.6e}",
            f"meas tran pinr{cycle} when v(clk)={vdd / 2:.4f} rise=1 from={pin_rise - 5e-9:.6e}",
            f"meas tran prst{cycle} when v(prst)={vdd / 2:.4f} fall=1 from={pin_rise - 5e-9:.6e}",
        ]
    end = benchdeck.edge_time(1, TIMED_CYCLES[-1] + 1) + 20e-9
    text = deck(environment, "cell timing of the comparator controls", [(0.0, 0.0), (end, 0.0)], end, end, control)
    found = spicerun.figures(spicerun.run(text, Path(environment["SIGNOFF_DIR"]) / "timing", timeout_s=3600))
    latch, reset, pin = [], [], []
    for cycle in TIMED_CYCLES:
        names = (f"pinf{cycle}", f"lat{cycle}", f"pinr{cycle}", f"prst{cycle}")
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"the timing run printed no {', '.join(missing)}")
        # from the start of the source's edge, where the staircase's times are counted
        latch.append(found[f"lat{cycle}"] - benchdeck.edge_time(1, cycle, falling=True))
        reset.append(found[f"prst{cycle}"] - benchdeck.edge_time(1, cycle + 1))
        pin.append(found[f"lat{cycle}"] - found[f"pinf{cycle}"])
    if max(latch) - min(latch) > 20e-12:
        raise RuntimeError(f"latclk delays spread from {min(latch) * 1e9:.3f} to {max(latch) * 1e9:.3f} ns")
    return sum(latch) / len(latch), sum(reset) / len(reset), sum(pin) / len(pin)


def main():
    environment = benchdeck.signoff_environment()
    vdd = float(environment["SIGNOFF_VDD"])
    delay, reset, pin = cell_delay(environment)
    print(f"recovery: latclk rises {delay * 1e9:.3f} ns after the clock source starts to fall ({pin * 1e9:.3f} ns "
          f"after the clock pin crosses half the supply), and prst falls {reset * 1e9:.3f} ns after it starts to rise")
    print(f"latch_delay_ns = {delay * 1e9:.4f}")
    print(f"latch_delay_pin_ns = {pin * 1e9:.4f}")
    print(f"reset_delay_ns = {reset * 1e9:.4f}")

    slots = test_slots()
    points = benchdeck.step_points(input_steps(delay), RAMP_S)
    last_conversion = slots[-1][0]
    end = latch_edge(last_conversion, DECIDED_CYCLES[-1], delay) + 2 * READ_DELAY
    control = []
    decided = []
    for number, (conversion, cycle, _) in enumerate(slots):
        edge = latch_edge(conversion, cycle, delay)
        pin_fall = benchdeck.edge_time(conversion, cycle, falling=True)
        control += [
            f"meas tran lat{number} when v(latclk)={vdd / 2:.4f} rise=1 from={pin_fall - 5e-9:.6e}",
            f"meas tran prep{number} find v(xcore.prep) at={edge - PREAMP_READ_S:.6e}",
            f"meas tran pren{number} find v(xcore.pren) at={edge - PREAMP_READ_S:.6e}",
            f"meas tran chop{number} find v(chop) at={edge:.6e}",
            f"meas tran dec{number} find v(dec) at={edge + READ_DELAY:.6e}",
        ]
        # The local step cap spans a window after the edge it is given; this one puts it from 0.3 ns before latclk
        # rises over the StrongARM's regeneration, as in the other comparator benches
        decided.append(edge - CAP_BEFORE_LATCH_S - benchdeck.CAP_FROM_S)
    print(f"recovery: {len(slots)} decisions in conversions {slots[0][0]} to {last_conversion}, the DCIA running "
          f"from the logic's reset; each +-1 mV from {LEAD_S * 1e9:.0f} ns before the latch edge, after full scale "
          f"of the other sign decided at the edge before")
    text = deck(environment, "comparator recovery from a full-scale input", points, 100e-9, end, control, decided)
    found = spicerun.figures(spicerun.run(text, Path(environment["SIGNOFF_DIR"]) / "recovery", timeout_s=3 * 3600))

    wrong = 0
    weakest = None
    off = []
    for number, (conversion, cycle, sign) in enumerate(slots):
        names = (f"lat{number}", f"prep{number}", f"pren{number}", f"chop{number}", f"dec{number}")
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"the recovery run printed no {', '.join(missing)}")
        lead = found[f"lat{number}"] - (latch_edge(conversion, cycle, delay) - LEAD_S)
        if abs(lead - LEAD_S) > LEAD_TOLERANCE_S:
            off.append(f"decision {number}: the latch fired {lead * 1e9:.3f} ns after the small input's step, "
                       f"not {LEAD_S * 1e9:.0f} ns")
        decided_high = found[f"dec{number}"] > vdd / 2
        miss = decided_high != (sign > 0)
        wrong += miss
        # the preamplifier's output with the input's sign counts positive; dec is high where prep is above pren
        preamp = found[f"prep{number}"] - found[f"pren{number}"]
        margin = sign * preamp
        weakest = margin if weakest is None else min(weakest, margin)
        chop = "high" if found[f"chop{number}"] > vdd / 2 else "low"
        print(f"recovery: conversion {conversion} (chop {chop}) f{cycle}: {sign:+d} mV after the lead of "
              f"{lead * 1e9:.3f} ns, preamplifier {preamp * 1e3:+.2f} mV, "
              f"decided {int(decided_high)}{'  WRONG' if miss else ''}")
    if off:
        raise RuntimeError("; ".join(off))
    print(f"weakest_preamp_mv = {weakest * 1e3:.3f}")
    print(f"wrong_decisions = {wrong}")
    spicerun.print_usage("recovery", environment["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
