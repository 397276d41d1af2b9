# Himmel-SAR

Himmel-SAR is a 10-bit, 500 kS/s fully differential SAR ADC for SkyWater SKY130 (sky130A, 1.8 V devices). It
digitises the multiplexed ECG channels of a wearable SoC and shares one 1.8 V supply with the SAR logic. Its
comparator is a chopped two-stage preamplifier whose residual offset is nulled by a double cross integrator
amplifier (DCIA), followed by a StrongARM latch. The analog blocks are xschem schematics on the kit's devices, the
levels above them are SPICE, and the conversion logic is SystemVerilog synthesised onto sky130_fd_sc_hd.

```
 inp/inn --100R--> tg_sampler --+-- top plates --> CH_in --> Gm1 (folded cascode, aux pair, CH_out x2) --> Gm2 (CS, Miller, CMFB) --> StrongARM --> dec, valid
                                |                                   ^                                                             |
  vref --10R/2nH--> cdac 512 Cu/side (MCS) <-- up/dn ------------- | ---------------------------- sar_ctrl (sky130_fd_sc_hd) <---+-- clk, rst_n
  vcm = vref/2 (vcm_gen)                                            +--- dcia (chopped telescopic, Rint, Rz, Cint 1 pF) <-- Gm2 out, null window
```

## Results

Every figure below is from a schematic simulation with estimated wire loads; nothing has been extracted yet, and
the real-number model is not built. Unless a row says otherwise, the figures come from the CI run of 2026-12-25
at commit d77dcb0 (`.ci/run` on a fresh clone with an empty HOME; `signoff run` verdict SIGNOFF OPEN, exit 0).
The commits after it change documents only, and every bench uses fixed seeds. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C) and
ff (1.98 V, 85 C). Offsets are the worst of ten samples at each corner, with mismatch. Rows marked unmet are on
the pending list (`signoff/pending`), which CI prints.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Eight levels from their fitted line (`conversion_tt` at tt, `levels` at every corner) | at most 1.5 LSB | 1.064 LSB | 0.849 LSB | 0.724 LSB | met |
| Gain error of the eight-level fit | reported | +3.2% | +2.5% | +4.1% | |
| Power from VDD and VREF over whole conversions | at most 800 uW at tt | 304 uW | 214 uW | 463 uW | met |
| Comparator offset after 32 conversions, worst sample (`offset`) | at most 1.0 mV | 0.672 mV | 0.828 mV | 0.578 mV | met; sample 10 at each corner |
| Offset with the DCIA held in reset, worst sample (`offset_raw`) | reported | 7.98 mV | 8.08 mV | 7.86 mV | sample 6 at each corner |
| Recovery, wrong decisions of 10 | 0 | 0 | 0 | 0 | met |
| Supply square wave, wrong decisions of 320 over 16 edge phases | 0 | 0 | 0 | 0 | met |
| Comparator input noise, estimate from `.noise` | at most 200 uV (stretch) | 128 uV | 119 uV | 142 uV | met |
| Phase margin of the offset loop (`dcia_pm`) | at least 55 deg | 68.6 deg | 67.4 deg | 66.2 deg | met |
| Worst phase margin of the DCIA, Gm1 and Gm2 loops (`loops_pm`) | at least 45 deg | 50.6 deg | 52.5 deg | 52.0 deg | met |
| Bias start-up after 1 us and 100 us supply ramps | at most 10 us | 0 us | 0 us | 0 us | met |

A start-up figure of 0 us means that every bias output was within 5% of its final value by the end of each ramp
(the bench counts settling from the end of the ramp). The bias currents were then 5.13 uA (tt), 4.16 uA (ss) and
6.64 uA (ff).

The short block benches run outside CI as make targets, one corner each:

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Sampler spread of (Ron + 100 ohm) x Ct over 0 to 1.2 V | at most 3.5 ns | 0.62 ns | 3.18 ns | 0.19 ns | `make sampler-ron`, 2026-12-25 at commit dec843d |
| CDAC MSB settling to 0.1 LSB | at most 60 ns | 6.1 ns | 10.5 ns | 4.2 ns | `make cdac-settle`, 2026-12-24 |
| `dec` to `valid` margin past the register setup | above 0 | 0.585 ns | 0.729 ns | 0.527 ns | `make strongarm-margin`, 2026-12-24, no wrong capture |
| DCIA differential output reach, DC, and the input offset it corrects at 0.2 V | plan: 0.2 V for about 10 mV | not run | 0.236 V, 10.9 mV | 0.293 V, 10.4 mV | `make dcia-range`, 2026-12-25 at commit b8cf15b (the same figures as at dec843d) |

The `cdac-settle` and `strongarm-margin` figures come from runs of 2026-12-24 that were not repeated; the cells
they simulate (`tg_sampler`, `dac_switch`, the CDAC netlist and `strongarm`) and their decks have not changed since
commit 1e09d00, and only the Makefile's way of running `strongarm-margin` changed after it (commit dec843d).

