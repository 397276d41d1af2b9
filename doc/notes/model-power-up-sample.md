# Model sampled at power-up and shifted its DC levels by one conversion

In the first DC-level run of the model (ideal parameters, levels 0, +0.3, -0.7 V and on, working tree on commit f5084f9, before the model's first commit) every code belonged to the level after its own: 639 for 0 V, 213 for +0.3 V.

`smp` goes from x to 0 at time zero, which Verilog counts as a falling edge. The sampler took a sample there and the run's level counter advanced, so conversion k read level k + 1.

The sampler now holds only on a fall from 1 to 0, and the run counts samples only out of reset. The next run gave 512 for 0 V, 639 for +0.3 V (a tie at 640) and 213 for -0.7 V, as the ideal transfer does.
