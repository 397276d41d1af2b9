# Himmel-SAR

Himmel-SAR is a 10-bit, 500 kS/s fully differential SAR ADC for SkyWater SKY130 (sky130A, 1.8 V devices). It
digitises the multiplexed ECG channels of a wearable SoC and shares one 1.8 V supply with the SAR logic. Its
comparator is a chopped two-stage preamplifier whose residual offset is nulled by a double cross integrator
amplifier (DCIA), followed by a StrongARM latch. The analog blocks are xschem schematics on the kit's devices, the
levels above them are SPICE, and the conversion logic is SystemVerilog synthesised onto sky130_fd_sc_hd. The
comparator core (`cmp_core`: choppers, Gm1, Gm2, latch and DCIA) is drawn in Magic by a Tcl script, and the
benches that hold it simulate its extracted netlist. A real-number SystemVerilog model, fitted to block runs of
the transistors at each corner, carries the SNDR row, and the logic goes through the kit's stock OpenROAD flow. The
user guide with every figure is the datasheet, `doc/datasheet.md`.

```
 inp/inn --100R--> tg_sampler --+-- top plates --> CH_in --> Gm1 (folded cascode, aux pair, CH_out x2) --> Gm2 (CS, Miller, CMFB) --> StrongARM --> dec, valid
                                |                                   ^                                                             |
  vref --10R/2nH--> cdac 512 Cu/side (MCS) <-- up/dn ------------- | ---------------------------- sar_ctrl (sky130_fd_sc_hd) <---+-- clk, rst_n
  vcm = vref/2 (vcm_gen)                                            +--- dcia (chopped telescopic, Rint, Rz, Cint 1 pF) <-- Gm2 out, null window
  vdd: 100 pF on-chip decoupling (decap) behind 2 ohm
```

![Drawn comparator core](doc/cmp_core.png)

## Results

The figures below come from the CI run of 2026-12-27 on a fresh clone of commit 473fd15 (`.ci/run` with an empty
HOME, exit 0 in 128 minutes, sharing the machine for its first hour with `make offset-spread` and `make
recovery-crossings`; `signoff run signoff/himmel_sar.toml` SIGNOFF OPEN and `signoff run
signoff/himmel_sar_core.toml` SIGNOFF PASS). The commit after 473fd15 changes documents and the pending list only. Every bench uses fixed seeds. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V,
85 C, low). Offsets are the worst of ten samples at each corner and SNDR the worst of four, with mismatch. The
Source column says what made the figure: "extracted" is the drawn `cmp_core` with its wiring capacitance, beside
the schematic `bias` and `vcm_gen`; "schematic" is every block from its schematic; "model" is the real-number model
fitted to block runs of the extracted core at the same corner and sample. Sign-off's own table calls every figure
of a bench that simulates any schematic block "on the schematic". Rows marked unmet are on the pending list
(`signoff/pending`), which CI prints. The datasheet (`doc/datasheet.md`) has the same rows, written from this
run's tables by `scripts/datasheet.py`.

