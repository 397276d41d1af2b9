#!/usr/bin/env python3
"""Long model records and the sampler's transistor record"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import benchdeck  # noqa: E402
import fit  # noqa: E402
import linearity  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402
import spicerun  # noqa: E402

# Sine histogram: 2^18 conversions, an odd bin near the tone's, overdriving both end codes
HISTOGRAM_POINTS = 2 ** 18
HISTOGRAM_BIN = 65151
HISTOGRAM_DBFS = 0.5

# Sampler record: 15 cycles in 64 conversions
RECORD_CONVERSIONS = 64
RECORD_CYCLES = 15

DATASHEET_MISMATCH_SCALE = 6.0


def log(message):
    print(f"records: {message}", flush=True)


def read_fit(corner):
    path = ROOT / "build" / "fit" / corner / "fit.json"
    if not path.is_file():
        raise RuntimeError(f"no fit at {path}; run model/fit.py --corner {corner} first")
    return json.loads(path.read_text())


def linearity_record(corner):
    parameters = read_fit(corner)
    folder = ROOT / "build" / "linearity" / corner
    log(f"{HISTOGRAM_POINTS} conversions of a {HISTOGRAM_DBFS:+.1f} dBFS sine in bin {HISTOGRAM_BIN} at {corner}")
    codes = run.convert_sine(parameters, folder, signal_bin=HISTOGRAM_BIN, points=HISTOGRAM_POINTS,
                             amplitude_dbfs=HISTOGRAM_DBFS)
    result = linearity.analyse(codes)
    table = ROOT / "build" / f"linearity_{corner}.csv"
    dnl = dict(zip(result["dnl_codes"].tolist(), result["dnl"].tolist()))
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code, inl in zip(result["inl_codes"].tolist(), result["inl"].tolist()):
            writer.writerow([code, f"{dnl[code]:.4f}" if code in dnl else "", f"{inl:.4f}"])
    log(f"wrote {table}")
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        print(f"{name}_lsb = {result[name]:.3f}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"samples = {result['samples']}")


def record_hz():
    return RECORD_CYCLES / RECORD_CONVERSIONS * fit.FS_HZ


def sample_time(conversion):
    """The falling edge of smp, at r2."""
    return benchdeck.edge_time(conversion, 2)


def record_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    amplitude = fit.tone_amplitude_v(vref) / 2

    # Sampler on from r0 to r2 of each conversion and from the start, as in the hold fit
    smp = [(0.0, vdd), (sample_time(1), 0.0)]
    for conversion in range(2, RECORD_CONVERSIONS + 1):
        smp += [(benchdeck.edge_time(conversion, 0), vdd), (sample_time(conversion), 0.0)]
    points = benchdeck.step_points(smp, 0.2e-9)
    high = " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)
    low = " ".join(f"{moment:.6e} {vdd - level:.4f}" for moment, level in points)
    smp_lines = [f"vsmp smp_src 0 pwl({high})", "rsmp smp_src smp 1k",
                 f"vsmpb smpb_src 0 pwl({low})", "rsmpb smpb_src smpb 1k"]

    end = benchdeck.edge_time(RECORD_CONVERSIONS, 2, falling=True) + 5e-9
    lines = fit.common_lines(environment, ["spice/cdac.spice"] + benchdeck.core_levels(environment),
                             "sampler record")
    lines += [
        f"vinp inp_src 0 sin({vref / 2} {amplitude:.6f} {record_hz():.6f})",
        f"vinn inn_src 0 sin({vref / 2} {-amplitude:.6f} {record_hz():.6f})",
    ]
    lines += fit.sampler_load_lines(environment, smp_lines)
    lines += [
        f".option klu reltol={fit.HOLD_RELTOL} vntol=1e-8",
        ".control",
        "save v(topp) v(topn)",
        f"tran 1n {end:.6e} 0 10n",
    ]
    for conversion in range(1, RECORD_CONVERSIONS + 1):
        first = benchdeck.edge_time(conversion, 2, falling=True)
        lines += [f"meas tran held_p{conversion} find v(topp) at={first:.6e}",
                  f"meas tran held_n{conversion} find v(topn) at={first:.6e}"]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def model_held(parameters, conversion):
    """The model's held differential at f2: tracking, pedestal and droop of each side."""
    vref = parameters["vref"]
    amplitude = fit.tone_amplitude_v(vref) / 2
    omega = 2 * math.pi * record_hz()
    moment = sample_time(conversion)
    wait = benchdeck.edge_time(conversion, 2, falling=True) - moment
    held = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        level = vref / 2 + sign * amplitude * math.sin(omega * moment)
        rate = sign * amplitude * omega * math.cos(omega * moment)
        value = level - numpy.interp(level, parameters["tau_s"]["v"], parameters["tau_s"][side]) * rate
        value += numpy.interp(level, parameters["pedestal_v"]["v"], parameters["pedestal_v"][side])
        value += numpy.interp(level, parameters["droop_v_per_s"]["v"], parameters["droop_v_per_s"][side]) * wait
        held[side] = value
    return held["p"] - held["n"]


