#!/usr/bin/env python3
"""Comparator decisions with a square wave on the supply, edge stepped through the clock period"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import benchdeck  # noqa: E402
import spicerun  # noqa: E402

INPUT_V = 2e-3
WAVE_V = 50e-3
EDGE_S = 2e-9
SETTLE_CONVERSIONS = 8
READ_DELAY = 30e-9
WORKERS = 2

# Edge lead on the latch edge: a full clock period in sixths, and close to the edge
LEADS_S = [0.0, 27.8e-9, 55.6e-9, 83.3e-9, 111.1e-9, 138.9e-9, 2e-9, 5e-9]

# Each phase holds the wave for four conversions: two in which the loop follows the new phase, then two tested.
# Four keeps every tested conversion in the chopper state it had when each phase was a run of its own.
PHASE_CONVERSIONS = 4
TESTED = 2


def first_conversion(phase):
    """The first conversion with a phase's wave; the first phase also holds the wave while the loop settles."""
    return SETTLE_CONVERSIONS + 1 - PHASE_CONVERSIONS + TESTED + PHASE_CONVERSIONS * phase if phase else 1


def boundary(phase):
    """Where a phase's wave begins: 10 ns after r0 of its first conversion, where no wave edge of any phase lies
    (every lead puts its edges 26.7 ns or more after a clock edge, or within 1 ns before one)."""
    return 0.0 if phase == 0 else benchdeck.edge_time(first_conversion(phase), 0) + 10e-9


def test_slots(phase):
    """(conversion, cycle, input) for a phase's two tested conversions; each sign falls on both cycle parities."""
    slots = []
    last = SETTLE_CONVERSIONS + PHASE_CONVERSIONS * phase
    for offset, first_sign in ((1, 1), (2, -1)):
        conversion = last + offset
        for cycle in range(2, 12):
            sign = first_sign if cycle % 2 == 0 else -first_sign
            slots.append((conversion, cycle, sign * INPUT_V))
    return slots


def wave_edges(lead, inverted, start, stop):
    """Edge starts of the square wave in [start, stop): a rising edge (falling when inverted) lead before each f2.

    Returns (time, level after the edge) pairs; the wave is high for a clock period and low for the next."""
    period = benchdeck.TCLK
    first = benchdeck.edge_time(1, 2, falling=True) - lead - EDGE_S / 2 + (period if inverted else 0.0)
    while first > start:
        first -= 2 * period
    edges = []
    time, high = first, True
    while time < stop:
        if time >= start:
            edges.append((time, high))
        time += period
        high = not high
    return edges


def wave_points(phases):
    """PWL points of the wave, phase after phase, each phase held from its first conversion on."""
    period = benchdeck.TCLK
    points = []
    level = None
    for phase, (lead, inverted) in enumerate(phases):
        start = boundary(phase)
        stop = boundary(phase + 1) if phase + 1 < len(phases) else float("inf")
        edges = wave_edges(lead, inverted, start, min(stop, start + benchdeck.CYCLES * period * 64))
        # The level the new phase has at its start: the opposite of its first edge's
        entering = not edges[0][1]
        if level is None:
            points.append((0.0, entering))
        elif level != entering:
            points += [(start, level), (start + EDGE_S, entering)]
        level = entering
        for time, high in edges:
            if time >= stop:
                break
            points += [(time, level), (time + EDGE_S, high)]
            level = high
    return [(time, WAVE_V / 2 if high else -WAVE_V / 2) for time, high in points]


def run_group(environment, group, phases):
    """One run: the loop settles with the first phase's wave, then each phase in turn is followed and tested."""
    vdd = float(environment["SIGNOFF_VDD"])
    wave = " ".join(f"{time:.6e} {value:.4f}" for time, value in wave_points(phases))
    supply = [
        f"vsupply vdd_dc 0 {vdd}",
        f"vwave vdd_ext vdd_dc pwl({wave})",
        "rsupply vdd_ext vdd_l 0.5",
        "lsupply vdd_l vdd 2n",
    ]
    steps = [(0.0, 0.0)]
    control = []
    decided = []
    names = []
    for phase in range(len(phases)):
        slots = test_slots(phase)
        steps += [(benchdeck.edge_time(conversion, cycle - 1, falling=True) + READ_DELAY, level)
                  for conversion, cycle, level in slots]
        # Back to zero after the phase's last read, for the next phase's two conversions of following
        last_conversion = slots[-1][0]
        steps.append((benchdeck.edge_time(last_conversion, 11, falling=True) + 2 * READ_DELAY, 0.0))
        for number, (conversion, cycle, level) in enumerate(slots):
            name = f"dec{phase}_{number}"
            read_at = benchdeck.edge_time(conversion, cycle, falling=True) + READ_DELAY
            control.append(f"meas tran {name} find v(dec) at={read_at:.6e}")
            decided.append(benchdeck.edge_time(conversion, cycle, falling=True))
            names.append((phase, name, level))
    last = SETTLE_CONVERSIONS + PHASE_CONVERSIONS * (len(phases) - 1) + TESTED
    end = benchdeck.edge_time(last, 11, falling=True) + 3 * READ_DELAY
    deck = benchdeck.comparator_deck(environment, "supply square wave", supply, benchdeck.step_points(steps),
                                     100e-9, end, control, decided)
    log = spicerun.run(deck, Path(environment["SIGNOFF_DIR"]) / f"group{group}", timeout_s=3 * 3600)
    found = spicerun.figures(log)
    wrong = [0] * len(phases)
    counts = [0] * len(phases)
    for phase, name, level in names:
        if name not in found:
            raise RuntimeError(f"group {group} printed no {name}")
        counts[phase] += 1
        if (found[name] > vdd / 2) != (level > 0):
            wrong[phase] += 1
    return list(zip(wrong, counts))


def main():
    environment = benchdeck.signoff_environment()
    groups = [[(lead, inverted) for lead in LEADS_S] for inverted in (False, True)]
    print(f"supply: {sum(map(len, groups))} edge phases at {environment['SIGNOFF_CORNER']} in {len(groups)} runs, "
          f"{SETTLE_CONVERSIONS} conversions of settling with the first phase's wave, then for each phase "
          f"{PHASE_CONVERSIONS - TESTED} conversions of following and 20 decisions of +-2 mV")
    at_once = spicerun.workers(WORKERS)
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        results = list(pool.map(lambda item: run_group(environment, *item), enumerate(groups)))
    total = 0
    for inverted, (phases, counts) in zip((False, True), zip(groups, results)):
        edge = "falling" if inverted else "rising"
        for (lead, _), (wrong, count) in zip(phases, counts):
            print(f"supply: {edge} edge {lead * 1e9:5.1f} ns before the latch edge: {wrong} wrong of {count}")
            total += wrong
    print(f"wrong_decisions = {total}")
    spicerun.print_usage("supply", environment["SIGNOFF_DIR"], at_once)


if __name__ == "__main__":
    main()
