# CI above its CPU budget with the drawn core

The whole `.ci/run` must stay within 240 ngspice CPU-minutes (aim 180). It does not. The run on a fresh clone of
commit 4acd4a4 (2026-12-25, 8 cores, with other simulations running beside it at low priority) took 45.6 minutes
and 12.18 GB of peak memory, and `signoff run` with all its children used 311.6 CPU-minutes by `time` (317.7 with
the core's configuration). The ngspice logs add up to 447.8 minutes of analysis time for `himmel_sar` and 5.3 for
`himmel_sar_core`; that figure runs high on a loaded machine, because the command benches' own process CPU (from
`wait4`) is 25 to 30% lower than the analysis time in the same logs (`levels` at tt: 1806 s against 2582 s).

| Bench | Runs a corner | tt | ss | ff | Before the drawn core (CI run on commit 673cd22, three corners) |
|---|---|---|---|---|---|
| `supply` | 16 | 3501 s | 3932 s | 3235 s | 5387 s |
| `offset` | 10 | 2724 s | 2588 s | 2787 s | 5698 s |
| `levels` | 3 | 2582 s | 2579 s | 2514 s | 4575 s (converter runs at reltol 3e-4) |
| `recovery` | 1 | 101 s | 116 s | 124 s | 178 s |

## What sets it

Three attempts are recorded. The first cut's levers (local step cap, `tran 5n`, the converter started from the
settled comparator, four levels a run) brought the schematic run from about 456 to 264 analysis-minutes (note
'Comparator benches at the default tolerance with a local step cap'). Gear integration took about 12% off an
`offset` sample (note 'Gear integration in the offset bench'). reltol = 3e-4 in the converter runs saved about 20%
of `levels` and was taken back, because it skipped logic states at ff (note 'Phase states skipped at ff with reltol
= 3e-4').

The drawn core doubled `supply`: its 16 edge phases each let the loop settle for 32 conversions with the square
wave present and then read 20 decisions, and the extracted core adds 1,203 wiring capacitors on its 146 nets,
which the solver pays at every time point. `offset` is set by its ten samples, each 72 us of transient with
millivolt bisection. The budget would need `supply` to share its settling between phases (one run with the wave
stepped through its phases) and `offset` to read both chopper states in one search; neither was built in this
round.

## With the model, the logic and the flow

The CI run of commit 9168dbe (2026-12-25, fresh clone, 8 cores with nothing else running) took 51.6 minutes and
14.59 GB of peak memory, and `signoff run` with its children used 332 CPU-minutes by `time`. The command benches'
own ngspice processes used 6661 s (`offset`), 5324 s (`supply`), 5032 s (`levels`, its model fits included) and
1165 s (`model`), and the planted CDAC fault reran `model` for 891 s. ngspice's "Total analysis time" of the same
runs adds up to 481 minutes: it counts elapsed time, which ran about twice the process CPU while three corners ran
side by side, so it is not a CPU figure. The model's block fits took 67 to 114 CPU-seconds a sample, against the
plan's one minute; they, the fits in `levels` and the fault's rerun add about 40 CPU-minutes to the run of commit
4acd4a4.
