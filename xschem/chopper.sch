v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper} -240 -420 0 0 0.6 0.6 {}
T {ch low passes ap-bp and an-bn, ch high crosses them} -240 -360 0 0 0.3 0.3 {}
T {Minimum L keeps the injected charge small.
At ss, 1.62 V, -20 C a gate measures 4.6 kohm
at 1.3 V but 168 to 310 kohm at 0.8 to 0.9 V,
so the cell serves only the folding nodes, the
0.6 V inputs and the PMOS chop nodes.} -240 300 0 0 0.25 0.25 {}
C {ipin.sym} -220 -280 0 0 {name=p1 lab=ap}
C {ipin.sym} -220 -250 0 0 {name=p2 lab=an}
C {iopin.sym} -220 -220 0 1 {name=p3 lab=bp}
C {iopin.sym} -220 -190 0 1 {name=p4 lab=bn}
C {ipin.sym} -220 -160 0 0 {name=p5 lab=ch}
C {ipin.sym} -220 -130 0 0 {name=p6 lab=chb}
C {iopin.sym} -220 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} -220 -70 0 1 {name=p8 lab=vss}
T {straight} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=ap}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=chb}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -80 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -110 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 140 -80 0 0 {name=l6 lab=ch}
C {lab_pin.sym} 180 -50 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 180 -80 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=an}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=chb}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=bn}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 60 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 30 0 1 {name=l13 lab=an}
C {lab_pin.sym} 140 60 0 0 {name=l14 lab=ch}
C {lab_pin.sym} 180 90 0 1 {name=l15 lab=bn}
C {lab_pin.sym} 180 60 0 1 {name=l16 lab=vdd}
T {crossed} 360 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -110 0 1 {name=l17 lab=ap}
C {lab_pin.sym} 340 -80 0 0 {name=l18 lab=ch}
C {lab_pin.sym} 380 -50 0 1 {name=l19 lab=bn}
C {lab_pin.sym} 380 -80 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -80 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -110 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 500 -80 0 0 {name=l22 lab=chb}
C {lab_pin.sym} 540 -50 0 1 {name=l23 lab=bn}
C {lab_pin.sym} 540 -80 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 30 0 1 {name=l25 lab=an}
C {lab_pin.sym} 340 60 0 0 {name=l26 lab=ch}
C {lab_pin.sym} 380 90 0 1 {name=l27 lab=bp}
C {lab_pin.sym} 380 60 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M8
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l29 lab=an}
C {lab_pin.sym} 500 60 0 0 {name=l30 lab=chb}
C {lab_pin.sym} 540 90 0 1 {name=l31 lab=bp}
C {lab_pin.sym} 540 60 0 1 {name=l32 lab=vdd}
