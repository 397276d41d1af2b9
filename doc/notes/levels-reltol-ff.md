# Phase states skipped at ff with reltol = 3e-4

The converter runs of `levels` had been moved from reltol = 1e-4 to 3e-4, which gave the same eight codes at every
corner on the first cut (note 'Comparator benches at the default tolerance with a local step cap'). After the
circuit repairs and the on-chip decoupling, the CI run on commit 673cd22 gave 3.639 LSB of fit error at
ff_1v98_85c, against the limit of 1.5 LSB: +0.30 V converted to 640 instead of 644.

## What was seen

The first converter run at ff (four levels, the +0.30 V level last) was repeated outside signoff from the same
deck and start, once at reltol = 3e-4 and once at 1e-4, with the top plates, `dec` and `valid` saved (2026-12-25,
working tree on commit 673cd22).

| reltol | Code of +0.30 V | CPU of the run |
|---|---|---|
| 3e-4 | 640 | 638 s |
| 1e-4 | 644 | 881 s |

At 3e-4 the top-plate difference at the latch edges of that conversion was +300.8, -278.6, +11.1, -133.9, -115.8,
-106.7, -102.2 and -99.9 mV. The steps follow the binary weights (579, 290 and 145 mV) up to bit 6 and then jump to
18.1, 9.1, 4.5 and 2.3 mV, so the CDAC steps of 72.5 and 36.2 mV never happened. `valid` rose 1.4 ns after each
latch edge and `dec` was settled 1 ns before it, so the decisions were captured in time. Two phase states were
skipped, as in the note 'Whole converter at ff'.

## Cause

The skip is numerical. At 3e-4 the solver steps across the internal edges of the logic's flip-flops at ff, as it
did at the default tolerance before. The repaired comparator moves the instants at which the logic switches, and
3e-4 is no longer enough.

## Fix

The converter runs of `levels` are back at reltol = 1e-4, at about 40% more CPU a run. The lever stays recorded
as a failed one in the README's table of CPU levers.
