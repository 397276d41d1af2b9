# DCIA choppers at 0.9 V

The first DCIA used three `chopper` instances, whose switches are standard-threshold transmission gates. At ss, 1.62 V, -20 C the amplifier's own loop in hold had 18 degrees of phase margin (60 at typical). A DC sweep of one `chopper` switch at that corner gave 168 kohm at 0.8 V and 310 kohm at 0.9 V, where the DCIA summing nodes and outputs sit, so the switches formed a pole with the gate and output capacitance inside the loop. The DCIA now draws its own choppers with `nfet_01v8_lvt` (1/0.15 um) and `pfet_01v8_lvt` (2/0.35 um) gates, and the hold margin is 62 degrees at ss (`bench/stability.sp`). The runs were the scratch decks build/work/dcia/stab_dcia.sp and ron.sp at ss. Note that the `chopper` leaf is fine at the nodes it serves in Gm1 (0.3 V and 1.3 V), but not near mid-supply at ss.
