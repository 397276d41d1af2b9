#!/usr/bin/env python3
"""Block fits of the converter model"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import benchdeck  # noqa: E402
import spicerun  # noqa: E402

BITS = 9
FS_HZ = 500e3
SIGNAL_BIN = 509
POINTS = 2048
AMPLITUDE_DBFS = -1.0

# Bit steps of the charge run
STEP_START_S = 40e-9
STEP_SPACING_S = 25e-9
STEP_MARGIN_S = 5e-9

# The charge is the integral of the source's current, so the solver's tolerances set the small bits'
# accuracy; reltol = 1e-3 misreads the unit by 11% (note 'Block fits of the model').
CHARGE_RELTOL = 1e-4

# Top-plate voltages of the parasitic sweep, and its test frequency
PARASITIC_GRID_V = [round(0.1 * index, 3) for index in range(13)]
PARASITIC_HZ = 100e3

# Tracking fit: one tone period after the start transient, read on this grid of each side's swing
TRACK_LEAD_S = 30e-9
TRACK_GRID_POINTS = 11
TRACK_GRID_SHARE = 0.94
TRACK_RELTOL = 1e-5

# Pedestal and droop: five differential DC levels, one a conversion
PEDESTAL_LEVELS_SHARE = (-1.0, -0.5, 0.0, 0.5, 1.0)
HOLD_RELTOL = 1e-4

# DC offset search
OFFSET_SEARCH_V = 40e-3
OFFSET_STEPS = 12

# Run folders of the fits, one level below the bench's own folder
RUNS = ("charge", "parasitic", "tracking", "hold", "offset", "noise")

# Standalone corners, as the make targets run them
CORNERS = {
    "tt": {"lib": "tt", "vdd": 1.8, "temp": 27.0, "rescap": None},
    "ss": {"lib": "ss", "vdd": 1.62, "temp": -20.0, "rescap": "high"},
    "ff": {"lib": "ff", "vdd": 1.98, "temp": 85.0, "rescap": "low"},
}
SIGNOFF_NAMES = {"tt": "tt", "ss": "ss_1v62_m20c", "ff": "ff_1v98_85c"}


def log(message):
    print(f"fit: {message}", flush=True)


def tone_hz():
    return SIGNAL_BIN / POINTS * FS_HZ


def tone_amplitude_v(vref):
    """Differential peak of the -1 dBFS tone."""
    return vref * 10 ** (AMPLITUDE_DBFS / 20)


def cdac_controls(prefix_values):
    """The 36 CDAC control nets in port order, each given or tied low."""
    nets = []
    for prefix in ("pu", "pd", "nu", "nd"):
        for bit in reversed(range(BITS)):
            nets.append(prefix_values.get(f"{prefix}{bit}", "0"))
    return " ".join(nets)


def common_lines(environment, levels, title):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    lines = [f"* {title} at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, levels)
    lines += benchdeck.supply_lines(vdd)
    lines += [
        f"vref_src vref_ext 0 {vref}",
        "rref vref_ext vref_l 10",
        "lref vref_l vref 2n",
        "xvcm vref vcm 0 vcm_gen",
    ]
    return lines


def static_controls(vdd, values):
    """Comparator and sampler controls held by bench sources through 1 kohm, as the logic drives them."""
    lines = []
    for name, high in values.items():
        level = vdd if high else 0.0
        lines += [f"v{name} {name}_src 0 dc {level}", f"r{name} {name}_src {name} 1k"]
    return lines


def comparator_lines(controls):
    lines = static_controls(controls.pop("_vdd"), controls)
    lines += [
        "xbias ibg1 ibg2 ibd vdd 0 bias",
        "xcore topp topn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd 0 cmp_core",
    ]
    return lines


def reset_comparator(vdd):
    """Comparator controls for a top-plate load: preamplifier in reset, inputs connected, integrators reset."""
    return {"_vdd": vdd, "zero": 0, "zerob": 1, "chop": 0, "chopb": 1, "prst": 1, "prstb": 0,
            "latclk": 0, "win": 0, "winb": 1, "rstb": 0}


# Bit capacitances by charge

def step_boundaries():
    """Instants between the bit steps, where the charge windows start and end."""
    return [STEP_START_S - STEP_MARGIN_S + index * STEP_SPACING_S for index in range(BITS + 1)]


def charge_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    lines = common_lines(environment, ["spice/cdac.spice"], "bit capacitance by charge")
    lines += [
        "xdecap vdd 0 decap",
        f"vtopp topp 0 dc {vref / 2}",
        f"vtopn topn 0 dc {vref / 2}",
    ]

    # Step each bit's bottom plates from VCM to VREF in turn, both sides at once
    controls = {}
    for bit in range(BITS):
        edge = STEP_START_S + bit * STEP_SPACING_S
        lines += [
            f"vstep{bit} step{bit} 0 pwl(0 0 {edge:.6e} 0 {edge + 0.2e-9:.6e} {vdd})",
            f"rstepp{bit} step{bit} pu{bit} 1k",
            f"rstepn{bit} step{bit} nu{bit} 1k",
        ]
        controls[f"pu{bit}"] = f"pu{bit}"
        controls[f"nu{bit}"] = f"nu{bit}"
    lines.append(f"xcdac topp topn {cdac_controls(controls)} vref vcm vdd 0 cdac")
    boundaries = step_boundaries()

    nodes = [f"xcdac.bot{side}{bit}" for side in "pn" for bit in range(BITS)] + ["vcm"]
    lines += [
        f".option klu reltol={CHARGE_RELTOL} chgtol=1e-18",
        ".control",
        "save i(vtopp) i(vtopn) " + " ".join(f"v({node})" for node in nodes),
        f"tran 0.5n {boundaries[-1] + 1e-9:.6e}",
    ]

    # Every bottom plate's voltage at each boundary, because each step also kicks VCM and the plates on it
    for index, moment in enumerate(boundaries):
        for node in nodes:
            lines.append(f"meas tran at{index}_{node.split('.')[-1]} find v({node}) at={moment:.6e}")
    for bit in range(BITS):
        for side in "pn":
            lines.append(f"meas tran q_{side}{bit} integ i(vtop{side}) from={boundaries[bit]:.6e} to={boundaries[bit + 1]:.6e}")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def solve_bits(found, side):
    """Bit capacitances from each step's charge and every plate's move during it.

    The dummy unit's bottom plate is on VCM; it is taken as one bit-0 unit, which it matches within the unit
    mismatch, and it moves by millivolts only."""
    matrix = numpy.zeros((BITS, BITS))
    charge = numpy.zeros(BITS)
    for step in range(BITS):
        def move(name):
            names = [f"at{step}_{name}", f"at{step + 1}_{name}"]
            missing = [item for item in names if item not in found]
            if missing:
                raise RuntimeError(f"charge run printed no {', '.join(missing)}")
            return found[names[1]] - found[names[0]]
        for bit in range(BITS):
            matrix[step, bit] = move(f"bot{side}{bit}")
        matrix[step, 0] += move("vcm")
        if f"q_{side}{step}" not in found:
            raise RuntimeError(f"charge run printed no q_{side}{step}")

        # The source takes up the charge that the rising bottom plates push onto the top plate.
        charge[step] = found[f"q_{side}{step}"]
    for step in range(BITS):
        if matrix[step, step] < 0.25 * abs(matrix[step]).sum() or matrix[step, step] < 0.1:
            raise RuntimeError(f"bit {step} bottom plate on side {side} moved only {matrix[step, step]:.4f} V")
    return [float(value) for value in numpy.linalg.solve(matrix, charge)]


def fit_bits(environment, folder):
    return bits_from(spicerun.figures(spicerun.run(charge_deck(environment), folder / "fit_charge")))


def bits_from(found):
    """Bit capacitances per side and the VCM level from the charge run's figures."""
    capacitance = {side: solve_bits(found, side) for side in "pn"}
    if "at0_vcm" not in found:
        raise RuntimeError("charge run printed no VCM")
    for side in "pn":
        if min(capacitance[side]) <= 0:
            raise RuntimeError(f"a bit capacitance on side {side} is not positive: {capacitance[side]}")
    return capacitance, found["at0_vcm"]


