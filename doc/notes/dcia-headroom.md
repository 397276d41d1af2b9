# DCIA output common mode off its reference

In the first DCIA operating point the outputs sat at 0.78 V while `cmref` was at 1.11 V, so the CMFB had run out of range. The PMOS cascode gate `vcp` came from a diode sized for 1 uA at W/L = 1, which left the PMOS loads 0.07 V, and the loads were too narrow for 4.5 uA at the high PMOS threshold of this kit (about 0.95 V at L = 1 to 2 um). The same run showed `ibd` at 0.19 V at ss, because the 2/2 um diode that the bias sinks into needed 1.4 V of gate drive, and the bias mirror cascode was then in triode. The loads are now 8/1 um, `vcp` comes from a 0.42/4 um diode, the `ibd` diode is 10/1 um, and `cmref` comes from a 0.42/5 um diode at 0.95 V. The scratch `.op` build/work/dcia/dcia_op.sp at the three corners showed the fault and the fix.
