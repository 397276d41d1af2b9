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
