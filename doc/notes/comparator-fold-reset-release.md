# Unchopped offset from the fold reset's release

The fold reset is two stacks of lvt NMOS, each a device on `prst` in series with one on `latclk` (M40 to M43 in Gm1,
W = 0.5 um and L = 0.15 um each), across the fold nodes `fap` and `fan` ahead of the fold chopper. They conduct from
the decision, when `valid` raises `prst`, until `latclk` falls at the next rising clock edge. In the offset bench at
ss, `latclk` falls 2.4 ns after the clock's edge, `valid` 4.3 ns later as the latch resets, and `prst` 2.4 ns after
`valid`, so the fold nodes are free for 6.7 ns before the outputs of both stages leave their reset (on the kit's
cells `prst` falls 6.8 ns after the clock edge starts). A full-scale input therefore cannot leave a fold node at the
supply for the next decision, and the fold nodes are at their operating point before the outputs begin to move.

## Fault

The first fold reset, a single M40 on `prst` between the cascode sources `fbp` and `fbn`, opened together with
the output resets. A run against commit 94aec2d with the devices in the converter's order, reported with the
issue, had one draw at ss settle at +0.97 and +1.28 mV against the 1.0 mV limit, and +0.78 and +0.97 mV with
M40's gate held at `vss`. `make offset-spread` runs `offset`
with the converter's 100 pF decap on thirty samples at ss_1v62_m20c, then the three worst again with the fold
reset's prst devices held at `vss` (`bench/offset_reset_share.py`).

On commit 94aec2d's circuit (2026-12-27, with this bench) the row missed: the worst sample settled at 1.344 mV
(sample 28), two of the thirty exceeded 1.0 mV, and the standard deviation of the sixty settled states was
0.437 mV. The three worst, run again with M40's gate at `vss`, show M40's share and that sample 28 misses even
without it:

| Sample | Settled, chopper high / low | Half-sum | M40 off: chopper high / low | Half-sum |
|---|---|---|---|---|
| 28 | -1.344 / -0.844 mV | -1.094 mV | -1.031 / -0.531 mV | -0.781 mV |
| 21 | -1.031 / -0.406 mV | -0.719 mV | -0.844 / -0.219 mV | -0.531 mV |
| 1 | -0.969 / -0.719 mV | -0.844 mV | -0.781 / -0.531 mV | -0.656 mV |

In all three M40 enlarged the half-sum, by 29 to 40% of its value without M40.

## Cause

Scratch decks of the raw search alone (the DCIA held in reset, conversions 1 and 2, the same header, cell netlist
and seed as samples 1 and 5 of an `offset` run at ss on commit 94aec2d) reproduce the bench's raw thresholds to
the step. Each variant below changes only the fold reset's lines; ideal switches and resistors take no mismatch
draw, so every transistor keeps its own.

| Fold reset (half-sum of the raw thresholds, mV) | sample 1 | sample 5 |
|---|---|---|
| M40 on `prst` across `fbp` and `fbn`, as built | -1.031 | +0.719 |
| M40's gate at `vss` | -0.781 | +0.531 |
| M40 on `prst` across `fap` and `fan`, before the fold chopper | -1.031 (settled -0.969 and -0.656) | +0.688 (settled +0.281 and +0.906) |
| M40 on `valid` | -0.906 | +0.656 |
| M40 on `prst` in series with an ideal switch on `latclk` | -0.844 | +0.625 |
| M40 on `prst` in series with 50 kohm | -0.906 | +0.594 |
| M40 on `prst` in series with 150 kohm | -0.844 | +0.563 |

Where the switch stands makes no difference (sample 1 the same to the step, sample 5 one step apart), so its own
charge is not the cause. What matters is how long before
the outputs' release the fold nodes are let go, and how hard they are held. Released at `latclk`'s fall, 6.7 ns
before `prst`, they keep 0.06 to 0.09 mV of M40's 0.19 to 0.25 mV. A likely mechanism is that a fold node held to
the last instant has to take the pair's differential current back into its cascode while the outputs begin to
integrate, so the signal reaches the latch with less gain than the parts of the half-sum that enter after the fold
nodes; these runs do not separate it. An ideal short of the top nodes on `prst` beside M40, across `tap` and `tan`
or `tbp` and `tbn`, moved both samples the same way, by -0.16 to -0.31 mV, and was not pursued. The series
resistor needs 150 kohm a side in Gm1's rows, and `valid` falls only 2.4 ns before `prst`.

