#!/usr/bin/env python3
"""Comparator recovery from a full-scale input, with the controls timed as the logic on the kit's cells times them"""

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

# The mean of prst's falls after the full-scale decisions may stand this far from the cells' before the run counts as
# unmeasured. It catches an error of the size of the first cut's (0.5 ns early, note 'Recovery with the logic timed
# from its cells'), where with the present timing the mean stood within 0.13 ns of the cells', early at some corners
# and late at others, and 0.25 ns is about 1% of the 20 ns between the small input's step and the release at ss.
RESET_TOLERANCE_S = 0.25e-9

# Latch edges of conversion 1 that time the cells. They decide full scale of alternate signs, as the main run's
# latch does before each small input, since the latch resets sooner after full scale than after a small input and
# a little sooner after one sign than after the other; prst falls after the rising edge that follows each.
TIMED_CYCLES = (2, 3, 4, 5)

# The controls that the logic drives into the comparator. The main run takes the logic in Icarus, with each control
# edge delayed to where the synthesised netlist on the kit's cells puts it: on the cells it took about five times
# the CPU (note 'Recovery with the logic timed from its cells'). Each edge gets at least this delay.
CONTROLS = ("zero", "zerob", "chop", "chopb", "prst", "prstb", "win", "winb", "latclk")
MIN_DELAY_S = 1e-12

# A control edge later than this after its trigger means the logic skipped or added a phase
MAX_DELAY_S = 20e-9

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


def levels(environment, cells):
    """Hand-written levels and netlists that the cell netlist does not hold; the synthesised netlist where the
    logic runs on the kit's cells."""
    paths = benchdeck.core_levels(environment) + (["build/rtl/sar_ctrl.spice"] if cells else [])
    if "decap" not in benchdeck.defined_subcircuits(environment):
        paths.append("build/xschem/decap.spice")
    for path in paths + ([] if cells else ["build/rtl/sar_ctrl.vvp"]):
        if not (benchdeck.ROOT / path).is_file():
            raise RuntimeError(f"no {path}; run make build first")
    if not CELL_LIBRARY.is_file():
        raise RuntimeError(f"no cell library at {CELL_LIBRARY}")
    return paths


