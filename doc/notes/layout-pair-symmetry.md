# Unequal wiring on the comparator core's differential pairs

The drawn core at commit bc1e6d9 passed DRC and LVS, but `signoff run signoff/himmel_sar_core.toml` (2026-12-25) gave 3 wrong decisions in `core_recovery` at ss_1v62_m20c and none at tt and ff. The wrong ones were the +1 mV inputs after a negative full scale in conversion 9, with the chopper high. A copy of that ss deck that also saved the DCIA output read auxp - auxn at the end of conversions 1 to 8 as 1.1, 3.7, 3.9, 5.6, 5.2, 6.5, 5.8 and 7.0 mV, still climbing. The same copy on the schematic stays below 1 uV, so the layout carried a systematic offset that the DCIA had not nulled after eight conversions.

## Cause

The extracted capacitance, summed over each net of `cmp_core`, differed between the two halves of almost every pair. The table gives the totals and the clock with the largest difference, in fF, from the extracted netlists of commit bc1e6d9 and commit 297908a.

| Pair | Before, p / n | Worst clock before | After, p / n | Worst clock after |
|---|---|---|---|---|
| prep / pren | 74.5 / 90.3 | chopb 0.40 / 1.37 | 92.6 / 92.4 | prstb 0.07 / 0.13 |
| g1p / g1n | 47.6 / 60.2 | prst 2.06 / 0.19 | 68.7 / 69.6 | prstb 0.28 / 0.15 |
| tbp / tbn | 33.7 / 27.8 | chop 2.19 / 1.74 | 33.2 / 32.3 | chop 2.11 / 2.03 |
| fbp / fbn | 28.6 / 33.8 | chop 2.19 / 1.74 | 30.7 / 30.3 | prst 0.07 / 0.01 |
| tap / tan | 52.8 / 48.7 | prst 0.06 / 0.00 | 51.5 / 50.9 | chop 0.67 / 0.58 |
| fap / fan | 35.9 / 36.6 | zerob 0.00 / 0.17 | 36.7 / 35.5 | prst 0.07 / 0.00 |
| inp / inn | 39.2 / 45.0 | chopb 0.67 / 0.97 | 53.6 / 53.5 | chop 0.69 / 0.68 |
| gip / gin | 27.0 / 26.1 | zerob 0.24 / 0.82 | 34.6 / 33.6 | chop 2.17 / 2.04 |
| auxp / auxn | 119.4 / 117.2 | win 1.08 / 0.04 | 159.7 / 159.3 | chopb 1.02 / 1.08 |
| DCIA op / on | 34.1 / 28.1 | chop 1.08 / 0.82 | 37.8 / 37.4 | chopb 0.54 / 0.55 |
| DCIA sp / sn | 70.8 / 73.2 | win 1.27 / 0.01 | 84.5 / 84.7 | chopb 0.50 / 0.50 |
| DCIA dp / dn | 13.3 / 14.3 | chopb 0.99 / 0.50 | 12.5 / 12.8 | chop 1.91 / 1.92 |

Three kinds of routing made the difference. A single-ended riser ran the height of a leaf beside one riser of a pair, such as vcm beside g1n and cmref beside g1p in Gm1, or cmref beside pren in Gm2. A single-ended track served one half of a leaf and ran along only that half of a pair, such as Gm2's prst track over inp. The two tracks of a pair sat at different heights with different neighbours, and in the core's channels one of them was far longer than the other, such as pren crossing Gm2 and the DCIA while prep stopped at the latch. Note that the DCIA's vcp and vcn are the PMOS and NMOS cascode bias lines, not a pair, so their totals (29.2 and 37.8 fF after) need not agree.

## Fix

Each leaf of `layout/cmp_core.tcl` names its pairs. A pair whose halves stay on their own sides of the axis shares one track. Otherwise its two tracks take mirror-image extents, with a gap between them and a shield or gap beside them, and a single-ended track next to a pair takes its own mirror image. Pair risers are innermost at mirror positions with a ground riser beyond them, and the latch clock and the DCIA's window and reset lines have a riser on either side. Rows are centred on their matched devices: Gm1's input, aux, top-source and CMFB-load pairs, the DCIA's tail and loads, and Gm2's Rz pair. Gm1's CMFB pairs change sides so that outn and outp share a track, and the reset switches at the axis reach their shared track through short met2 jogs.

In the core the three choppers stand on Gm1's axis, one above the other, so every chopped pair shares a track. The pairs of the bottom channel lie next to each other with one extent and a shield on either side. The inputs run between two ground risers, and the latch inputs leave the DCIA on its left, so that their tracks stop short of it.

The next full run, `signoff run signoff/himmel_sar_core.toml` on commit 297908a (2026-12-25), ended SIGNOFF PASS. DRC was clean in Magic and in the KLayout deck, LVS matched 192 devices and 20 ports, and `core_recovery` gave 0 wrong decisions at tt, ss_1v62_m20c and ff_1v98_85c. A copy of its ss deck read the DCIA output at the end of conversions 1 to 8 as 0.12, -0.36, -0.14, -0.55, -0.28, -0.65, -0.35 and -0.71 mV. The core grew from 61,068 to 73,250 um2 and its wiring from 2,853 to 3,535 fF.