## Fix

The stacks use two controls already at the core, so neither the logic nor its flow changes, and Gm1 takes `latclk`
as a new input. Two stacks of 0.5 um devices conduct half of what the single 1 um M40 did, over the 75 ns or more
from the decision to the clock edge. They stand before the fold chopper, so any mismatch of their charge at the
release is chopped and nulled with the rest.

In the drawing the stacks sit in the sink row, on either side of the sinks M23 and M24 and mirrored about Gm1's
axis, with the middle nodes `fm1` and `fm2` on two new tracks beside `fap` and `fan` and the gates on `prst` and a
new `latclk` track over the row. The cascode row loses M40's two halves. The core grew from 320.2 x 241.6 um to
331.3 x 241.6 um. DRC, LVS and extraction pass (`signoff run signoff/himmel_sar_core.toml --only drc,lvs,pex`).

## Runs after the fix

`make offset-spread` on the working tree of commit 473fd15 (2026-12-27, sharing the machine with the CI run of
that commit) met the row: the worst of the thirty samples settled at 0.969 mV (sample 10, +0.781 and +0.969 mV),
and the standard deviation of the sixty settled states was 0.393 mV, against 0.437 mV before. The new devices give
every sample another draw, so the two runs compare as spreads and not sample by sample. The three worst, again
with the stacks' `prst` gates at `vss`:

| Sample | Settled, chopper high / low | Half-sum | Stacks off: chopper high / low | Half-sum |
|---|---|---|---|---|
| 10 | +0.781 / +0.969 mV | +0.875 mV | +0.719 / +0.969 mV | +0.844 mV |
| 21 | -0.906 / -0.781 mV | -0.844 mV | -0.906 / -0.719 mV | -0.812 mV |
| 3 | -0.531 / -0.781 mV | -0.656 mV | -0.531 / -0.906 mV | -0.719 mV |

The stacks move the half-sum by 0.03 to 0.06 mV, one or two steps of the search, toward zero on one sample and
away from it on two, where M40 moved it by 0.19 to 0.31 mV away from zero. Sample 10 meets the limit by 0.031 mV,
one step, so the row holds with no margin; the standard deviation puts 1.0 mV at 2.5 of them, against the review's
four (pending row offset_margin).

`recovery` at ss gave 0 wrong of 20, with the weakest preamplifier output on the input's side at 27.8 mV, and
`make recovery-crossings` gave 0 wrong of 20 at all twelve crossings (README, "Crossings and clock duty").

The CI run of commit 473fd15 ended with exit 0 (`himmel_sar` SIGNOFF OPEN on `loops_pm` alone, `himmel_sar_core`
SIGNOFF PASS). `offset` settled at worst at 0.719, 0.969 and 0.656 mV at tt, ss and ff
(sample 10 at each), and `recovery` gave 0 wrong at every corner in both configurations, with the weakest
preamplifier output at 35.9, 27.8 and 44.4 mV (`himmel_sar`) and 35.8, 27.0 and 45.0 mV (`himmel_sar_core`).
`dcia_pm` was 59.9, 59.6 and 56.5 deg, and `loops_pm` stayed at 29.3 deg at worst.

## What else moved

The fold reset no longer conducts in phase 1, when `prst` is high with the latch disabled. The top plates then
see the fold nodes swing with the sampled input, as before M40, and the model's AC fit of the top-plate
parasitic, which holds `prst` high and `latclk` low, takes that parasitic again. In the CI run of commit 473fd15
the model's worst SNDR was 57.17, 58.05 and 59.51 dB at tt, ss and ff, against 60.72, 59.53 and 61.00 dB with M40
alone, so the 56 dB row holds and the 58 dB stretch misses at tt (pending row sndr_stretch). Holding the fold
nodes through phase 1 as well would need a control from the logic that also ends at the clock edge there.

The decap sits after every other device in `offset`'s deck, so the samples keep the draws of the bench without
it. On commit 94aec2d samples 1 to 5 with the decap gave the same four thresholds as without it, but one state of
sample 2 one step apart (-0.594 against -0.656 mV). On commit 473fd15 the ten samples of CI at ss gave the same
as the first ten of the thirty, but one threshold each of samples 1, 4, 7 and 10 one step apart. The millivolts
that the decap moved in an earlier scratch run came from a deck that placed it ahead of the core, which gave every
device another draw, so the benches without the decap are not pending on it any more.
