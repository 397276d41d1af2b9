# DCIA offset in the unchopped offset

The settled offset of the comparator is its unchopped part, the half-sum of the two chopper states, because
the loop nulls the half-difference. With the aux pair at twice its first gm (commit 453653f), `signoff sim` of
`offset` at ss_1v62_m20c on 2026-12-25 gave a worst settled offset of 0.906 mV (sample 10) and a standard
deviation of 0.469 mV over the twenty settled states, against 0.25 mV for four standard deviations inside
the 1.0 mV limit. The half-difference was within 0.031 mV in every sample.

## Cause

The DCIA amplifier is chopped, so in hold its output follows Cint plus its own offset with the sign of the
chopper state. The aux pair sits inside Gm1's chopped region, and the top chopper flips with the same `chop`,
so an aux difference that alternates with the state becomes an offset of fixed sign at the input, about the
DCIA's offset times the aux pair's gm over Gm1's. The loop integrates the demodulated preamplifier output and
cannot null it. With the DCIA held in reset the same offset appears, which is why `raw_sum_mv` and
`settled_sum_mv` agree.

For each of the ten samples at ss the parts were taken from scratch decks built from the same netlist and
seed, so every device keeps its draw (the raw search of sample 1 gave -1.094 and 2.219 mV, as in the
`signoff` run): the DCIA's output offset from an operating point with its integrators reset, Gm2's input
offset from a DC sweep of its inputs with Gm1 disconnected, and the latch offset from a bisection with its
inputs driven. A least-squares fit of the settled half-sum on the first six samples gave

| Part | Spread over samples | Weight | Share of the half-sum |
|---|---|---|---|
| DCIA output offset | 5.08 mV (60 draws) | -0.106 | 0.54 mV |
| Gm2 input offset | about 1.8 mV | 0.046 | 0.08 mV |
| latch offset | about 2.6 mV | 0.018 | 0.05 mV |

and predicted the six half-sums within 0.05 mV. The DCIA's weight is close to the aux pair's gm over Gm1's at
ss (0.115 from `make dcia-range`), so on the first cut, with half that aux gm, the same DCIA gave about
0.28 mV, most of the 0.33 mV seen there in the second draw at ss.

## Sample 10 of the first cut

Sample 10 settled at 0.672, 0.828 and 0.578 mV at tt, ss and ff in the CI run of 2026-12-25 (commit d77dcb0),
all of it half-sum. Its parts were taken from decks rebuilt from the first-cut netlists with seed 10; their raw
search gave a half-sum of -0.797, -0.891 and -0.750 mV. The DCIA part uses the aux gain of `make dcia-range` on
the first cut (10.85, 10.90 and 10.36 mV at 0.2 V) and the fitted ratio of 1.07 between weight and aux gain. The
latch part uses the preamplifier gain at the latch edge (39.1, 33.2 and 48.6 at 83 ns, nominal scratch runs).

| Part | tt | ss | ff |
|---|---|---|---|
| DCIA output offset in chopper state 0 | 3.10 mV | 3.19 mV | 3.03 mV |
| DCIA part | -0.18 mV | -0.19 mV | -0.17 mV |
| latch offset | -3.40 mV | -3.18 mV | -3.68 mV |
| latch part | -0.09 mV | -0.10 mV | -0.08 mV |
| remainder of the raw half-sum | -0.53 mV | -0.61 mV | -0.51 mV |

Gm2's own offset of this sample was not separated, because the DC sweep of its inputs did not converge on the
first-cut netlists within 150 s. Gm2's part is its offset divided by Gm1's gain at the latch edge, 23.3, 11.4 and 30.5
at 83 ns in nominal runs with a source in series with a Gm2 gate, so it would change by a factor of 2.7 between
ss and ff, while the remainder is nearly the same at the three corners. Most of the remainder therefore behaves as a fixed input offset, such as the charge injection of the
input chopper and the zero switches or the NMOS cascodes after the fold chopper, and it is not yet explained.

## Fix

The DCIA amplifier is sized for offset and the aux pair is brought back from twice to 1.5 times its first gm.
The larger input pair cost the window-closed margin of the amplifier (41 deg at tt with an 8/1 um pair and
0.5 pF on each output, scratch `stability` runs), so C3 and C4 grow to 0.9 pF and the pair stops at 6.8/0.85
um. Gm2's pair is longer as well. Longer Gm2 loads (11.25/1 um) cut Gm2's offset further but took the Gm1
CMFB margin to 43 deg at tt, and 22.5/2 um loads took both CMFB margins below 28 deg, so the loads keep their
first size.

| Cell | Device | Was | Now |
|---|---|---|---|
| `dcia` | M7, M11 input pair | 4/0.5 um | 6.8/0.85 um |
| `dcia` | M10, M14 loads | 8/1 um | 16/2 um |
| `dcia` | C3, C4 output load | 15.6 x 15.6 um (0.5 pF) | 21 x 21 um (0.9 pF) |
| `gm2` | M4, M5 pair | 9/0.5 um | 18/1 um |
| `gm2` | M3 cmref replica | 2/0.5 um | 3.6/1 um |
| `gm2` | M10 CMFB tail | 3.2/0.5 um | 5.76/1 um |

The DCIA's output offset over 60 draws at ss (scratch deck of 60 instances with the DCIA reset) went from 5.08
to 2.71 mV.

## After the fix

`signoff sim` of `offset` on commit e566f2f (2026-12-25), ten samples:

| Figure | tt | ss | ff |
|---|---|---|---|
| worst settled offset | 0.469 mV (sample 10) | 0.531 mV (sample 10) | not run |
| standard deviation of the settled states | 0.223 mV | 0.280 mV | not run |
| largest half-difference | 0.063 mV | 0.031 mV | not run |

At ss the spread is 0.280 mV against 0.25 mV, so the margin asked for is not reached yet: the 1.0 mV limit is 3.6
standard deviations there. The DCIA part is still the largest, about 1.07 x 0.083 x 2.71 mV = 0.24 mV at ss, and
the next step is a DCIA amplifier with less offset at the same margin, for example a larger input pair with a
compensation that does not depend on its gate capacitance behind Rint.
