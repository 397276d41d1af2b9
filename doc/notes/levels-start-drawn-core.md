# Converter start on the drawn core moves the DCIA's common mode

`levels` starts the whole converter from the settled comparator bench and exits non-zero when any of the DCIA's
six slow nodes (`sp`, `sn`, `zp`, `zn` and the aux gates) reaches its first null window more than 2 mV from its
settled value. On the schematic core the start is within 0.13 mV at every corner. On the drawn core it is not.

## What was seen

Deviations at the first null window in mV, from `signoff sim` of `levels` (2026-12-25). The runs on commit
7bb54a7 stopped each converter run at 0.35 us in a scratch copy of the bench, so only the start was simulated;
the run on ca335ca was the whole bench.

| Drawing, corner | `sp` | `sn` | `zp` | `zn` | `auxp` | `auxn` |
|---|---|---|---|---|---|---|
| ca335ca, tt | -1.906 | -1.844 | -2.111 | -1.997 | -2.236 | -2.105 |
| 7bb54a7, tt | -1.844 | -1.780 | -2.054 | -1.934 | -2.208 | -2.077 |
| 7bb54a7, ss_1v62_m20c | -0.612 | -0.544 | -0.691 | -0.572 | -1.052 | -0.891 |
| 7bb54a7, ff_1v98_85c | -2.934 | -2.858 | -3.287 | -3.140 | -2.846 | -2.713 |

The two sides of each pair move together, within 0.16 mV of each other, so the loop's differential state starts
where it settled and the codes are not affected: the whole bench on ca335ca at tt gave codes 40, 937, 340, 645,
198, 685, 445 and 757, 1.03 LSB from their line. The deviation is the same for a first level of -1.05 V and of
-0.7 V (-1.906 and -1.914 mV on `sp`), so it does not come from the input. In a probed copy of the converter run
at tt the aux gates fell by 1.6 mV during the logic's reset and moved again at r0. Over the next two conversions
the same nodes moved by a further +5 and -0.6 mV, with `vcm` 9 mV above its start while the CDAC switched.

## What was tried

Each change was run on the settling deck or the converter start at the corner named, outside signoff.

| Change | Corner | Effect on the deviation |
|---|---|---|
| the converter's 100 pF decoupling added to the settling deck | tt | settled values moved by 0.03 mV |
| 40 fF on `valid` and 44 fF on `dec` in the settling deck | tt | 0.01 mV |
| `vcm` 1 mV lower in the settling deck | tt | 0.03 mV |
| the preamplifier held in reset while the logic is in reset (`in_phase1` reset to 1) | ff, tt | none |

## State

The cause is not found. `levels` runs on the comparator's schematic until it is, and the drawn core's start stays
on the pending list with its figures. The comparator benches (`offset`, `recovery`, `supply`, `noise`,
`stability`, `dcia_loop`) simulate the drawn core.
