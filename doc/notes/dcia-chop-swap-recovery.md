# DCIA output swapped by its chopper just before the null window

In the CI run of 2026-12-24 (commit dec843d) the `offset` bench left 2.08 mV at tt and 1.14 mV at ss in mismatch sample 6, against the 1.0 mV limit. That sample has about 8 mV of raw offset in the chopped part (half-difference -7.95 mV at tt), and the loop took it to +1.95 mV: it corrected too far, not too little. The other samples, with up to 4.75 mV of chopped raw offset, settled to within 0.02 mV in their half-difference, and the ff run of an 8 mV sample settled too.

The cause was seen in the same deck run again outside the repository with the DCIA outputs saved. The output chopper swaps `auxp` and `auxn` with the amplifier's 0.5 pF output capacitors when `chop` toggles, 80 ns before the null window opens. The aux differential then starts at -100 mV and only climbs back to its held value during and after the window: +53 mV when the window opens, +114 mV when it closes, +150 mV about 250 ns later. The loop nulls the preamplifier output in the window, so it drives the held value beyond the one that nulls the offset, until the held value stops at 150.4 mV, flat while each window still shows about +-107 mV of preamplifier output. The decisions see the held 150.4 mV, which corrects about 9.9 mV. With smaller offsets the held value is lower and the recovery ends before the window, so the loop nulls them.

Fix: the DCIA's 0.5 pF capacitors C3 and C4 now sit on `auxp` and `auxn`, beyond the output chopper, so a toggle of `chop` swaps only the amplifier's own output nodes and the held value stays on the capacitors; through the chopper's switches they still set the amplifier's dominant pole (DR7). At commit b8cf15b, which also widens the Gm2 CMFB range (note 'Gm2 common mode collapsed at ff'), `signoff sim` on 2026-12-25 gave: `offset` at most 0.672 mV at tt (sample 10) and 0.578 mV at ff (sample 10) over ten samples, sample 6 now settled with its half-difference within 0.03 mV; `dcia_loop` 68.6, 67.4 and 66.2 deg and `stability` 50.6, 52.5 and 52.0 deg worst loop at tt, ss and ff.

The CI run of 2026-12-25 (commit d77dcb0) confirmed it: `offset` at most 0.672, 0.828 and 0.578 mV at tt, ss and ff.

C3 and C4 are now 0.9 pF each, for the amplifier's margin with its larger input pair (note 'DCIA offset in the unchopped offset').
