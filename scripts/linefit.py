#!/usr/bin/env python3
"""Line fit of converter codes against DC input levels"""

import argparse
import csv
import math
import sys

FULL_SCALE_V = 2.4
CODES = 1024


def read_levels(path):
    """Input levels and codes from a CSV file with columns vin_v and code."""
    levels = []
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames is None or not {"vin_v", "code"} <= set(rows.fieldnames):
            raise ValueError(f"{path} needs the columns vin_v and code")
        for number, row in enumerate(rows, start=2):
            try:
                vin = float(row["vin_v"])
                code = int(row["code"])
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number}: cannot read {row}") from None
            if not math.isfinite(vin) or not 0 <= code < CODES:
                raise ValueError(f"{path} line {number}: level {vin} or code {code} out of range")
            levels.append((vin, code))
    return levels


def fit(levels):
    """Least-squares line through the codes; worst distance in LSB and gain error in percent."""
    if len(levels) < 3:
        raise ValueError(f"a line fit needs at least three levels, got {len(levels)}")
    inputs = [vin for vin, _ in levels]
    codes = [code for _, code in levels]
    count = len(levels)
    mean_in = sum(inputs) / count
    mean_code = sum(codes) / count
    spread = sum((vin - mean_in) ** 2 for vin in inputs)
    if spread == 0:
        raise ValueError("the levels are all equal")

    slope = sum((vin - mean_in) * (code - mean_code) for vin, code in levels) / spread
    intercept = mean_code - slope * mean_in
    residuals = [code - (slope * vin + intercept) for vin, code in levels]
    ideal_slope = CODES / FULL_SCALE_V
    return {
        "fit_error_lsb": max(abs(value) for value in residuals),
        "gain_error_pct": 100.0 * (slope / ideal_slope - 1.0),
        "offset_lsb": intercept - CODES / 2,
        "residuals": residuals,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("levels", help="CSV file with columns vin_v and code")
    arguments = parser.parse_args()
    try:
        result = fit(read_levels(arguments.levels))
    except (OSError, ValueError) as error:
        sys.exit(f"linefit: {error}")
    for name in ("fit_error_lsb", "gain_error_pct", "offset_lsb"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
