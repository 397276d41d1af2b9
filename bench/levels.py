#!/usr/bin/env python3
"""Eight DC levels through the whole converter"""

import csv
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import benchdeck  # noqa: E402
import fit  # noqa: E402
import linefit  # noqa: E402
import run  # noqa: E402
import spicerun  # noqa: E402

# Alternating signs; codes 341 and 682 at the typical gain (+3.2%), +0.30 V, and 0.875 V on inp at +0.55 V
LEVELS_V = [-1.05, 0.95, -0.3846, 0.30, -0.70, 0.3896, -0.15, 0.55]
LEVELS_PER_RUN = 4
WORKERS = 2
READ_DELAY = 40e-9
LIMIT_MV = 2.0

# An even count leaves the chopper low in the last settling conversion, as the logic is after its reset.
SETTLE_CONVERSIONS = 34

# Integrator nodes of the offset loop, inside cmp_core, by schematic path
SLOW_PATHS = ["xdcia.sp", "xdcia.sn", "xdcia.zp", "xdcia.zn", "auxp", "auxn"]
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Fixture nets that the converter holds under the same names, one level down
SHARED_NETS = ("ibg1", "ibg2", "ibd", "vcm")
SHARED_BLOCKS = ("xcore.", "xbias.", "xvcm.")


def quiet_time():
    """r11 plus 40 ns of the last settling conversion: latch and preamplifier reset released, window closed."""
    return benchdeck.edge_time(SETTLE_CONVERSIONS, 11) + 40e-9


def reference_time(conversion):
    """Just before the null window of a conversion opens."""
    return benchdeck.edge_time(conversion, 0, falling=True) - 2e-9


