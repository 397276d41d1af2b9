# Logic counted two cycles per clock in the comparator fixture

The first offset run showed the chopper flipping every 1000 ns instead of every 2000 ns, the null window never
opening and the latch firing at f1. The comparator fixture runs `sar_ctrl` in Icarus through an `adc_bridge`,
whose inputs between `in_low` and `in_high` give an unknown level. A rising clock then passes 0 to x to 1, and
Verilog counts both steps as rising edges, so the phase counter advanced twice per cycle. The bridge now has one
threshold at half the supply (`in_low` equal to `in_high`), which leaves no unknown band. A short run of the
fixture (1.3 us at tt) then gave `zero` from r0 to r1, `win` from f0 to r1 and the first latch edge at f2.
