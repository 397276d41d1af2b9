# Offset loop and Gm1 CMFB margins lost on the drawn core

When the benches first simulated the extracted core (commit ca335ca, `signoff sim signoff/himmel_sar.toml dcia_loop stability`), the offset loop's margin `dcia_pm` fell to 52.1 deg at tt and 52.9 deg at ss_1v62_m20c, against at least 55 deg and 59.7 deg on the schematic. The Gm1 CMFB margin `gm1_cmfb_pm` was 45.1 deg at tt and 44.1 deg at ss, against at least 45 deg.

## Cause

Scratch AC runs of the dcia_loop deck, with the wiring capacitors of chosen nets deleted from the extracted netlist, put most of the lost offset-loop margin on auxp and auxn (+5.7 deg without their wiring) and on the DCIA's gate nodes gp and gn (+3.7 deg). On ca335ca auxp and auxn had 159.7 and 159.3 fF of wiring. Of that, 30.2 fF was auxp-to-auxn coupling, because the two ran on neighbouring tracks for 271 um along the core's bottom channel. A differential coupling counts about twice in this loop.

The same kind of runs on the stability deck at tt (working tree on commit a2be6b8, with the first routing changes) showed that the Gm1 CMFB loop is set by Gm1's own CMFB load nodes, not by its outputs:

| Wiring deleted | `gm1_cmfb_pm` (deg) |
|---|---|
| none | 45.7 |
| cmfb | 51.0 |
| cma | 47.2 |
| cs1, cs2 and cmref | 47.1 |
| fap and fan | 46.9 |
| g1p and g1n | 43.2 |

cmfb and cma (38.2 and 39.7 fF on ca335ca) ran on three channels each, out to risers at the edges of Gm1, although their devices sit within 20 um of the axis. Capacitance on g1p and g1n helps this loop, so it must not be cut to gain offset-loop margin. Deleting it gave only +0.3 deg of `dcia_pm`.

## Fix

C5 and C6 across Rint are now 6.0 x 6.0 um (72 fF). With Rint they put the lead zero near 6.5 MHz, against about 11 MHz at 4.65 um. In the core's bottom channel each half of the aux and Gm1 output pairs now has a ground shield between it and its partner, with an empty track on either side of it. Inside the DCIA the halves of auxp and auxn, and of gp and gn, are split by a shield wherever they shared a neighbourhood. A ground riser separates the auxp riser from op. In Gm2 the ground risers stand between the inputs and the outputs. In Gm1 they stand between the top-source risers and the outputs. Gm1's cmfb and cma now use short jumps beside M36 and past the top sources instead of risers, and their tracks no longer run next to each other.

| Net (fF) | ca335ca | 7bb54a7 |
|---|---|---|
| auxp / auxn | 159.7 / 159.3 | 147.1 / 146.1 |
| auxp to auxn | 30.2 | 3.2 |
| DCIA gp / gn | 34.4 / 34.3 | 37.6 / 37.6 |
| DCIA gp to gn | 4.1 | 0.6 |
| g1p / g1n | 68.7 / 69.6 | 72.5 / 72.6 |
| Gm1 cmfb / cma | 38.2 / 39.7 | 24.2 / 13.9 |

The fold and top nodes lost up to 0.15 fF of wiring each, except tbn, which gained 0.02 fF. Every clock's coupling to the two halves of a pair still agrees within 0.13 fF. The core's wiring is 3,608 fF and its area 76,546 um2.

`signoff sim signoff/himmel_sar.toml dcia_loop stability --corner C` on commit 7bb54a7 (2026-12-25) gave these margins in degrees:

| Margin | tt | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|
| `dcia_pm` | 60.3 | 60.9 | 56.8 |
| `gm1_cmfb_pm` | 47.3 | 46.4 | 61.5 |
| DCIA hold | 53.0 | 49.9 | 54.9 |
| DCIA window open | 30.4 | 28.6 | 30.7 |
| DCIA CMFB | 83.7 | 107.5 | 75.3 |
| Gm2 CMFB | 64.1 | 61.2 | 83.7 |

On the same commit `signoff run signoff/himmel_sar_core.toml` ended SIGNOFF PASS with 0 wrong decisions in `core_recovery` at all three corners. `noise` at tt gave `loop_factor` 0.430 and `comparator_uv` 99.4 uV. The window-open margin is still below 45 deg and remains an open item.
