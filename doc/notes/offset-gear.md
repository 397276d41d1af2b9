# Gear integration in the offset bench

`offset` is the largest share of CI's ngspice time, and the extracted comparator core made each sample dearer
than on the schematic. Gear integration was tried in its deck in place of the default trapezoidal rule, with the
local step cap and the default tolerance unchanged.

## Comparison runs

Both runs are `signoff sim signoff/himmel_sar.toml offset --corner tt --samples 2` on the extracted core of
2026-12-25 (working tree on commit a3b87fa), one ngspice thread a run. Figures are in mV, CPU in seconds of the
sample's ngspice run.

| Sample | Method | raw chop 1 | raw chop 0 | settled chop 1 | settled chop 0 | DCIA offset | CPU |
|---|---|---|---|---|---|---|---|
| 1 | trapezoidal | 1.4688 | 0.5938 | 1.4688 | 0.2188 | 2.9748 | 305 |
| 1 | gear | 1.4688 | 0.5938 | 1.4688 | 0.2188 | 2.9778 | 280 |
| 2 | trapezoidal | 1.0938 | -0.2188 | 1.0312 | -0.3438 | 0.2880 | 318 |
| 2 | gear | 1.0938 | -0.2812 | 1.0312 | -0.4062 | 0.2885 | 270 |

Sample 1 gave the same figures. Sample 2's two chop-0 figures moved by one bisection step (0.0625 mV), which is the
resolution of the search, and its other figures are the same. An earlier pair of runs on the schematic (sample 1 at
tt, working tree on commit 673cd22) gave the same figures in 169 s against 203 s, with 77,854 time points against
89,000. The bench now uses Gear integration, about 12% less CPU a sample. A change of `trtol` to 14 made no
difference to the step and was not kept.
