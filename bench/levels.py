#!/usr/bin/env python3
"""Eight DC levels through the whole converter"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import benchdeck  # noqa: E402
import linefit  # noqa: E402
import spicerun  # noqa: E402

# Alternating signs; codes 341 and 682 at the typical gain (+3.2%), +0.30 V, and 0.875 V on inp at +0.55 V
LEVELS_V = [-1.05, 0.95, -0.3846, 0.30, -0.70, 0.3896, -0.15, 0.55]
LEVELS_PER_RUN = 2
WORKERS = 4
SETTLE_CONVERSIONS = 34
READ_DELAY = 40e-9

# Integrator nodes of the offset loop, inside cmp_core
SLOW_NODES = ["xdcia.sp", "xdcia.sn", "xdcia.zp", "xdcia.zn", "auxp", "auxn"]
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def settle_deck(environment):
    """The comparator bench, settled over 34 conversions from reset; prints its slow nodes."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    end = benchdeck.edge_time(SETTLE_CONVERSIONS, 11, falling=True) + 60e-9
    lines = [f"* comparator settling at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, ["spice/comparator.spice", "spice/cmp_core.spice"])
    lines += benchdeck.supply_lines(vdd)
    lines += [
        benchdeck.fixture("cmp_fixture.spice"),
        f"vinp inp_src 0 dc {vref / 2}",
        f"vinn inn_src 0 dc {vref / 2}",
        f"vdcia_rst dcia_rst_n 0 pwl(0 0 100n 0 101n {vdd})",
        ".option klu",
        ".control",
        "save " + " ".join(f"v(xcore.{node})" for node in SLOW_NODES),
        f"tran 1n {end:.6e}",
        "let last = length(time) - 1",
    ]
    for node in SLOW_NODES:
        lines += [f"let slow = v(xcore.{node})[last]", f'echo "slow_{node.replace(".", "_")} = $&slow"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def converter_deck(environment, levels, slow, dcia_reset_s=0.0):
    """Whole converter from a logic reset, with the integrators started from settled values."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    count = len(levels)
    start = benchdeck.edge_time(1, 0)
    stop = benchdeck.edge_time(count + 1, 0)
    end = stop + READ_DELAY + 5e-9

    # Step the input while the sampler of the previous conversion is open
    points = [f"0 {levels[0]}"]
    for index in range(1, count):
        change = benchdeck.edge_time(index, 11)
        points += [f"{change:.6e} {levels[index - 1]}", f"{change + 2e-9:.6e} {levels[index]}"]
    positive = " ".join(f"{time} {vref / 2 + float(level) / 2:.6f}" for time, level in (point.split() for point in points))
    negative = " ".join(f"{time} {vref / 2 - float(level) / 2:.6f}" for time, level in (point.split() for point in points))

    lines = [f"* eight-level conversion at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, [
        "spice/cdac.spice", "spice/comparator.spice", "spice/cmp_core.spice", "spice/himmel_sar.spice",
        "build/rtl/sar_ctrl.spice"])
    lines.append(f".include {CELL_LIBRARY}")
    lines += benchdeck.supply_lines(vdd)
    lines += [
        f"vref_src vref_ext 0 {vref}",
        "rref vref_ext vref_l 10",
        "lref vref_l vref 2n",
        f"vinp inp_src 0 pwl({positive})",
        f"vinn inn_src 0 pwl({negative})",
        "rinp inp_src inp 100",
        "rinn inn_src inn 100",
        f"vclk clk_src 0 pulse(0 {vdd} {benchdeck.TCLK_START} 1n 1n {benchdeck.TCLK / 2 - 1e-9:.6e} {benchdeck.TCLK:.6e})",
        "rclk clk_src clk 50",
        f"vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})",
        f"vdcia dcia_rst_n 0 pwl(0 0 {dcia_reset_s:.6e} 0 {dcia_reset_s + 1e-9:.6e} {vdd})" if dcia_reset_s else f"vdcia dcia_rst_n 0 {vdd}",
        "xadc inp inn vref clk rst_n dcia_rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 data_valid chop_state vdd 0 himmel_sar",
        (".ic " + " ".join(f"v(xadc.xcore.{node})={value:.6f}" for node, value in slow.items())) if slow else "",
        # The kit's flip-flops skip phase states at ff with the default reltol and a 1 ns step cap
        # (note 'Whole converter at ff')
        ".option klu reltol=1e-4",
        ".control",
        "save d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 i(vsupply) i(vref_src) " + " ".join(f"v(xadc.xcore.{node})" for node in slow),
        f"tran 1n {end:.6e}",
        f"meas tran supply_a avg i(vsupply) from={start:.6e} to={stop:.6e}",
        f"meas tran reference_a avg i(vref_src) from={start:.6e} to={stop:.6e}",
    ]
    first_window = benchdeck.edge_time(1, 1) - 2e-9
    for node in slow:
        lines += [f"meas tran start_{node.replace('.', '_')} find v(xadc.xcore.{node}) at={first_window:.6e}"]
    for index in range(count):
        read_at = benchdeck.edge_time(index + 2, 0) + READ_DELAY
        for bit in range(10):
            lines += [f"meas tran code{index}_bit{bit} find v(d{bit}) at={read_at:.6e}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def convert(environment, group, levels, slow, dcia_reset_s=0.0):
    folder = Path(environment["SIGNOFF_DIR"]) / f"levels{group}"
    log = spicerun.run(converter_deck(environment, levels, slow, dcia_reset_s), folder, timeout_s=4 * 3600)
    found = spicerun.figures(log)
    vdd = float(environment["SIGNOFF_VDD"])
    codes = []
    for index in range(len(levels)):
        bits = []
        for bit in range(10):
            name = f"code{index}_bit{bit}"
            if name not in found:
                raise RuntimeError(f"run {group} printed no {name}")
            bits.append(1 if found[name] > vdd / 2 else 0)
        codes.append(sum(value << bit for bit, value in enumerate(bits)))
    for name in ("supply_a", "reference_a"):
        if name not in found:
            raise RuntimeError(f"run {group} printed no {name}")
    power = -found["supply_a"] * vdd - found["reference_a"] * float(environment["SIGNOFF_VREF"])
    starts = {node: found.get(f"start_{node.replace('.', '_')}") for node in slow}
    return codes, power, starts


def single(level):
    """One conversion at typical outside signoff, with the integrators reset at the start."""
    environment = benchdeck.standalone_environment(benchdeck.ROOT / "build" / "convert")
    print(f"convert: {level:+.4f} V at typical, one conversion after reset")
    codes, power, _ = convert(environment, 0, [level], {}, dcia_reset_s=150e-9)
    print(f"convert: power {power * 1e6:.1f} uW")
    print(f"code = {codes[0]}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--single":
        single(float(sys.argv[2]))
        return
    environment = benchdeck.signoff_environment()
    corner = environment["SIGNOFF_CORNER"]

    # Settle the comparator bench at this corner
    print(f"levels: settling the comparator bench at {corner} over {SETTLE_CONVERSIONS} conversions")
    log = spicerun.run(settle_deck(environment), Path(environment["SIGNOFF_DIR"]) / "settle", timeout_s=3 * 3600)
    found = spicerun.figures(log)
    slow = {}
    for node in SLOW_NODES:
        name = f"slow_{node.replace('.', '_')}"
        if name not in found:
            sys.exit(f"levels: the settling run printed no {name}")
        slow[node] = found[name]
        print(f"levels: settled {node} = {slow[node]:.5f} V")

    # Convert the levels, a few to a run, in parallel
    groups = [LEVELS_V[index:index + LEVELS_PER_RUN] for index in range(0, len(LEVELS_V), LEVELS_PER_RUN)]
    print(f"levels: {len(LEVELS_V)} levels in {len(groups)} runs")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: convert(environment, item[0], item[1], slow), enumerate(groups)))

    codes = [code for group_codes, _, _ in results for code in group_codes]
    powers = [power for _, power, _ in results]
    for group, (_, _, starts) in enumerate(results):
        for node, value in starts.items():
            print(f"levels: run {group} {node} at its first null window {value} V, settled {slow[node]:.5f} V")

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
    folders = [path.parent for path in Path(environment["SIGNOFF_DIR"]).glob("*/cpu_seconds")]
    print(f"levels: CPU {sum(spicerun.cpu_seconds(folder) for folder in folders):.0f} s in {len(folders)} ngspice runs")


if __name__ == "__main__":
    main()
