# False unknown output from $isunknown in Icarus

The model's run stops when a result holds an x or z. In the first run (working tree on commit f5084f9) it stopped at conversion 0 although `data` read 1010111011 and `chop_state` 1 at the same instant.

In Icarus 13, `$isunknown` of the concatenation `{data, chop_state}` returned true for these known values. The check now uses the reduction `^{data, chop_state} === 1'bx`, as the older `sar_ctrl` test does, and the same run gave 2080 results.

Icarus 13 also gives a wrong branch for `case` on a string and refuses `inout` function arguments, so the model matches parameter names with `==` and draws its noise with `$dist_normal` inside each module.
