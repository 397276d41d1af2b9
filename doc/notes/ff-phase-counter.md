# Whole converter at ff

## Levels: the phase counter skips states

In the CI run of 2026-12-24 (commit dec843d) the `levels` bench at ff gave 141.6 LSB of fit error, against 1.064 LSB at tt and 0.849 LSB at ss from the same run. In that run the conversions at ff took 6 or 7 clock cycles instead of 12: one sample cycle and five latch pulses, with the latch clock running during sampling. `clk_core` was clean at the input of the logic.

The synthesised logic alone (the `make build` netlist of `sar_ctrl` on the kit's `sky130_fd_sc_hd` transistor cells, clock through one `clkbuf_4`, ff at 85 C and 1.98 V, transient step 1 ns, KLU solver) was run outside the repository and also skipped phase states 8 to 11 and 0 to 3. Phase bit 1 (a `dfstp` flop whose D comes from bit 0 through `nor2b`, `nor2` and `clkinv`) took the new value of bit 0 on the same edge. That looked like a hold race, since one `clkbuf_4` drives about 35 flops with no clock tree, but the runs below show it is not.

The same deck was then run four more ways, one ngspice thread each (CPU time of the analysis in brackets): with a 0.2 ns step, the counter ran 0 to 11 twice over without a skip (166 s); with a 0.2 ns step and a 50 ps clock edge, the same (176 s); with the 1 ns step and reltol = 1e-4, the same (82 s); with the 1 ns step and a 0.5 ns cap on the internal step, it skipped state 6 (91 s); with the 1 ns step alone it had skipped (51 s). The skip is therefore numerical, not a hold violation of the netlist as simulated here (with no clock-wire delay; the stock flow's hold check of the routed logic later gave 0.151 ns at the fast library, note 'Timing of dec against valid in the logic's flow'): the default tolerance lets the solver step across the flip-flops' internal edges at ff. It is the same error as in the note 'Wrong latch decision from a loose time step', met here in the logic.

Fix: the whole-converter deck of `levels` sets reltol = 1e-4. `signoff sim` of `levels` at ff_1v98_85c on 2026-12-25 with that change (working tree on commit 1f73325) put the eight codes within 0.724 LSB of their line (gain error 4.131 %, power 440.4 uW) and took 3329 s of ngspice CPU in five runs, against 2128 s before. The CI run of 2026-12-25 (commit d77dcb0) gave 1.064, 0.849 and 0.724 LSB at tt, ss and ff.

## Offset: the latch gives no decision in some cycles

In the same run sample 1's raw search at ff (DCIA held in reset) got no `valid` from the StrongARM within the half period for +140 mV of preamplifier output, and one stale decision made the bisection end at +-8.02 mV; sample 6 stayed at +-8.02 mV after settling too. With reltol = 1e-4 the same samples failed the same way, so this one was not numerical: Gm2's output common mode had collapsed. Cause and fix are in the note 'Gm2 common mode collapsed at ff'.
