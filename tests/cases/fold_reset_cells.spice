* Extracted-style lines around the fold reset's stacks
.subckt cmp_core prst latclk vss
X57 xcmp_fan latclk xcmp_xgm1_fm1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X114 xcmp_g1p prst xcmp_g1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X120 xcmp_xgm1_fm1 prst xcmp_fap vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X132 xcmp_xgm1_fm2 latclk xcmp_fap vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X297 xcmp_fan prst xcmp_xgm1_fm2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X79 prep prst pren vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw609 prst xcmp_fan 2.768e-17
.ends
