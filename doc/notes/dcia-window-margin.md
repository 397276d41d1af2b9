# DCIA margin with the window open, hidden by a phase a turn away

`stability` took each margin as 180 degrees plus the phase at crossover, with the phase from `cph`, which starts
from the first frequency point. The DCIA amplifier's return ratio starts near +90 degrees at 1 kHz (a turn away
from -270), so its window-open phase at crossover read +218.7 degrees and its margin 398.7 degrees, which the
minimum over the five loops passed over. The same happened to the hold loop on the drawn core (411.9 degrees).
Every margin of `stability` and `dcia_loop` is now brought into -180 to 180 degrees.

## What the corrected bench shows

| Run | hold | window open | DCIA CMFB | Gm1 CMFB | Gm2 CMFB |
|---|---|---|---|---|---|
| first drawing of the core (commit bc1e6d9), tt, `signoff sim` on working tree of commit 9782081 | 56.8 | 38.7 | 83.6 | 45.3 | 61.0 |
| drawing with mirrored routes (commit 013a859), tt, same deck outside signoff | 51.9 | 28.2 | 83.4 | 44.9 | 62.3 |

So `loops_pm` is not met: the DCIA amplifier has 28 to 39 degrees with the window open, against 45 degrees. Its
phase rises from -270 degrees at low frequency, where the loop gain is above 100 dB, to about -150 degrees at
crossover (5 to 6 MHz), so the loop is conditionally stable and the margin is set near crossover by Rz, Cint and
the path through Rint into Gm2's output.

## Scan of the compensation

Single changes were tried on the extracted netlist of commit 013a859 at tt (scratch AC runs of the `stability`
and `dcia_loop` decks, 2026-12-25). Margins in degrees; `dcia_pm` is the offset loop's.

| Change | hold | window open | Gm1 CMFB | `dcia_pm` |
|---|---|---|---|---|
| none | 51.9 | 28.2 | 44.9 | 47.3 |
| C3, C4 21 to 16 um | 47.1 | 27.5 | 45.0 | 56.1 |
| C3, C4 21 to 26 um | 56.6 | 27.4 | 44.9 | 37.9 |
| C5, C6 4.65 to 6.5 um | 51.0 | 24.6 | 45.1 | 55.2 |
| Cint 22.2 to 26 um | 50.5 | 28.1 | 44.9 | 53.1 |
| Rz 150 to 100 um | 62.2 | 46.4 | 44.9 | 39.0 |
| Rz 150 to 200 um | 45.3 | 15.0 | 45.0 | 32.1 |
| Gm2 Miller capacitors 11 to 14 um | 52.2 | 39.1 | 57.7 | 47.8 |
| Gm2 Miller 14 um, Rz 125 um, C5 6.5 um | 56.0 | 42.1 | 57.8 | 49.6 |
| Gm2 Miller 14 um, C3 16 um, C5 6 um | 46.6 | 33.6 | 57.7 | 59.7 |

A lower Rz helps the window-open loop and hurts the offset loop, and a larger C5 does the opposite, so no single
knob meets both. The Gm2 Miller capacitors help every loop but slow the preamplifier. The row stays on the pending
list with its figure; a compensation that separates the two loops (for example a lead network that acts only
while the window is open) is the next step.

## Three compensation attempts on the drawn core

Each attempt below changed devices in the extracted netlist of the drawn core (commit f5084f9, whose core is that of the CI
run of commit 4acd4a4) and ran the `stability` and `dcia_loop` decks that `signoff sim` wrote for that netlist, at tt, ss and ff
(2026-12-25, scratch runs outside the repository, one thread a run). The drawing itself was not changed, so the
wiring is that of the present core. The worst of the three corners is given, in degrees, with the loop that sets it.

| Attempt | Change | Window open | `dcia_pm` | Other loops |
|---|---|---|---|---|
| none | | 28.6 (ss) | 56.8 (ff) | at least 46.4 |
| 1 | MIM across each Rz, 3, 5 and 8 um | 30.6, 33.0, 34.9 | 53.5, 48.2, 37.5 | hold 54.4 and up |
| 2 | Rz 150 to 100 kohm with C5 and C6 6 to 7 or 8 um; Rz 90 kohm with 8 or 9 um | 40.8, 37.1, 41.1, 37.5 | 51.8, 58.4, 53.9, 60.9 | at least 46.5 |
| 3 | Rz 100 or 90 kohm with the output load C3 and C4 21 to 18, 16 or 14 um | 42.2, 40.4, 44.4, 42.5 | 49.6, 51.7, 47.2, 49.0 | hold 52.5 and up |
| 3a | Gm2 Miller 11 to 14 um with Rz 100 or 120 kohm and C5 6 or 7 um | 52.9, 49.8, 43.3 | 38.8, 43.3, 50.6 | at least 54.9 |

Rz 100 kohm alone gives 44.5 deg window-open and 46.0 deg `dcia_pm`; a 1.5 times DCIA tail current without new
loads lost its operating point at tt and ss. In every family the window-open margin and the offset loop's margin
move against each other, with their sum at ss between 89 and 101 deg where 100 is needed with each above its own
limit, and no member meets both at all three corners.

The one change found that meets both raises the integrating capacitors. Rz 90 kohm with Cint 22.2 to 32 um (about
2.1 pF) gave 47.2 deg window-open and 57.2 deg `dcia_pm` at the worst corner, with every other loop at least 46.4
deg. The DCIA's integrators are 1 pF by the product's block definition, so this change was not taken. `loops_pm`
stays on the pending list with its best figure on the drawn core, 28.6 deg at ss (CI run of commit 4acd4a4).

The same decks at the three ff crossings where `dcia_pm` misses (ff with 1.62 V at -20 C and 85 C, and 1.98 V at
-20 C; `signoff sim ... --at vdd= --at temp=` on commit f5084f9) gave these worst figures over the three:

| Change | Window open | `dcia_pm` |
|---|---|---|
| none | 29.3 | 49.6 |
| Rz 100 kohm, C5 8 um | 39.6 | 51.6 |
| Rz 90 kohm, C5 9 um | 40.1 | 53.6 |
| Rz 90 kohm, Cint 32 um | 50.8 | 52.3 |

No change of the three families, nor the larger Cint, brings the offset loop to 55 deg at ff with 1.62 V. The
crossing stays on the pending list with its figure.
