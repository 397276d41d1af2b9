# Fold node left at the supply by a full-scale input, under the logic's own timing

At ss_1v62_m20c the drawn comparator decided the wrong sign of 1 mV after a full-scale input of the other sign
when its controls came from the synthesised `sar_ctrl` on the kit's cells. The earlier `recovery` bench had given
0 wrong decisions of 10, because its logic ran as RTL behind mixed-signal bridges, its top plates were driven
through 100 ohm and it counted the 100 ns to the falling clock at its pin. Its reset therefore ended, and its latch
fired, at other instants than the cells give.

## The bench

For this fault `recovery` ran the synthesised netlist on the kit's cells behind the converter's `clkbuf_4`, with the
100 pF decap, the clock from 50 ohm with 0.5 ns edges, and each top plate driven through 150 ohm into its 7.7 pF
(a 1.1 ns tail, as fast as the sampler and the CDAC move the plates at ss). A first short run timed the controls at
the comparator: at ss `latclk` rises 4.05 ns after the clock source starts to fall (3.80 ns after the pin crosses
half the supply) and `prst` falls 6.77 ns after the rising edge starts. The main run put each +-1 mV input 100 ns
before that `latclk` edge, after full scale of the other sign decided at the edge before, five pairs a conversion
over conversions 2 to 5 with the DCIA running from the logic's reset, and checked every lead in the run. The local
step cap started 0.3 ns before `latclk` rises, as in the other comparator benches. The main run now takes the logic
in Icarus with each control edge delayed to where the cells put it, which the same runs on commit 5d578fa and on
the fix repeat (note 'Recovery with the logic timed from its cells').

`signoff sim signoff/himmel_sar.toml recovery` at the locked corners on commit 5d578fa with this bench and
the earlier circuit (2026-12-26, six runs sharing the machine) gave 0 wrong at tt and ff, with the preamplifier 1 ns
before each latch edge at least 35.3 and 44.0 mV on the input's side. At ss it gave 10 of 20 wrong, all in the
conversions with the chopper high: there the preamplifier stood at -10.6 to -11.8 mV for +1 mV and +16.1 to
+16.3 mV for -1 mV, the signs of the full scale before, while with the chopper low it had the input's sign by only
4.3 to 6.0 mV.

## Cause

A copy of the ss deck that saved Gm1's nodes (the same bench with eight conversions of settling first, on
commit 5d578fa) showed it. At full scale the input pair steers its whole 18 uA tail into one fold node, whose sink
carries 15 uA. That side's cascode turns off, and the node rises with the pair's source until the tail source runs
out of headroom: `fap - fan` was -1.28 V, and the tail node stood at 1.55 V. The `valid`-driven reset shorted only the two stages' outputs, so the
fold node began to fall only when the input stepped to 1 mV, about 20 ns before `prst` fell at ss. At the release
`fap - fan` was still 127 to 155 mV, and Gm1's output began the amplify phase with the sign of the earlier full
scale, by 0.7 to 2.5 mV. In one chopper state the preamplifier output 1 ns before the latch edge still had that
sign, by 10 to 16 mV; in the other it had the input's sign by only 5 mV. (That copy's step cap began 2 ns after
the latch edge, so its decisions are not quoted.)

## Fix

A fold reset joins `fap` and `fan`, ahead of the fold chopper, from the decision until `latclk` falls at the next
rising clock edge, so during the reset the fold nodes stay together even under full scale, and the step to 1 mV
finds them at their operating point. It is two stacks of lvt NMOS, each a device on `prst` in series with one on
`latclk` (M40 to M43, W = 0.5 um and L = 0.15 um). A scratch copy of the ss deck above with the first form's switch
added to the extracted netlist held `fap - fan` within 30 mV under full scale and within 1.4 mV at the release, and
gave preamplifier outputs of 27 to 31 mV with the input's sign in both chopper states, 0 wrong of 20.

The first form of the fix, a single M40 of W = 1 um on `prst` across the cascode sources `fbp` and `fbn`, opened
together with the output resets and enlarged the unchopped offset by about a third. Its runs are below. The stacks
open about 6 ns before `prst` at ss (note "Unchopped offset from the fold reset's release").

## Runs of the first form

`signoff sim signoff/himmel_sar.toml recovery` on the working tree with M40 drawn (2026-12-26, beside the runs
above) gave 0 wrong of 20 at each locked corner. The weakest preamplifier output on the input's side was 35.8 mV
at tt, 27.7 mV at ss and 44.7 mV at ff; at ss every output was 27.7 to 31.0 mV in both chopper states. DRC in
both decks, LVS and extraction of the core passed (`signoff run signoff/himmel_sar_core.toml --only drc,lvs,pex`).
Each corner took about 1,050 CPU-seconds, 80 to 87 of them in the timing run.

The CI run of commit 01c5263 gave 0 wrong at every corner in both configurations; in `himmel_sar_core`, with
`bias` and `vcm_gen` extracted too, the weakest outputs were 35.7, 26.8 and 45.3 mV.

`make recovery-crossings` runs the bench at tt, ss and ff with 1.62 and 1.98 V and -20 and 85 C. On commit
01c5263 (the four tt crossings on its working tree before the commit, with the same circuit and bench) every
crossing gave 0 wrong of 20. The weakest preamplifier outputs, in mV:

| Process | 1.62 V, -20 C | 1.62 V, 85 C | 1.98 V, -20 C | 1.98 V, 85 C |
|---|---|---|---|---|
| tt | 34.5 | 33.8 | 37.3 | 36.5 |
| ss | 27.7 | 27.9 | 31.5 | 30.5 |
| ff | 42.5 | 41.2 | 45.4 | 44.7 |

The bench keeps the default tolerance with the local step cap. Copies of the three locked-corner decks of the runs
above at reltol = 1e-4 (2026-12-27) gave the same 20 decisions at each corner, with the preamplifier outputs within
0.09 mV of the bench's, in 2,440 to 2,575 s of analysis time against 975 to 1,051 CPU-seconds. Device bypass is not
used: on a first cut of the ss deck (eight conversions of settling, before the fix, and the step cap beginning
2 ns after the latch edge) it gave 13 of 20 wrong where the same deck without it gave 10, and about 1.2 times the
speed.

## What else moved

The kit draws each device's mismatch in netlist order, so a new device gives every later device another draw:
the ten `offset` samples of the CI run of commit 01c5263 are other draws than those of commit 8a78dc4, and their
figures cannot be compared sample by sample. M40's own share of the settled offset is in the note on its release.

With M40 alone on `prst`, the model's AC fit of the top-plate parasitic, which holds the comparator in reset with
`prst` high and `latclk` low, found the fold nodes held, and the parasitic went from about 430 fF a side at 0 V
falling to 290 fF at 0.6 V (CI run of commit 8a78dc4) to about 240 fF from 0 to 0.4 V, rising to about 370 fF at
1.2 V (tt, sample 1, CI run of commit 01c5263). With it the model's SNDR went from 57.18 to 59.29 dB at worst to
59.53 to 61.00 dB, and the schematic converter of `levels` from 1.143, 0.708 and 0.740 LSB with gain errors of
+3.2, +2.4 and +4.2% to 0.277, 0.358 and 0.427 LSB with +2.6, +2.0 and +3.4%. The stacks are open in that state,
as they are in phase 1 of a conversion, so the fit sees the fold nodes free again.
