# Gm1 output common mode low, Gm2 starved

Gm2's pair takes its current from Gm1's output common mode, which the Gm1 CMFB holds at cmref, the gate voltage of a 5 uA replica of the pair inside gm2. In the first operating point at tt the Gm1 outputs sat 41 mV below cmref (28 mV at ff), and Gm2's pair ran at 13.5 uA instead of 22.5 uA. The CMFB tails carry about 2.5 uA each rather than the 2 uA their width suggests, so with a 7.5:1 mirror the sinks would have drawn 19 uA at balance against the 15.6 uA that the folded branches need. The loop then moved the common mode until the pairs were unbalanced enough to cut the diode current. The CMFB diodes are now W = 1.2 um (6.25:1), which leaves an 8 mV error at tt and 21 mV at ss, and Gm2's pair runs at 23.2 uA (Gm2 at 101 uW). Seen in the scratch operating-point run at tt and ff with the device currents printed.

The sinks are now 4.5/2.25 um and the CMFB diodes 0.78/2.25 um, at the same length so that the ratio tracks over corners, and Gm2's replica is 3.6/1 um for its longer pair (notes 'DCIA reach short of the raw offset spread' and 'DCIA offset in the unchopped offset'). The Gm1 output common mode then sits 1 mV below cmref at tt, 14 mV below at ss and 32 mV above at ff (scratch operating point).
