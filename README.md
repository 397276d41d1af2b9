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
the real-number model is not built. Unless a row says otherwise, the figures come from the CI run of 2026-12-24
at commit dec843d (`.ci/run` on a fresh clone with an empty HOME; `signoff run` verdict SIGNOFF FAIL only
because `offset` and `levels` were not yet on the pending list). The commits after it change documents and the
pending list only, and every bench uses fixed seeds. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C) and
ff (1.98 V, 85 C). Offsets are the worst of ten samples at each corner, with mismatch. Rows marked unmet are on
the pending list (`signoff/pending`), which CI prints.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Eight levels from their fitted line (`conversion_tt` at tt, `levels` at every corner) | at most 1.5 LSB | 1.064 LSB | 0.849 LSB | 141.6 LSB | met at tt and ss; unmet at ff |
| Gain error of the eight-level fit | reported | +3.2% | +2.5% | -43.3% | |
| Power from VDD and VREF over whole conversions | at most 800 uW at tt | 289 uW | 202 uW | 438 uW | met |
| Comparator offset after 32 conversions, worst sample (`offset`) | at most 1.0 mV | 2.08 mV | 1.14 mV | 8.02 mV | unmet; sample 6 at each corner |
| Offset with the DCIA held in reset, worst sample (`offset_raw`) | reported | 8.02 mV | 8.17 mV | 8.02 mV | |
| Recovery, wrong decisions of 10 | 0 | 0 | 0 | 0 | met |
| Supply square wave, wrong decisions of 320 over 16 edge phases | 0 | 0 | 0 | 0 | met |
| Comparator input noise, estimate from `.noise` | at most 200 uV (stretch) | 128 uV | 119 uV | 142 uV | met |
| Phase margin of the offset loop (`dcia_pm`) | at least 55 deg | 65.8 deg | 59.0 deg | 64.4 deg | met |
| Worst phase margin of the DCIA, Gm1 and Gm2 loops (`loops_pm`) | at least 45 deg | 52.3 deg | 59.3 deg | 53.3 deg | met |
| Bias start-up after 1 us and 100 us supply ramps | at most 10 us | 0 us | 0 us | 0 us | met |

A start-up figure of 0 us means that every bias output was within 5% of its final value by the end of each ramp
(the bench counts settling from the end of the ramp). The bias currents were then 5.13 uA (tt), 4.16 uA (ss) and
6.64 uA (ff).

The short block benches run outside CI as make targets, one corner each:

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Sampler spread of (Ron + 100 ohm) x Ct over 0 to 1.2 V | at most 3.5 ns | 0.62 ns | 3.18 ns | 0.19 ns | `make sampler-ron` |
| CDAC MSB settling to 0.1 LSB | at most 60 ns | 6.1 ns | 10.5 ns | 4.2 ns | `make cdac-settle` |
| `dec` to `valid` margin past the register setup | above 0 | 0.585 ns | 0.729 ns | 0.527 ns | `make strongarm-margin`, no wrong capture |
| DCIA differential output reach, DC, and the input offset it corrects at 0.2 V | plan: 0.2 V for about 10 mV | not run | 0.236 V, 10.9 mV | 0.293 V, 10.4 mV | `make dcia-range`, 2026-12-25 at commit dec843d |

The two unmet rows have notes in `doc/notes/`: the offset of sample 6 in "DCIA output swapped by its chopper just
before the null window", and the ff conversion in "Whole converter at ff". Neither is fixed yet.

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

CPU time and memory in the CI run of 2026-12-24 (commit dec843d), on the 8-core machine that ran it. The command
benches print their own ngspice CPU time; for the plain decks, which print none, the table gives the elapsed time
from their run folders, with other benches running beside them.

| Bench | ngspice runs a corner | tt | ss | ff | Measure |
|---|---|---|---|---|---|
| `offset` | 10 (one a sample) | 2279 s | 2172 s | 1863 s | CPU; at most 258 s a sample |
| `levels` | 5 (settling, then four runs of two levels) | 2151 s | 2379 s | 2128 s | CPU; each run holds about 1.7 GB |
| `supply` | 16 (one an edge phase) | 1162 s | 1204 s | 1097 s | CPU |
| `recovery` | 1 | 60 s | 59 s | 81 s | elapsed |
| `stability` | 1 | 12 s | 13 s | 9 s | elapsed |
| `startup` | 1 | 4 s | 4 s | 3 s | elapsed |
| `noise`, `dcia_loop` | 1 each | 2 s | 2 s | 2 s | elapsed, each |

The whole `signoff run` took 2165 s of elapsed time and the whole of `.ci/run` about 37 minutes. `signoff`
runs the three corners at once and `levels` runs four ngspice processes a corner, so twelve `levels` runs held
about 20 GB together (read with `free` during the run); the machine had 24 GB. Run no other simulation beside CI
on a machine of that size.

The short block benches are make targets outside CI, one corner a run: `make sampler-ron CORNER=ss`,
`make strongarm-margin CORNER=ff`, `make cdac-settle CORNER=tt` and `make dcia-range CORNER=ss`. Their recorded
results are in the Results section.
