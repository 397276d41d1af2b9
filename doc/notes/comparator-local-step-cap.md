# Comparator benches at the default tolerance with a local step cap

The comparator benches (`offset`, `recovery`, `supply` and the settling run of `levels`) now run at the default
tolerance with a step cap of 5 ns (`tran 5n`). Where a latch decision is read, a bench-only PWL source into a 1 kohm
resistor puts a breakpoint every 50 ps from 2.5 to 6.5 ns after the falling clock edge, which holds the step near
50 ps while the StrongARM regenerates (`benchdeck.step_cap_lines`). The source touches no other node. Settling
conversions get no cap, because no bench reads their decisions. The StrongARM clock rises 2.76 to 2.86 ns after
the falling clock edge, and the latch outputs have split by 3.6 to 3.8 ns at ss and 3.1 ns at ff for a 0.1 mV
input (comparator fixture, sample 1, reltol = 1e-4, 2026-12-25, working tree on commit a1e51e5), so the window
covers the regeneration with time to spare for a slower, near-balanced decision.

## What the tolerance costs

A comparator run at reltol = 1e-4 takes about three time points a nanosecond. At the default tolerance the step
rises to the 1 ns cap between clock edges and about 150 points a cycle fall on the edges. The 5 ns cap removes most
of the points between edges. `tran 10n` stops with "time reversal ... in Icarus Shim VPI", so 5 ns is the largest
cap used. Note that `option reltol` typed at a `stop` does not act on a resumed transient, so a tighter tolerance
for one phase would need a run of its own started from the first run's state.

## Comparison runs

Every run below used one ngspice thread on this machine. The `offset` runs are at tt and used the header and cell netlist
that `signoff sim` wrote for each sample (working tree on commit a1e51e5, 2026-12-25). The present bench is the
run of commit a3b29ce (`signoff sim ... offset --corner tt --samples 2 -j 2`, same circuit). The figures are the
bisection's thresholds, so equal figures mean equal decisions; one bisection step is 0.03125 mV. Other
simulations shared the machine, so CPU figures of runs made at different times are comparable to about 20%.

| `offset`, sample 1 | CPU | raw chop 1 / chop 0 | settled chop 1 / chop 0 |
|---|---|---|---|
| present bench: reltol = 1e-4, `tran 1n` | 403 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |
| default tolerance, `tran 1n`, no cap | 237 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |
| default tolerance, `tran 1n`, cap 2 to 5 ns | 226 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |
| default tolerance, `tran 2n`, cap 2 to 5 ns | 205 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |
| default tolerance, `tran 5n`, cap 2 to 5 ns | 127 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |
| the bench: `tran 5n`, cap 2.5 to 6.5 ns, through `signoff sim` at commit 172c922 | 156 s | -3.7969 / 4.0156 mV | 0.1094 / 0.1094 mV |

| `offset`, sample 2 | CPU | raw chop 1 / chop 0 | settled chop 1 / chop 0 |
|---|---|---|---|
| present bench | 417 s | 4.0469 / -3.7969 mV | 0.1094 / 0.1094 mV |
| default tolerance, `tran 5n`, cap 2 to 5 ns | 136 s | 4.0469 / -3.7969 mV | 0.1094 / 0.1094 mV |
| the bench, through `signoff sim` at commit 172c922 | 178 s | 4.0469 / -3.7969 mV | 0.1094 / 0.1094 mV |

The bench through `signoff sim` at tt with its ten samples (commit 172c922) gave at most 0.6719 mV after settling
(sample 10) and at most 7.9844 mV raw (sample 6), in 1895 s of CPU (178 to 206 s a sample, with about nine other
simulations on the machine). The CI run of 2026-12-25 gave 0.672 mV (sample 10) and 7.98 mV (sample 6) at tt in
4188 s.

`recovery` was run through `signoff sim` at the three corners, three runs at once, with the old deck at the default
tolerance, the old deck at reltol = 1e-4 and the new deck (default tolerance, `tran 5n`, cap from 1.5 ns on the
ten counted edges, working tree on commit d30b91a). Every run decided 1 0 1 0 1 1 0 1 0 1, the expected signs, and so 0 wrong of 10.

| `recovery` CPU (analysis) | tt | ss | ff |
|---|---|---|---|
| old deck, default tolerance, `tran 1n` | 56 s | 55 s | 49 s |
| old deck, reltol = 1e-4, `tran 1n` | 102 s | 116 s | 94 s |
| new deck | 42 s | 44 s | 38 s |
| the bench (cap from 2.5 ns) at commit 172c922, beside nine other simulations | 62 s | | |

