# Chopper gates too resistive near mid-supply at ss

The chopper leaf was sized on the assumption that each transmission gate stays below 1.5 kohm from 0.3 V to 1.4 V at
ss, 1.62 V, -20 C. A DC sweep of one gate at that corner, made while the DCIA was designed, gave 168 kohm at 0.8 V,
310 kohm at 0.9 V and 4.6 kohm at 1.3 V: neither half of a standard-device gate conducts well near mid-supply
there. The DCIA, whose chopped nodes sit near 0.8 to 1 V, therefore draws its own choppers of lvt devices instead
of using this cell. The comparator uses the cell only at its 0.6 V inputs, the NMOS folding nodes and the PMOS chop
nodes, and its recovery runs at ss gave no wrong decision. The comment in the schematic now states the measured
figures instead of the assumed bound.