| Figure | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Comparator offset after 32 conversions, worst sample (`offset`) | at most 1.0 mV | 0.719 mV | 0.969 mV | 0.656 mV | extracted | met; sample 10 at each corner |
| Settled offset over thirty samples with the converter's decap (`offset_spread`, outside CI) | at most 1.0 mV | | 0.969 mV | | extracted | met in `make offset-spread` (working tree of commit 473fd15), one search step inside |
| Offset with the DCIA held in reset, worst sample (`offset_raw`) | reported | 6.59 mV | 6.78 mV | 6.47 mV | extracted | sample 3 at each corner |
| Recovery, wrong decisions of 20, controls timed by the logic on the kit's cells | 0 | 0 | 0 | 0 | extracted | met |
| Supply square wave, wrong decisions of 320 over 16 edge phases | 0 | 0 | 0 | 0 | extracted | met |
| Comparator input noise, estimate from `.noise` | at most 200 uV (stretch) | 99.5 uV | 101.4 uV | 100.6 uV | extracted | met |
| Phase margin of the offset loop (`dcia_pm`) | at least 55 deg | 59.9 deg | 59.6 deg | 56.5 deg | extracted | met |
| Worst margin of the DCIA amplifier and the CMFB loops (`loops_pm`) | at least 45 deg | 30.5 deg | 29.3 deg | 30.8 deg | extracted | unmet: the DCIA amplifier with the window open |
| Bias start-up after 1 us and 100 us supply ramps | at most 10 us | 0 us | 0 us | 0 us | schematic | met |
| Eight levels from their fitted line (`conversion_tt` at tt, `levels` at every corner) | at most 1.5 LSB | 1.143 LSB | 0.708 LSB | 0.740 LSB | schematic | met |
| Gain error of the eight-level fit, comparator on its schematic | reported | +3.2% | +2.4% | +4.2% | schematic | |
| Eight levels from a reset start, their fitted line (`levels_from_reset`, outside CI) | at most 1.5 LSB | | | 0.658 LSB | extracted | met in `make reset-levels` (commit 281b925, before the fold reset) |
| Gain error of the reset-start fit (outside CI) | reported | | | +6.37% | extracted | commit 281b925, before the fold reset |
| Model against transistors on the eight codes (`model_agreement`) | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | model and schematic | met |
| Power from VDD and VREF over whole conversions | at most 800 uW at tt | 312 uW | | | schematic | met |
| SNDR, -1 dBFS tone in bin 509 of 2048 (`sndr`) | at least 56 dB | 57.17 dB | 58.05 dB | 59.51 dB | model | met; 58 dB stretch missed at tt (pending) |
| Failures of the logic bench around the model (`logic_bench`) | 0 | 0 | | | RTL in Icarus | met |
| Unknown outputs after reset in Icarus (`logic_reset`) | 0 | 0 | | | RTL in Icarus | met |
| Router and DRC violations of the logic's flow (`flow_violations`) | 0 | 0 | | | routed logic | met |
| Worst setup and hold slack at the slow and fast libraries, 5% derate | at least 0 ns | 0.120 ns, 0.151 ns | | | routed logic | met |

`levels` runs the whole converter on the comparator's schematic. On the drawn core its start from the settled
comparator bench misses the review's 2 mV by common mode alone (2.2 mV at tt and 3.3 mV at ff, with both sides of
every pair within 0.16 mV of each other), so the bench would stop before it reports. The note "Converter start on
the drawn core moves the DCIA's common mode" has the runs, and the item stays on the pending list. The drawn core
does convert in `reset_levels`, which starts the whole converter from a release of `rst_n` and `dcia_rst_n`
together, as the chip starts, at ff, where the DCIA's hold between null windows is weakest. In each of its two runs
it converts 0 V twice, once in each chopper state, and then four levels, so that each chopper state converts
levels of both signs. Its two runs cost about 90 CPU-minutes, which CI cannot hold within its time, so it runs
outside CI (`make reset-levels`). In its run on commit 281b925 every 0 V code was 512 and the eight levels were
0.658 LSB from their line, with a gain error of +6.37%. That run predates the fold reset and has not been
repeated. The gain error that `levels` reports
is the schematic's; on the present drawn core it is not measured. `startup` simulates `bias` alone.

