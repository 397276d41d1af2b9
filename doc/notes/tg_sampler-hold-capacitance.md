# Sampler width limited by the top-plate budget

The first sampler candidates were sized for on-resistance alone. With NMOS 20 um and PMOS 60 um, the ss spread of (Ron + 100 ohm) x Ct was about 2.2 ns, but the hold capacitance of one top plate reached 158 to 185 fF at ff over 0 to 1.2 V. That is above the 165 fF allowed at the low-cap corner (3% of 512 units of 10.7 fF), before the comparator input and the wiring are counted. Most of it comes from the half-width dummies, which sit in inversion during hold, and from the PMOS dummy that turns on once the top plate passes about 0.45 V. The product of hold capacitance and on-resistance spread stayed near 50 ps for every width ratio tried, so the widths were cut to the smallest pair that still meets 3.5 ns at ss. NMOS 16 um (L 0.5 um) and PMOS 40 um give 3.18 ns at ss and 73 to 131 fF at ff, which leaves about 34 fF for the comparator input and the top-plate wire. The runs were the scratch sweeps of on-resistance at ss and of hold capacitance (AC at 1 MHz per top-plate voltage) at ff, then `make sampler-ron` at tt, ss and ff.
