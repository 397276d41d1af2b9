# DCIA window switches leaking into the integrators at ff

`reset_levels` runs the whole converter with the drawn core from a release of `rst_n` and `dcia_rst_n` together,
two conversions of 0 V, then four levels a run in two runs. With the DCIA's first window switches it missed the
1.5 LSB line at ff_1v98_85c (`signoff sim` of commit d548ab4, 2026-12-26):

| Chopper state | 0 V codes | Levels and their distance from the line |
|---|---|---|
| 1 | 513, 513 | -1.0512 V +0.66, -0.7461 V +0.77, +0.1627 V +1.02, +0.4589 V +0.14 LSB |
| 0 | 509, 509 | -0.4433 V -1.09, -0.1387 V -1.76, +0.7604 V -0.13, +1.0491 V +0.39 LSB |

The worst level was 1.76 LSB from the line, with a gain error of +5.93%. The error follows the chopper state
from the first conversion, so it is not an offset that the loop had yet to null.

`levels` had met the row at ff (1.021 LSB in the CI run of commit 9168dbe) for two reasons. Its levels alternate in
sign, so every negative level fell in one chopper state and every positive one in the other, and an error of
opposite sign in the two states read as gain (+3.77% against the model's +4.09%, which was the 2 LSB of
`model_agreement` at ff). It also starts from the settled comparator bench, whose input never drives the
preamplifier to the rails.

## Cause

A scratch copy of the comparator bench at ff_1v98_85c (schematic leaves, the kit's combined models, one thread)
stepped its input through the residues of a 0 V conversion, -0.6 V after f2 and half as much after each later
latch edge, with the device currents of the window switches saved. During the first decisions the preamplifier's
output difference was -1.94 V, and the DCIA's demodulated input on one side (`dp` or `dn`) sat at 1.958 V, 22 mV
below the supply. The `pfet_01v8_lvt` half of that side's window gate, with its gate on `vdd`, then has no
reverse gate drive, and at 85 C it carried 0.26 uA. The `nfet_01v8_lvt` half on the low side carried 0.09 nA.

The current ran through Rint into the integrator's summing node. `wp` stood 70 mV above `sp`, and `auxp - auxn`
moved by 40 to 70 mV within the conversion and kept about 50 mV of it once the preamplifier left the rails. The
next null window pulled it back. Through the aux pair that is several millivolts at Gm1's input during the
small late decisions, and because the aux pair's correction passes the output chopper, its sign alternates with
the chopper state. The extracted core gave the same picture (59 mV across Rint). C5 across Rint plays no part.

## Fix

Each window switch is now a T. The two series gates are the same lvt transmission gates as before, and an
`nfet_01v8_lvt` clamp holds the middle node at `vcm` while the window is closed. The outer gate still leaks from a
saturated output, but into `vcm`, and the inner gate has both terminals near mid-supply, with at least 0.6 V of
reverse gate drive. The same scratch bench with the T kept `auxp - auxn` within 0.09 mV over eight conversions.
`dcia` has a `vcm` port, and the layout draws each T's two gates as one two-finger device with the middle strip
shared, and the two clamps beside the axis.

## Runs after the fix

| Run | Figure | Before | After |
|---|---|---|---|
| `reset_levels` at ff_1v98_85c, drawn core, `signoff sim` | distance from the line | 1.76 LSB (d548ab4) | 0.658 LSB |
| same | 0 V codes, chopper state 1 and 0 | 513 and 509 | 512 and 512 |
| same | gain error | +5.93% | +6.37% |
| `levels` at ff_1v98_85c, schematic leaves, `signoff sim` | distance from the line | 1.021 LSB (CI, 9168dbe) | 0.740 LSB |
| same | gain error | +3.768% | +4.220% |
| same | `model_agreement` | 2 LSB | 1 LSB |
| `dcia_loop` on the extracted core, tt / ss / ff | `dcia_pm` | 60.34 / 60.88 / 56.76 deg | 59.99 / 59.70 / 56.57 deg |
| `stability` on the extracted core, tt / ss / ff | window-open margin | 30.37 / 28.64 / 30.75 deg | 30.52 / 29.28 / 30.85 deg |

The `reset_levels` run was made on commit 281b925 and took 5397 CPU-seconds in its two runs, the `levels` run on
commit 7b036dd, the AC runs on commit 8c00397. On the schematic the T costs the offset loop 0.4, 1.4 and 0.3
degrees at tt, ss and ff, and the drawing adds nothing to that. The core's sign-off on commit 8c00397 passed DRC in
both decks, LVS with 198 devices and `core_recovery` at the three corners.

## Sine record at ff

`make converter-record CORNER=ff` runs the whole converter with the drawn core from a reset, with a coherent -1 dBFS
tone of 3 cycles in 16 conversions, beside the model. With the first window switches (commit 5479225, six
conversions from reset, the model fitted on the schematic leaves) the transistors gave 54.66 dB SNDR and 56.80 dB
SFDR. With the T switches (commit 7fa66b9, two conversions from reset, the model fitted on the same extracted
netlist) they gave 59.30 and 61.30 dB, against 61.21 and 64.54 dB on the model, with every code within 1 LSB of
the model's (0.75 LSB rms) and the same chopper state in every conversion. The two records sample the tone at the
same phases, and their codes differ by up to 2 LSB. An ideal 10-bit quantiser at the same sixteen instants gives
64.72 dB, so a 16-point figure is a comparison between the two, not an SNDR of the converter. The record took 7862
CPU-seconds and its fits 277.

## Where the bench runs

Sign-off starts `reset_levels` after the locked rows, and its two runs of about 45 minutes each helped push CI
past its time on the slower machine, so it now runs outside CI as `make reset-levels` (note 'CI past its time on
a slower machine').
