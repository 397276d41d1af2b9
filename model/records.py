#!/usr/bin/env python3
"""Long model records and the transistor records of the sampler and the converter"""

import argparse
import csv
import json
import math
import re
import sys
import threading
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import benchdeck  # noqa: E402
import fit  # noqa: E402
import levels  # noqa: E402
import linearity  # noqa: E402
import reset_levels  # noqa: E402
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

# Converter record: 3 cycles in 16 conversions, after two from reset as in reset_levels
CONVERTER_CONVERSIONS = 16
CONVERTER_CYCLES = 3
CONVERTER_SETTLE = 2
CONVERTER_RELEASE_S = reset_levels.RELEASE_S
CONVERTER_PROGRESS_STEPS = 20
CONVERTER_TIMEOUT_S = 4 * 3600
EXTRACTED_CORE = ROOT / "build" / "extracted" / "cmp_core.spice"
DRAWN_CORE = ROOT / "build" / "layout" / "cmp_core.mag"
MODEL_RUN = ROOT / "model" / "himmel_sar_run.sv"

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

    # Quantise the same instants ideally, because 16 samples put the ideal figure well off 61 dB
    ideal = spectrum.analyse(recorded(ideal_codes(vref)), signal_bin=CONVERTER_CYCLES, full_scale=full_scale)
    print(f"ideal_record_sndr_db = {ideal['sndr_db']:.2f}")
    print(f"model_record_sndr_db = {modelled['sndr_db']:.2f}")
    print(f"model_record_sfdr_db = {modelled['sfdr_db']:.2f}")
    print(f"record_difference_rms_uv = {1e6 * numpy.std(difference):.1f}")
    print(f"record_delay_ns = {-1e9 * solution[1]:.3f}")
    print(f"record_residual_rms_uv = {1e6 * numpy.std(residual):.1f}")
    spicerun.print_usage("sampler-record", folder)


def converter_hz():
    return CONVERTER_CYCLES / CONVERTER_CONVERSIONS * fit.FS_HZ


def record_indices():
    """Positions of the recorded conversions in the run's list, which starts at conversion 1 after reset."""
    return list(range(CONVERTER_SETTLE, CONVERTER_SETTLE + CONVERTER_CONVERSIONS))


def recorded(values):
    """The recorded conversions of a whole run, settling ones first."""
    values = list(values)
    if len(values) != CONVERTER_SETTLE + CONVERTER_CONVERSIONS:
        raise ValueError(f"{len(values)} conversions, expected {CONVERTER_SETTLE} settling and "
                         f"{CONVERTER_CONVERSIONS} recorded")
    return [values[index] for index in record_indices()]


