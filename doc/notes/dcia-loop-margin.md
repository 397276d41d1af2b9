# DCIA loop margin

With Rz = 100 kohm and no other compensation, the offset loop (`bench/dcia_loop.sp`) had 43 degrees of phase margin at typical. Raising Rz moves the zero down but also the crossover up, and the best margin found that way was 55 degrees at Rz = 150 kohm, because the DCIA amplifier itself adds about 14 degrees of lag near 3 MHz, where its closed-loop bandwidth is set by Rint/(Rint + Rz). An 88 fF MIM capacitor is now placed across each Rint, which gives a lead zero near 10 MHz, and the input pair is halved to 4/0.5 um so that the hold margin of the amplifier is kept. The margin is now 66 degrees at typical, 59 at ss and 64 at ff (`signoff sim ... dcia_loop`). A larger capacitor gave more margin in this loop but brought the amplifier's own margin with the window closed below 48 degrees.

Note that the capacitor across Rint keeps the window-end voltage of `prep`, which is integrated after the window opens. The loop factor measured by a transient over one window (build/work/dcia/a_meas.sp) includes this charge and is 0.35 at typical, 0.29 at ss and 0.45 at ff.

Rint is now 340 kohm (340 um) with 45 fF across it, the amplifier's input pair 6.8/0.85 um and its output load 0.9 pF a side (notes 'DCIA reach short of the raw offset spread' and 'DCIA offset in the unchopped offset'). `noise` now measures the loop factor with the same one-window transient and prints it as `loop_factor`: 0.356, 0.285 and 0.456 at tt, ss and ff on commit e566f2f, with `dcia_loop` at 61.0, 61.7 and 58.1 deg.

On the drawn core C5 and C6 grew to 6.0 x 6.0 um (72 fF) to keep this margin, and the loop factor at tt rose to 0.430 (note 'Offset loop and Gm1 CMFB margins lost on the drawn core').