def settle_deck(environment):
    """The comparator bench, settled from reset; writes every node from the quiet instant on."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    end = reference_time(SETTLE_CONVERSIONS + 1) + 5e-9
    lines = [f"* comparator settling at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, benchdeck.core_levels(environment))
    lines += benchdeck.supply_lines(vdd)
    lines += [
        benchdeck.fixture("cmp_fixture.spice"),
        f"vinp inp_src 0 dc {vref / 2}",
        f"vinn inn_src 0 dc {vref / 2}",
        f"vdcia_rst dcia_rst_n 0 pwl(0 0 100n 0 101n {vdd})",
        ".option klu",
        ".control",
        "save all",
        f"tran {benchdeck.TRAN_STEP} {end:.6e} {quiet_time() - 10e-9:.6e}",
        "set filetype=ascii",
        "write state.raw",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def slow_nodes(environment):
    """The integrator nodes as the cell netlist names them."""
    return [benchdeck.core_node(environment, path) for path in SLOW_PATHS]


def converter_state(names, rows, slow):
    """Every comparator, bias and VCM node at the quiet instant, named as in the converter."""
    state = spicerun.state_at(names, rows, quiet_time())
    start = {}
    for name, value in state.items():
        if "#" in name or name.startswith("m."):
            continue
        if name.startswith(SHARED_BLOCKS) or name in SHARED_NETS:
            start[f"xadc.{name}"] = value
    missing = [node for node in slow if f"xadc.xcore.{node}" not in start]
    if missing:
        raise RuntimeError(f"the settling run wrote no {', '.join(missing)}")
    return start


def converter_deck(environment, levels, start, dcia_reset_s=0.0, progress_steps=0, sources=None,
                   title="eight-level conversion"):
    """Whole converter from a logic reset, with the comparator started from its settled state.

    Input source lines given in sources replace the staircase of levels, which then sets only the count."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    count = len(levels)
    begin = benchdeck.edge_time(1, 0)
    stop = benchdeck.edge_time(count + 1, 0)
    end = stop + READ_DELAY + 5e-9

    # Hold the input at zero until the first r0, as in the settling run, then step each level in the cycle
    # before the sampler opens
    steps = [(0.0, 0.0), (begin + 2e-9, levels[0])]
    steps += [(benchdeck.edge_time(index, 11), levels[index]) for index in range(1, count)]
    points = benchdeck.step_points(steps, 2e-9)
    positive = " ".join(f"{time:.6e} {vref / 2 + level / 2:.6f}" for time, level in points)
    negative = " ".join(f"{time:.6e} {vref / 2 - level / 2:.6f}" for time, level in points)

    if sources is None:
        sources = [f"vinp inp_src 0 pwl({positive})", f"vinn inn_src 0 pwl({negative})"]

    lines = [f"* {title} at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, ["spice/cdac.spice"] + benchdeck.core_levels(environment)
                                     + ["spice/himmel_sar.spice", "build/rtl/sar_ctrl.spice"])
    lines.append(f".include {CELL_LIBRARY}")
    lines += benchdeck.supply_lines(vdd)
    lines += [
        f"vref_src vref_ext 0 {vref}",
        "rref vref_ext vref_l 10",
        "lref vref_l vref 2n",
        *sources,
        "rinp inp_src inp 100",
        "rinn inn_src inn 100",
        f"vclk clk_src 0 pulse(0 {vdd} {benchdeck.TCLK_START} 1n 1n {benchdeck.TCLK / 2 - 1e-9:.6e} {benchdeck.TCLK:.6e})",
        "rclk clk_src clk 50",
        f"vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})",
        f"vdcia dcia_rst_n 0 pwl(0 0 {dcia_reset_s:.6e} 0 {dcia_reset_s + 1e-9:.6e} {vdd})" if dcia_reset_s else f"vdcia dcia_rst_n 0 {vdd}",
        "xadc inp inn vref clk rst_n dcia_rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 data_valid chop_state vdd 0 himmel_sar",
    ]
    if start:
        lines.append(".ic")
        lines += [f"+ v({node})={value:.9e}" for node, value in start.items()]
    lines += [
        # The kit's flip-flops skip phase states at ff above reltol = 1e-4 (notes 'Whole converter at ff' and
        # 'Phase states skipped at ff with reltol = 3e-4').
        ".option klu reltol=1e-4",
        ".control",
        "save d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 chop_state i(vsupply) i(vref_src) "
        + " ".join(f"v(xadc.xcore.{node})" for node in slow_nodes(environment) if start),
    ]
    if progress_steps:
        # Stop the transient at even steps and say how far it has come
        stops = [end * step / progress_steps for step in range(1, progress_steps)]
        lines += [f"stop when time = {stops[0]:.6e}", f"tran {benchdeck.TRAN_STEP} {end:.6e}"]
        for step, next_stop in enumerate(stops[1:] + [None], start=1):
            lines.append(f'echo "convert: {100 * step // progress_steps}% of {end * 1e6:.2f} us simulated"')
            lines += ([f"stop when time = {next_stop:.6e}"] if next_stop else []) + ["resume"]
    else:
        lines.append(f"tran {benchdeck.TRAN_STEP} {end:.6e}")
    lines += [
        f"meas tran supply_a avg i(vsupply) from={begin:.6e} to={stop:.6e}",
        f"meas tran reference_a avg i(vref_src) from={begin:.6e} to={stop:.6e}",
    ]
    if start:
        for node in slow_nodes(environment):
            lines += [f"meas tran start_{node.replace('.', '_')} find v(xadc.xcore.{node}) at={reference_time(1):.6e}"]
    for index in range(count):
        read_at = benchdeck.edge_time(index + 2, 0) + READ_DELAY
        for bit in range(10):
            lines += [f"meas tran code{index}_bit{bit} find v(d{bit}) at={read_at:.6e}"]
        lines += [f"meas tran state{index} find v(chop_state) at={read_at:.6e}"]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def read_conversions(found, count, vdd, run_name):
    """Code and chopper state of each conversion from a converter run's figures."""
    codes = []
    states = []
    for index in range(count):
        bits = []
        for name in [f"code{index}_bit{bit}" for bit in range(10)] + [f"state{index}"]:
            if name not in found:
                raise RuntimeError(f"{run_name} printed no {name}")
            bits.append(1 if found[name] > vdd / 2 else 0)
        codes.append(sum(value << bit for bit, value in enumerate(bits[:10])))
        states.append(bits[10])
    return codes, states


