# DCIA reach short of the raw offset spread

The offset loop can only null a chopped offset that the aux pair reaches with the DCIA's output range. On the
first cut (commit a1e51e5), the deck of `make dcia-range`, extended to print the correction at the ends of the
output range, gave a reach of 13.6, 12.3 and 14.6 mV at tt, ss and ff (output range 0.264, 0.236 and 0.293 V).
A second draw of ten samples at ss had a standard deviation of 6.7 mV for `raw_difference_mv`, so the reach was
about two standard deviations, and the search range of `offset` (+-16 mV) clipped at 2.4.

## Where the chopped offset comes from

Each device of Gm1 was sampled 200 times at its own operating point with the kit's mismatch (scratch decks, one
instance per draw), and its spread of drain current was referred to the input by its gm over the pair's gm.
The table gives the input-referred spread of each pair of devices on the first cut.

| Devices | tt | ss | ff |
|---|---|---|---|
| input pair (lvt, 24/0.5 um) | 3.82 mV | 3.98 mV | 3.86 mV |
| folding sinks (7.5/1 um, gm 1.65x the pair's) | 2.95 mV | 3.01 mV | 2.94 mV |
| top sources (6/1 um) | 1.97 mV | 1.94 mV | 1.89 mV |
| aux pair | 0.17 mV | 0.18 mV | 0.17 mV |
| sum of squares | 5.2 mV | 5.4 mV | 5.2 mV |

The cascodes sit after the choppers. Their offset reaches the input only through the conductance of the fold
nodes, about 0.05 of the pair's gm, so it is small and unchopped.

The input pair cannot grow, because the comparator input shares the 3% top-plate budget with the sampler (note
'Sampler width limited by the top-plate budget'). The current sources can: a longer device at the same
current density keeps its gate voltage and headroom and has less mismatch, and a lower W/L lowers its gm.

## Fix

| Cell | Device | Was | Now |
|---|---|---|---|
| `gm1` | M19, M20 top sources | 6/1 um | 18/2 um |
| `gm1` | M23, M24 folding sinks | 7.5/1 um | 4.5/2.25 um |
| `gm1` | M36, M37 CMFB diodes | 1.2/1 um | 0.78/2.25 um |
| `gm1` | M27, M28 aux pair | 1/8 um | 1.5/8 um |
| `gm1` | M29 aux tail | 6.4/1 um (2.2 uA) | 9.6/1 um (3.3 uA) |
| `dcia` | R1, R2 (Rint) | 174 um | 340 um |
| `dcia` | C5, C6 | 6.5 x 6.5 um | 4.65 x 4.65 um |

With the new sizes the sinks give 1.43, 1.51 and 1.28 mV and the top sources 1.03, 0.94 and 0.89 mV at tt, ss
and ff (same method), so the input pair now carries most of the chopped offset. The aux pair has 1.5 times its
gm and current, which takes its current from the top sources, so the power of Gm1 and its CMFB stays at 92 uW
at tt (operating point). Rint is raised to bring the loop factor back, and C5 and C6 are scaled with it to keep
the lead zero near 10 MHz. The loop factor depends only weakly on Rint, because most of the correction within
the window comes from Rz. A larger Rz lowers it much more but took `dcia_pm` to 26 deg, and Cint stays 1 pF.
The aux pair was first doubled (commit 453653f), which gave 30.1, 27.5 and 32.3 mV of reach but doubled the
DCIA's share of the unchopped offset (note 'DCIA offset in the unchopped offset'), so it was brought back to 1.5
times. The aux tail keeps at least 60 mV above its saturation voltage over the whole output range
(`tail_headroom_mv`, 127 mV on the first cut).

The CMFB diodes of Gm1 were narrowed until the output common mode sat within 20 mV of cmref at the three
corners. The larger sink gates slow the Gm1 CMFB loop, which is why the sinks are not longer still.

## After the fix

The figures below are from commit e566f2f.

| Figure | tt | ss | ff |
|---|---|---|---|
| reach (`make dcia-range`) | 21.6 mV | 19.6 mV | 23.7 mV |
| output range (`make dcia-range`) | 0.290 V | 0.266 V | 0.321 V |
| standard deviation of `raw_difference_mv`, ten samples (`offset`) | 3.77 mV | 3.82 mV | not run |
| reach in standard deviations | 5.7 | 5.1 | not run |
| loop factor a (`noise`) | 0.356 | 0.285 | 0.456 |

The `offset` runs are `signoff sim` on 2026-12-25 with ten samples. The largest raw offset was 6.22 mV at tt and 6.47 mV at ss.
The search range of `offset` is now +-32 mV, more than the reach at every corner. `offset` at ff with this
commit was not run for lack of time; the raw search of sample 1 at ff, run alone from the same deck, gave -1.59
and 1.28 mV with the Gm2 common mode between 0.76 and 1.05 V.
