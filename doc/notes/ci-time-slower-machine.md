# CI past its time on a slower machine

The CI run of the commit that added `reset_levels` did not finish within CI's 120 minutes. The machine this work
now runs on has 8 cores at 2.0 GHz, and every bench costs 2.5 to 3.5 times the CPU it took in the CI run of commit
9168dbe. The CI machine is taken to be of the same kind, since that run timed out. An interrupted local CI run of commit af7f3d3, with other simulations beside it, gave 680 to 770
CPU-seconds an `offset` sample (209 to 234 s in the run of 9168dbe), 5549 to 7449 s of `supply` a corner (1575 to
2019 s), and 3819 to 4098 s of `levels` a corner (1637 to 1705 s). A cut of the recovery deck to its first two
conversions took 45.5 s of CPU, where the run of 9168dbe spent about 8 s a conversion on the whole deck.
`reset_levels` added two runs of six whole-converter conversions, 5397 CPU-seconds at ff, which sign-off starts
last because its rows follow the locked ones. At this speed the whole run needs more than 120 minutes on 8 cores.

## What was changed

| Change | Runs that show it | Effect |
|---|---|---|
| `supply` runs each edge polarity as one run: the loop settles for 8 conversions with the first phase's wave, then each of the eight phases is followed for two conversions and tested in two, in the chopper states it had as a run of its own | `signoff sim ... supply` on commit 94aacc0 with the change, 2026-12-26 | 0 wrong decisions of 320 at tt, ss and ff, as before; 2232, 2622 and 1951 CPU-seconds a corner against 6298, 7449 and 5549 s |
| device bypass (`.option bypass=1`) in the `supply` deck | the same runs (tt and ff with it, ss without) | a two-conversion cut of the recovery deck took 31.7 s against 45.5 s |
| device bypass in the `offset` deck | the local CI run of commit 8a78dc4 against the CI run of af7f3d3, all 30 samples | 541 to 703 CPU-seconds a sample, against 739 to 867 s in the 14 samples that the stopped run of commit 6550242 finished without it; 113 of the 120 thresholds the same and 7 one bisection step (0.0625 mV) away, five at tt (four of them settled thresholds) and two raw ones at ss; the worst settled offset at tt fell from 0.531 to 0.469 mV, those at ss and ff are the same |
| `levels` fits the model's blocks beside its settling and converter runs | | the fits leave the bench's critical path |
| `reset_levels` runs outside CI (`make reset-levels`, `bench/reset_levels.toml`) | | about 90 CPU-minutes and a last-started pair of 45-minute runs out of CI |
| the planted CDAC fault is tried on `sndr_typical`, the model at tt with nominal devices | | one model run instead of twelve after the main run |
| `.ci/run` signs off `himmel_sar` and `himmel_sar_core` side by side | | the core's DRC, LVS and recovery use cores that the long run leaves free |

## Levers that changed figures or did not help

Device bypass in `offset` is a change of the bench and not a speed-up that keeps every figure, because it moved
seven thresholds. It was taken because the local CI run of commit 6550242, without it, had finished 14 of its 30
`offset` samples at 739 to 867 CPU-seconds each after 31 minutes, on course for about 110 minutes in all, too close
to the 120 allowed; that run was stopped there. In the whole converter at reltol = 1e-4 bypass was slower: in
240 CPU-seconds from the same start it simulated 0.40 us against 0.61 us without it. Holding the step near 50 ps
for 6.5 ns after every clock edge at the default tolerance, in place of reltol = 1e-4, simulated 2.9 us of the
reset-start run at ff in 1330 s, about half the rate of the present deck. The 100 pF decap on the fixture's supply took about a fifth off an `offset` sample, but it moved
sample 1's raw offset at ss from +0.34 and +1.34 mV to +3.53 and -4.91 mV and its settled offset to -0.41 and
-0.66 mV, so the comparator benches' supply network changes their figures by millivolts. That is a question
about the benches' environment, not a speed-up, and it is left open (pending).
