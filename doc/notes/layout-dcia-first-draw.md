# Open nets and met1 notches in the first DCIA draw

The first draw of the DCIA leaf (working tree on commit 8409330, checked by hand on 2026-12-25) gave 40 errors in Magic (met1.2 and met1.6) and 4 in the KLayout deck, and netgen found nets split between the switches, the resistors and the capacitors.

Cause: the window-switch channel was not joined to the resistor channel, which left wp, wn, sp and sn open between the switches, the resistors and the window capacitors. The reset and window PMOS had rings with no met1 row, so their well was tied to nothing. The unused gate pads of the 0.35 um PMOS in the choppers were under met1's minimum area. Two met1 notches, 0.06 um wide, formed where a dummy finger's tie met the via on its strip, and where the ring's met1 row of a device drawn without top gate contacts met its strips.

Fix: jumpers join the two channels, the PMOS rings get their met1 row, unused small pads grow, a dummy tie covers the strip's via, and the DCIA's bias row takes its ground from a track. The next draw (commit e83b3bf) gave 0 errors in both decks and a netgen match.