# Top-plate parasitic by AC sweep

def parasitic_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    lines = common_lines(environment, ["spice/cdac.spice"] + benchdeck.core_levels(environment),
                         "top-plate capacitance")
    lines += [
        "xdecap vdd 0 decap",
        f"vtopp topp 0 dc {vref / 2} ac 1",
        f"vtopn topn 0 dc {vref / 2} ac -1",
        f"vinp inp_src 0 dc {vref / 2}",
        f"vinn inn_src 0 dc {vref / 2}",
        "rinp inp_src inp 100",
        "rinn inn_src inn 100",
        "xsampler inp inn topp topn smp smpb vdd 0 tg_sampler",
        f"xcdac topp topn {cdac_controls({})} vref vcm vdd 0 cdac",
    ]
    lines += static_controls(vdd, {"smp": 0, "smpb": 1})
    lines += comparator_lines(reset_comparator(vdd))
    lines += [".option klu", ".control"]

    # Move the sides apart as a differential input does, and drive them in antiphase
    for index, level in enumerate(PARASITIC_GRID_V):
        other = vref - level
        lines += [
            f"alter vtopp dc = {level}",
            f"alter vtopn dc = {other}",
            f"alter vinp dc = {level}",
            f"alter vinn dc = {other}",
            f"ac lin 1 {PARASITIC_HZ:g} {PARASITIC_HZ:g}",
            f"let ctop_p{index} = -imag(i(vtopp)) / (2 * pi * {PARASITIC_HZ:g})",
            f"let ctop_n{index} = imag(i(vtopn)) / (2 * pi * {PARASITIC_HZ:g})",
            f"print ctop_p{index} ctop_n{index}",
        ]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_parasitic(environment, folder, bits):
    found = spicerun.figures(spicerun.run(parasitic_deck(environment), folder / "fit_parasitic"))
    return parasitic_from(found, bits, float(environment["SIGNOFF_VREF"]))


