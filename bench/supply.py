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
WORKERS = 4

# Edge lead on the latch edge: a full clock period in sixths, and close to the edge
LEADS_S = [0.0, 27.8e-9, 55.6e-9, 83.3e-9, 111.1e-9, 138.9e-9, 2e-9, 5e-9]


def test_slots():
    """(conversion, cycle, input) for the two test conversions; each sign falls on both cycle parities."""
    slots = []
    for offset, first_sign in ((1, 1), (2, -1)):
        conversion = SETTLE_CONVERSIONS + offset
        for cycle in range(2, 12):
            sign = first_sign if cycle % 2 == 0 else -first_sign
            slots.append((conversion, cycle, sign * INPUT_V))
    return slots


def run_phase(environment, index, lead, inverted):
    vdd = float(environment["SIGNOFF_VDD"])
    period = benchdeck.TCLK

    # Put a rising edge (or a falling one, when inverted) lead seconds before f2 of conversion 1
    first_edge = benchdeck.edge_time(1, 2, falling=True) - lead - EDGE_S / 2 + (period if inverted else 0.0)
    while first_edge > 2 * period:
        first_edge -= 2 * period
    supply = [
        f"vsupply vdd_dc 0 {vdd}",
        f"vwave vdd_ext vdd_dc pulse({-WAVE_V / 2} {WAVE_V / 2} {first_edge:.6e} {EDGE_S} {EDGE_S} "
        f"{period - EDGE_S:.6e} {2 * period:.6e})",
        "rsupply vdd_ext vdd_l 0.5",
        "lsupply vdd_l vdd 2n",
    ]
    slots = test_slots()
    steps = [(0.0, 0.0)]
    steps += [(benchdeck.edge_time(conversion, cycle - 1, falling=True) + READ_DELAY, level)
              for conversion, cycle, level in slots]
    end = benchdeck.edge_time(SETTLE_CONVERSIONS + 2, 11, falling=True) + 2 * READ_DELAY
    control = [f"meas tran dec{number} find v(dec) at={benchdeck.edge_time(conversion, cycle, falling=True) + READ_DELAY:.6e}"
               for number, (conversion, cycle, _) in enumerate(slots)]
    decided = [benchdeck.edge_time(conversion, cycle, falling=True) for conversion, cycle, _ in slots]
    deck = benchdeck.comparator_deck(environment, "supply square wave", supply, benchdeck.step_points(steps),
                                     100e-9, end, control, decided)
    log = spicerun.run(deck, Path(environment["SIGNOFF_DIR"]) / f"phase{index}", timeout_s=3 * 3600)
    found = spicerun.figures(log)
    wrong = 0
    for number, (_, _, level) in enumerate(slots):
        name = f"dec{number}"
        if name not in found:
            raise RuntimeError(f"phase {index} printed no {name}")
        if (found[name] > vdd / 2) != (level > 0):
            wrong += 1
    return wrong, len(slots)


def main():
    environment = benchdeck.signoff_environment()
    phases = [(lead, inverted) for inverted in (False, True) for lead in LEADS_S]
    print(f"supply: {len(phases)} edge phases at {environment['SIGNOFF_CORNER']}, "
          f"{SETTLE_CONVERSIONS} conversions of settling with the wave, then 20 decisions of +-2 mV each")
    at_once = spicerun.workers(WORKERS)
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        results = list(pool.map(lambda item: run_phase(environment, item[0], *item[1]), enumerate(phases)))
    total = 0
    for (lead, inverted), (wrong, count) in zip(phases, results):
        edge = "falling" if inverted else "rising"
        print(f"supply: {edge} edge {lead * 1e9:5.1f} ns before the latch edge: {wrong} wrong of {count}")
        total += wrong
    print(f"wrong_decisions = {total}")
    spicerun.print_usage("supply", environment["SIGNOFF_DIR"], at_once)


if __name__ == "__main__":
    main()
