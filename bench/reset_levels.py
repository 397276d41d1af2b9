#!/usr/bin/env python3
"""Eight DC levels through the whole converter from a reset start"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import levels  # noqa: E402
import linefit  # noqa: E402
import spicerun  # noqa: E402

# The chopper state alternates from 1 in the first conversion, so in each run the two 0 V codes fall in
# both states and each state converts one level of each sign
RUNS_V = [
    [-1.0512, -0.4433, +0.4589, +1.0491],
    [-0.7461, -0.1387, +0.1627, +0.7604],
]
ZERO_CONVERSIONS = 2
WORKERS = 2

# rst_n and dcia_rst_n are released together, as in a chip whose SoC ties them
RELEASE_S = 100e-9


def zero_report(codes, states):
    """The 0 V codes of both runs, by chopper state, and their spread in LSB."""
    by_state = {0: [], 1: []}
    for code, state in zip(codes, states):
        by_state[state].append(code)
    if not by_state[0] or not by_state[1]:
        raise RuntimeError(f"the 0 V conversions saw one chopper state only: {states}")
    return by_state, max(codes) - min(codes)


def check_signs(pairs):
    """Raise unless each chopper state converted levels of both signs."""
    for state in (0, 1):
        signs = {level > 0 for level, _, level_state in pairs if level_state == state}
        if signs != {False, True}:
            raise RuntimeError(f"chopper state {state} converted levels of one sign only: {pairs}")


def main():
    environment = benchdeck.signoff_environment()
    corner = environment["SIGNOFF_CORNER"]

    # Convert 0 V from reset, then one level a conversion
    at_once = spicerun.workers(WORKERS)
    print(f"reset_levels: {len(RUNS_V)} runs at {corner}, each {ZERO_CONVERSIONS} conversions of 0 V from reset "
          f"and {len(RUNS_V[0])} levels, {at_once} at once", flush=True)
    jobs = [(group, [0.0] * ZERO_CONVERSIONS + run) for group, run in enumerate(RUNS_V)]
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        results = list(pool.map(lambda job: levels.convert(environment, job[0], job[1], {}, RELEASE_S), jobs))

    # Split each run into its 0 V codes and its levels
    zero_codes, zero_states, pairs = [], [], []
    for run, (codes, _, _, states) in zip(RUNS_V, results):
        for number, (code, state) in enumerate(zip(codes[:ZERO_CONVERSIONS], states[:ZERO_CONVERSIONS]), start=1):
            print(f"reset_levels: 0 V conversion {number} -> code {code}, chopper state {state}")
        zero_codes += codes[:ZERO_CONVERSIONS]
        zero_states += states[:ZERO_CONVERSIONS]
        for level, code, state in zip(run, codes[ZERO_CONVERSIONS:], states[ZERO_CONVERSIONS:]):
            print(f"reset_levels: {level:+.4f} V -> code {code}, chopper state {state}")
            pairs.append((level, code, state))
    by_state, spread = zero_report(zero_codes, zero_states)
    for state in (1, 0):
        print(f"reset_levels: 0 V codes with the chopper state {state}: {' '.join(map(str, by_state[state]))}")
    check_signs(pairs)

    # Fit the line through the eight levels
    table = Path(environment["SIGNOFF_DIR"]) / "levels.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin_v", "code"])
        writer.writerows((level, code) for level, code, _ in pairs)
    result = linefit.fit([(level, code) for level, code, _ in pairs])
    for (level, _, state), residual in zip(pairs, result["residuals"]):
        print(f"reset_levels: {level:+.4f} V is {residual:+.2f} LSB from the line (chopper state {state})")
    print(f"fit_error_lsb = {result['fit_error_lsb']:.3f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.3f}")
    print(f"zero_spread_lsb = {spread}")
    print(f"power_uw = {1e6 * sum(power for _, power, _, _ in results) / len(results):.1f}")
    spicerun.print_usage("reset_levels", environment["SIGNOFF_DIR"], at_once)


if __name__ == "__main__":
    main()
