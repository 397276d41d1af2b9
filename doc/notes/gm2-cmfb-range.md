# Gm2 common mode collapsed at ff

In the CI run of 2026-12-24 (commit dec843d) the `offset` bench at ff ended at +-8.02 mV in two samples: sample 1's raw search and sample 6 after settling. The raw search of sample 1 was run again outside the repository from the deck that `signoff sim` wrote (ff_1v98_85c, reltol = 1e-4), with the preamplifier, latch and Gm2 nodes saved. At the latch edge the Gm2 outputs sat at a common mode of 0.13 V to 0.27 V instead of about 0.9 V, so the StrongARM's NMOS input pair was nearly off: it gave no `valid` within the half period for +140 mV of preamplifier output, and 10 ns for -388 mV. One missed decision left the bisection at 8.02 mV.

Cause: Gm1's output common mode, which sets the current of Gm2's NMOS pair, sat at 0.73 V against cmref at 0.691 V in that sample at ff. 40 mV of extra gate drive in moderate inversion at 85 C more than doubles the pair's current, past the 45 uA that Gm2's PMOS loads can carry when all of the 4 uA CMFB tail flows in the load's diode (11.25:1 mirror). The CMFB was at its end (its sense node at 0.13 V against 0.99 V), and the outputs fell until the pair left saturation.

Fix: Gm2's CMFB tail M10 is twice as wide (3.2 um, 8 uA), so the loads can carry up to 90 uA, four times the pair's 22.5 uA. `signoff sim` of `offset` at ff_1v98_85c on 2026-12-25 at commit b8cf15b (with the DCIA change of the note 'DCIA output swapped by its chopper just before the null window') gave at most 0.578 mV after settling over the ten samples, and `stability` at the three corners gave 64.8, 63.8 and 68.8 deg for the Gm2 CMFB loop (tt, ss, ff) in the same session.

The CI run of 2026-12-25 (commit d77dcb0) gave at most 0.578 mV at ff and 0.828 mV at ss (`offset`), and 52.0 deg as the least loop margin at ff (`stability`).

M10 is now 5.76/1 um, a mirror of the 3.6/1 um cmref replica at its own length, and still gives the tail 8 uA (note 'Gm2 CMFB tail starved at ss').
