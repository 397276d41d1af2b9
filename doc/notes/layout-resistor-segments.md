# Segmented poly resistors read higher than the schematic

The long res_high_po resistors are drawn as straight segments of the kit's generator joined in series on metal, so every segment has the kit's own length and LVS compares the summed length. The design is interdigitated ABBA with a dummy at each end.

| Resistor | Schematic | Drawn |
|---|---|---|
| Gm2 R3, R4 | 0.35 x 270 um | 6 x 45 um |
| Gm2 R5, R6 | 0.35 x 430 um | 10 x 43 um |
| DCIA R1, R2 | 0.35 x 174 um | 4 x 43.5 um |
| DCIA R3, R4 | 0.35 x 150 um | 4 x 37.5 um |
| vcm_gen R1, R2 | 0.35 x 30 um | 2 x 15 um |

Each segment adds the model's two head resistances. An operating point at tt (ngspice, the combined models, 2026-12-25) gave 428.8 kohm for one 430 um device and 437.5 kohm for ten 43 um segments (+2.0%), and 174.1 kohm for one 174 um device and 177.0 kohm for four segments (+1.7%). The extracted netlist carries the segments, so every bench that simulates it sees these values. The pairs keep their ratio, so the Gm2 common-mode divider is unchanged. The DCIA's Rint and Rz are that much higher.

The vcm_gen halves are split only to interleave them. The same kind of operating point (2026-12-25) gave 30.81 kohm for one 30 um device and 31.77 kohm for two 15 um segments (+3.1%), so the divider draws about 3% less from vref and vcm stays at half of it. The bias resistor R1 (0.35 x 27.5 um) is one straight piece between two dummies and keeps the schematic's 28.32 kohm.

Gm2's R1 and R2 (W = 1 um, L = 12 um) have no kit generator at that width: the generator's 0.69 um type is drawn at 1 um with its width check bypassed, and Magic extracts it as the generic sky130_fd_pr__res_high_po with w = 1. Both DRC decks pass it.
