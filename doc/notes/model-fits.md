# Block fits of the model

`model/fit.py` fits the real-number model at the corner and sample that signoff gives the `model` and `levels`
benches. It runs six short ngspice decks on the blocks that the bench lists and writes `fit.json`.

| Run | Blocks | What it gives |
|---|---|---|
| charge | CDAC with its switches, `vcm_gen`, supply and reference | each bit's capacitance per side, VCM |
| parasitic | CDAC, open sampler, comparator in reset | top-plate capacitance beyond the bits, 0 to 1.2 V |
| tracking | always-on sampler into the CDAC and comparator input | tau against each side's voltage |
| hold | clocked sampler, five DC levels | pedestal at f2 and droop from f2 to f11 |
| offset | comparator with the integrators reset | each chopper state's offset |
| noise | the `noise` bench's deck | loop factor, `.noise` estimate in the band of the noise bench |

The first versions of three fits failed. Each is described below with the run that showed it.

## Charge lost to the VCM divider

The first charge run (tt, nominal, 2026-12-25, working tree on commit f5084f9) read the bits as 1, 2.87, 6.46,
13.5 ... 443.8 units and the unit as 7.50 fF, against 13.005 fF for a nominal 2.4 um unit. Every step moved VCM
by about 0.55 mV, because the switch leaving VCM kicks it and its `res_high_po` divider recovers over
microseconds. The plates still on VCM then moved with it during the window and took back about 3 fC from the
top-plate source. The fit now records every bottom plate and VCM at each window boundary and solves the nine
charges as one linear system, with the dummy unit taken as one bit-0 unit. It also needs `reltol = 1e-4` and
`chgtol = 1e-18`. At `reltol = 1e-3` the same nominal run read 11.6 fF and 286.7 units for bit 8. After the
fix the nominal run read 13.0095 fF and 1, 1.9975, 4.0006 ... 255.914 units (bit 8 at 3329.3 fF against
3329.3 fF nominal).

## VCM recovering from the operating point

The first hold run started with the sampler off, so the operating point left the top plates away from the
input. When the sampler closed, the common-mode step kicked VCM, and the held plates followed its recovery.
At tt (nominal, 2026-12-25, working tree on commit f5084f9) the first conversion gave a droop of 25,600 V/s
and the mid level 1,340 V/s. The sampler is now on from time zero, so VCM starts settled. The same run then
gave 169 V/s at 0.065 V and 86 V/s at 0.6 V. The remaining common droop is the top plates following VCM after
the sampler's own charge injection, as in the converter.

## DC sweep of the comparator falling back to gmin stepping

A DC sweep of the input over +-40 mV took 843 iterations a point (81 points, 68,288 iterations), and the two
chopper states' coarse and fine sweeps took 576 s of CPU on the schematic comparator (tt, seed 3,
2026-12-25, working tree on commit f5084f9). One operating point alone took 777 iterations. The offset is now
bisected with one operating point a step and interpolated in the last bracket. The same sample then took 8.1 s
and gave -5.3310 and +5.1689 mV for the two states, within 0.2 uV of a 17-step bisection.

## Results

The `model` bench at four samples a corner, with `cmp_core` extracted (`signoff sim`, 2026-12-25, commit
61271d8). The CPU is ngspice's for the six fits of one sample.

| Corner | SNDR | SFDR | Loop factor | Noise (.noise estimate) | Fit CPU a sample |
|---|---|---|---|---|---|
| tt | 57.20 to 57.58 dB | 59.9 to 60.4 dB | 0.40 to 0.46 | 94.6 to 104.7 uV | 71 to 74 s |
| ss_1v62_m20c | 58.01 to 58.35 dB | 62.1 to 62.7 dB | 0.29 to 0.38 | 95.9 to 107.4 uV | 79 to 84 s |
| ff_1v98_85c | 59.37 to 59.70 dB | 65.0 to 65.5 dB | 0.52 to 0.55 | 98.1 to 106.9 uV | 65 to 69 s |

On sample 1 at tt the fits took 19.0 s (charge), 15.5 s (parasitic), 9.3 s (tracking), 9.0 s (hold), 12.2 s
(offset) and 9.4 s (noise). The fits are above the one CPU-minute a sample that the plan allows.

