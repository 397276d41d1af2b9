# Slow full-scale recovery from long fold-node routes

The first symmetric draw of the core (commit 013a859) removed the systematic offset. A copy of the ss_1v62_m20c recovery deck on its extracted netlist, run with ngspice on 2026-12-25, kept the DCIA output within 0.6 mV over conversions 1 to 8, but it gave 8 wrong decisions. Most of the +1 mV and -1 mV inputs were read with the sign of the full scale before them.

## Cause

A copy that also saved Gm1's internal nodes, on a working tree after commit 013a859 with the fold nodes at 45 fF, showed that fap - fan came back from the -1.28 V of the full-scale input only about 25 ns after the input step. The schematic recovers in under 6 ns. Gm1's output then still moved during the reset that `valid` starts, and the preamplifier output at the latch edge kept the earlier sign. The symmetric routes had added wire to the nodes that must recover. Both tracks of a split pair spanned the whole leaf, shields ran right beside them, and the choppers' pairs were drawn to one extent across the channel above Gm1. The fold and top nodes grew to 52 fF (fap, fan), 41 fF (fbp, fbn) and 66 fF (tap, tan), against 36, 29 to 34 and 49 to 53 fF in the asymmetric draw. A test copy of an earlier working tree's netlist with only these eight nets cut back to their earlier values gave 0 wrong decisions.

## Fix

Split pair tracks now take mirror-image extents, each only as long as its own connections and its partner's mirror image need. The tracks of a pair have an empty track between them, and any shield stands one track away. The fold and top nodes are on minimum-width met1, Gm1's pair risers are a pitch and a half apart, and each chopper over Gm1 has a channel of its own in which its pairs share tracks. The fold and top nodes are now 36.7 and 35.5 fF (fap, fan), 30.7 and 30.4 fF (fbp, fbn), 51.5 and 50.9 fF (tap, tan), 33.2 and 32.3 fF (tbp, tbn).

`signoff run signoff/himmel_sar_core.toml` on commit b3da65a (2026-12-25) ended SIGNOFF PASS with 0 wrong decisions at every corner, and so did the run on commit 297908a. In a copy of the latter's ss deck the preamplifier output 1 ns before each counted latch edge was between 11.2 and 16.8 mV in conversion 9 and between 19.7 and 20.5 mV in conversion 10, each with the sign of its input. The schematic gives 28.8 mV.
