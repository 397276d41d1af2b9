# Timing of dec against valid in the logic's flow

`sar_ctrl` goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from `rtl/sar_ctrl.sv` as it
stands, with the slang front end. `flow/run.sh` runs it in an empty folder (`build/flow`, or the bench's own
folder under signoff) on at most two cores, with CORNERS = slow fast (`ss_100C_1v60` and `ff_n40C_1v95`) and a
hold margin of 0.1 ns. KLayout's DRC runs from a copy of the platform's deck set to one thread. You start it with
`make flow`, or as the signoff bench `flow`, which then times the routed netlist with its SPEF in one OpenSTA
session for each corner (`flow/timing.tcl`). The 5% derate, early and late on cells and nets, is part of
`flow/constraint.sdc`, so the flow repairs against it too.

| Figure | Meaning |
|---|---|
| `violations` | router violations left after detailed routing, antenna violations and KLayout DRC markers |
| `setup_slack_ns`, `hold_slack_ns` | worst of the slow and the fast corner, recovery and removal included |
| `dec_slack_ns` | worst setup slack from the `dec` port to a bit register's D pin |
| `*_slow_ns`, `*_fast_ns`, `*_cold_ns` | the same at each corner; cold is `ss_n40C_1v60`, outside the worst |
| `dec_pin_ff`, `dec_wire_ff`, `valid_pin_ff`, `valid_wire_ff` | routed loads on the latch outputs, slow library |

The bench fails when a report is missing or unreadable, when a loaded net has no parasitics, when OpenSTA finds
an unconstrained endpoint or an unclocked register, and when the routed loads on `dec` or `valid` differ from the
synthesised ones.

## How dec is timed

`valid` is a clock on its own port, with the period of `clk`, rising the latch delay after the falling edge of
`clk` and falling the reset delay after its rising edge. A bit register captures `dec` on the `valid` edge that
follows the decision by the lead, so the maximum input delay of `dec` is the period less the lead, counted from
the edge before. Its minimum input delay is the period less the longest lead, because `dec` moves next one lead
ahead of the next edge. Hold on `dec` therefore has most of a period, and hold repair never acts on its fan-out.

The flow keeps the latch outputs as the margin bench loads them. `dec`, `valid` and the cell on `dec` are
dont-touch from the floorplan on, and the clock tree is built on `clk` alone, so `valid` drives its 19 registers
and the `a211o_1` of `prst` directly. A repair that would reach `dec` stops the flow with ODB-0373 instead of
buffering it. That was seen once, at clock tree synthesis with an interim lead of 1.0 ns at the slow corner
(-0.280 ns on `dn[4]`).

## Lead, slews and delays

The leads come from `make strongarm-margin`, which now prints the lead of `dec` before `valid` at the latch
outputs (50% to 50%), their 20-80% edges and the delays of `valid` after the latch clock. All 36 runs on the
working tree of commit f5084f9 (2026-12-25) captured every decision, and the D-pin margins equal the README's:

| Process | Supply | Temperature | Least lead, seeds 0 to 3 | Slowest `dec` edge |
|---|---|---|---|---|
| tt | 1.8 V | 27 C | 1.137 ns | 0.575 ns |
| ss | 1.62 V | -20 C | 1.562 ns | 0.829 ns |
| ss | 1.62 V | 85 C | 1.718 ns | 0.728 ns |
| ss | 1.98 V | -20 C | 0.953 ns | 0.567 ns |
| ss | 1.98 V | 85 C | 1.191 ns | 0.557 ns |
| ff | 1.62 V | -20 C | 1.240 ns | 0.640 ns |
| ff | 1.62 V | 85 C | 1.331 ns | 0.589 ns |
| ff | 1.98 V | -20 C | 0.768 ns | 0.478 ns |
| ff | 1.98 V | 85 C | 0.936 ns | 0.475 ns |

The latch and the logic share one supply, so each corner takes the runs of its own process at its own supply:
the slow corner the ss runs at 1.62 V, the fast corner the ff runs at 1.98 V. With the least lead of all runs
(0.767 ns) at the slow corner, the `dec` path misses by 0.654 ns, a pairing of a fast latch with slow logic
that the chip never sees.

In the routed design, `valid` carries 25.3 fF of wire and `dec` 0.6 fF, against the 30 fF of route that the
bench puts on each. The wire of `valid` is the smaller, so ss 1.62 V -20 C and ff 1.98 V -20 C were rerun with
`MARGIN_ROUTE="dec_route=30f valid_route=25.3f"` (seeds 0 to 3, working tree on commit 56993f7). The least lead
fell to 1.541 ns and 0.755 ns, and these are the leads in the SDC. The route from the comparator to the logic
only adds to `valid`, so they are lower bounds. `dec` is lighter in the routed design than in the bench, because
synthesis puts a `buf_6` on the port, and a lighter `dec` only makes the lead longer.

## Results

`signoff sim signoff/himmel_sar.toml flow` on 2026-12-25, working tree on commit 56993f7 with the SDC above, in
103 s of CPU and 102 s of wall time on the one core that signoff gave it:

| Corner | Library | Setup | Hold | `dec` to D |
|---|---|---|---|---|
| slow | `ss_100C_1v60` | 0.120 ns | 0.250 ns | 0.120 ns |
| fast | `ff_n40C_1v95` | 0.273 ns | 0.151 ns | 0.273 ns |
| cold | `ss_n40C_1v60` | -0.201 ns | 0.084 ns | -0.201 ns |

There were no router, antenna or DRC violations. The worst setup path at every corner is `dec` through the port
buffer and a `mux2_2` into a bit register. The worst hold path is the removal of `rst_n`, on which the flow puts
one `dlygate4sd3_1`.

At -40 C the slow library is slower on this path than at 100 C, and the `dec` path misses there. The ss runs of
the latch reach only -20 C, and no library lies at -20 C, so the miss stands as found. The flow cannot close it.
With `ss_n40C_1v60` as its slow corner and repair limited to sizing, it upsized the port buffer to `buf_16` and
left -0.143 ns. The path needs a longer lead, which the comparator gives with more delay on `valid`.

The latch was also run at the cold library's own temperature, `make strongarm-margin MARGIN_RUNS="ss:1.60:-40
ss:1.62:-20" MARGIN_SEEDS="0 1 2 3" MARGIN_ROUTE="dec_route=30f valid_route=25.3f"` on commit 9943829
(2026-12-25, 400 s of CPU). At 1.60 V and -40 C the least lead was 1.573 ns and the least D-pin margin of the
transistor bench 0.700 ns, with no wrong capture, against 1.541 ns and 0.708 ns at 1.62 V and -20 C. The valid
delay chain slows with the logic, so the lead grows by only 0.03 ns and the cold path would still miss by about
0.17 ns in OpenSTA. The transistor bench keeps 0.7 ns at the D pin because it simulates the netlist of
`rtl/synth.ys`, in which `dec` drives its multiplexers directly; the flow's own synthesis puts a `buf_6` on the
port. The miss stays open, with its figure, on the pending list. Two changes were not built in this round: two
more inverters in the `valid` delay of `strongarm`, which would change the drawn core, and bit registers that
take `dec` on their D pins without a multiplexer.

A third run set `ABC_AREA = 1` in the flow's configuration (working tree on commit 9943829, 2026-12-25, scratch
change), so that synthesis would map `dec` onto its multiplexers without the port buffer. The flow stopped at
placement with ODB-0373, because repair then tried to buffer `valid`, which is dont-touch. So three attempts are
recorded (the flow's sizing with the cold library, the lead at -40 C, area mapping), and the path stays open.
