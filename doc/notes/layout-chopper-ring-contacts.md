# Chopper rings and strip vias too close

The first draw of the chopper leaf (working tree on commit a1e51e5, Magic's full DRC and the kit's KLayout deck by hand on 2026-12-25) gave 20 errors in Magic (mcon.2 and met1.2) and 8 in KLayout (m1.2), while netgen matched it against the xschem netlist.

Cause: the two mirrored halves of each row shared one ring line, and the contacts of the rings' own met1 rows ended 0.04 um apart on either side of it. The via1 on each drain and source strip was enclosed east and west, so at the 0.48 um strip pitch of a 0.15 um switch the via pads left 0.12 um of met1 between neighbouring strips.

Fix: the halves' rings stand 0.6 um apart, and a strip's via1 takes its extra met1 enclosure along the strip, north and south. The next draw (commit ff04c60) gave 0 errors in Magic and in KLayout and a netgen match.