def convert(environment, group, levels, start, dcia_reset_s=0.0, progress_steps=0):
    folder = Path(environment["SIGNOFF_DIR"]) / f"levels{group}"
    deck = converter_deck(environment, levels, start, dcia_reset_s, progress_steps)
    log = spicerun.run(deck, folder, timeout_s=4 * 3600)
    found = spicerun.figures(log)
    vdd = float(environment["SIGNOFF_VDD"])
    codes, states = read_conversions(found, len(levels), vdd, f"run {group}")
    for name in ("supply_a", "reference_a"):
        if name not in found:
            raise RuntimeError(f"run {group} printed no {name}")
    power = -found["supply_a"] * vdd - found["reference_a"] * float(environment["SIGNOFF_VREF"])
    starts = {}
    if start:
        for node in slow_nodes(environment):
            name = f"start_{node.replace('.', '_')}"
            if name not in found:
                raise RuntimeError(f"run {group} printed no {name}")
            starts[node] = found[name]
    return codes, power, starts, states


def report_progress(log, finished):
    """Print the run's progress lines as ngspice writes them."""
    printed = 0
    while not finished.wait(2.0):
        if log.is_file():
            lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("convert:")]
            for line in lines[printed:]:
                print(line, flush=True)
            printed = len(lines)


def code_error(model_codes, codes):
    """Largest code difference between the model and the transistors, level by level."""
    if len(model_codes) != len(codes) or not codes:
        raise ValueError(f"{len(model_codes)} model codes against {len(codes)} transistor codes")
    return max(abs(model - code) for model, code in zip(model_codes, codes))


def fit_blocks(environment):
    """The model's block fits at this corner."""
    folder = Path(environment["SIGNOFF_DIR"])
    print(f"levels: block fits for the model at {environment['SIGNOFF_CORNER']}", flush=True)
    parameters = fit.fit(environment, folder)
    fit.write(parameters, folder / "fit.json")
    return parameters


def compare_model(environment, codes, parameters=None):
    """Convert the same levels on the model, fitted at this corner, and print its agreement."""
    folder = Path(environment["SIGNOFF_DIR"])
    if parameters is None:
        parameters = fit_blocks(environment)
    model_codes = run.convert_levels(parameters, folder / "model", LEVELS_V)
    for level, code, model_code in zip(LEVELS_V, codes, model_codes):
        print(f"levels: {level:+.4f} V -> transistors {code}, model {model_code}")
    result = linefit.fit(list(zip(LEVELS_V, model_codes)))
    print(f"model_error_lsb = {code_error(model_codes, codes)}")
    print(f"model_gain_error_pct = {result['gain_error_pct']:.3f}")


def model_only(folder, corner):
    """The model part alone, against the codes of a finished levels run in its folder."""
    folder = Path(folder)
    levels = linefit.read_levels(folder / "levels.csv")
    if [level for level, _ in levels] != LEVELS_V:
        raise RuntimeError(f"{folder / 'levels.csv'} holds other levels than {LEVELS_V}")
    setting = fit.CORNERS[corner]
    environment = {"SIGNOFF_DIR": str(folder / "model_only"), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": fit.SIGNOFF_NAMES[corner],
                   "SIGNOFF_VDD": str(setting["vdd"]), "SIGNOFF_VREF": "1.2", "SIGNOFF_TEMP": str(setting["temp"]),
                   "SIGNOFF_SEED": "0"}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise RuntimeError(f"the levels run in {folder} left no {Path(environment[name]).name}")
    compare_model(environment, [code for _, code in levels])
    spicerun.print_usage("levels model", environment["SIGNOFF_DIR"])


