# Gm1 aux pair out of range at its 0.95 V common mode

The first aux pair (nfet_01v8, W = 0.5 um, L = 4 um) needed 0.87 V of gate-source voltage at its 0.95 V gate common mode, so its tail sat at 0.08 V and was in triode at tt. An lvt pair of W = 1 um and L = 4 um fixed the tail, but its gm reached 10% of Gm1's at ss, twice the value that sets the offset loop factor. The pair is now nfet_01v8_lvt, W = 1 um, L = 8 um, on a 2 uA tail mirrored at low current density (W = 6.4 um, L = 1 um). Its gm is 5.8% of Gm1's at tt, the tail keeps 0.125 V of drain-source voltage against 0.057 V of saturation voltage at ss, and 0.2 V of aux differential moves the preamplifier output as 11.8 mV (tt), 11.1 mV (ss) and 12.3 mV (ff) at the input would. Seen in the scratch gain runs with the operating point printed and with the aux inputs split by 0.2 V.

The pair is now W = 1.5 um on a 3.3 uA tail (9.6/1 um), which raises the reach of the offset loop to about 20 mV at ss (note 'DCIA reach short of the raw offset spread').
