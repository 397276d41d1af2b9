# Gm1 top current sources in triode

In the first operating point at tt the PMOS cascode bias sat at 0.20 V, and after a wider bias diode at 0.57 V, but the standard PMOS cascodes still needed about 1.08 V of source-gate voltage. Their sources, and the drains of the 7.5 uA top sources, rose to 1.66 V at tt and 1.50 V at ss (1.62 V, -20 C), which left the top sources 0.12 to 0.14 V of drain-source voltage, in triode. A top source in triode gives poor output resistance and lets the chopped mismatch vary with the output common mode. The cascodes are now pfet_01v8_lvt (W = 6 um, L = 0.5 um) with a standard diode (W = 1 um, L = 1 um) for their gate. The top sources then have 0.45 V of drain-source voltage against a saturation voltage of 0.17 V at ss. Seen in the scratch gain run at tt and ss with the operating point printed.

The top sources are now 18/2 um for less mismatch (note 'DCIA reach short of the raw offset spread'). At ss they keep 0.44 V of drain-source voltage against a saturation voltage of 0.12 V (scratch operating point).
