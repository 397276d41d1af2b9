#!/usr/bin/env python3
"""Sine-histogram linearity"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spectrum import read_codes  # noqa: E402


def _codes(codes, bits):
    try:
        record = np.asarray(codes)
    except (TypeError, ValueError):
        raise ValueError("the record holds something that is not a code") from None
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the record holds no codes")
    if record.dtype.kind not in "iu":
        if record.dtype.kind != "f" or not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
            raise ValueError("the record holds something that is not a whole code")
        record = record.astype(np.int64)
    if record.min() < 0 or record.max() >= 2 ** bits:
        raise ValueError(f"a code lies outside 0 to {2 ** bits - 1}")
    return record


def analyse(codes, bits=10):
    """DNL and INL in LSB from the code density of a sine that overdrives both end codes.

    Each transition level is taken from the cumulative histogram through the arcsine of a sine's
    distribution, so the sine's amplitude and offset need not be known. INL is measured against
    the line through the first and last transitions.
    """
    record = _codes(codes, bits)
    count = 2 ** bits
    histogram = np.bincount(record, minlength=count)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the sine must overdrive both end codes")

    # Transition k lies between codes k-1 and k
    cumulative = np.cumsum(histogram)[:-1] / record.size
    transitions = -np.cos(np.pi * cumulative)

    # Widths of the inner codes against their mean
    widths = np.diff(transitions)
    average = (transitions[-1] - transitions[0]) / (count - 2)
    dnl = widths / average - 1
    inl = (transitions - transitions[0]) / average - np.arange(count - 1)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_codes": np.arange(1, count - 1),
        "inl_codes": np.arange(1, count),
        "dnl_max": float(dnl.max()),
        "dnl_min": float(dnl.min()),
        "inl_max": float(inl.max()),
        "inl_min": float(inl.min()),
        "missing_codes": int(np.sum(histogram[1:-1] == 0)),
        "samples": int(record.size),
    }


def main():
    parser = argparse.ArgumentParser(description="DNL and INL of a sine-histogram record")
    parser.add_argument("codes", help="text file of codes")
    parser.add_argument("--bits", type=int, default=10)
    arguments = parser.parse_args()
    try:
        result = analyse(read_codes(arguments.codes), arguments.bits)
    except (OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        print(f"{name}_lsb = {result[name]:.3f}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"samples = {result['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
