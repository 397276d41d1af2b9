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
the real-number model is not built. Each names the run that made it. Figures marked pending are on the
pending list (`signoff/pending`), which CI prints.

| Figure | Limit | Value | Kind | Run |
|---|---|---|---|---|
| Eight levels from their fitted line, tt (`conversion_tt`) | at most 1.5 LSB | 0.876 LSB | schematic | `signoff sim` levels, tt, before CI (levels then at codes 336 and 687) |
| Gain error of the fit | reported | +3.2% | schematic | same run |
| Power from VDD and VREF, tt | at most 800 uW | 289 uW | schematic | same run |
| Comparator offset after 32 conversions, nominal devices, tt | at most 1.0 mV | 0.016 mV (search step) | schematic | `signoff sim` offset, tt, no mismatch |
| Recovery, wrong decisions of 10, tt | 0 | 0 | schematic | `signoff sim` recovery, tt |
| Supply square wave, wrong decisions of 320 over 16 edge phases, tt | 0 | 0 | schematic | `signoff sim` supply, tt |
| Sampler spread of (Ron + 100 ohm) x Ct, tt / ss / ff | at most 3.5 ns | 0.62 / 3.18 / 0.19 ns | schematic | `make sampler-ron` |
| CDAC MSB settling to 0.1 LSB, tt / ss / ff | at most 60 ns | 6.1 / 10.5 / 4.2 ns | schematic | `make cdac-settle` |
| `dec` to `valid` margin past the register setup, tt / ss / ff | above 0 | 0.585 / 0.729 / 0.527 ns, no wrong capture | schematic | `make strongarm-margin` |

The figures of the CI run at all three corners, with mismatch where the limits ask for it, are in the table of
the Verification section below.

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

## Verification

CI (`.ci/run`) builds everything from source, runs `make test`, and runs `signoff run` on each configuration in
`signoff/`, then prints `signoff/pending`. The comparator benches (`offset`, `recovery`, `supply`, and the
settling run of `levels`) take every control from the `sar_ctrl` RTL, run inside ngspice through Icarus, so
the null loop is operated by the real logic. The `levels` bench runs the whole converter with the logic as the
kit's transistor-level cells.

CPU_TABLE

Longer runs outside CI are make targets: `make sampler-ron CORNER=ss`, `make strongarm-margin CORNER=ff` and
`make cdac-settle CORNER=tt`. Their recorded results are in the table above.