def deck(environment, title, points, dcia_release_s, end_s, control, decided=(), delays=None):
    """A comparator fixture with a differential input given as PWL points, and the given control lines: the
    logic on the kit's cells where delays is None, else the logic in Icarus with each control edge delayed by the
    given seconds."""
    lines = [f"* {title} at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, levels(environment, delays is None))
    lines.append(f".include {CELL_LIBRARY}")
    lines += benchdeck.supply_lines(float(environment["SIGNOFF_VDD"]))
    if delays is None:
        lines.append(benchdeck.fixture("cmp_cells_fixture.spice"))
    else:
        lines += [f".param d_{net}_{'r' if rising else 'f'}={delays[(net, rising)]:.6e}"
                  for net in CONTROLS for rising in (True, False)]
        lines.append(benchdeck.fixture("cmp_timed_fixture.spice"))
    lines += benchdeck.input_lines(environment, points, dcia_release_s)
    if decided:
        lines += benchdeck.step_cap_lines(decided)
    # At the default tolerance the kit's flip-flops can step across their internal edges and skip phase states, as
    # the cells' run at tt, 1.62 V and -20 C did (note 'Whole converter at ff'); the logic in Icarus cannot
    option = ".option klu reltol=1e-4" if delays is None else ".option klu"
    lines += benchdeck.run_lines(option, " ".join(("dec", "valid", "clk") + CONTROLS + ("xcore.prep", "xcore.pren")),
                                 end_s, control)
    return "\n".join(lines)


def timed_edges():
    """(net, rising, trigger, start) of every control edge that the timing runs measure in conversions 1 and 2.
    The trigger is the clock source's edge that starts at start; valid's rise after it, where the latch decides;
    or the reset, where latclk falls at that edge, the latch resets, valid falls and then prst."""
    edges = []
    for cycle in TIMED_CYCLES:
        latch = benchdeck.edge_time(1, cycle, falling=True)
        release = benchdeck.edge_time(1, cycle + 1)
        edges += [("latclk", True, "clock", latch), ("latclk", False, "clock", release),
                  ("prst", True, "valid", latch), ("prstb", False, "valid", latch),
                  ("prst", False, "reset", release), ("prstb", True, "reset", release)]
    first, next_first = benchdeck.edge_time(1, 0), benchdeck.edge_time(2, 0)
    window, window_end = benchdeck.edge_time(2, 0, falling=True), benchdeck.edge_time(2, 1)
    edges += [("chop", True, "clock", first), ("chopb", False, "clock", first),
              ("chop", False, "clock", next_first), ("chopb", True, "clock", next_first),
              ("zero", True, "clock", next_first), ("zerob", False, "clock", next_first),
              ("zero", False, "clock", window_end), ("zerob", True, "clock", window_end),
              ("win", True, "clock", window), ("winb", False, "clock", window),
              ("win", False, "clock", window_end), ("winb", True, "clock", window_end)]
    return edges


def edge_times(environment, title, folder, delays=None):
    """Run conversion 1 and phase 0 of conversion 2 with the DCIA in reset, the timed latch edges deciding full
    scale of alternate signs and the input at zero elsewhere. Return, for each control edge, its delays from its
    trigger and from the start of the clock source's edge, and the delays from the clock pin's falling mid-point
    to latclk rising."""
    vdd = float(environment["SIGNOFF_VDD"])
    control = []
    for number, (net, rising, trigger, start) in enumerate(timed_edges()):
        edge = "rise" if rising else "fall"
        control.append(f"meas tran e{number} when v({net})={vdd / 2:.4f} {edge}=1 from={start - 5e-9:.6e}")
        if trigger == "valid":
            control.append(f"meas tran t{number} when v(valid)={vdd / 2:.4f} rise=1 from={start - 5e-9:.6e}")
    for cycle in TIMED_CYCLES:
        control.append(f"meas tran pinf{cycle} when v(clk)={vdd / 2:.4f} fall=1 "
                       f"from={benchdeck.edge_time(1, cycle, falling=True) - 5e-9:.6e}")
    end = benchdeck.edge_time(2, 1) + 20e-9
    steps = [(0.0, 0.0)]
    steps += [(benchdeck.edge_time(1, cycle - 1, falling=True) + READ_DELAY, FULL_SCALE_V * (-1) ** number)
              for number, cycle in enumerate(TIMED_CYCLES)]
    steps.append((benchdeck.edge_time(1, TIMED_CYCLES[-1], falling=True) + READ_DELAY, 0.0))
    text = deck(environment, title, benchdeck.step_points(steps, RAMP_S), end, end, control, delays=delays)
    found = spicerun.figures(spicerun.run(text, Path(environment["SIGNOFF_DIR"]) / folder, timeout_s=3600))
    missing = [name for name in [f"pinf{cycle}" for cycle in TIMED_CYCLES] if name not in found]
    from_trigger, from_source = {}, {}
    for number, (net, rising, trigger, start) in enumerate(timed_edges()):
        names = [f"e{number}"] + ([f"t{number}"] if trigger == "valid" else [])
        missing += [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"the {folder} run printed no {', '.join(missing)}")
        reference = found[f"t{number}"] if trigger == "valid" else start
        if not 0.0 < found[f"e{number}"] - reference < MAX_DELAY_S:
            raise RuntimeError(f"in the {folder} run {net} {'rose' if rising else 'fell'} "
                               f"{(found[f'e{number}'] - reference) * 1e9:.3f} ns after its trigger; the logic "
                               f"did not follow its phases")
        from_trigger.setdefault((net, rising), []).append(found[f"e{number}"] - reference)
        from_source.setdefault((net, rising), []).append(found[f"e{number}"] - start)
    from_pin = [benchdeck.edge_time(1, cycle, falling=True) + delay - found[f"pinf{cycle}"]
                for cycle, delay in zip(TIMED_CYCLES, from_source[("latclk", True)])]
    return from_trigger, from_source, from_pin


def mean(values):
    return sum(values) / len(values)


def added_delays(cells, bridged):
    """The delay that each control edge needs in Icarus to fall where the kit's cells put it: the cells' delay
    from its trigger less that of the logic in Icarus with a picosecond on each edge, both as timed_edges keys."""
    triggers = {(net, rising): trigger for net, rising, trigger, _ in timed_edges()}
    delays = {}
    for key in sorted(cells, key=lambda key: triggers[key] == "reset"):
        added = mean(cells[key]) - mean(bridged[key])
        if triggers[key] == "reset":
            # The latch's reset follows latclk's falling edge, which the main run delays by this much more than
            # the Icarus timing run did. Its slope is the bridge's and not the cell's, so valid falls about half
            # a nanosecond earlier after it than on the cells; timing prst from the clock takes that in.
            added -= delays[("latclk", False)] - MIN_DELAY_S
        if added < -1e-15:
            raise RuntimeError(f"{key[0]} {'rises' if key[1] else 'falls'} later in Icarus than on the cells")
        delays[key] = MIN_DELAY_S + max(added, 0.0)
    return delays


def cell_timing(environment):
    """The delays that the main run gives the control edges in Icarus, and the cells' latch and pin delays and
    reset delays (prst falling after each timed latch edge)."""
    cells, source, pin = edge_times(environment, "cell timing of the comparator controls", "timing")
    least = {(net, rising): MIN_DELAY_S for net in CONTROLS for rising in (True, False)}
    bridged, _, _ = edge_times(environment, "Icarus timing of the comparator controls", "bridge_timing", least)
    latch = source[("latclk", True)]
    if max(latch) - min(latch) > 20e-12:
        raise RuntimeError(f"latclk delays spread from {min(latch) * 1e9:.3f} to {max(latch) * 1e9:.3f} ns")
    return added_delays(cells, bridged), mean(latch), mean(pin), source[("prst", False)]


def main():
    environment = benchdeck.signoff_environment()
    vdd = float(environment["SIGNOFF_VDD"])
    delays, delay, pin, resets = cell_timing(environment)
    reset = mean(resets)
    print(f"recovery: latclk rises {delay * 1e9:.3f} ns after the clock source starts to fall ({pin * 1e9:.3f} ns "
          f"after the clock pin crosses half the supply), and prst falls {min(resets) * 1e9:.3f} to "
          f"{max(resets) * 1e9:.3f} ns after it starts to rise, on the kit's cells")
    for net in CONTROLS:
        print(f"recovery: {net} gets {delays[(net, True)] * 1e9:.3f} ns rising and {delays[(net, False)] * 1e9:.3f} ns "
              f"falling in Icarus")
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
            # the reset released after the full-scale decision, in the small input's 100 ns
            f"meas tran rst{number} when v(prst)={vdd / 2:.4f} fall=1 "
            f"from={benchdeck.edge_time(conversion, cycle) - 5e-9:.6e}",
        ]
        # The local step cap spans a window after the edge it is given; this one puts it from 0.3 ns before latclk
        # rises over the StrongARM's regeneration, as in the other comparator benches
        decided.append(edge - CAP_BEFORE_LATCH_S - benchdeck.CAP_FROM_S)
    print(f"recovery: {len(slots)} decisions in conversions {slots[0][0]} to {last_conversion}, the DCIA running "
          f"from the logic's reset; each +-1 mV from {LEAD_S * 1e9:.0f} ns before the latch edge, after full scale "
          f"of the other sign decided at the edge before")
    text = deck(environment, "comparator recovery from a full-scale input", points, 100e-9, end, control, decided,
                delays)
    found = spicerun.figures(spicerun.run(text, Path(environment["SIGNOFF_DIR"]) / "recovery", timeout_s=3 * 3600))

    wrong = 0
    weakest = None
    off = []
    releases = []
    for number, (conversion, cycle, sign) in enumerate(slots):
        names = (f"lat{number}", f"prep{number}", f"pren{number}", f"chop{number}", f"dec{number}", f"rst{number}")
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"the recovery run printed no {', '.join(missing)}")
        lead = found[f"lat{number}"] - (latch_edge(conversion, cycle, delay) - LEAD_S)
        if abs(lead - LEAD_S) > LEAD_TOLERANCE_S:
            off.append(f"decision {number}: the latch fired {lead * 1e9:.3f} ns after the small input's step, "
                       f"not {LEAD_S * 1e9:.0f} ns")
        released = found[f"rst{number}"] - benchdeck.edge_time(conversion, cycle)
        releases.append(released)
        decided_high = found[f"dec{number}"] > vdd / 2
        miss = decided_high != (sign > 0)
        wrong += miss
        # the preamplifier's output with the input's sign counts positive; dec is high where prep is above pren
        preamp = found[f"prep{number}"] - found[f"pren{number}"]
        margin = sign * preamp
        weakest = margin if weakest is None else min(weakest, margin)
        chop = "high" if found[f"chop{number}"] > vdd / 2 else "low"
        print(f"recovery: conversion {conversion} (chop {chop}) f{cycle}: {sign:+d} mV after the lead of "
              f"{lead * 1e9:.3f} ns, reset released {released * 1e9:.3f} ns after r{cycle}, preamplifier {preamp * 1e3:+.2f} mV, "
              f"decided {int(decided_high)}{'  WRONG' if miss else ''}")
    # No step cap holds prst's fall, so each crossing is read to about 0.1 ns; their mean is held to the cells'
    print(f"recovery: prst fell {min(releases) * 1e9:.3f} to {max(releases) * 1e9:.3f} ns after the clock source's "
          f"edge, {mean(releases) * 1e9:.3f} ns on average, against {reset * 1e9:.3f} ns on the cells")
    if abs(mean(releases) - reset) > RESET_TOLERANCE_S:
        off.append(f"prst fell {mean(releases) * 1e9:.3f} ns after the clock source's edge on average, not "
                   f"{reset * 1e9:.3f} ns as on the cells")
    if off:
        raise RuntimeError("; ".join(off))
    print(f"weakest_preamp_mv = {weakest * 1e3:.3f}")
    print(f"wrong_decisions = {wrong}")
    spicerun.print_usage("recovery", environment["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
