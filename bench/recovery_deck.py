#!/usr/bin/env python3
"""Recovery deck writer"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import benchdeck  # noqa: E402

DECK = benchdeck.ROOT / "bench" / "recovery.sp"
SETTLE_CONVERSIONS = 8
FULL_SCALE_V = 1.2
SMALL_V = 1e-3
LEAD_S = 100e-9
READ_DELAY = 30e-9
RAMP_S = 1e-9
DECIDED_CYCLES = (3, 5, 7, 9, 11)


def test_slots(settle=SETTLE_CONVERSIONS):
    """(conversion, cycle, sign of the small input) for every decision that is counted."""
    slots = []
    for conversion in (settle + 1, settle + 2):
        for number, cycle in enumerate(DECIDED_CYCLES):
            slots.append((conversion, cycle, 1 if number % 2 == 0 else -1))
    return slots


def input_steps(settle=SETTLE_CONVERSIONS):
    """(time, differential level) of the staircase, full scale against the small input of the other sign."""
    steps = [(0.0, 0.0)]
    for conversion, cycle, sign in test_slots(settle):
        full_from = benchdeck.edge_time(conversion, cycle - 2, falling=True) + READ_DELAY
        small_from = benchdeck.edge_time(conversion, cycle, falling=True) - LEAD_S
        steps += [(full_from, -sign * FULL_SCALE_V), (small_from, sign * SMALL_V)]
        if cycle == DECIDED_CYCLES[-1]:
            steps.append((benchdeck.edge_time(conversion, cycle, falling=True) + READ_DELAY, 0.0))
    return steps


def pwl_lines(name, node, points, polarity, vcm):
    """A PWL source written eight points a line."""
    words = [f"{time * 1e9:.3f}n {vcm + polarity * level / 2:.6f}" for time, level in points]
    lines = [f"{name} {node} 0 pwl(" + " ".join(words[:6])]
    lines += ["+ " + " ".join(words[start:start + 6]) for start in range(6, len(words), 6)]
    lines[-1] += ")"
    return lines


def deck_text(settle=SETTLE_CONVERSIONS):
    if settle < 1:
        raise ValueError(f"the DCIA needs at least one conversion to settle, not {settle}")
    slots = test_slots(settle)
    points = benchdeck.step_points(input_steps(settle), RAMP_S)
    end = benchdeck.edge_time(settle + 2, DECIDED_CYCLES[-1], falling=True) + 2 * READ_DELAY
    lines = [
        "Comparator recovery from a full-scale input",
        "",
        "* Written by bench/recovery_deck.py; edit the script and run it again.",
        f"* The DCIA settles from reset over conversions 1 to {settle} with no input. In conversions {settle + 1}",
        f"* (chop high) and {settle + 2} (chop low) the input alternates between full scale of one sign,",
        "* decided at f(k-1), and 1 mV of the other sign from 100 ns before the latch edge f(k), for k = 3, 5, 7, 9",
        "* and 11.",
        "",
        "* supply through 0.5 ohm and 2 nH",
        "vsupply vdd_ext 0 {vdd}",
        "rsupply vdd_ext vdd_l 0.5",
        "lsupply vdd_l vdd 2n",
        "",
        ".include bench/cmp_fixture.spice",
        "vdcia_rst dcia_rst_n 0 pwl(0 0 100n 0 101n {vdd})",
        "",
        "* input staircase",
    ]
    lines += pwl_lines("vinp", "inp_src", points, 1, 0.6)
    lines += pwl_lines("vinn", "inn_src", points, -1, 0.6)
    lines += [
        "",
        "* Dense breakpoints after the counted latch edges hold the step near 50 ps while the latch",
        "* regenerates, so the rest of the run keeps the default tolerance.",
    ]
    lines += benchdeck.step_cap_lines([benchdeck.edge_time(conversion, cycle, falling=True)
                                       for conversion, cycle, _ in slots])
    lines += [
        "",
        ".option klu",
        ".control",
        "save dec vdd_ext",
        f"tran {benchdeck.TRAN_STEP} {end * 1e9:.3f}n",
        "",
        "* decisions 30 ns after each latch edge",
    ]
    for number, (conversion, cycle, _) in enumerate(slots):
        read_at = benchdeck.edge_time(conversion, cycle, falling=True) + READ_DELAY
        lines.append(f"meas tran dec{number} find v(dec) at={read_at * 1e9:.3f}n")
    expected = " ".join("1" if sign > 0 else "0" for _, _, sign in slots[:len(DECIDED_CYCLES)])
    lines += [
        "",
        f"* count the wrong ones (expected {expected} in each conversion)",
        "meas tran supply_v find v(vdd_ext) at=10n",
        "let vdd = supply_v",
        "let wrong = 0",
    ]
    for number, (_, _, sign) in enumerate(slots):
        lines.append(f"let wrong = wrong + (dec{number} {'lt' if sign > 0 else 'gt'} vdd / 2)")
    lines += [
        'echo "wrong_decisions = $&wrong"',
        "",
        "* Print the analysis CPU time; rusage with a resource name writes to stderr, which the log leaves out.",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    print(f"recovery_deck: writing {DECK.relative_to(benchdeck.ROOT)}")
    DECK.write_text(deck_text())


if __name__ == "__main__":
    main()
