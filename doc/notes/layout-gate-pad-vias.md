# Gate-pad vias, track pitch and small gate pads

The first draw of the StrongARM leaf (working tree on commit ff04c60, checked by hand on 2026-12-25) gave 104 errors in Magic's full DRC (met2.2 and met1.6) and 18 in the KLayout deck (m2.2 and m1.6). Netgen matched it.

Cause: three things. On the 0.42 um logic devices the via1 on a gate pad came 0.125 um from the via1 on the strip below it, on met2. Vias of two tracks at about the same x came 0.1 um apart at the 0.46 um track pitch. An unused gate pad of a 0.15 um device is 0.067 um2 of met1, under the 0.083 um2 minimum.

Fix: a gate pad's via sits 0.1 um out from the pad's centre, tracks are 0.52 um apart, devices leave out the gate contacts on the side they do not use, and an unused pad under the minimum area grows away from its diffusion. The next draw (commit fd375de) gave 0 errors in both decks and a netgen match.
