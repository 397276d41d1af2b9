# Bias start-up stalled at ss

The first start-up device of `bias` (M7) took its current from the PMOS diode node `pbias` and delivered it into `nbias`. At ss, 1.62 V, -20 C the operating point settled with 70 nA in the core and `kick` high, because `pbias` had fallen to the level of `nbias` and M7 had no drain-source voltage left to push current. M7 now pulls `pbias` straight to `vss`, so it draws current through the PMOS diode whatever `nbias` is, and it turns off once M6 pulls `kick` low. The stall was seen in a scratch `.op` of the bias with diode-connected PMOS loads at ss (build/work/dcia/bias_op.sp), and `bench/startup.sp` now settles within 0.03 us of the end of the 1 us ramp at ss.