def parasitic_from(found, bits, vref):
    """Top-plate capacitance beyond the bits, per side against its own voltage."""
    result = {"v": [], "p": [], "n": []}
    for index, level in enumerate(PARASITIC_GRID_V):
        for side in "pn":
            if f"ctop_{side}{index}" not in found:
                raise RuntimeError(f"parasitic sweep printed no ctop_{side}{index}")
        result["v"].append(level)

        # The n side sits at vref - v while the p side is at v; file each under its own voltage.
        result["p"].append(found[f"ctop_p{index}"] - sum(bits["p"]))
    for level in PARASITIC_GRID_V:
        mirror = round(vref - level, 3)
        if mirror not in PARASITIC_GRID_V:
            raise RuntimeError(f"the parasitic grid is not symmetric about {vref / 2} V")
        index = PARASITIC_GRID_V.index(mirror)
        result["n"].append(found[f"ctop_n{index}"] - sum(bits["n"]))
    for side in "pn":
        if min(result[side]) <= 0:
            raise RuntimeError(f"top-plate parasitic on side {side} is not positive: {result[side]}")
    return result


# Tracking time constant from an always-on sine run

def sampler_load_lines(environment, smp_lines):
    """Sampler into the CDAC, the comparator input on the top plates, inputs through 100 ohm."""
    vdd = float(environment["SIGNOFF_VDD"])
    lines = [
        "xdecap vdd 0 decap",
        "rinp inp_src inp 100",
        "rinn inn_src inn 100",
        "xsampler inp inn topp topn smp smpb vdd 0 tg_sampler",
        "cwire_smp smp 0 12f",
        "cwire_smpb smpb 0 12f",
        f"xcdac topp topn {cdac_controls({})} vref vcm vdd 0 cdac",
    ]
    lines += smp_lines
    lines += comparator_lines(reset_comparator(vdd))
    return lines