`supply` with the cap on its 20 decisions and `tran 5n` gave 0 wrong of 320 at every corner, 16 runs one at a
time. The CI run of 2026-12-25 gave 0 wrong of 320 at each corner with the default tolerance and `tran 1n`. Every
decision of these runs has the sign of its input, so the decisions are the same.

| `supply` CPU | tt | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|
| CI run of 2026-12-25 (commit d77dcb0) | 1073 s | 1105 s | 1020 s |
| cap from 1.5 ns, outside signoff (working tree on commit cd1bc91) | 793 s | | |
| cap from 2.5 ns, outside signoff (working tree on commit d30b91a) | | 809 s | |
| the bench through `signoff sim` (tt at commit 172c922, ff at commit 8ada3b2) | 938 s | | 794 s |

The `signoff sim` run at tt shared the machine with nine other simulations.

Device bypass (`.option bypass=1`) was tried on `offset` sample 1 at tt: 142 s against 156 s for the same bench
without it, with the settled chop 1 threshold at 0.1406 mV instead of 0.1094 mV, one bisection step away. It is
not used.

## The settling run of `levels`

The settling run decides nothing that the row reads; what the converter takes from it is its state. At
ff_1v98_85c the settling deck at reltol = 1e-4 (358 s) and at the default tolerance with `tran 5n` (120 s) put
every slow node within 0.118 mV of each other 2 ns before the next null window, and the aux gates within
0.011 mV. Over all 104 nodes that the converter starts from, the largest difference was 0.356 mV, on the
StrongARM tail (2026-12-25, commit 172c922, outside signoff on the header that `signoff sim`
writes).

## The whole converter

The whole-converter runs need a tight tolerance. At ff with the first two levels (-1.05 and +0.95 V, 2026-12-25,
working tree on commit a1e51e5 with the settled start of the note 'Whole converter started away from the settled
loop'), reltol = 1e-4 gave codes 45 and 933, the default tolerance 28 and 509, and the default tolerance with the
local step cap after every clock edge (200 ps from 0.5 to 3 ns after each rising edge, 100 ps from 1.5 to 8 ns
after each falling edge) gave 0 and 0. A converter run takes about 470 time points a clock cycle at ff, nearly all
of them in the 10 ns after each clock edge, where the supply node rings at about 2.3 GHz with up to 40 mV for about
5 ns through the bench's 0.5 ohm and 2 nH. The step there is about 20 ps, so neither the tolerance between edges nor
the step cap sets the cost.

| Converter, ff, levels -1.05 and +0.95 V | CPU | codes |
|---|---|---|
| reltol = 1e-4, `tran 1n` | 570 s | 45, 933 |
| reltol = 1e-4, `tran 5n`, `bypass=1` | 498 s | 45, 933 |
| reltol = 2e-4, `tran 5n` | 480 s | 45, 933 |
| reltol = 3e-4, `tran 5n` | 434 s | 45, 933 |
| default tolerance, `tran 5n` | 270 s | 28, 509 |
| default tolerance, `tran 5n`, step cap after every clock edge | 410 s | 0, 0 |

The converter keeps a tight tolerance with `tran 5n`. What changed first is the start: with every node of the
comparator given by `.ic`, the operating point took 12 s at ff, so the eight levels go to two runs of four instead
of four runs of two. `levels` at reltol = 1e-4 through `signoff sim` (2026-12-25, commit 6c6c5a2) gave at tt codes
48, 930, 343, 643, 203, 683, 446 and 753, a fit error of 1.064 LSB, a gain error of +3.245% and 303.4 uW, in
2569 s of CPU (settling run and two converter runs of 1650 MB each). The CI run of 2026-12-25 gave 1.064 LSB,
+3.2% and 304 uW at tt in 3644 s. At ss_1v62_m20c (commit 172c922) the bench took 3164 s (CI: 4012 s) and at ff_1v98_85c 2309 s
(CI: 3462 s); the codes are in the note 'Whole converter started away from the settled loop'.

The converter then went to reltol = 3e-4, after all eight levels gave the same codes as at 1e-4 at every corner
(2026-12-25, working tree on commit 654deb2 with only the tolerance changed, outside signoff on the header that
`signoff sim` writes; one converter run at a time at tt and ff, two at ss).

| `levels`, all eight codes | tt | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|
| reltol = 1e-4: CPU | 2569 s | 3164 s | 2309 s |
| reltol = 3e-4: CPU | 2149 s | 2278 s | 2127 s |
| reltol = 3e-4: codes, fit error | same, 1.064 LSB | same, 0.708 LSB | same, 1.194 LSB |

`levels` as committed, through `signoff sim` at tt (2026-12-25, commit fd0430d), gave the same eight codes,
1.064 LSB, +3.245% and 303.5 uW, every slow node within 0.006 mV of its settled value, in 2273 s of CPU with both
converter runs at once.
