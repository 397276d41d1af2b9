# Converter supply ringing at every clock edge

The whole converter draws its clock-edge current through the bench's supply path of 0.5 ohm and 2 nH, which
stands for the bond wire. With no capacitance on chip between `vdd` and `vss` other than the devices' own, that
path rang at every clock edge: in a scratch run of two conversions of the converter at tt (2026-12-25, working tree
on commit 7f3ed2c) `vdd` swung between 1.692 and 1.955 V after the edges. A converter placed on a shared supply
can't count on the board for that, and the solver spent most of its time points in the ringing (note 'Comparator
benches at the default tolerance with a local step cap').

## Fix

`decap` places about 100 pF of NMOS gate capacitance (four sections of nfet_01v8, L = 8 um) between `vdd` and
`vss` of `himmel_sar`, behind 2 ohm of poly that damps the resonance with the bond wire. In the same scratch run
with `decap` the ringing stayed within about 10 mV, the two conversions gave the same codes, and the run took
308 s of CPU against 462 s without it. `signoff sim` of `levels` at tt with it (working tree on commit 673cd22) gave 1.051 LSB of fit error.