Three design failures were fixed on the way to these figures, each with a note in `doc/notes/`: the offset of
sample 6 ("DCIA output swapped by its chopper just before the null window"), the offset at ff ("Gm2 common mode
collapsed at ff") and the ff conversion, whose skipped logic states were numerical ("Whole converter at ff").
In the CI run of 2026-12-24 (commit dec843d) before those fixes, `offset` gave 2.08, 1.14 and 8.02 mV and
`levels` 1.064, 0.849 and 141.6 LSB at tt, ss and ff.

## Getting started

You need the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its Icarus co-simulation
library, xschem, Yosys with `read_slang`, Icarus Verilog and Python 3. Two commands cover normal use:

```
make        # builds everything and converts +0.30 V once at typical; prints the code
make test   # runs the tests of the scripts and the logic
```

Sign-off needs the `signoff` command, which is a tool this project requires and does not contain. Run
`signoff run signoff/himmel_sar.toml` from the project root. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
`make sim BENCH=offset CORNER=tt` runs one bench at one corner while you work.

## Interface

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | analog input, 0.6 V common mode, +-1.2 V differential full scale |
| `vref` | in | 1.2 V reference, decoupled on chip by about 58 pF |
| `vdd`, `vss` | supply | one 1.8 V supply (1.62 to 1.98 V) for analog and logic |
| `clk` | in | 6 MHz, 50% +-5% duty, into the IP's own clock buffer |
| `rst_n` | in | asynchronous reset of the logic, low active |
| `dcia_rst_n` | in | reset of the DCIA integrators, low active; tie it to `rst_n` in the SoC |
| `data[9:0]` | out | offset binary result of the last conversion, valid from r0 |
| `data_valid` | out | high for one cycle from r0 when `data` is new |
| `chop_state` | out | chopper state of the conversion in `data` |

A conversion takes twelve clock cycles: two to sample and zero the comparator, and ten bit decisions on the falling
edges f2 to f11. The choppers flip once per conversion, so a front end that samples one channel every even number of
conversions sees one chopper state only. Use `chop_state` to track it.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `tg_sampler`, `dac_switch`, `vcm_gen`, `chopper`, `gm1`, `gm2`, `strongarm`, `dcia`, `bias` |
| `spice/` | `comparator`, `cmp_core`, `himmel_sar`, and `cdac.spice` with the script `cdac.py` that writes it |
| `rtl/` | `sar_ctrl.sv` and its Yosys script |
| `bench/` | ngspice decks and command benches, one for each figure of the limits |
| `scripts/`, `tests/` | line fit, gate-netlist writer, ngspice helpers, and their tests |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

Some leaf schematics were first typed out by short scripts that are not kept; the schematics in `xschem/` are
the source and are edited as schematics. The CDAC array is the one netlist still written by a committed script,
`spice/cdac.py`, whose output `spice/cdac.spice` says so in its first lines.

## Verification

CI (`.ci/run`) builds everything from source, runs `make test`, and runs `signoff run` on each configuration in
`signoff/`, then prints `signoff/pending`. The comparator benches (`offset`, `recovery`, `supply`, and the
settling run of `levels`) take every control from the `sar_ctrl` RTL, run inside ngspice through Icarus, so
the null loop is operated by the real logic. The `levels` bench runs the whole converter with the logic as the
kit's transistor-level cells.

CPU time and memory in the CI run of 2026-12-25 (commit d77dcb0), on the 8-core machine that ran it. The command
benches print their own ngspice CPU time; for the plain decks, which print none, the table gives the elapsed time
from their run folders, with other benches running beside them.

| Bench | ngspice runs a corner | tt | ss | ff | Measure |
|---|---|---|---|---|---|
| `offset` | 10 (one a sample) | 4188 s | 4618 s | 3849 s | CPU; at most 492 s a sample |
| `levels` | 5 (settling, then four runs of two levels) | 3644 s | 4012 s | 3462 s | CPU; each run holds about 1.7 GB |
| `supply` | 16 (one an edge phase) | 1073 s | 1105 s | 1020 s | CPU |
| `recovery` | 1 | 57 s | 59 s | 69 s | elapsed |
| `stability` | 1 | 13 s | 14 s | 8 s | elapsed |
| `startup` | 1 | 3 s | 4 s | 3 s | elapsed |
| `noise`, `dcia_loop` | 1 each | 1 s, 3 s | 1 s, 2 s | 1 s, 3 s | elapsed |

The whole-converter runs of `levels` set reltol = 1e-4, because with the default tolerance the solver stepped
across the kit flip-flops' edges at ff (note "Whole converter at ff"); `offset` sets it for its millivolt latch
decisions (note "Wrong latch decision from a loose time step"). `recovery`, `supply` and the settling run of
`levels` still use the default tolerance; they gave no wrong decision, but they have not been run with the
tighter one. With that and the design fixes of
2026-12-25, `offset` went from 1863 to 2279 s and `levels` from 2128 to 2379 s of CPU a corner in the CI run of
2026-12-24 to the figures above.
The whole `signoff run` took 3566 s of elapsed time and the whole of `.ci/run` about 62 minutes. `signoff`
runs the three corners at once and `levels` runs four ngspice processes a corner, so twelve `levels` runs held
about 20 GB together (read with `free` during the run); the machine had 24 GB. Run no other simulation beside CI
on a machine of that size.

The short block benches are make targets outside CI, one corner a run: `make sampler-ron CORNER=ss`,
`make strongarm-margin CORNER=ff`, `make cdac-settle CORNER=tt` and `make dcia-range CORNER=ss`. Their recorded
results are in the Results section.
