#!/usr/bin/env python3
"""Spectrum of a coherent record"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HARMONICS = 5


def _record(codes):
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the record holds something that is not a number") from None
    if record.ndim != 1 or record.size < 16:
        raise ValueError(f"the record needs at least 16 samples, got {record.size}")
    if record.size % 2:
        raise ValueError(f"the record needs an even length, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a sample that is not finite")
    return record


def alias(frequency_bin, points):
    """Bin that a frequency folds to in a real record of a number of points."""
    folded = frequency_bin % points
    return min(folded, points - folded)


def power_spectrum(record):
    """One-sided power per bin, DC to fs/2, in squared record units.

    Every bin between DC and fs/2 stands for a pair of two-sided bins and is doubled; DC and fs/2 are
    their own mirror images and are counted once.
    """
    points = record.size
    spectrum = np.abs(np.fft.rfft(record)) ** 2 / points ** 2
    spectrum[1:-1] *= 2
    return spectrum


def analyse(codes, signal_bin=509, full_scale=1024):
    """SNDR, SFDR and ENOB of a coherent tone, with no window.

    The signal is the one bin signal_bin, DC is excluded and fs/2 counts once.
    """
    record = _record(codes)
    points = record.size
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"signal bin {signal_bin!r} is not an integer")
    if not 0 < signal_bin < points // 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {points // 2 - 1}")

    # Refuse a record whose tone is not in the bin asked for, as a wrong bin would give
    spectrum = power_spectrum(record)
    signal = spectrum[signal_bin]
    if signal <= 1e-12 * spectrum[1:].sum():
        raise ValueError(f"no signal in bin {signal_bin}")

    # Sum noise and distortion over every bin but DC and the signal
    others = spectrum.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    noise = others.sum()
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]

    def ratio_db(power):
        return math.inf if power <= 0 else 10 * math.log10(signal / power)

    sndr = ratio_db(noise)
    harmonics = {}
    for order in range(2, HARMONICS + 1):
        harmonic_bin = alias(order * signal_bin, points)
        harmonics[order] = -ratio_db(spectrum[harmonic_bin]) if harmonic_bin not in (0, signal_bin) else None
    return {
        "points": points,
        "signal_bin": signal_bin,
        "signal_dbfs": 10 * math.log10(signal / ((full_scale / 2) ** 2 / 2)),
        "sndr_db": sndr,
        "sfdr_db": ratio_db(spur),
        "enob": (sndr - 1.76) / 6.02,
        "spur_bin": spur_bin,
        "nyquist_dbc": -ratio_db(spectrum[-1]),
        "dc": float(record.mean()),
        "harmonics_dbc": harmonics,
    }


def read_codes(path):
    """Codes of a text file, separated by white space."""
    text = Path(path).read_text()
    codes = []
    for word in text.split():
        try:
            codes.append(int(word))
        except ValueError:
            raise ValueError(f"{path}: {word!r} is not a code") from None
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return codes


def main():
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent record of codes")
    parser.add_argument("codes", help="text file of codes")
    parser.add_argument("--signal-bin", type=int, default=509)
    arguments = parser.parse_args()
    try:
        result = analyse(read_codes(arguments.codes), arguments.signal_bin)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "enob", "signal_dbfs", "nyquist_dbc"):
        print(f"{name} = {result[name]:.3f}")
    print(f"spur_bin = {result['spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