The margins of `stability` at tt, ss and ff were 53.3, 50.2 and 55.2 deg for the DCIA amplifier in hold, 30.5,
29.3 and 30.8 deg with the window open, and at least 46.0 deg for the three CMFB loops. `noise` measured the
loop factor a as 0.431, 0.322 and 0.533 and integrated from 34.3, 25.6 and 42.4 kHz. The window-open margin was
hidden until the bench brought phases a turn away back into range (note "DCIA margin with the window open, hidden
by a phase a turn away").

The settled offset of each sample is its unchopped half-sum: the loop nulls the half-difference to within 0.188,
0.188 and 0.125 mV at tt, ss and ff. The standard deviation of the twenty settled states is 0.378, 0.471 and 0.336
mV, so the 1.0 mV limit is 2.6, 2.1 and 3.0 standard deviations. The review asked for four at every corner, and
every corner is short of it (pending). `make offset-spread` runs thirty samples at ss with the converter's 100 pF
decap on the supply: on the working tree of commit 473fd15 the worst settled at 0.969 mV, one step of the search
inside the limit, with a standard deviation of 0.393 mV. The fold reset moves the half-sum of its three worst
samples by 0.03 to 0.06 mV, where its first form moved it by 0.19 to 0.31 mV away from zero and left the worst of
thirty at 1.344 mV (note "Unchopped offset from the fold reset's release"). The note "DCIA offset in the unchopped
offset" takes the half-sum apart into the DCIA's offset through the aux pair, the latch offset and a fixed
remainder. The bench runs with device bypass, which moved 7 of the 120 thresholds of the 30 samples by one step of
the search (0.0625 mV) against full evaluation in the CI run of commit af7f3d3 (pending; note "CI past its time on
a slower machine"). The standard deviation of `raw_difference_mv` is 3.20, 3.24 and 3.19 mV over the ten samples
and 4.61 mV over the thirty at ss, against a DCIA reach of 21.6, 19.6 and 23.7 mV (below). The search of `offset`
covers +-32 mV, so no raw figure is clipped: the largest is 6.78 mV at ss (sample 3) in CI and 12.3 mV in the
thirty. The kit draws each device's mismatch in netlist order, so the fold reset's stacks made these samples other
draws than those of the runs before them.

## Real-number model

`model/himmel_sar.sv` models the converter one block a module (sampler, CDAC, comparator, DCIA) around
`rtl/sar_ctrl.sv` itself, so every control the model sees comes from the RTL. `model/run.py` runs it in Icarus.
`model/fit.py` takes its parameters from six short ngspice runs at the corner and mismatch sample that sign-off
gives the bench:

| Fit | Run | Parameter |
|---|---|---|
| charge | top plates held at VCM, each bottom plate stepped through its `dac_switch` | each bit's capacitance, VCM |
| parasitic | AC sweep of the top plates over 0 to 1.2 V, sampler open | top-plate capacitance beyond the bits |
| tracking | one period of the bin-509 tone on an always-on sampler into its load | tau(v) |
| hold | clocked sampler at five DC levels | pedestal and droop |
| offset | preamplifier operating points in each chopper state, integrators reset | half-sum and half-difference |
| noise | the `noise` deck | loop factor and `.noise` estimate |

Nothing is fitted from the codes that the model is compared with. The `model` bench converts a -1 dBFS tone in
bin 509 of 2048 after 32 conversions from reset and prints `sndr_db`, `sfdr_db` and `enob` (`scripts/spectrum.py`:
the tone's bin alone, DC excluded, fs/2 counted once). In the CI run it gave 57.17 to 57.55 dB at tt, 58.05 to
58.30 dB at ss and 59.51 to 59.84 dB at ff, and 57.48 dB at tt with nominal devices (`sndr_typical`), so the 58 dB
stretch misses at tt (pending). The top-plate parasitic that the model's AC fit measures with `prst` high and
`latclk` low, as in phase 1 when the plates are sampled, falls from about 430 fF a side at 0 to 0.3 V to 290 fF at
0.6 V on the drawn core at tt, because the fold reset is open there and the fold nodes follow the input. With the
fold reset's first form, which also conducted in phase 1, it was about 240 to 370 fF and the model gave 59.53 to
61.00 dB at worst (note "Unchopped offset from the fold reset's release"). `levels` fits the model the same way and
converts its eight levels: the codes agree at ss and differ by at most 1 LSB at tt and ff, where the model's gain
error is 3.09% and 4.09% against the transistors' 3.22% and 4.22%. The fits took 163 to
270 CPU-seconds a sample in the CI run of commit 01c5263, against the plan's one minute
(pending; the machine is slower than the one of the earlier runs, note "CI past its time on a slower machine").

Outside CI, at CORNER=tt|ss|ff:

| Target | What it runs | Result |
|---|---|---|
| `make linearity` | the model on a sine-histogram record of 2^18 conversions, INL and DNL by code | DNL within -0.060 and +0.077 LSB, INL within 0.81 LSB, no missing code (nominal fits, commit 61271d8) |
| `make sampler-record` | a coherent clocked transistor record of the sampler, 64 conversions with 15 cycles, beside the model's sampler terms | held-value SNDR 81.8, 71.3 and 78.9 dB on transistors against 82.1, 72.5 and 80.4 dB in the model (commit 05a9505) |
| `make mismatch-figure` | the model with each bit's deviation scaled by six, the kit's separate MIM model file against the simulated one | 55.89 to 58.25 dB on the four tt samples of commit 61271d8 |
| `make converter-record` | the whole converter on transistors with the drawn core, a coherent -1 dBFS tone of 3 cycles in 16 conversions after two from reset, beside the model fitted at the same corner on the same netlist | at ff: 59.30 dB SNDR on transistors and 61.21 dB on the model, every code within 1 LSB (0.75 LSB rms); an ideal quantiser at the same 16 instants gives 64.72 dB (commit 7fa66b9) |
| `make offset-spread` | at ss only: `offset` on thirty samples with the converter's 100 pF decap on the supply, with the row `offset_spread` (at most 1.0 mV), then the three worst again with the fold reset's `prst` gates at `vss` | 0.969 mV worst (sample 10), standard deviation of the settled states 0.393 mV; the fold reset moves the three worst by 0.03 to 0.06 mV (working tree of commit 473fd15); 1.344 mV on commit 94aec2d |
| `make reset-levels` | at ff only: the whole converter with the drawn core from a release of `rst_n` and `dcia_rst_n`, two runs of 0 V twice and four levels, with the row `levels_from_reset` (at most 1.5 LSB) | 0.658 LSB from the line, gain error +6.37%, every 0 V code 512 in both chopper states (commit 281b925) |

## Logic and its flow

The `logic` bench runs two Icarus benches around the model (`bench/logic_tb.sv`, `bench/logic_reset_tb.sv`):
17 edge-of-range and 400 random levels with a reset in the middle of one conversion (416 codes checked against the model's own
quantiser), `data_valid` once a conversion and `chop_state` against the chopper state of the conversion in `data`,
then a reset test of 521 checks that fails on any unknown output. Both printed 0 in the CI run.

`flow/run.sh` takes `sar_ctrl` through the kit's stock OpenROAD flow (ORFS, platform sky130hd) on at most two cores,
with the slow library `ss_100C_1v60`, the fast library `ff_n40C_1v95`, a 5% derate and a hold margin of 0.1 ns.
`valid` is a clock that rises the latch delay after the falling edge of `clk`, and `dec` is timed against the
same `valid` edge with the lead that `make strongarm-margin` measures (1.541 ns at ss, 0.755 ns at ff, with the
routed wire of `valid`). `dec` and `valid` are dont-touch, so no repair buffers them. In the CI run the flow had no
router, antenna or DRC violation, 0.120 ns of setup slack (the `dec` path, slow) and 0.151 ns of hold slack
(fast). The flow also reports the slow library at -40 C, where the `dec` path misses by 0.201 ns; that is open
(note "Timing of dec against valid in the logic's flow"). `make flow` runs the same script outside sign-off.

## Drawn comparator core

`make layout` runs `layout/cmp_core.tcl` in Magic, which draws `cmp_core` from the kit's device generators into
`build/layout/`, with one subcell a leaf, and `layout/references.tcl`, which draws `bias` and `vcm_gen` beside it.
The procedures they share are in `layout/lib.tcl`, and `layout/png.py` draws the pictures in `doc/`.

| Matched group | Style |
|---|---|
| Gm1 input pair, DCIA input pair | fingers AABBBBAA between shared sources, a dummy finger at each end |
| Gm1 aux pair | 2 x 2 common centroid |
| Gm1 current sources and cascodes | single fingers in ABBA groups |
| Gm1 fold reset stacks | mirrored about Gm1's axis, on either side of the sinks |
| Gm2 pair and loads, latch input and cross-coupled pairs | mirrored about the core's axis |
| res_high_po pairs (Rint, Rz, Gm2 CMFB) | ABBA segments with a dummy at each end |
| integrating, window and output MIM capacitors | mirrored pairs |
| choppers and zero switches | mirrored transmission gates, stacked on Gm1's axis |
| DCIA window switches | each T's two gates one two-finger device on a shared middle strip, mirrored, the vcm clamps beside the axis |
| differential routes | mirror-image tracks, each pair within 1.2 fF, clock couplings balanced within 0.3 fF |

Each transistor and resistor cell carries the generator's guard ring. Every port is labelled on metal in the top cell. The drawing differs from the schematic only where the kit's
generators require it: long resistors are series segments of the kit's own lengths, which read 1.7 to 3% higher
(note "Segmented poly resistors read higher than the schematic").

`signoff run signoff/himmel_sar_core.toml` checks the core alone: DRC in Magic and KLayout, LVS with netgen,
capacitance extraction and `core_recovery` on the extracted netlist at the three corners.

In the CI run of commit 473fd15 every check of that configuration passed: DRC with no error in either deck, LVS
matched for `cmp_core` (222 devices and 102 nets in netgen's count of the top cell), `bias` and `vcm_gen`, and `core_recovery` gave 0 wrong decisions
at tt, ss and ff on the extracted core. The planted layout fault (a latch input whose source is drawn onto `vss`)
failed LVS, as it must.

Each DCIA window switch is a T whose middle node a clamp holds at `vcm` while the window is closed, so `vcm` runs
along the core's bottom channel to the DCIA (note "DCIA window switches leaking into the integrators at ff"). The
areas and wiring below are those of the Magic extraction of commit 473fd15.

| Cell | Area | Wiring capacitance |
|---|---|---|
| `cmp_core` | 80,050 um2 (331.3 x 241.6 um) | 3,746 fF |
| `bias` | 2,116 um2 | 137 fF |
| `vcm_gen` | 40,267 um2 | 3,140 fF |

The drawing was brought to its present state in four steps, each with a note. The first drawing at the repaired
sizes gave 3 wrong decisions at ss, from a systematic offset of unequal routes ("Unequal wiring on the comparator
core's differential pairs"). The first mirror-image routes lengthened the fold nodes, which then recovered too
slowly ("Slow full-scale recovery from long fold-node routes"). The extracted benches then showed 52 deg of
offset-loop margin, which C5 and C6 of 72 fF and shields between the halves of the aux pair restored ("Offset
loop and Gm1 CMFB margins lost on the drawn core"). With the logic on the kit's cells a full-scale input still left
a fold node at the supply through the reset, and a fold reset now joins the fold nodes until `latclk` falls ("Fold
node left at the supply by a full-scale input, under the logic's own timing"). Its first form opened with the
outputs and enlarged the unchopped offset, and its two stacks now stand in Gm1's sink row ("Unchopped offset from
the fold reset's release").

## Crossings and clock duty

The locked corners pair slow devices with a low supply and cold, and fast devices with a high supply and heat.
`make crossings` runs each process at the three other combinations of 1.62 or 1.98 V and -20 or 85 C (six
crossings besides the locked two), with the comparator benches on the extracted core and without mismatch, except
`offset`, which takes two samples. The runs below were made on commit 4f7a65b (2026-12-25), before the fold reset
was added, and have not been repeated since; `recovery`'s crossings are in the table after them.

| Figure (worst of the run) | ss_1.98_-20 | ss_1.62_85 | ss_1.98_85 | ff_1.62_-20 | ff_1.62_85 | ff_1.98_-20 |
|---|---|---|---|---|---|---|
| supply_square | 0 | 0 | 0 | 0 | 0 | 0 |
| noise | 91.79 uV | 118.6 uV | 107.4 uV | 91.71 uV | 106.4 uV | 85.83 uV |
| dcia_pm | 67.71 deg | 62.77 deg | 68.47 deg | 49.57 deg (missed) | 50.79 deg (missed) | 54.14 deg (missed) |
| loops_pm | 28.2 deg (missed) | 31.48 deg (missed) | 29.93 deg (missed) | 30.77 deg (missed) | 32.69 deg (missed) | 29.33 deg (missed) |
| startup | 0 us | 0.0186 us | 0 us | 0 us | 0 us | 0 us |
| offset | 0.2812 mV | 0.2188 mV | 0.2812 mV | 0.1562 mV | 0.1562 mV | 0.2188 mV |
| offset_raw | 1.844 mV | 1.656 mV | 1.719 mV | 1.969 mV | 1.781 mV | 1.969 mV |
| sampler (Ron + 100 ohm) x Ct spread (`make sampler-ron`) | 0.784 ns | 1.54 ns | 0.624 ns | 0.749 ns | 0.441 ns | 0.244 ns |
| CDAC MSB settling (`make cdac-settle`) | 12.8 ns | 8.1 ns | 7.7 ns | 4.9 ns | 4.6 ns | 4.9 ns |

Two rows miss at crossings. `loops_pm` misses everywhere, as at the locked corners, on the DCIA amplifier's
window-open margin (pending). `dcia_pm` misses at all three ff crossings, 49.6 deg at 1.62 V and -20 C, where the
loop factor is highest; it has 56.8 deg at the locked ff corner. Both stay on the pending list with these figures.
Everything else holds at every crossing: no wrong decision in `supply`, offsets within 0.28 mV, and
the sampler and CDAC well inside their limits. With the passives crossed against the devices (ss with resistors
and capacitors low, ff with them high), `make sampler-ron cdac-settle RESCAP=low|high` gave a spread of 2.19 ns
and 7.7 ns of settling at ss, and 0.27 ns and 5.6 ns at ff (working tree on commit 4acd4a4); the comparator benches
were not run at those two corners.

`make recovery-crossings` runs `recovery` at tt, ss and ff with 1.62 and 1.98 V and -20 and 85 C, each
crossing's controls timed by its own runs of the logic on the kit's cells. On the working tree of commit 473fd15
(2026-12-27, the same circuit and benches) every crossing gave 0 wrong of 20. The weakest preamplifier output on
the input's side 1 ns before the latch edge, in mV:

| Process | 1.62 V, -20 C | 1.62 V, 85 C | 1.98 V, -20 C | 1.98 V, 85 C |
|---|---|---|---|---|
| tt | 34.9 | 33.7 | 37.4 | 36.7 |
| ss | 27.8 | 27.8 | 31.8 | 30.7 |
| ff | 42.5 | 41.1 | 45.5 | 44.4 |

`make duty` runs `offset` with ten samples at ss with 55% clock duty and at ff with 45%.

| Corner and duty | Worst settled offset | Standard deviation of the settled states | Largest half-difference | Worst raw offset |
|---|---|---|---|---|
| ss, 55% | 0.656 mV (sample 10) | 0.297 mV | 0.188 mV | 3.97 mV |
| ff, 45% | 0.531 mV (sample 10) | 0.213 mV | 0.094 mV | 3.78 mV |

Both meet the 1.0 mV limit, with the same worst samples as at 50% duty (runs of 2026-12-25 on commit 4acd4a4).
Each sample also prints the DCIA's own offset, read at its output while its integrators are held in reset
(`dcia_offset_mv`), which is DR5's comparison. Over the ten samples the settled half-sum follows it with a
slope of 0.123, 0.152 and 0.109 at tt, ss and ff in the CI run (correlation 0.75, 0.78 and 0.71), and 0.148 and
0.102 in the two duty runs. That is about the aux pair's share of Gm1's gm, as the note "DCIA offset in the
unchopped offset" derives; the rest of the half-sum, with a spread of about 0.17 to 0.19 mV, is the latch, Gm2
and the fixed remainder.

## Block benches

The short block benches run outside CI as make targets, one corner each, on the schematic leaves:

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Sampler spread of (Ron + 100 ohm) x Ct over 0 to 1.2 V | at most 3.5 ns | 0.62 ns | 3.18 ns | 0.19 ns | `make sampler-ron`, 2026-12-25 at commit dec843d |
| CDAC MSB settling to 0.1 LSB | at most 60 ns | 6.1 ns | 10.5 ns | 4.2 ns | `make cdac-settle`, 2026-12-24 |
| `dec` to `valid` margin past the register setup, synthesised fan-out | at least 0.3 ns | 0.759 ns | 0.793 ns | 0.731 ns | `make strongarm-margin`, commit 4acd4a4, nominal |
| DCIA correction reach (`make dcia-range`) | at least 4 standard deviations of `raw_difference_mv` | 21.6 mV | 19.6 mV | 23.7 mV | 2026-12-25, working tree on commit 4f7a65b |
| DCIA output range (`make dcia-range`) | plan: 0.2 V | 0.290 V | 0.266 V | 0.321 V | same run |

The cells that `sampler-ron` and `cdac-settle` simulate (`tg_sampler`, `dac_switch`, the CDAC netlist) have not
changed since those runs. `dcia-range` is a DC sweep, so the larger C5 and C6 of commit a2be6b8 do not enter it.

`make strongarm-margin` drives `dec` and `valid` with every cell they reach in the synthesised logic plus 30 fF of
route each, and times at the register's D pin, at tt and at each process with 1.62 and 1.98 V and -20 and 85 C,
nominal and with mismatch seeds 1 to 3. All 36 runs on commit 4acd4a4 (2026-12-25) captured every decision, and
the least margin was 0.544 ns:

| Process | Supply | Temperature | Nominal | Seeds 1 to 3, least |
|---|---|---|---|---|
| tt | 1.8 V | 27 C | 0.759 ns | 0.721 ns |
| ss | 1.62 V | -20 C | 0.793 ns | 0.728 ns |
| ss | 1.62 V | 85 C | 0.997 ns | 0.934 ns |
| ss | 1.98 V | -20 C | 0.670 ns | 0.640 ns |
| ss | 1.98 V | 85 C | 0.905 ns | 0.878 ns |
| ff | 1.62 V | -20 C | 0.641 ns | 0.597 ns |
| ff | 1.62 V | 85 C | 0.749 ns | 0.715 ns |
| ff | 1.98 V | -20 C | 0.567 ns | 0.544 ns |
| ff | 1.98 V | 85 C | 0.731 ns | 0.708 ns |

It simulates the schematic of `strongarm`; the drawn core's `dec` route is part of the 30 fF estimate.

## Getting started

You need the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its Icarus co-simulation
library, xschem, Magic, Netgen, KLayout, Yosys with `read_slang`, Icarus Verilog 13, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), and Python 3 with NumPy. Two commands cover
normal use:

```
make        # builds everything, layout included, and converts +0.30 V once at typical; prints the code
make test   # runs the tests of the scripts and the logic
```

Sign-off needs the `signoff` command, which is a tool this project requires and does not contain. Run
`signoff run signoff/himmel_sar.toml` and `signoff run signoff/himmel_sar_core.toml` from the project root. The last line of each run is the verdict, and only
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
`make sim BENCH=offset CORNER=tt` runs one bench at one corner while you work.

`make datasheet RUN_ROOT=build/signoff RUN_NAME="..."` writes the datasheet's tables from a finished sign-off run
and redraws its plots. The plots need matplotlib (`pip install matplotlib`), which nothing else uses; give its
interpreter as `PLOT_PYTHON=...` if it is not `python3`.

## Interface

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | analog input, 0.6 V common mode, +-1.2 V differential full scale |
| `vref` | in | 1.2 V reference, decoupled on chip by about 58 pF |
| `vdd`, `vss` | supply | one 1.8 V supply (1.62 to 1.98 V) for analog and logic, decoupled on chip by about 100 pF |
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
| `xschem/` | leaf cells: `tg_sampler`, `dac_switch`, `vcm_gen`, `chopper`, `gm1`, `gm2`, `strongarm`, `dcia`, `bias`, `decap` |
| `spice/` | `comparator`, `cmp_core`, `himmel_sar`, and `cdac.spice` with the script `cdac.py` that writes it |
| `layout/` | the Magic Tcl scripts that draw `cmp_core`, `bias` and `vcm_gen`, and the picture script |
| `rtl/` | `sar_ctrl.sv` and its Yosys script |
| `flow/` | the stock OpenROAD flow's configuration, constraints, run script and timing script for `sar_ctrl` |
| `model/` | the real-number model, its runner, the block fits and the records outside CI |
| `bench/` | ngspice decks and command benches, one for each figure of the limits, and the crossings configuration |
| `scripts/`, `tests/` | spectrum, code density, line fit, gate-netlist writer, ngspice helpers, datasheet tables and plots, and their tests; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the datasheet's plots and the layout pictures |

Some leaf schematics were first typed out by short scripts that are not kept; the schematics in `xschem/` are
the source and are edited as schematics. The CDAC array is the one netlist still written by a committed script,
`spice/cdac.py`, whose output `spice/cdac.spice` says so in its first lines.

## Verification

CI (`.ci/run`) builds everything from source (netlists, CDAC, logic and layout), runs `make test`, runs
`signoff run` on both configurations in `signoff/` side by side, and prints `signoff/pending`. `offset`, `supply`
and the settling run of `levels` take every control from the `sar_ctrl` RTL, run inside ngspice through Icarus,
so the null loop is operated by the real logic. `recovery` times the comparator's controls on the synthesised
`sar_ctrl` on the kit's cells behind the converter's `clkbuf_4`, with the 100 pF decap and each top plate driven
through 150 ohm into 7.7 pF, as fast as the sampler and CDAC move it at ss. Two short runs time every control edge
at the comparator, on the cells and in Icarus; the main run takes the logic in Icarus with each edge delayed to
where the cells put it, checks every `latclk` edge and the mean of `prst`'s falls against them, and puts each
+-1 mV input 100 ns before `latclk` rises, after full scale of the other sign, five pairs a conversion over
conversions 2 to 5 with the DCIA running from the logic's reset (notes "Fold node left at the supply by a
full-scale input, under the logic's own timing" and "Recovery with the logic timed from its cells"). `supply` steps the square
wave's edge through 16 phases of the clock period in two runs, one for each edge polarity. In each run the loop
settles for 8 conversions with the first phase's wave, and every phase is then followed for two conversions and
tested in the next two, 20 decisions of +-2 mV. The `levels` bench runs the whole converter with the logic as the
kit's transistor-level cells. The `model`, `logic` and `flow` benches are described above. Four faults are
planted, each in a copy of the project:

| Fault | Patch | Must fail | CI run of commit 473fd15 |
|---|---|---|---|
| the bias start-up device feeds `nbias`, so the bias stalls at about 70 nA at ss | `tests/faults/bias_startup_stall.patch` | `startup` | failed: 160 us at ss |
| two units of the MSB wired to bit 7's bottom plate on each side | `tests/faults/cdac_msb_units_on_bit7.patch` | `sndr_typical`, the model fitted to nominal devices at tt | failed: 44.29 dB |
| the LSB register takes bit 0's decision | `tests/faults/lsb_register_early.patch` | `logic_bench` | failed: 206 failures |
| a latch input's source drawn onto `vss` | `tests/faults/latch_input_source_on_vss.patch` | LVS of `cmp_core` | failed LVS |

`startup` counts a bias that ends below 2 uA as never settled, because a stalled bias also holds still. The CDAC
fault is tried on `sndr_typical`, one nominal model run, rather than on the twelve sampled runs of `sndr`, to keep
CI within its time.

CPU time and memory in the CI run of commit c40f9df, on this 8-core machine at 2.0 GHz with nothing else running. The command
benches record the CPU of each ngspice process they start, which is the figure below. The decks are given by
ngspice's own "Total analysis time", which counts elapsed time and runs high while other runs share the cores.

| Bench | ngspice runs a corner | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `offset` (device bypass) | 10 (one a sample) | 6765 s | 7452 s | 6905 s | extracted |
| `supply` (device bypass, Gear) | 2 (one an edge polarity) | 2152 s | 2167 s | 2013 s | extracted |
| `levels` | 3 runs and 6 fits | 3809 s | 3809 s | 3550 s | schematic |
| `model` | 6 fits a sample, 4 samples (tt: and the nominal run) | 1427 s | 950 s | 805 s | extracted |
| `recovery` | 3 (two timing runs and the main run) | 601 s | 621 s | 556 s | extracted |
| `stability`, `noise`, `dcia_loop`, `startup` (analysis time) | 1 each | 30, 24, 4, 3 s | 40, 26, 9, 5 s | 19, 19, 4, 5 s | extracted (`startup`: schematic) |
| `core_recovery` (`himmel_sar_core`) | 3, as `recovery` | 538 s | 544 s | 522 s | extracted |

`flow` used 212 s and `logic` 1.7 s, and the planted faults took 252 s after the main run. The whole of `.ci/run`
took 104 minutes with a peak of 14.14 GB, and `signoff run` with all its children used 741.5 and 28.5 CPU-minutes
by `time` for the two configurations, 770 in all, against the budget of 240 ngspice CPU-minutes (pending).
`recovery` now takes about 580 CPU-seconds a corner in each configuration, against about 1,050 with its main run
on the kit's cells (note "Recovery with the logic timed from its cells"), and `supply` with Gear about a fifth less
than with the trapezoidal rule on the same machine. The same decks of `offset` took 7 to 29% more CPU a corner than in
the CI run of commit 01c5263, and `levels`' converter runs 8 to 17% more (1,468 to 1,597 s against 1,289 to
1,453 s), so the machine ran slower that day, and the run's wall time did not fall: 104 minutes against 101. The run before this
one did not finish within CI's 120 minutes on the CI machine, which ran `himmel_sar_core` 14% slower than this
machine did in the same run, and on that ratio this run would take about 119 minutes there (pending). `offset`'s
thirty samples and `levels`' converter runs, which sign-off starts after 53 minutes because it takes the benches in
the order of the limits' rows, are what is left to cut. The note "CI past its time on a slower machine" has the
earlier changes and the levers that changed figures or did not help. A command
bench starts no more ngspice runs at once than the cores it may use.

The CI run of commit 473fd15 shared the machine for its first hour with `make offset-spread` and `make
recovery-crossings`, so its wall time (128 minutes) and ngspice's analysis times ran high, and its table is not
given. By `time`, `signoff run` and its children used 693.3 and 29.9 CPU-minutes for the two configurations, 723 in
all, and the peak memory was 13.81 GB.

The short block benches are make targets outside CI, one corner a run: `make sampler-ron CORNER=ss`,
`make strongarm-margin`, `make cdac-settle CORNER=tt` and `make dcia-range CORNER=ss`. `make crossings` and
`make duty` run the crossings and the duty corners below.
