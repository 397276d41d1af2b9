#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linefit  # noqa: E402
import spectrum  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 110


def read_columns(path, names, blank=False):
    """Columns of a CSV file as arrays; with blank, an empty cell reads as NaN (the end codes of a DNL)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(names) <= set(reader.fieldnames):
            raise ValueError(f"{path} needs the columns {', '.join(names)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return [numpy.array([float(row[name]) if row[name] or not blank else numpy.nan for row in rows]) for name in names]


def save(figure, output, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {output}")


def levels_plot(arguments):
    """Codes of the eight levels at each corner against their fitted lines."""
    figure, (line_axes, error_axes) = plt.subplots(1, 2, figsize=SIZE)
    for path, label in zip(arguments.inputs, arguments.labels):
        levels = linefit.read_levels(path)
        result = linefit.fit(levels)
        inputs = numpy.array([vin for vin, _ in levels])
        codes = numpy.array([code for _, code in levels])
        order = numpy.argsort(inputs)
        line_axes.plot(inputs[order], codes[order], "o-", markersize=3, label=label)
        error_axes.plot(inputs[order], numpy.array(result["residuals"])[order], "o-", markersize=3, label=label)
    line_axes.set_xlabel("differential input (V)")
    line_axes.set_ylabel("code")
    line_axes.legend(fontsize=7)
    error_axes.axhline(1.5, color="0.5", linestyle="--", linewidth=0.8)
    error_axes.axhline(-1.5, color="0.5", linestyle="--", linewidth=0.8)
    error_axes.set_xlabel("differential input (V)")
    error_axes.set_ylabel("distance from line (LSB)")
    save(figure, arguments.output, arguments.run)


def settling_plot(arguments):
    """The DCIA output after each null window from reset."""
    figure, axes = plt.subplots(figsize=SIZE)
    for path, label in zip(arguments.inputs, arguments.labels):
        conversions, output = read_columns(path, ["conversion", "dcia_output_mv"])
        axes.plot(conversions, output, "o-", markersize=3, label=label)
    axes.set_xlabel("null windows after reset")
    axes.set_ylabel("DCIA output difference (mV)")
    axes.legend(fontsize=7)
    save(figure, arguments.output, arguments.run)


def spectrum_plot(arguments):
    """Power spectrum of a coherent record of codes, in dB below full scale."""
    codes = spectrum.read_codes(arguments.inputs[0])
    result = spectrum.analyse(codes)
    power = spectrum.power_spectrum(numpy.array(codes, dtype=float))
    full_scale = (1024 / 2) ** 2 / 2
    decibels = 10 * numpy.log10(numpy.maximum(power / full_scale, 1e-20))
    frequency_khz = numpy.arange(len(power)) * 500.0 / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency_khz[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"{arguments.labels[0]}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB, "
                   f"ENOB {result['enob']:.2f}", fontsize=8)
    save(figure, arguments.output, arguments.run)


def linearity_plot(arguments):
    """DNL and INL by code from a code-density record."""
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for path, label in zip(arguments.inputs, arguments.labels):
        codes, dnl, inl = read_columns(path, ["code", "dnl_lsb", "inl_lsb"], blank=True)
        dnl_axes.plot(codes, dnl, linewidth=0.5, label=label)
        inl_axes.plot(codes, inl, linewidth=0.5, label=label)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    dnl_axes.legend(fontsize=7)
    save(figure, arguments.output, arguments.run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["levels", "settling", "spectrum", "linearity"])
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--labels", nargs="+", required=True)
    parser.add_argument("--run", required=True, help="the run that made the data, printed on the plot")
    arguments = parser.parse_args()
    if len(arguments.labels) != len(arguments.inputs):
        sys.exit("plots: give one label for each input")
    {"levels": levels_plot, "settling": settling_plot, "spectrum": spectrum_plot,
     "linearity": linearity_plot}[arguments.kind](arguments)


if __name__ == "__main__":
    main()
