# Whole converter started away from the settled loop

The `levels` bench starts the whole converter from the comparator bench's settled state. In its first cut the
DCIA's slow nodes at ff reached the first null window 38 mV apart on `zp` and `zn` and 3.9 mV apart on the aux
gates, against equal settled values on both sides, and at ss they moved by up to 8 mV together.

## What was seen

The first cut's method was rebuilt outside signoff at ff_1v98_85c on 2026-12-25 (working tree on commit a1e51e5,
reltol = 1e-4): the settling deck of the bench, then short converter runs up to the first null window with the
first level, -1.05 V. Deviations are from the settling run's last point.

| Start | `sp` | `sn` | `zp` | `zn` | `auxp` | `auxn` |
|---|---|---|---|---|---|---|
| `.ic` on the six slow nodes, level at the input from time zero (first cut) | +11.08 mV | +5.26 mV | +7.69 mV | -30.64 mV | -4.13 mV | -0.22 mV |
| `.ic` on the six slow nodes, input at zero until r0 | -8.83 mV | -8.83 mV | +5.04 mV | +5.04 mV | +1.05 mV | +1.05 mV |

## Cause

There were two causes. First, the level stood at the input from time zero. While the logic is in reset the
sampler is off and `zero` is low, so the comparator amplifies whatever the top plates hold at the operating
point, with its preamplifier active, for the 350 ns before the first window. With the level at the input the
deviation was one-sided (first row); with the input at zero until r0 it was equal on both sides (second row), so
the level was what moved one side. The top plates were not probed. Second, `.ic` held only six nodes. The
operating point with those six fixed put the integrator's other nodes elsewhere (`sp` started 16 mV below its `.ic`
value in the second run), and they pulled all the slow nodes together once released. That is the common move
seen at ss.

## Fix

The settling run now writes every node (`write`, full precision) from a quiet instant, 40 ns after r11 of its
last settling conversion. There the latch and the preamplifier reset are released, the window is closed and the
chopper is low, which is the state of the logic after its reset. The count of settling conversions is even so that
the chopper state matches. The converter starts with `.ic` on all 104 nodes of `cmp_core`, `bias` and `vcm_gen`
at that instant, and the input stays at zero until 2 ns after the first r0, when `zero` already isolates the
comparator and the sampler tracks the level for two cycles. Each slow node is read 2 ns before the first window
opens and compared with the settling run at the same point of its next conversion. The bench prints every
deviation and exits non-zero above 2 mV.

`levels` at ff_1v98_85c with this start (working tree on commit a1e51e5 with these changes, 2026-12-25, outside
signoff on the header that `signoff sim` writes) started every slow node within 0.128 mV of its settled value in
both runs. The codes were 45, 933, 342, 644, 201, 684, 445 and 755, within 1.194 LSB of their line (gain error
+3.955%, power 462.8 uW). The first two codes were the same in a run with `tran 1n` instead of `tran 5n`.

Through `signoff sim` on 2026-12-25 (tt at commit 6c6c5a2, ss at commit 172c922, with the same bench) it started every slow node within 0.008 mV of its
settled value at tt and within 0.020 mV at ss_1v62_m20c.

| Corner | Largest start deviation | Codes | Fit error | Gain error | Power |
|---|---|---|---|---|---|
| tt | 0.008 mV | 48, 930, 343, 643, 203, 683, 446, 753 | 1.064 LSB | +3.245% | 303.4 uW |
| ss_1v62_m20c | 0.020 mV | 52, 927, 344, 642, 206, 681, 446, 752 | 0.708 LSB | +2.430% | 213.7 uW |
| ff_1v98_85c (outside signoff, above) | 0.128 mV | 45, 933, 342, 644, 201, 684, 445, 755 | 1.194 LSB | +3.955% | 462.8 uW |

The CI run of 2026-12-25, with the first cut's start, gave 1.064, 0.849 and 0.724 LSB at tt, ss and ff. The fit
at ff moved from 0.724 to 1.194 LSB with the start; the code at -0.3846 V is now 1.19 LSB above the line there.