def tracking_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    amplitude = tone_amplitude_v(vref) / 2
    period = 1 / tone_hz()
    end = TRACK_LEAD_S + period
    lines = common_lines(environment, ["spice/cdac.spice"] + benchdeck.core_levels(environment), "sampler tracking")
    lines += [
        f"vinp inp_src 0 sin({vref / 2} {amplitude:.6f} {tone_hz():.6f})",
        f"vinn inn_src 0 sin({vref / 2} {-amplitude:.6f} {tone_hz():.6f})",
    ]
    lines += sampler_load_lines(environment, static_controls(vdd, {"smp": 1, "smpb": 0}))
    lines += [
        f".option klu reltol={TRACK_RELTOL} vntol=1e-8",
        ".control",
        "save v(topp) v(topn)",
        f"tran 2n {end:.6e} 0 10n",
        "set filetype=ascii",
        "write tracking.raw v(topp) v(topn)",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tau_on_grid(level, rate, error, grid):
    """tau at each grid voltage from a local fit of error = c0 + c1 (v - v_k) - (tau + t1 (v - v_k)) dv/dt."""
    spacing = grid[1] - grid[0]
    taus = []
    for centre in grid:
        near = numpy.abs(level - centre) < spacing
        if numpy.count_nonzero(near & (rate > 0)) < 4 or numpy.count_nonzero(near & (rate < 0)) < 4:
            raise RuntimeError(f"too few rising or falling points near {centre:.3f} V for the tracking fit")
        weight = 1 - numpy.abs(level[near] - centre) / spacing
        offset = level[near] - centre
        basis = numpy.column_stack([numpy.ones(weight.size), offset, -rate[near], -offset * rate[near]])
        solution, *_ = numpy.linalg.lstsq(basis * weight[:, None], error[near] * weight, rcond=None)
        taus.append(float(solution[2]))
    return taus


def fit_tracking(environment, folder):
    run_folder = folder / "fit_tracking"
    spicerun.run(tracking_deck(environment), run_folder)
    names, rows = spicerun.read_ascii_raw((run_folder / "tracking.raw").read_text())
    data = numpy.array(rows)
    if names[:3] != ["time", "topp", "topn"]:
        raise RuntimeError(f"tracking run wrote {names}")
    vref = float(environment["SIGNOFF_VREF"])
    amplitude = tone_amplitude_v(vref) / 2
    omega = 2 * math.pi * tone_hz()
    keep = data[:, 0] >= TRACK_LEAD_S
    moment = data[keep, 0]
    if moment.size < 200:
        raise RuntimeError(f"tracking run holds only {moment.size} points after its lead")
    grid = list(numpy.linspace(vref / 2 - TRACK_GRID_SHARE * amplitude, vref / 2 + TRACK_GRID_SHARE * amplitude,
                               TRACK_GRID_POINTS))
    result = {"v": [float(value) for value in grid]}
    for side, column, sign in (("p", 1, 1.0), ("n", 2, -1.0)):
        level = vref / 2 + sign * amplitude * numpy.sin(omega * moment)
        rate = sign * amplitude * omega * numpy.cos(omega * moment)
        error = data[keep, column] - level
        result[side] = tau_on_grid(level, rate, error, grid)
    for side in "pn":
        if not all(0 < value < 50e-9 for value in result[side]):
            raise RuntimeError(f"tracking time constant on side {side} is out of range: {result[side]}")
    return result


# Pedestal and droop from a clocked hold

def pedestal_levels(vref):
    return [share * tone_amplitude_v(vref) for share in PEDESTAL_LEVELS_SHARE]


def hold_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    levels = pedestal_levels(vref)
    count = len(levels)

    # One level a conversion, stepped in the cycle before the sampler closes
    steps = [(0.0, levels[0])] + [(benchdeck.edge_time(index, 11), levels[index]) for index in range(1, count)]
    points = benchdeck.step_points(steps, 2e-9)
    positive = " ".join(f"{moment:.6e} {vref / 2 + level / 2:.6f}" for moment, level in points)
    negative = " ".join(f"{moment:.6e} {vref / 2 - level / 2:.6f}" for moment, level in points)

    # Sampler on from r0 to r2 of each conversion, 0.2 ns edges through 1 kohm. It is also on from the start,
    # so the operating point puts the top plates on the input and VCM has no kick to recover from.
    smp = [(0.0, vdd), (benchdeck.edge_time(1, 2), 0.0)]
    for conversion in range(2, count + 1):
        smp += [(benchdeck.edge_time(conversion, 0), vdd), (benchdeck.edge_time(conversion, 2), 0.0)]
    smp_points = benchdeck.step_points(smp, 0.2e-9)
    high = " ".join(f"{moment:.6e} {level:.4f}" for moment, level in smp_points)
    low = " ".join(f"{moment:.6e} {vdd - level:.4f}" for moment, level in smp_points)
    smp_lines = [f"vsmp smp_src 0 pwl({high})", "rsmp smp_src smp 1k",
                 f"vsmpb smpb_src 0 pwl({low})", "rsmpb smpb_src smpb 1k"]

    end = benchdeck.edge_time(count, 11, falling=True) + 5e-9
    lines = common_lines(environment, ["spice/cdac.spice"] + benchdeck.core_levels(environment), "sampler hold")
    lines += [f"vinp inp_src 0 pwl({positive})", f"vinn inn_src 0 pwl({negative})"]
    lines += sampler_load_lines(environment, smp_lines)
    lines += [
        f".option klu reltol={HOLD_RELTOL} vntol=1e-8",
        ".control",
        "save v(topp) v(topn)",
        f"tran 1n {end:.6e} 0 20n",
    ]
    for conversion in range(1, count + 1):
        first = benchdeck.edge_time(conversion, 2, falling=True)
        last = benchdeck.edge_time(conversion, 11, falling=True)
        for side in "pn":
            lines += [
                f"meas tran first_{side}{conversion} find v(top{side}) at={first:.6e}",
                f"meas tran last_{side}{conversion} find v(top{side}) at={last:.6e}",
            ]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_hold(environment, folder):
    found = spicerun.figures(spicerun.run(hold_deck(environment), folder / "fit_hold"))
    return hold_from(found, float(environment["SIGNOFF_VREF"]))


def hold_from(found, vref):
    """Pedestal and droop per side against its own input voltage."""
    levels = pedestal_levels(vref)
    span = benchdeck.edge_time(1, 11, falling=True) - benchdeck.edge_time(1, 2, falling=True)
    by_side = {"p": {}, "n": {}}
    for conversion, level in enumerate(levels, start=1):
        for side, sign in (("p", 1.0), ("n", -1.0)):
            names = [f"first_{side}{conversion}", f"last_{side}{conversion}"]
            missing = [name for name in names if name not in found]
            if missing:
                raise RuntimeError(f"hold run printed no {', '.join(missing)}")
            source = round(vref / 2 + sign * level / 2, 9)
            pedestal = found[names[0]] - source
            droop = (found[names[1]] - found[names[0]]) / span
            by_side[side][source] = (pedestal, droop)
    grid = sorted(by_side["p"])
    if sorted(by_side["n"]) != grid:
        raise RuntimeError("the hold levels are not symmetric between the sides")
    pedestal = {"v": grid, "p": [by_side["p"][v][0] for v in grid], "n": [by_side["n"][v][0] for v in grid]}
    droop = {"v": grid, "p": [by_side["p"][v][1] for v in grid], "n": [by_side["n"][v][1] for v in grid]}
    for side in "pn":
        if max(abs(value) for value in pedestal[side]) > 0.05:
            raise RuntimeError(f"pedestal on side {side} above 50 mV: {pedestal[side]}")
    return pedestal, droop


# Comparator offsets, loop factor and noise

def comparator_dc_lines(environment, controls):
    vref = float(environment["SIGNOFF_VREF"])
    lines = common_lines(environment, benchdeck.core_levels(environment), "comparator DC")
    lines += [
        f"vcm_in cm_in 0 dc {vref / 2}",
        "vdiff diff 0 dc 0",
        "einp inp_src cm_in diff 0 0.5",
        "einn inn_src cm_in diff 0 -0.5",
        "rinp inp_src topp 100",
        "rinn inn_src topn 100",
    ]
    lines += comparator_lines(controls)
    return lines


def threshold_lines(label):
    """Bisect the input for the preamplifier's zero crossing, one operating point a step, then interpolate.

    A DC sweep is avoided because every point of it falls back to gmin stepping here."""
    return [
        f"let lo = {-OFFSET_SEARCH_V}",
        f"let hi = {OFFSET_SEARCH_V}",
        "let out_lo = 0",
        "let out_hi = 0",
        f"repeat {OFFSET_STEPS}",
        "  let mid = (lo + hi) / 2",
        "  alter vdiff dc = $&mid",
        "  op",
        "  let out = v(xcore.prep) - v(xcore.pren)",
        "  if out gt 0",
        "    let hi = mid",
        "    let out_hi = out",
        "  else",
        "    let lo = mid",
        "    let out_lo = out",
        "  end",
        "end",
        f"let threshold_{label} = (lo + hi) / 2",
        "if out_hi - out_lo gt 0",
        f"  let threshold_{label} = lo - out_lo * (hi - lo) / (out_hi - out_lo)",
        "end",
        f"let out_lo_{label} = out_lo",
        f"let out_hi_{label} = out_hi",
        f"print threshold_{label} out_lo_{label} out_hi_{label}",
    ]


def offset_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    controls = {"_vdd": vdd, "zero": 0, "zerob": 1, "chop": 0, "chopb": 1, "prst": 0, "prstb": 1,
                "latclk": 0, "win": 0, "winb": 1, "rstb": 0}
    lines = comparator_dc_lines(environment, controls)
    lines += [".control"]
    lines += threshold_lines("low")
    lines += [f"alter vchop dc = {vdd}", "alter vchopb dc = 0"]
    lines += threshold_lines("high")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_offsets(environment, folder):
    return offsets_from(spicerun.figures(spicerun.run(offset_deck(environment), folder / "fit_offset")))


def offsets_from(found):
    """Each chopper state's offset, as the decision adds it, from the bisection's thresholds."""
    offsets = {}
    for label, state in (("high", 1), ("low", -1)):
        names = [f"threshold_{label}", f"out_lo_{label}", f"out_hi_{label}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"offset run printed no {', '.join(missing)}")

        # Both ends of the last bracket must have been run, with the output on either side of zero
        if not found[f"out_hi_{label}"] > 0 >= found[f"out_lo_{label}"]:
            raise RuntimeError(f"preamplifier output does not cross zero in the search range in chopper state {state}")
        if abs(found[f"threshold_{label}"]) > 0.99 * OFFSET_SEARCH_V:
            raise RuntimeError(f"offset in chopper state {state} reached the end of the search range")

        # dec = 1 above the threshold, so the offset that the decision adds is its negative
        offsets[state] = -found[f"threshold_{label}"]
    return offsets


def noise_deck(environment):
    """The noise bench's deck: the loop factor from one null window run from either side, then .noise."""
    text = (ROOT / "bench" / "noise.sp").read_text()
    body = text.split("\n", 1)[1]
    for path in ("xdcia.sp", "xdcia.sn"):
        body = body.replace("xcore." + path.replace(".", "_"), "xcore." + benchdeck.core_node(environment, path))
    lines = [f"* loop factor and noise at {environment['SIGNOFF_CORNER']}"]
    lines += benchdeck.include_lines(environment, benchdeck.core_levels(environment))
    return "\n".join(lines) + "\n" + body


def fit_loop(environment, folder):
    return loop_from(spicerun.figures(spicerun.run(noise_deck(environment), folder / "fit_noise")))


def loop_from(found):
    """Loop factor and input-referred noise in volts."""
    missing = [name for name in ("loop_factor", "comparator_uv") if name not in found]
    if missing:
        raise RuntimeError(f"noise run printed no {', '.join(missing)}")
    if not 0.02 < found["loop_factor"] < 1.5:
        raise RuntimeError(f"loop factor {found['loop_factor']} is outside any working loop")
    return found["loop_factor"], found["comparator_uv"] * 1e-6


def setting(environment, name):
    """A signoff setting of the environment dictionary."""
    value = environment.get(name)
    if value is None:
        raise RuntimeError(f"{name} is unset")
    return value


def sample(environment):
    """The mismatch sample; a run without one is nominal."""
    return int(environment.get("SIGNOFF_SEED") or 0)


def fit(environment, folder):
    """Every block fit at the environment's corner and sample, as a fit.json dictionary."""
    folder = Path(folder)
    started = time.time()
    parameters = {
        "corner": environment["SIGNOFF_CORNER"],
        "sample": sample(environment),
        "vdd": float(environment["SIGNOFF_VDD"]),
        "temp_c": float(setting(environment, "SIGNOFF_TEMP")),
        "vref": float(environment["SIGNOFF_VREF"]),
    }

    log("bit capacitances by charge")
    bits, vcm = fit_bits(environment, folder)
    parameters["vcm"] = vcm
    parameters["c_bit_f"] = bits
    for side in "pn":
        unit = bits[side][0]
        log(f"side {side}: unit {1e15 * unit:.3f} fF, bits in units "
            + " ".join(f"{value / unit:.4f}" for value in bits[side]))

    log("top-plate parasitic by AC sweep")
    parameters["c_parasitic_f"] = fit_parasitic(environment, folder, bits)
    log("parasitic p " + " ".join(f"{1e15 * value:.1f}" for value in parameters["c_parasitic_f"]["p"]) + " fF")

    log("tracking time constant from one tone period")
    parameters["tau_s"] = fit_tracking(environment, folder)
    log("tau p " + " ".join(f"{1e9 * value:.3f}" for value in parameters["tau_s"]["p"]) + " ns")

    log("pedestal and droop from a clocked hold")
    parameters["pedestal_v"], parameters["droop_v_per_s"] = fit_hold(environment, folder)
    log("pedestal p " + " ".join(f"{1e3 * value:.3f}" for value in parameters["pedestal_v"]["p"]) + " mV")

    log("comparator offsets with the integrators reset")
    offsets = fit_offsets(environment, folder)
    parameters["offset_sum_v"] = (offsets[1] + offsets[-1]) / 2
    parameters["offset_difference_v"] = (offsets[1] - offsets[-1]) / 2
    log(f"offset {1e3 * offsets[1]:+.4f} mV with chop high, {1e3 * offsets[-1]:+.4f} mV with chop low")

    log("loop factor and noise")
    parameters["loop_factor"], parameters["noise_rms_v"] = fit_loop(environment, folder)

    cpu = sum(spicerun.cpu_seconds(folder / f"fit_{name}") for name in RUNS)
    parameters["fit_cpu_s"] = cpu
    log(f"{cpu:.1f} s of ngspice CPU in {time.time() - started:.0f} s")
    return parameters


def print_summary(parameters):
    """The fitted figures as name = number lines."""
    for side in "pn":
        bits = parameters["c_bit_f"][side]
        print(f"fit_unit_{side}_ff = {1e15 * bits[0]:.4f}")
        print(f"fit_msb_units_{side} = {bits[8] / bits[0]:.4f}")
        print(f"fit_parasitic_mid_{side}_ff = {1e15 * numpy.interp(parameters['vref'] / 2, parameters['c_parasitic_f']['v'], parameters['c_parasitic_f'][side]):.2f}")
        print(f"fit_tau_spread_{side}_ns = {1e9 * (max(parameters['tau_s'][side]) - min(parameters['tau_s'][side])):.4f}")
    print(f"fit_vcm_v = {parameters['vcm']:.5f}")
    print(f"fit_offset_sum_mv = {1e3 * parameters['offset_sum_v']:.4f}")
    print(f"fit_offset_difference_mv = {1e3 * parameters['offset_difference_v']:.4f}")
    print(f"fit_loop_factor = {parameters['loop_factor']:.4f}")
    print(f"fit_noise_uv = {1e6 * parameters['noise_rms_v']:.2f}")
    print(f"fit_cpu_s = {parameters['fit_cpu_s']:.1f}")


def standalone(corner, folder):
    """Header and cell netlist for a fit outside signoff, on the schematic leaves."""
    setting = CORNERS[corner]
    environment = benchdeck.standalone_environment(folder, corner=setting["lib"], vdd=setting["vdd"],
                                                   temp=setting["temp"], rescap=setting["rescap"])
    environment["SIGNOFF_CORNER"] = SIGNOFF_NAMES[corner]
    return environment


def write(parameters, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--out", help="fit.json to write (default: in the run folder)")
    arguments = parser.parse_args()
    if arguments.corner:
        folder = ROOT / "build" / "fit" / arguments.corner
        environment = standalone(arguments.corner, folder)
    else:
        environment = benchdeck.signoff_environment()
        folder = Path(environment["SIGNOFF_DIR"])
    parameters = fit(environment, folder)
    write(parameters, arguments.out or folder / "fit.json")
    print_summary(parameters)


if __name__ == "__main__":
    main()
