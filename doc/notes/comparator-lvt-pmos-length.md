# Gm1 reset switch below the lvt PMOS length range

The first netlist of the comparator stopped in ngspice with "could not find a valid modelname" on the PMOS half of the Gm1 reset switch. That device was a pfet_01v8_lvt at L = 0.15 um, and the kit's lvt PMOS bins start at L = 0.35 um. The reset switches of Gm1 and Gm2 now use L = 0.35 um for the lvt PMOS and keep L = 0.15 um for the lvt NMOS. The error showed in the scratch preamplifier gain run at tt.
