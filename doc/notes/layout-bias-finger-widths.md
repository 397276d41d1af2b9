# Bias current of the first bias draw

The first draw of the bias cell (commit eac44ee) split the mirrors into unit fingers for a common centroid: 1 um NMOS fingers for M3, M4 and the output mirrors, and 0.5 um PMOS fingers for M1, M2 and M8. It passed DRC and LVS, but its extracted netlist gave less output current than the schematic. The start-up deck (bench/startup.sp) was run on 2026-12-25 through `signoff sim` on a scratch configuration that holds the core's three corners and the bias's layout, working tree on commit e06c84e. Its final currents of the slow ramp are in the table, the schematic's from the same run with `--schematic`.

| Corner | Schematic | Unit fingers | Schematic fingers |
|---|---|---|---|
| tt | 5.126 uA | 5.050 uA | 5.119 uA |
| ss, 1.62 V, -20 C | 4.164 uA | 3.882 uA | 4.035 uA |
| ff, 1.98 V, 85 C | 6.638 uA | 6.758 uA | 6.777 uA |

Cause: the narrow-width behaviour of the models makes a 1 um finger carry less current than its share of a 2 um or 4 um device, and the beta multiplier and its mirrors were sized on the schematic's own fingers (M3 one 2 um finger, M4 four 2 um fingers, each output mirror one 4 um finger).

Fix: every device is drawn with its schematic's fingers. M4 stands in two halves of two fingers on either side of M3, and M2 stands between M1 and M8. The last column was run the same way on commit 9dc502e. The difference left at ss and ff comes from the schematic's M4, which ngspice simulates as one W = 8 um device with nf = 4, against four separate 2 um fingers in the extracted netlist.
