# Offset loop margin measured without a cut

The first `dcia_loop` bench cut the offset loop at the aux gates, between the `dcia` and `comparator` instances,
with a 1 MH inductor for the DC path and a 1 F capacitor for the AC drive. Once the comparator core is drawn, the
DCIA and the comparator sit inside one extracted `cmp_core`, and that node can no longer be cut. The bench now
drives two differential AC currents, one into the DCIA's input (`prep`, `pren`) and one into its output (`auxp`,
`auxn`). The first gives the DCIA's gain from prep to aux, the second the comparator's gain from aux back to prep,
and the loop gain is their product. Both nets are ports of the two blocks inside `cmp_core`, so they keep their
names in the extracted netlist.

The product includes the small passive path from aux back to prep through Rz, Cint and Rint in the second gain,
so it reads slightly low. Both benches were run on the schematic netlists of commit 673cd22 (scratch decks with
the kit's combined models, one ngspice thread):

| Corner | Cut at the aux gates | Two injections |
|---|---|---|
| tt | 60.9 deg at 2.874 MHz | 59.7 deg at 2.861 MHz |
| ss_1v62_m20c | 61.7 deg at 2.410 MHz | 60.6 deg at 2.403 MHz |
| ff_1v98_85c | 58.1 deg at 3.360 MHz | 56.6 deg at 3.341 MHz |

The two-injection figure is 1.1 to 1.5 deg below the cut one at every corner, with the crossover within 0.6%, so
the bench errs on the safe side.
