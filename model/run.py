#!/usr/bin/env python3
"""Himmel-SAR model runner"""

import json
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "himmel_sar.sv", ROOT / "model" / "himmel_sar_run.sv"]
BITS = 9
SAMPLE_RATE_HZ = 500e3

# Nominal 2.4 um cap_mim_m3_1: 2 fF/um2 over the drawn side grown by 0.15 um
UNIT_CAPACITANCE_F = 2e-15 * (2.4 + 0.15) ** 2

TABLES = ("c_parasitic_f", "tau_s", "pedestal_v", "droop_v_per_s")
SCALARS = ("vdd", "temp_c", "vref", "vcm", "offset_sum_v", "offset_difference_v", "loop_factor", "noise_rms_v")
LINE = re.compile(r"^conversion (\d+) code (\d+) chop_state ([01]) x (\S+)$")


class ModelError(RuntimeError):
    pass


def ideal_parameters(vref=1.2, vdd=1.8, temp_c=27.0):
    """Parameters of an ideal converter: exact binary weights and no offset, noise or sampler error.

    The top plate keeps the CDAC's dummy unit as its only capacitance beyond the bits, so the
    full scale is exactly +-vref.
    """
    unit = UNIT_CAPACITANCE_F
    levels = [vref * step / 4 for step in range(5)]
    flat = {"v": [0.0, vref], "p": [0.0, 0.0], "n": [0.0, 0.0]}
    return {
        "corner": "ideal",
        "sample": 0,
        "vdd": vdd,
        "temp_c": temp_c,
        "vref": vref,
        "vcm": vref / 2,
        "c_bit_f": {"p": [unit * 2 ** bit for bit in range(BITS)], "n": [unit * 2 ** bit for bit in range(BITS)]},
        "c_parasitic_f": {"v": [0.0, vref], "p": [unit, unit], "n": [unit, unit]},
        "tau_s": flat,
        "pedestal_v": {"v": levels, "p": [0.0] * 5, "n": [0.0] * 5},
        "droop_v_per_s": {"v": levels, "p": [0.0] * 5, "n": [0.0] * 5},
        "offset_sum_v": 0.0,
        "offset_difference_v": 0.0,
        "loop_factor": 0.33,
        "noise_rms_v": 0.0,
    }


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def _column(parameters, table, column, length=None):
    try:
        values = parameters[table][column]
    except (KeyError, TypeError):
        raise ModelError(f"parameter {table}.{column} is missing") from None
    if not isinstance(values, list) or not values:
        raise ModelError(f"parameter {table}.{column} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"parameter {table}.{column} has {len(values)} values, expected {length}")
    return [_number(value, f"{table}.{column}") for value in values]


def mismatch_scaled(weights, scale):
    """Scale each weight's deviation from the side's own mean unit."""
    unit = sum(weights) / (2 ** BITS - 1)
    return [unit * 2 ** bit + scale * (weight - unit * 2 ** bit) for bit, weight in enumerate(weights)]


def write_parameters(parameters, path, mismatch_scale=1.0):
    """Check the parameters and write them as the model's plain parameter file."""
    lines = []
    for name in SCALARS:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        lines.append(f"{name} 1 {_number(parameters[name], name):.17g}")
    if parameters.get("correction_limit_v") is not None:
        limit = _number(parameters["correction_limit_v"], "correction_limit_v")
        if limit <= 0:
            raise ModelError("parameter correction_limit_v must be positive")
        lines.append(f"correction_limit_v 1 {limit:.17g}")

    # Write the bit weights with their mismatch scaled
    for side in ("p", "n"):
        weights = _column(parameters, "c_bit_f", side, BITS)
        if min(weights) <= 0:
            raise ModelError(f"parameter c_bit_f.{side} holds a weight that is not positive")
        weights = mismatch_scaled(weights, mismatch_scale)
        lines.append(f"c_bit_f.{side} {BITS} " + " ".join(f"{weight:.17g}" for weight in weights))

    # Write each table against its own voltage grid
    for table in TABLES:
        grid = _column(parameters, table, "v")
        if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            raise ModelError(f"parameter {table}.v does not rise")
        for column in ("v", "p", "n"):
            values = _column(parameters, table, column, len(grid))
            lines.append(f"{table}.{column} {len(values)} " + " ".join(f"{value:.17g}" for value in values))
    if min(_column(parameters, "c_parasitic_f", "p") + _column(parameters, "c_parasitic_f", "n")) < 0:
        raise ModelError("parameter c_parasitic_f holds a negative capacitance")

    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """Compile the model and its run with Icarus into a folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "himmel_sar.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def _stream_seed(seed):
    return random.Random(f"himmel_sar model {seed}").randrange(1, 2 ** 31 - 1)


def parse_output(text, conversions):
    """Records (code, chop_state, x) of a model log, one line a conversion, in order."""
    records = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"garbled model line: {line!r}")
        index, code, chop_state, x = match.groups()
        if int(index) != len(records):
            raise ModelError(f"model line {index} out of order, expected {len(records)}")
        try:
            x = float(x)
        except ValueError:
            raise ModelError(f"garbled integrator value in {line!r}") from None
        if not 0 <= int(code) < 1024 or not math.isfinite(x):
            raise ModelError(f"model line out of range: {line!r}")
        records.append((int(code), int(chop_state), x))
    if len(records) != conversions or f"run: {conversions} conversions" not in text:
        raise ModelError(f"the model gave {len(records)} conversions, expected {conversions}")
    return records


def simulate(binary, parameter_path, conversions, source, seed=1, arguments=(), noise=True):
    """Run a compiled model on a parameter file; returns (code, chop_state, x) for each conversion."""
    folder = Path(binary).parent
    command = ["vvp", "-n", str(binary), f"+parameters={parameter_path}", f"+seed={_stream_seed(seed)}",
               f"+conversions={conversions}", f"+source={source}", f"+noise={int(bool(noise))}"] + list(arguments)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"model run in {folder} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_output(result.stdout, conversions)


def run_model(parameters, folder, conversions, source, seed=1, mismatch_scale=1.0, arguments=(), noise=True):
    """Run the model for a number of conversions; returns (code, chop_state, x) for each.

    noise=False silences the comparator noise and kT/C, which otherwise follows from temp_c.
    """
    folder = Path(folder)
    binary = compile_model(folder)
    parameter_path = folder / "parameters.txt"
    write_parameters(parameters, parameter_path, mismatch_scale)
    return simulate(binary, parameter_path, conversions, source, seed, arguments, noise)


def sine_records(parameters, folder, signal_bin=509, points=2048, discard=32, amplitude_dbfs=-1.0, seed=1,
                 mismatch_scale=1.0, noise=True):
    """(code, chop_state, x) of every conversion of a coherent tone, the discarded ones first."""
    if "vref" not in parameters:
        raise ModelError("parameter vref is missing")
    amplitude = _number(parameters["vref"], "vref") * 10 ** (amplitude_dbfs / 20)
    return run_model(parameters, folder, discard + points, "sine", seed, mismatch_scale,
                     [f"+signal_bin={signal_bin}", f"+points={points}", f"+amplitude_v={amplitude:.17g}"], noise)


def convert_sine(parameters, folder, signal_bin=509, points=2048, discard=32, amplitude_dbfs=-1.0, seed=1,
                 mismatch_scale=1.0, noise=True):
    """Codes of a coherent tone at signal_bin / points of the sample rate, after discarded conversions."""
    records = sine_records(parameters, folder, signal_bin, points, discard, amplitude_dbfs, seed, mismatch_scale,
                           noise)
    return [code for code, _, _ in records[discard:]]


def run_levels(parameters, folder, levels_v, seed=1, noise=True):
    """Convert one differential DC level a conversion from reset; returns (code, chop_state, x) for each."""
    levels = [_number(level, "level") for level in levels_v]
    if not levels:
        raise ModelError("no levels to convert")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "levels.txt").write_text("".join(f"{level:.17g}\n" for level in levels))
    return run_model(parameters, folder, len(levels), "levels", seed, 1.0, [f"+levels={folder / 'levels.txt'}"],
                     noise)


def convert_levels(parameters, folder, levels_v, settle=32, seed=1, noise=True):
    """One code for each differential DC level, after settling conversions at 0 V."""
    if not list(levels_v):
        raise ModelError("no levels to convert")
    records = run_levels(parameters, folder, [0.0] * settle + list(levels_v), seed, noise)
    return [code for code, _, _ in records[settle:]]


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run the Himmel-SAR model on a sine")
    parser.add_argument("parameters", nargs="?", help="fit.json; ideal parameters without it")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--points", type=int, default=2048)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    parameters = json.loads(Path(arguments.parameters).read_text()) if arguments.parameters else ideal_parameters()
    codes = convert_sine(parameters, arguments.folder, points=arguments.points, seed=arguments.seed)
    print(" ".join(str(code) for code in codes))


if __name__ == "__main__":
    sys.exit(main())
