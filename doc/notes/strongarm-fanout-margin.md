# dec to valid margin with the real fan-out

The first `strongarm-margin` bench loaded `dec` with one D pin and `valid` with one CLK pin. In the
synthesised `sar_ctrl` (build/rtl/sar_ctrl.v after `make build`), `dec` drives 19 gate inputs (10 `mux2_1`,
6 on A1 and 4 on A0, 3 `mux2i_1`, 3 `a31oi_1`, `a21oi_1`, `o21ai_0` and `o31ai_1`) and `valid` drives 19
`dfrtp_1` clocks and the `a211o_1` of `prst`. Each bit register takes `dec` through a `mux2_1`, so the margin
that counts is at the register's D pin.

The bench now instantiates every one of those cells from the kit, adds 30 fF of route to each net, and times
the D pin after a selected `mux2_1` (90% or 10% of the supply) against `valid` at half the supply, less the
register setup (0.4, 0.2 and 0.1 ns below 1.7 V, at 1.8 V and above 1.9 V). `make strongarm-margin` runs it at
tt and at ss and ff with 1.62 and 1.98 V and -20 and 85 C, nominal and with mismatch seeds 1 to 3 (the whole
bench, delay chain included). Nominal runs decide +-1 mV; a mismatch sample decides +-15 mV, because the
latch's own offset would otherwise hold `dec` at one level.

With the first cut's `strongarm`, the nominal run at tt left 0.302 ns (working tree on commit 453653f, eight
decisions). That is no more than the 0.3 ns asked for at typical, and the slow corners lose more, so
`strongarm` has two more long-L inverters (M22 and M23, NMOS 0.42/0.6 um and PMOS 1/0.6 um like the rest of
the chain) in the delay chain of `valid`. The first cut was not run at the other corners with this bench.

## After the fix

`make strongarm-margin MARGIN_SEEDS="0 1"` on commit e566f2f (2026-12-25), four decisions a run, no wrong
capture in any run:

| Process | Supply | Temperature | Nominal | Mismatch seed 1 |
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

The least margin, 0.544 ns, is at ff, 1.98 V, -20 C. Seeds 2 and 3, which the target runs by default, were not
run. Each run takes about 55 s of CPU.
