# Whole converter at ff

## Levels: the phase counter skips states

In the CI run of 2026-12-24 (commit dec843d) the `levels` bench at ff gave 141.6 LSB of fit error, against 1.064 LSB at tt and 0.849 LSB at ss from the same run. In that run the conversions at ff took 6 or 7 clock cycles instead of 12: one sample cycle and five latch pulses, with the latch clock running during sampling. `clk_core` was clean at the input of the logic.

The synthesised logic alone (the `make build` netlist of `sar_ctrl` on the kit's `sky130_fd_sc_hd` transistor cells, clock through one `clkbuf_4`, ff at 85 C and 1.98 V, transient step 1 ns, KLU solver) was run outside the repository and also skipped phase states 8 to 11 and 0 to 3. Phase bit 1 (a `dfstp` flop whose D comes from bit 0 through `nor2b`, `nor2` and `clkinv`) took the new value of bit 0 on the same edge, which looks like a hold race: one `clkbuf_4` drives about 35 flops with no clock tree, so the clock edge reaches the flops late and slow at ff while the short path from bit 0 is fastest there.

Not settled: a rerun of the same deck at a 0.2 ns step and with an ideal 50 ps clock edge was started twice and lost both times when the machine restarted, so it is not known whether the skip is a numerical artefact of the 1 ns step or a real hold violation of the netlist. tt and ss convert correctly.

## Offset: the latch gives no decision in some cycles

In the same run sample 1's raw search at ff (DCIA held in reset) got no `valid` from the StrongARM within the half period for +140 mV and -96 mV of preamplifier output, and took 11 ns for -386 mV. One stale decision made the bisection end at +-8.02 mV, and sample 6 stays at +-8.02 mV after settling too. The cause was not found.

## Fix, not made yet

For the levels: a clock tree in the logic's netlist (clock tree synthesis or buffered clock fan-out in the Yosys flow) with a check of clock slew, and hold buffering of the short phase paths, then the logic-only deck again at ff with a smaller step. For the offset: the StrongARM's tail and reset timing at ff, looked at with the latch's internal nodes saved. Until then `levels` and `offset` stay on the pending list with these figures.
