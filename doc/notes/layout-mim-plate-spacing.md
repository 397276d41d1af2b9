# Miller capacitors overlapping and too close to met3

The first draw of the Gm2 leaf (working tree on commit fd375de, checked by hand on 2026-12-25) gave 12 errors in Magic (capm.11 and met3.6) and 8 in the KLayout deck (capm.2b_a and m3.6), and netgen found outp and outn joined.

Cause: the capacitors were placed by the generator's bounding box, which ends 1.46 um inside the met3 bottom plate, so the two mirrored plates overlapped across the axis and shorted the outputs. The via stack that brings each top plate down landed 0.8 um from the plate, while the kit keeps unrelated met3 1.2 um from a bottom plate and 1.34 um from the MIM layer, and its met3 landing was 0.13 um2.

Fix: capacitors are placed by their met3 plate, 1.5 um apart, and the top plate lands 1.5 um outside the plate on a 0.5 um met3 pad. The next draw (commit 122ddc2) gave 0 errors in both decks and a netgen match. Top-level met3 must keep the same distance from every plate.