The third harmonic sets the figure at tt (-59.9 dBc on sample 1). It comes from the voltage dependence of the
top-plate parasitic, which falls from about 426 fF at 0 V to 270 fF at 0.7 V on the extracted core (169 fF at
0.6 V on the schematic core, so about 120 fF of it is the drawn core's input wiring). With the same sample's
parasitic held at its mean, the model gives 61.3 dB and the third harmonic falls to -83.9 dBc. A flat tau
changes nothing, and without the pedestal the figure rises by 0.2 dB.

`levels` compares the model with the transistors on the comparator's schematic. At ss_1v62_m20c
(`signoff sim`, 2026-12-25, commit 0e3ac76) every one of the eight codes agreed and both gain errors were
2.430%. At tt the model part alone (`bench/levels.py --model-only`, commit 05a9505) against a levels run of
commit f5084f9 gave codes 49 and 204 against the transistors' 48 and 203 at -1.05 and -0.70 V, the rest
equal, and a gain error of 3.089% against 3.215%. That is 1 LSB, exactly the limit.

At ff_1v98_85c (`signoff sim`, 2026-12-25, commit 05a9505) the model missed by 2 LSB. It gave 934 and 756
against the transistors' 932 and 754 at +0.95 and +0.55 V, and 45 and 341 against 46 and 342 at -1.05 and
-0.3846 V, so its gain error is 4.093% against 3.768%. The cause is not found. The pedestal alone adds about
0.17% of gain at ff (it rises by 1.8 mV per side across the swing), and it is fitted with `smp` driven from a
bench source with 0.2 ns edges through 1 kohm, not from the logic's own cell as in the converter. The
parasitic sweep holds the comparator in reset, while the converter's preamplifier amplifies for half of each
bit cycle. Either can move the gain by a few tenths of a percent. This failure is open.

## Records outside CI

The fits for these ran outside signoff on the schematic leaves, nominal, with `model/fit.py --corner`
(2026-12-25, commit 61271d8). `make sampler-record` clocks the sampler into the CDAC and comparator load
through 64 conversions of a -1 dBFS tone with 15 cycles, reads the held difference at f2, and puts the
model's sampler terms with the same fit beside it. The transistors sample about 0.1 to 0.6 ns after the
edge that the model takes, which only shifts the tone's phase, so the residual is given after the best-fit
delay (commit 05a9505).

| Corner | Held-value SNDR, transistors | Model | Delay | Residual rms |
|---|---|---|---|---|
| tt | 81.83 dB | 82.09 dB | 0.264 ns | 27.7 uV |
| ss | 71.28 dB | 72.47 dB | 0.643 ns | 51.1 uV |
| ff | 78.87 dB | 80.37 dB | 0.125 ns | 34.0 uV |

`make linearity` runs the model on 2^18 conversions of a +0.5 dBFS sine in bin 65151 and writes INL and DNL
by code to `build/linearity_CORNER.csv` (commit 61271d8, nominal fits, so no capacitor mismatch).

| Corner | DNL | INL | Missing codes |
|---|---|---|---|
| tt | -0.060 to +0.055 LSB | -0.813 to +0.810 LSB | 0 |
| ss | -0.050 to +0.061 LSB | -0.666 to +0.653 LSB | 0 |
| ff | -0.052 to +0.077 LSB | -0.521 to +0.526 LSB | 0 |


With each bit's deviation scaled by 6, as the kit's separate MIM model file would give it, the model's SNDR
at tt is 55.89, 57.66, 58.25 and 57.75 dB on the four samples of the run above (`make mismatch-figure`).

## Agreement at ff

The 2 LSB at ff was looked at with `bench/levels.py --model-only` against the ff levels run of commit 05a9505
(2026-12-25, commit b6be9ae with scratch changes to the fits, 56 s of CPU each). The model's codes at -1.05,
+0.95, -0.3846, +0.30, -0.70, +0.3896, -0.15 and +0.55 V were 45, 934, 341, 644, 201, 684, 445 and 756 against
the transistors' 46, 932, 342, 644, 201, 684, 445 and 754.

| Run | Change | Model codes that differ | Model gain error |
|---|---|---|---|
| 1 | `smp` and `smpb` of the hold fit driven by a `buf_1` and a `clkinv_1`, as the logic drives them | 45, 934, 341, 200, 756 | 4.144% |
| 2 | top-plate sweep with the preamplifier amplifying instead of in reset | 45, 934, 341, 756 | 4.093% |
| 3 | the fitted model with its noise off, without its pedestal, or with a flat parasitic | 45 to 44, 933 to 934, 340 to 341, 755 to 756 | |

None brings the model within 1 LSB. The difference is a gain of about 0.3% that neither the pedestal, the
shape of the parasitic nor the noise explains, so the bit capacitances by charge and the top-plate sweep at ff are
the parts still to be compared with the converter's own charge.

A fourth run took the top-plate sweep at 1 MHz instead of 100 kHz, to leave out any resistive path at 85 C. The
parasitic changed by less than 0.1 fF at every grid point and the codes did not change.

The difference was in the transistors, not the model. The DCIA's window switches leaked into the integrators at
ff, so the transistor codes moved with the chopper state, and with the levels alternating in sign that read as a
lower gain (note "DCIA window switches leaking into the integrators at ff"). With the window repaired, `levels`
gave transistor codes of 44, 934, 341, 644, 200, 684, 445 and 756 at ff and a gain error of 4.220% against the
model's 4.093%, 1 LSB apart (`signoff sim`, 2026-12-26, commit 7b036dd). The same bench on commit b66c43a kept
1 LSB at tt and 0 at ss.

## CPU of the fits

The fits take 65 to 114 CPU-seconds a sample, against the plan's one minute. Three levers were run with
`bench/levels.py --model-only` on the tt levels run of commit f5084f9 (schematic comparator, nominal, 2026-12-25,
commit 06ddc37 with one constant changed each time, on a machine loaded by a CI run), each followed by the model's
tone on the fitted parameters:

| Run | Change | Fit CPU | Effect on the figures |
|---|---|---|---|
| as committed | | 78.1 s | SNDR 56.956 dB, gain error 3.089% |
| 1 | parasitic grid of 0.2 V instead of 0.1 V | 68.3 s | SNDR 57.466 dB, gain error 3.169%: the coarser grid misses the parasitic's step near 0.5 V |
| 2 | charge fit at reltol = 2e-4 | 63.4 s | the 1- and 2-unit bits read 0.1 and 0.2% high, SNDR 57.095 dB |
| 3 | tracking fit at reltol = 1e-4 instead of 1e-5 | 70.3 s | tau equal to 1 ps, SNDR 56.956 dB and gain error 3.089%, as committed |

Only the third keeps the figures, and it saves 8 s, not enough on its own. The charge fit's tolerance sets the small
bits, which carry the mismatch that the fit exists to measure, so the fits stay as they are and the row stays open.
