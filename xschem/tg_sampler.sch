v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-plate sampler} -240 -420 0 0 0.6 0.6 {}
T {smp high tracks inp on topp and inn on topn} -240 -360 0 0 0.3 0.3 {}
T {PMOS bodies stay on vdd because the held top plate
can sit 0.6 V away from the input during conversion.} -240 -330 0 0 0.25 0.25 {}
T {Widths from the on-resistance sweep at ss, 1.62 V, -20 C:
Ron 120 to 510 ohm over 0 to 1.2 V, so the spread of
(Ron + 100 ohm) x Ct stays near 3.2 ns with Ct at 8.2 pF.
NMOS L = 0.5 um keeps hold leakage of the lvt device low.} -240 300 0 0 0.25 0.25 {}
T {Dummies are half the main width with source and drain
on the top plate, clocked opposite to the main pair.
In hold they add most of the 73 to 131 fF that one top
plate sees at ff, inside the 165 fF top-plate budget.} 360 300 0 0 0.25 0.25 {}
C {ipin.sym} -220 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -220 -250 0 0 {name=p2 lab=inn}
C {iopin.sym} -220 -220 0 1 {name=p3 lab=topp}
C {iopin.sym} -220 -190 0 1 {name=p4 lab=topn}
C {ipin.sym} -220 -160 0 0 {name=p5 lab=smp}
C {ipin.sym} -220 -130 0 0 {name=p6 lab=smpb}
C {iopin.sym} -220 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} -220 -70 0 1 {name=p8 lab=vss}
T {p side} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M1
L=0.5
W=16
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=topp}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=smp}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -80 0 0 {name=M2
L=0.35
W=40
nf=4
mult=1
ad=5.8 as=8.7 pd=41.16 ps=61.74
nrd=0.0073 nrs=0.0073
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -110 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 140 -80 0 0 {name=l6 lab=smpb}
C {lab_pin.sym} 180 -50 0 1 {name=l7 lab=topp}
C {lab_pin.sym} 180 -80 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -80 0 0 {name=M3
L=0.5
W=8
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -110 0 1 {name=l9 lab=topp}
C {lab_pin.sym} 340 -80 0 0 {name=l10 lab=smpb}
C {lab_pin.sym} 380 -50 0 1 {name=l11 lab=topp}
C {lab_pin.sym} 380 -80 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -80 0 0 {name=M4
L=0.35
W=20
nf=2
mult=1
ad=2.9 as=5.8 pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -110 0 1 {name=l13 lab=topp}
C {lab_pin.sym} 500 -80 0 0 {name=l14 lab=smp}
C {lab_pin.sym} 540 -50 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 540 -80 0 1 {name=l16 lab=vdd}
T {n side} 0 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M5
L=0.5
W=16
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=topn}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=smp}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 80 0 0 {name=M6
L=0.35
W=40
nf=4
mult=1
ad=5.8 as=8.7 pd=41.16 ps=61.74
nrd=0.0073 nrs=0.0073
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 50 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 140 80 0 0 {name=l22 lab=smpb}
C {lab_pin.sym} 180 110 0 1 {name=l23 lab=topn}
C {lab_pin.sym} 180 80 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 80 0 0 {name=M7
L=0.5
W=8
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 50 0 1 {name=l25 lab=topn}
C {lab_pin.sym} 340 80 0 0 {name=l26 lab=smpb}
C {lab_pin.sym} 380 110 0 1 {name=l27 lab=topn}
C {lab_pin.sym} 380 80 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 80 0 0 {name=M8
L=0.35
W=20
nf=2
mult=1
ad=2.9 as=5.8 pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 50 0 1 {name=l29 lab=topn}
C {lab_pin.sym} 500 80 0 0 {name=l30 lab=smp}
C {lab_pin.sym} 540 110 0 1 {name=l31 lab=topn}
C {lab_pin.sym} 540 80 0 1 {name=l32 lab=vdd}
