# Himmel-SAR datasheet

Himmel-SAR is a 10-bit, 500 kS/s fully differential successive-approximation ADC for SkyWater SKY130 (sky130A,
1.8 V devices). It is intended for the multiplexed ECG front end of a wearable SoC, and it runs from the same
1.8 V supply as the SoC's logic. The comparator is a chopped two-stage preamplifier with a StrongARM latch, and a
double cross integrator amplifier (DCIA) nulls the preamplifier's offset during a short window at the start of
every conversion. You supply a 6 MHz clock, a 1.2 V reference and a differential input with 0.6 V common mode,
and the converter returns one offset-binary code every twelve clock cycles.

```
 inp/inn --> tg_sampler --+-- top plates --> input chopper --> Gm1 (folded cascode, aux pair) --> Gm2 (Miller, CMFB) --> StrongARM --> dec, valid
                          |                                        ^                                                        |
  vref ----> cdac, 512 units a side (Vcm-based switching) <------- | ---------------------------- sar_ctrl (sky130_fd_sc_hd) <+-- clk, rst_n
  vcm = vref/2 (vcm_gen)                                            +--- DCIA (chopped telescopic OTA, Rint, Rz, 1 pF Cint) <-- Gm2 output
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | differential input, 0.6 V common mode, +-1.2 V differential full scale |
| `vref` | in | 1.2 V reference, decoupled on chip by about 58 pF |
| `vdd`, `vss` | supply | one 1.8 V supply for the analog blocks and the logic, decoupled on chip by about 100 pF |
| `clk` | in | 6 MHz clock, 45 to 55% duty, into the IP's own clock buffer |
| `rst_n` | in | asynchronous reset of the logic, low active |
| `dcia_rst_n` | in | reset of the DCIA integrators, low active; tie it to `rst_n` in the SoC |
| `data[9:0]` | out | offset-binary code of the last conversion, valid from r0 |
| `data_valid` | out | high for one clock cycle from r0 when `data` is new |
| `chop_state` | out | chopper state of the conversion whose code is in `data` |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference `vref` | | 1.2 | | V |
| Input common mode | 0.55 | 0.6 | 0.65 | V |
| Differential input | -1.2 | | +1.2 | V |
| Clock frequency | | 6 | | MHz |
| Clock duty | 45 | 50 | 55 | % |
| Source impedance of each input | | 100 | | ohm |
| Reference source | | 10 ohm, 2 nH | | |
| Supply source | | 0.5 ohm, 2 nH | | |

Every figure in this datasheet was simulated with these source impedances, at the corners tt (1.8 V, 27 C), ss
(1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, low).

## Conversion timing

A conversion takes twelve clock cycles, with rising edges r0 to r11 and falling edges f0 to f11. The sampler tracks
from r0 to r2. During f0 to r1 the comparator inputs are shorted to VCM and the DCIA integrates the preamplifier's
own offset. The latch decides on the falling edges f2 (MSB) to f11 (LSB), and the CDAC moves on each decision a few
nanoseconds after the latch edge, so every residue has the other half cycle to settle.

```
          r0   f0   r1   f1   r2   f2   r3   f3        r11  f11  r0
clk       ‾‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____ ..  |‾‾‾‾|____|‾‾‾‾
smp       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________ ..  __________|‾‾‾‾
zero      ‾‾‾‾‾‾‾‾‾‾|_____________________________ ..  __________|‾‾‾‾
win       _____|‾‾‾‾|_____________________________ ..  _______________
latclk    _________________________|‾‾‾‾|____|‾‾‾‾ ..  |____|‾‾‾‾|____
                                   b9        b8             b0
