v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling} -240 -520 0 0 0.6 0.6 {}
C {iopin.sym} -220 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -220 -410 0 1 {name=p2 lab=vss}
T {Four sections of 25 pF, each an NMOS gate behind 8 ohm of poly,
100 pF and 2 ohm in all. Without them the 2 nH of the supply bond rings
against the few pF of the chip at each clock edge, about 0.15 V at the
converter's vdd; 2 ohm against sqrt(2 nH / 100 pF) = 4.5 ohm damps it.} 0 -520 0 0 0.25 0.25 {}
T {Gate: L = 8 um keeps the channel in strong
inversion with 1.62 V across it, W 406 um in
58 fingers of 7 um gives 25 pF (7.7 fF/um2).} 0 -160 0 0 0.25 0.25 {}
T {Damping: res_generic_po 12/2 um, 8 ohm.} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 100 -380 0 0 {name=R1
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -410 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -350 0 1 {name=l2 lab=gate1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=M1
L=8
W=406
nf=58
mult=1
ad=58.87 as=60.9 pd=422.82 ps=437.4
nrd=0.0007 nrs=0.0007
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -260 0 0 {name=l4 lab=gate1}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 300 -380 0 0 {name=R2
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -410 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 -350 0 1 {name=l8 lab=gate2}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M2
L=8
W=406
nf=58
mult=1
ad=58.87 as=60.9 pd=422.82 ps=437.4
nrd=0.0007 nrs=0.0007
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -290 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 280 -260 0 0 {name=l10 lab=gate2}
C {lab_pin.sym} 320 -230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 500 -380 0 0 {name=R3
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -410 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 500 -350 0 1 {name=l14 lab=gate3}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=M3
L=8
W=406
nf=58
mult=1
ad=58.87 as=60.9 pd=422.82 ps=437.4
nrd=0.0007 nrs=0.0007
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 -260 0 0 {name=l16 lab=gate3}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 520 -260 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 700 -380 0 0 {name=R4
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -410 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 -350 0 1 {name=l20 lab=gate4}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=M4
L=8
W=406
nf=58
mult=1
ad=58.87 as=60.9 pd=422.82 ps=437.4
nrd=0.0007 nrs=0.0007
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 680 -260 0 0 {name=l22 lab=gate4}
C {lab_pin.sym} 720 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 -260 0 1 {name=l24 lab=vss}
