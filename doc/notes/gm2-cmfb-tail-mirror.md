# Gm2 CMFB tail starved at ss

Gm2's CMFB tail M10 takes its gate from cmref, the diode of the replica M3, so it is a mirror of the 5 uA
replica. When the replica went from 2/0.5 um to 3.6/1 um with the longer Gm2 pair (note 'DCIA offset in the
unchopped offset'), M10 stayed 3.2/0.5 um. At ss, 1.62 V, -20 C cmref fell by about 40 mV, M10 sits near its
threshold there, and the tail carried far less than its 8 uA, so the loads could no longer follow the pair.

`signoff sim` of `offset` at ss_1v62_m20c on 2026-12-25 (commit 8713df4) gave raw and settled thresholds within
0.1 mV of zero in sample 1 at 322 s of CPU against about 450 s for the others. The same deck, run again from its
netlist and seed with the nodes saved, showed the Gm2 outputs at a common mode of 0.09 to 0.53 V: most latch
edges gave no `valid`, `dec` stayed at its last value and the bisection walked to zero.

Fix: M10 is 5.76/1 um, at the replica's length and 1.6 times its width, as on the first cut. With the fix the
same sample gave a raw search of -2.09 and 1.34 mV with the Gm2 common mode at 0.70 to 0.86 V (scratch run of
the deck), and `signoff sim` of `offset` at ss on commit e566f2f gave -0.28 mV settled in sample 1, and none of the ten samples showed the stalled search.