data      ===== previous code ===================================|=== new
data_valid‾‾‾‾‾‾‾‾‾‾|_____________________________ ..  __________|‾‾‾‾
```

`chop` toggles at every r0, while the preamplifier is held in reset, so consecutive conversions alternate between
the two chopper states. `chop_state` is registered with `data` and gives the state of the conversion whose code is
in `data`, not the state of the conversion in progress.

The offset that remains after the DCIA settles is the same in both chopper states (the DCIA nulls their
difference), but its small alternating part is a tone at fs/2. A multiplexed front end that returns to the same
channel every even number of conversions sees only one chopper state on that channel. Use `chop_state` to track it,
or visit channels an odd number of conversions apart.

## Start-up and reset

After `rst_n` and `dcia_rst_n` are released, the first code appears at r0 of the second conversion. The DCIA starts
from zero and settles within 32 conversions (the offset figure below is taken after 32). Discard the first 32 codes
after a reset of `dcia_rst_n`. A reset of `rst_n` alone keeps the integrators' state.

## Performance

The gain error in the table below is that of the whole converter with the comparator on its schematic. On the
drawn core it was measured once, from a reset start at ff before the fold reset was added: +6.37% (Transfer and
offset, run of commit 281b925); it has not been measured on the present core.

<!-- tables written by scripts/datasheet.py: begin -->

Written by `scripts/datasheet.py` from sign-off's `spec/table.md` and `spec/values.csv` of the CI run of commit 473fd15.
Each figure is the worst of its corner, over every mismatch sample where the row takes samples.
The logic and flow rows have one figure, shown under tt; the flow's own figure is the worst of its slow
and fast libraries.

Configuration `himmel_sar`:

| Row | Figure | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| Comparator offset after 32 conversions of DCIA settling, worst chopper state | `offset` | at most 1 mV | 0.7188 | 0.9688 | 0.6562 | extracted cmp_core (bias, vcm_gen schematic) | met |
| Comparator offset with the DCIA held in reset, worst chopper state | `offset_raw` | reported (stretch) | 6.594 | 6.781 | 6.469 | extracted cmp_core (bias, vcm_gen schematic) | measured (stretch) |
| Wrong decisions on +-1 mV applied 100 ns before the latch edge after an opposite full-scale input | `recovery` | at most 0 | 0 | 0 | 0 | extracted cmp_core (bias, decap, vcm_gen schematic) | met |
| Wrong decisions on +-2 mV inputs with a 50 mVpp, 3 MHz square wave of 2 ns edges on the supply | `supply_square` | at most 0 | 0 | 0 | 0 | extracted cmp_core (bias, vcm_gen schematic) | met |
| Comparator input-referred noise, estimated from .noise | `noise` | at most 200 uV (stretch) | 99.53 | 101.4 | 100.6 | extracted cmp_core (bias, vcm_gen schematic) | met (stretch) |
| Phase margin of the DCIA offset loop | `dcia_pm` | at least 55 deg | 59.89 | 59.6 | 56.46 | extracted cmp_core (bias, vcm_gen schematic) | met |
| Least phase margin of the other feedback amplifiers (CMFB loops, DCIA integrator amplifier) | `loops_pm` | at least 45 deg | 30.5 | 29.27 | 30.83 | extracted cmp_core (bias, vcm_gen schematic) | missed (pending) |
| Bias currents within 5% of final after the supply ramps, 1 us and 100 us ramps | `startup` | at most 10 us | 0 | 0 | 0 | schematic | met |
| Eight DC levels within 1.5 LSB of their fitted line, typical | `conversion_tt` | at most 1.5 LSB | 1.143 |  |  | schematic | met |
| Eight DC levels within +-90% of full scale, worst distance from their fitted line | `levels` | at most 1.5 LSB | 1.143 | 0.708 | 0.74 | schematic | met |
| Gain error of the eight-level fit | `gain_error` | reported (stretch) | 3.215 | 2.43 | 4.22 | schematic | measured (stretch) |
| Model against transistors on the eight codes | `model_agreement` | at most 1 LSB | 1 | 0 | 1 | model against schematic | met |
| Average power from VDD and VREF over whole conversions | `power` | at most 800 uW | 312.2 |  |  | schematic | met |
| SNDR of a -1 dBFS coherent tone in bin 509 of 2048 on the model | `sndr` | at least 56 dB | 57.17 | 58.05 | 59.51 | model | met |
| SNDR stretch on the model | `sndr_stretch` | at least 58 dB (stretch) | 57.17 | 58.05 | 59.51 | model | missed (stretch) |
| Failures of the self-checking bench around the model | `logic_bench` | at most 0 | 0 |  |  | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | `logic_reset` | at most 0 | 0 |  |  | RTL in Icarus | met |
| Router and DRC violations of the logic's stock flow | `flow_violations` | at most 0 | 0 |  |  | routed logic | met |
| Worst setup slack at the slow and fast corners with 5% derate | `flow_setup` | at least 0 ns | 0.1197 |  |  | routed logic | met |
| Worst hold slack at the slow and fast corners with 5% derate | `flow_hold` | at least 0 ns | 0.1514 |  |  | routed logic | met |

Configuration `himmel_sar_core`:

| Row | Figure | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| Wrong decisions of the drawn comparator core on +-1 mV applied 100 ns before the latch edge after an opposite full-scale input | `core_recovery` | at most 0 | 0 | 0 | 0 | extracted bias, cmp_core, vcm_gen | met |

<!-- tables written by scripts/datasheet.py: end -->

## Dynamic performance

The SNDR row is judged on the real-number model (`model/himmel_sar.sv`), because a coherent 2048-point record is
4.1 ms of converter time. The model runs the logic's own RTL and takes every parameter from block simulations of
the transistors at the same corner and mismatch sample: each bit's capacitance by charge, the top-plate parasitic
against voltage, the sampler's tracking time constant, pedestal and droop, each chopper state's comparator
offset, the offset loop's factor and the comparator's noise from `.noise`. Nothing is fitted from the codes. The
record starts 32 conversions after reset, the tone is -1 dBFS in bin 509 of 2048 (124.3 kHz), and the signal is
that bin alone.

In the CI run of commit 473fd15 the model bench gave, over four mismatch samples at each corner:

| Corner | SNDR | SFDR | ENOB | Loop factor | Comparator noise (`.noise` estimate) |
|---|---|---|---|---|---|
| tt | 57.17 to 57.55 dB | 60.05 to 60.62 dB | 9.20 to 9.27 | 0.41 to 0.46 | 93.4 to 105.7 uV |
| ss | 58.05 to 58.30 dB | 62.31 to 62.68 dB | 9.35 to 9.39 | 0.28 to 0.39 | 95.9 to 110.5 uV |
| ff | 59.51 to 59.84 dB | 64.85 to 65.41 dB | 9.59 to 9.65 | 0.53 to 0.55 | 96.1 to 105.7 uV |

The worst corner is tt, where sample 1 gives 57.17 dB against the 56 dB limit, below the 58 dB stretch figure
(pending). The spectrum below is the record of sample 1 at ss in the CI run of commit 01c5263, when the fold reset
still conducted in phase 1 (59.5 dB), and has not been drawn again.

![Model spectrum at the worst corner](spectrum.png)

The top-plate parasitic of the sampler, the comparator input and its wiring, which the model's AC fit measures with
`prst` high and `latclk` low, as in phase 1 when the plates are sampled, falls from about 430 fF a side at 0 to
0.3 V to 290 fF at 0.6 V on the drawn core at tt (CI run of commit 473fd15), because the fold reset is open in
phase 1 and Gm1's fold nodes follow the input. With the fold reset's first form, which also conducted in phase 1,
it was about 240 fF from 0 to 0.4 V rising to 370 fF at 1.2 V, and the SNDR was 59.53 to 61.00 dB at worst (CI run
of commit 01c5263; note "Unchopped offset from the fold reset's release").

The model is checked against the transistors on a record short enough to simulate whole. `make converter-record`
runs the whole converter with the drawn core from a reset, two conversions and then 16 of a coherent -1 dBFS tone
with 3 cycles, beside the model fitted at the same corner on the same netlist. At ff it gave 59.30 dB SNDR and
61.30 dB SFDR on the transistors against 61.21 and 64.54 dB on the model, with every code within 1 LSB of the
model's (0.75 LSB rms) and both in the same chopper state in every conversion (commit 7fa66b9). With 16 points the
figure depends on the sampling instants: an ideal 10-bit quantiser at the same instants gives 64.72 dB. Take the
record as a comparison of the two, and the 2048-point model figures above as the converter's SNDR.

The simulated MIM models give a 2.4 um unit about 0.2% of mismatch, and the kit's separate MIM model file about
1.2%. With each bit's deviation scaled by six on the four tt samples of a model bench run of commit 61271d8, the
model's SNDR was 55.89, 57.66, 58.25 and 57.75 dB (`make mismatch-figure`), so the larger figure would cost up to
1.7 dB and take the worst sample below the 56 dB line.

## Linearity

`make linearity` runs the model at one corner on a sine-histogram record of 2^18 conversions and writes INL and DNL
by code. With the nominal fits of commit 61271d8 (no capacitor mismatch) it gave:

| Corner | DNL | INL | Missing codes |
|---|---|---|---|
| tt | -0.060 to +0.055 LSB | -0.813 to +0.810 LSB | 0 |
| ss | -0.050 to +0.061 LSB | -0.666 to +0.653 LSB | 0 |
| ff | -0.052 to +0.077 LSB | -0.521 to +0.526 LSB | 0 |

![INL and DNL of the model](linearity.png)

The S-shaped INL is the same voltage dependence of the top-plate parasitic that sets the third harmonic.

`make sampler-record` checks the model's sampler terms against a coherent clocked transistor record of 64
conversions with 15 tone cycles at each corner. The held-value SNDR was 81.8, 71.3 and 78.9 dB on the transistors
against 82.1, 72.5 and 80.4 dB in the model at tt, ss and ff, with 28 to 51 uV rms left between them once the
transistors' 0.1 to 0.6 ns later sampling instant is taken out (commit 05a9505).

## Transfer and offset

`levels` converts eight DC levels through the whole converter on transistors (the comparator on its schematic)
and fits a line through the codes. The real-number model, fitted the same way, converts the same levels.

In the CI run of commit 01c5263, with the fold reset's first form, the codes were as below. In the CI run of
commit 473fd15 the distances from the line were 1.143, 0.708 and 0.740 LSB and the gain errors +3.22, +2.43 and
+4.22% at tt, ss and ff (table above), and its codes are not tabled here.

| Input | tt, transistors | tt, model | ss, transistors | ss, model | ff, transistors | ff, model |
|---|---|---|---|---|---|---|
| -1.05 V | 52 | 52 | 54 | 55 | 48 | 48 |
| -0.70 V | 205 | 205 | 207 | 207 | 203 | 203 |
| -0.3846 V | 343 | 343 | 344 | 344 | 342 | 342 |
| -0.15 V | 446 | 446 | 446 | 446 | 445 | 445 |
| +0.30 V | 643 | 643 | 642 | 642 | 644 | 644 |
| +0.3896 V | 682 | 682 | 681 | 681 | 684 | 684 |
| +0.55 V | 752 | 752 | 751 | 751 | 754 | 754 |
| +0.95 V | 927 | 927 | 925 | 925 | 931 | 930 |
| Distance from the line | 0.277 LSB |  | 0.358 LSB |  | 0.427 LSB | |
| Gain error | +2.560% | +2.560% | +2.046% | +1.971% | +3.445% | +3.375% |

The gain error comes from the top-plate parasitic, which attenuates every DAC step against the held input. Correct
it in the back end if you need absolute gain. These gain errors are on the comparator's schematic. The drawn
core's reset-start run below predates the fold reset, so its gain error is not that of the present core. The model
agrees with the transistors within 1 LSB at every corner.

`reset_levels` converts eight levels through the whole converter with the drawn and extracted core, from a release
of `rst_n` and `dcia_rst_n` together, at ff. Each of its two runs converts 0 V twice, once in each chopper state,
and then four levels. It runs outside CI (`make reset-levels`). Its run on commit 281b925, before the fold reset,
gave:

| Chopper state | 0 V codes | Levels and their codes |
|---|---|---|
| 1 | 512, 512 | -1.0512 V: 34, +0.4589 V: 720, -0.7461 V: 173, +0.1627 V: 585 |
| 0 | 512, 512 | -0.4433 V: 311, +1.0491 V: 988, -0.1387 V: 449, +0.7604 V: 856 |

The eight levels lie within 0.658 LSB of their line, and the gain error is +6.368%.

![Eight levels against their line](levels.png)

`offset` searches the comparator's threshold in both chopper states with the offset loop in reset, lets the loop
settle for 32 conversions from reset, and searches again, on the drawn and extracted core with ten mismatch
samples at every corner. The settled offset is the half-sum of the two states, because the loop nulls their
difference. `make offset-spread` runs the same bench on thirty samples at ss with the converter's 100 pF decap on
the supply; on the working tree of commit 473fd15 the worst settled at 0.969 mV, with a standard deviation of
0.393 mV over the sixty settled states.

The plot shows the DCIA's output difference after each null window from reset for sample 1 at ss, the worst
sample of the CI run of commit 01c5263. The output takes one value in each chopper state, about 16 mV apart, and
both values creep towards their last ones: within 0.08 mV after eight windows and within 0.02 mV after twenty. That
sample's offset was 2.34 mV raw and 0.969 mV settled in the worse chopper state. The offset bench runs with device
bypass, which can move a threshold by one step of its search (0.0625 mV).

In the CI run of commit 473fd15:

| Corner | Worst settled offset | Worst raw offset |
|---|---|---|
| tt | 0.719 mV | 6.59 mV |
| ss | 0.969 mV | 6.78 mV |
| ff | 0.656 mV | 6.47 mV |

![DCIA output after each null window](settling.png)

## Logic timing

The conversion logic goes through the kit's stock OpenROAD flow (platform sky130hd) with the slow library
`ss_100C_1v60` and the fast library `ff_n40C_1v95` and a 5% derate. `valid` is timed as a clock that rises the
latch delay after the falling edge of `clk`, and `dec` arrives its measured lead before that same edge.

In the CI run of commit 9168dbe the routed logic had no router, antenna or DRC violation, and OpenSTA on the
routed netlist with its parasitics gave:

| Library | Setup slack | Hold slack | `dec` to D slack |
|---|---|---|---|
| `ss_100C_1v60` (slow) | 0.120 ns | 0.250 ns | 0.120 ns |
| `ff_n40C_1v95` (fast) | 0.273 ns | 0.151 ns | 0.273 ns |
| `ss_n40C_1v60`, reported beside them | -0.201 ns | 0.084 ns | -0.201 ns |

The leads of `dec` before `valid` in the constraints (1.541 ns at slow, 0.755 ns at fast) come from
`make strongarm-margin` with the routed wire of `valid`. The slow library at -40 C misses on the `dec` path by
0.201 ns. The transistor bench of the latch and its real fan-out keeps 0.70 ns at the D pin at 1.60 V and -40 C,
but it simulates the netlist in which `dec` drives its multiplexers directly, while the flow's synthesis adds a
port buffer. Keep the route from the comparator's `dec` to the logic short and unbuffered (note "Timing of dec
against valid in the logic's flow").

## Layout

The comparator core (`cmp_core`: choppers, Gm1, Gm2, StrongARM and DCIA) is drawn in Magic with common-centroid
input and aux pairs, mirrored second stage and latch, and interdigitated resistors, and is signed off with zero
DRC errors in Magic and KLayout and an LVS match (222 devices and 102 nets in netgen's count of the top cell, CI
run of commit 473fd15). It measures 331.3 x 241.6 um (80,050 um2) with 3,746 fF of extracted wiring capacitance
(Magic extraction of commit 473fd15, whose drawing is the one that run signed off).

![Drawn comparator core](cmp_core.png)

## Limits not met

These items stand on the project's pending list, which CI prints, with their best figures:

| Item | Best figure | Limit |
|---|---|---|
| `loops_pm`, the DCIA amplifier with the window open | 29.3 deg at ss, extracted | at least 45 deg |
| `dcia_pm` at the ff crossings (1.62 V at -20 C and 85 C, 1.98 V at -20 C) | 49.6 deg | at least 55 deg |
| `levels` on the drawn core | start 2.2 mV (tt) and 3.3 mV (ff) from the settled loop | 2 mV |
| settled offset spread at ss | 2.5 standard deviations inside 1.0 mV over thirty samples (`make offset-spread`, worst 0.969 mV) | four |
| `offset_spread` in CI | 0.969 mV at ss, met outside CI (`make offset-spread`) | in CI |
| SNDR stretch on the model | 57.17 dB at tt | 58 dB (stretch) |
| `dec` path with the slow library at -40 C | -0.201 ns | 0 ns |
| block fits of the model | 163 to 270 CPU-seconds a sample in the CI run of commit 01c5263 | one CPU-minute |
| CI's CPU and time | 723 CPU-minutes by `time` (CI run of commit 473fd15, on a shared machine); 104 minutes on 8 cores alone (CI run of commit c40f9df), about 119 minutes expected on the CI machine | 240 ngspice CPU-minutes; 120 minutes |
| `offset` with full device evaluation | device bypass moves 7 of 120 thresholds by 0.0625 mV | the same figures |
| `reset_levels` in CI | 0.658 LSB at ff, met outside CI (`make reset-levels`) | in CI |

`loops_pm` and the ff crossings were each tried with three compensation families, and no change keeps 1 pF
integrators and meets both loops (note "DCIA margin with the window open, hidden by a phase a turn away").
