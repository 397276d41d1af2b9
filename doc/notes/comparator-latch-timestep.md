# Wrong latch decision from a loose time step

The comparator-only recovery deck at tt, with the first StrongARM sizes, reported one wrong decision: after a negative full-scale residue in chopper state 1, the latch decided 0 while the preamplifier gave +37 mV at its input. The latch nodes showed the correct imbalance on the input pair's drains and then the opposite one on the outputs, within one or two steps of the default 0.5 ns step. With the step capped at 50 ps or 100 ps, or with reltol = 1e-4, the same circuit decided 1, so the error was numerical. The margin bench sets reltol = 1e-4, and any deck in which the latch decides millivolt inputs needs the same or a step cap. The tighter tolerance took 27 s of CPU for that recovery deck at tt, against 14 s at the default and 51 s with a 100 ps step cap.