def single(level):
    """One conversion at typical outside signoff, with the integrators reset at the start."""
    environment = benchdeck.standalone_environment(benchdeck.ROOT / "build" / "convert")
    print(f"convert: {level:+.4f} V at typical, one conversion after reset", flush=True)
    log = Path(environment["SIGNOFF_DIR"]) / "levels0" / "run.log"
    log.unlink(missing_ok=True)
    finished = threading.Event()
    watcher = threading.Thread(target=report_progress, args=(log, finished))
    watcher.start()
    try:
        codes, power, _, _ = convert(environment, 0, [level], {}, dcia_reset_s=150e-9, progress_steps=10)
    finally:
        finished.set()
        watcher.join()
    print(f"convert: power {power * 1e6:.1f} uW")
    print(f"code = {codes[0]}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--single":
        single(float(sys.argv[2]))
        return
    if len(sys.argv) == 4 and sys.argv[1] == "--model-only":
        model_only(sys.argv[2], sys.argv[3])
        return
    environment = benchdeck.signoff_environment()
    corner = environment["SIGNOFF_CORNER"]

    # Fit the model's blocks beside the transistor runs, which they do not depend on, where a core is left for it
    at_once = spicerun.workers(WORKERS + 1)
    converting = min(WORKERS, at_once)
    fitter = ThreadPoolExecutor(max_workers=1) if at_once > converting else None
    fitting = fitter.submit(fit_blocks, environment) if fitter else None

    # Settle the comparator bench at this corner and take its state
    print(f"levels: settling the comparator bench at {corner} over {SETTLE_CONVERSIONS} conversions")
    folder = Path(environment["SIGNOFF_DIR"]) / "settle"
    spicerun.run(settle_deck(environment), folder, timeout_s=3 * 3600)
    names, rows = spicerun.read_ascii_raw((folder / "state.raw").read_text())
    slow = slow_nodes(environment)
    start = converter_state(names, rows, slow)
    reference = spicerun.state_at(names, rows, reference_time(SETTLE_CONVERSIONS + 1))
    settled = {node: reference[f"xcore.{node}"] for node in slow}
    print(f"levels: {len(start)} nodes start from {quiet_time() * 1e6:.4f} us of the settling run")
    for node in slow:
        print(f"levels: settled {node} = {settled[node]:.6f} V before the null window")

    # Convert the levels, a few to a run
    groups = [LEVELS_V[index:index + LEVELS_PER_RUN] for index in range(0, len(LEVELS_V), LEVELS_PER_RUN)]
    print(f"levels: {len(LEVELS_V)} levels in {len(groups)} runs, {converting} at once")
    with ThreadPoolExecutor(max_workers=converting) as pool:
        results = list(pool.map(lambda item: convert(environment, item[0], item[1], start), enumerate(groups)))

    # Compare each slow node at the first null window with the settled loop
    worst = 0.0
    for group, (_, _, starts, _) in enumerate(results):
        for node, value in starts.items():
            deviation = 1000 * (value - settled[node])
            worst = max(worst, abs(deviation))
            print(f"levels: run {group} {node} at its first null window {value:.6f} V, {deviation:+.3f} mV from settled")
    print(f"levels: slow nodes start within {worst:.3f} mV of the settled loop (limit {LIMIT_MV} mV)")

    codes = [code for group_codes, _, _, _ in results for code in group_codes]
    powers = [power for _, power, _, _ in results]

    # Fit the line and report
    table = Path(environment["SIGNOFF_DIR"]) / "levels.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin_v", "code"])
        writer.writerows(zip(LEVELS_V, codes))
    for level, code in zip(LEVELS_V, codes):
        print(f"levels: {level:+.4f} V -> code {code}")
    result = linefit.fit(list(zip(LEVELS_V, codes)))
    for level, residual in zip(LEVELS_V, result["residuals"]):
        print(f"levels: {level:+.4f} V is {residual:+.2f} LSB from the line")
    print(f"fit_error_lsb = {result['fit_error_lsb']:.3f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.3f}")
    print(f"power_uw = {1e6 * sum(powers) / len(powers):.1f}")

    # Compare the model, fitted at this corner, on the same levels
    parameters = fitting.result() if fitting else None
    if fitter:
        fitter.shutdown()
    compare_model(environment, codes, parameters)
    spicerun.print_usage("levels", environment["SIGNOFF_DIR"], at_once)
    if worst > LIMIT_MV:
        sys.exit(f"levels: a slow node started {worst:.3f} mV from its settled value, more than {LIMIT_MV} mV")


if __name__ == "__main__":
    main()