def sampler_record(corner):
    parameters = read_fit(corner)
    folder = ROOT / "build" / "sampler_record" / corner
    environment = fit.standalone(corner, folder)
    log(f"transistor record of {RECORD_CONVERSIONS} conversions, {RECORD_CYCLES} cycles, at {corner}")
    found = spicerun.figures(spicerun.run(record_deck(environment), folder / "record"))
    transistors = []
    for conversion in range(1, RECORD_CONVERSIONS + 1):
        names = [f"held_p{conversion}", f"held_n{conversion}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"the record printed no {', '.join(missing)}")
        transistors.append(found[names[0]] - found[names[1]])
    model = [model_held(parameters, conversion) for conversion in range(1, RECORD_CONVERSIONS + 1)]
    full_scale = 2 * parameters["vref"]
    measured = spectrum.analyse(transistors, signal_bin=RECORD_CYCLES, full_scale=full_scale)
    modelled = spectrum.analyse(model, signal_bin=RECORD_CYCLES, full_scale=full_scale)
    difference = numpy.array(transistors) - numpy.array(model)

    # Take off the best-fit sampling delay, which shifts the tone's phase and distorts nothing
    amplitude = fit.tone_amplitude_v(parameters["vref"])
    omega = 2 * math.pi * record_hz()
    slope = [amplitude * omega * math.cos(omega * sample_time(conversion))
             for conversion in range(1, RECORD_CONVERSIONS + 1)]
    basis = numpy.column_stack([numpy.ones(RECORD_CONVERSIONS), slope])
    solution, *_ = numpy.linalg.lstsq(basis, difference, rcond=None)
    residual = difference - basis @ solution
    print(f"record_sndr_db = {measured['sndr_db']:.2f}")
    print(f"record_sfdr_db = {measured['sfdr_db']:.2f}")
    print(f"model_record_sndr_db = {modelled['sndr_db']:.2f}")
    print(f"model_record_sfdr_db = {modelled['sfdr_db']:.2f}")
    print(f"record_difference_rms_uv = {1e6 * numpy.std(difference):.1f}")
    print(f"record_delay_ns = {-1e9 * solution[1]:.3f}")
    print(f"record_residual_rms_uv = {1e6 * numpy.std(residual):.1f}")
    spicerun.print_usage("sampler-record", folder)


def mismatch_figure(folders):
    """The model's SNDR with each bit's deviation scaled as the kit's separate MIM model file gives it."""
    results = []
    for folder in folders:
        folder = Path(folder)
        parameters = json.loads((folder / "fit.json").read_text())
        sample = parameters["sample"]
        codes = run.convert_sine(parameters, folder / "mismatch_scaled", seed=1 + sample,
                                 mismatch_scale=DATASHEET_MISMATCH_SCALE)
        sndr = spectrum.analyse(codes)["sndr_db"]
        log(f"{parameters['corner']} sample {sample}: {sndr:.2f} dB with the deviations scaled by "
            f"{DATASHEET_MISMATCH_SCALE:g}")
        results.append(sndr)
    if not results:
        raise RuntimeError("no fit.json given")
    print(f"mismatch_scaled_sndr_db = {min(results):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("linearity", "sampler-record"):
        command = commands.add_parser(name)
        command.add_argument("corner", choices=sorted(fit.CORNERS))
    command = commands.add_parser("mismatch")
    command.add_argument("folders", nargs="+", help="run folders that hold a fit.json each")
    arguments = parser.parse_args()
    try:
        if arguments.command == "linearity":
            linearity_record(arguments.corner)
        elif arguments.command == "sampler-record":
            sampler_record(arguments.corner)
        else:
            mismatch_figure(arguments.folders)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