def model_clock():
    """Half period and reset release of the model's run, in seconds, as its testbench sets them."""
    text = MODEL_RUN.read_text()
    values = []
    for name in ("HALF_PERIOD_NS", "RESET_NS"):
        match = re.search(rf"^\s*localparam real {name} = ([0-9.]+);", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{MODEL_RUN.name} sets no {name}")
        values.append(float(match.group(1)) * 1e-9)
    return values


def model_edge_time(conversion, cycle):
    """r(cycle) of a conversion on the model's clock, counted from 1 after its reset."""
    half, reset = model_clock()
    first = math.floor((reset / half - 1) / 2) + 1
    return half * (2 * (first + benchdeck.CYCLES * (conversion - 1) + cycle) + 1)


def model_tone_hz():
    half, _ = model_clock()
    return CONVERTER_CYCLES / (CONVERTER_CONVERSIONS * 2 * benchdeck.CYCLES * half)


def converter_phase_deg():
    """Phase of the transistor tone that puts the model's input on it at each sampling edge.

    The model's clock starts at zero and its reset ends at 200 ns, so its conversions run 63 ns later than the
    bench's. Match the two at the middle of the record, which halves the 0.06 ns drift between the clocks."""
    middle = CONVERTER_SETTLE + CONVERTER_CONVERSIONS // 2
    cycles = (model_tone_hz() * model_edge_time(middle, 2)
              - converter_hz() * benchdeck.edge_time(middle, 2))
    return 360 * (cycles % 1)


def converter_input(conversion, vref):
    """Differential input of the transistor tone at a conversion's sampling edge."""
    moment = sample_time(conversion)
    phase = math.radians(converter_phase_deg())
    return fit.tone_amplitude_v(vref) * math.sin(2 * math.pi * converter_hz() * moment + phase)


def converter_sources(vref):
    """The tone from time zero, half the differential peak on each side in antiphase."""
    amplitude = fit.tone_amplitude_v(vref) / 2
    phase = converter_phase_deg()
    return [f"vinp inp_src 0 sin({vref / 2} {amplitude:.6f} {converter_hz():.6f} 0 0 {phase:.6f})",
            f"vinn inn_src 0 sin({vref / 2} {-amplitude:.6f} {converter_hz():.6f} 0 0 {phase:.6f})"]


def converter_deck(environment):
    vref = float(environment["SIGNOFF_VREF"])
    inputs = [converter_input(conversion, vref)
              for conversion in range(1, CONVERTER_SETTLE + CONVERTER_CONVERSIONS + 1)]
    return levels.converter_deck(environment, inputs, {}, CONVERTER_RELEASE_S, CONVERTER_PROGRESS_STEPS,
                                 sources=converter_sources(vref), title="sine record")


def extracted_environment(corner, folder):
    """The corner's header and a cell netlist of the schematic leaves with the extracted cmp_core."""
    if not EXTRACTED_CORE.is_file():
        raise RuntimeError(f"no {EXTRACTED_CORE}; run signoff extract signoff/himmel_sar.toml cmp_core")
    if DRAWN_CORE.is_file() and DRAWN_CORE.stat().st_mtime > EXTRACTED_CORE.stat().st_mtime:
        raise RuntimeError(f"{EXTRACTED_CORE} is older than {DRAWN_CORE}; extract the core again")
    core = EXTRACTED_CORE.read_text()
    if not re.search(r"^\.subckt cmp_core\s", core, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"{EXTRACTED_CORE} defines no cmp_core")
    environment = fit.standalone(corner, folder)
    cells = Path(environment["SIGNOFF_NETLIST"])
    cells.write_text(cells.read_text() + core)
    if benchdeck.core_levels(environment):
        raise RuntimeError(f"{cells} holds no cmp_core")
    return environment


def corner_fit(environment, folder):
    """The block fits on the same netlist as the record, as the model bench fits them; a finished fit is reused."""
    path = folder / "fit.json"
    if path.is_file():
        parameters = json.loads(path.read_text())
        if parameters.get("corner") != environment["SIGNOFF_CORNER"]:
            raise RuntimeError(f"{path} holds a fit at {parameters.get('corner')}, not {environment['SIGNOFF_CORNER']}")
        log(f"reusing the fit in {path}, which took {parameters['fit_cpu_s']:.0f} s of ngspice CPU")
        return parameters
    log(f"block fits at {environment['SIGNOFF_CORNER']} with the extracted core")
    parameters = fit.fit(environment, folder)
    fit.write(parameters, path)
    spicerun.print_usage("converter-record fits", folder)
    return parameters


def transistor_record(environment, folder):
    """Codes and chopper states of every conversion of the sine record on transistors."""
    run_folder = folder / "record"
    (run_folder / "run.log").unlink(missing_ok=True)
    finished = threading.Event()
    watcher = threading.Thread(target=levels.report_progress, args=(run_folder / "run.log", finished))
    watcher.start()
    try:
        found = spicerun.figures(spicerun.run(converter_deck(environment), run_folder,
                                              timeout_s=CONVERTER_TIMEOUT_S))
    finally:
        finished.set()
        watcher.join()
    count = CONVERTER_SETTLE + CONVERTER_CONVERSIONS
    return levels.read_conversions(found, count, float(environment["SIGNOFF_VDD"]), "the record")


def ideal_codes(vref):
    """An ideal 10-bit quantiser's codes of the transistor tone at each sampling edge."""
    inputs = numpy.array([converter_input(conversion, vref)
                          for conversion in range(1, CONVERTER_SETTLE + CONVERTER_CONVERSIONS + 1)])
    return numpy.clip(numpy.floor((inputs + vref) / (2 * vref / 2 ** 10)), 0, 2 ** 10 - 1).astype(int).tolist()


def code_difference(model_codes, codes):
    """Largest and rms difference of two records, code by code, in LSB."""
    if len(model_codes) != len(codes) or not codes:
        raise ValueError(f"{len(model_codes)} model codes against {len(codes)} transistor codes")
    difference = numpy.array(model_codes, dtype=float) - numpy.array(codes, dtype=float)
    return float(numpy.max(numpy.abs(difference))), float(numpy.sqrt(numpy.mean(difference ** 2)))


def converter_record(corner):
    folder = ROOT / "build" / "converter_record" / corner
    environment = extracted_environment(corner, folder)
    vref = float(environment["SIGNOFF_VREF"])
    parameters = corner_fit(environment, folder / "fit")

    # Convert the tone on the model, with its seeded noise and silent
    model_runs = {}
    for label, noise in (("model", True), ("silent_model", False)):
        records = run.sine_records(parameters, folder / label, signal_bin=CONVERTER_CYCLES,
                                   points=CONVERTER_CONVERSIONS, discard=CONVERTER_SETTLE, seed=1, noise=noise)
        model_runs[label] = ([code for code, _, _ in records], [state for _, state, _ in records])
    log(f"model: {CONVERTER_CONVERSIONS} conversions after {CONVERTER_SETTLE} from reset, "
        "once with its seeded noise and once silent, as transient transistors are")

    # Record the whole converter on transistors
    log(f"whole converter at {environment['SIGNOFF_CORNER']} with the comparator core extracted from its layout "
        f"({EXTRACTED_CORE.relative_to(ROOT)})")
    log(f"rst_n and dcia_rst_n released at {1e9 * CONVERTER_RELEASE_S:.0f} ns, {CONVERTER_SETTLE} conversions "
        f"to settle, then {CONVERTER_CONVERSIONS} of a {fit.AMPLITUDE_DBFS:+.0f} dBFS tone at "
        f"{converter_hz():.1f} Hz, phase {converter_phase_deg():.3f} degrees")
    codes, states = transistor_record(environment, folder)

    # Print each conversion
    for index, (code, state) in enumerate(zip(codes, states)):
        part = "recorded" if index in record_indices() else "settling"
        models = ", ".join(f"{label.replace('_', ' ')} {model_codes[index]} state {model_states[index]}"
                           for label, (model_codes, model_states) in model_runs.items())
        log(f"conversion {index + 1} ({part}) input {converter_input(index + 1, vref):+.4f} V: "
            f"transistors code {code} chopper state {state}, {models}")
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in recorded(codes)))

    # Analyse the transistor record, then each model's
    full_scale = 2 ** 10
    measured = spectrum.analyse(recorded(codes), signal_bin=CONVERTER_CYCLES, full_scale=full_scale)
    log(f"transistors: largest spur in bin {measured['spur_bin']}, fs/2 at {measured['nyquist_dbc']:.1f} dBc, "
        f"signal at {measured['signal_dbfs']:.2f} dBFS")
    print(f"record_sndr_db = {measured['sndr_db']:.2f}")
    print(f"record_sfdr_db = {measured['sfdr_db']:.2f}")

    # Quantise the same instants ideally, because 16 samples put the ideal figure well off 61 dB
    ideal = spectrum.analyse(recorded(ideal_codes(vref)), signal_bin=CONVERTER_CYCLES, full_scale=full_scale)
    print(f"ideal_record_sndr_db = {ideal['sndr_db']:.2f}")
    for label, (model_codes, model_states) in model_runs.items():
        modelled = spectrum.analyse(recorded(model_codes), signal_bin=CONVERTER_CYCLES, full_scale=full_scale)
        largest, rms = code_difference(recorded(model_codes), recorded(codes))
        mismatched = sum(model != state for model, state in zip(recorded(model_states), recorded(states)))
        print(f"{label}_record_sndr_db = {modelled['sndr_db']:.2f}")
        print(f"{label}_record_sfdr_db = {modelled['sfdr_db']:.2f}")
        print(f"{label}_difference_max_lsb = {largest:.0f}")
        print(f"{label}_difference_rms_lsb = {rms:.3f}")
        print(f"{label}_chopper_state_mismatches = {mismatched}")
    spicerun.print_usage("converter-record", folder)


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
    for name in ("linearity", "sampler-record", "converter-record"):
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
        elif arguments.command == "converter-record":
            converter_record(arguments.corner)
        else:
            mismatch_figure(arguments.folders)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
