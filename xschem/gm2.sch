v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm2} -240 -520 0 0 0.6 0.6 {}
T {NMOS common-source pair, Miller Cc with Rz, CMFB at vdd/2} -240 -460 0 0 0.3 0.3 {}
C {ipin.sym} -220 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -220 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -220 -320 0 0 {name=p3 lab=prst}
C {ipin.sym} -220 -290 0 0 {name=p4 lab=prstb}
C {opin.sym} -160 -260 0 0 {name=p5 lab=outp}
C {opin.sym} -160 -230 0 0 {name=p6 lab=outn}
C {opin.sym} -160 -200 0 0 {name=p7 lab=cmref}
C {iopin.sym} -220 -170 0 1 {name=p8 lab=ibg2}
C {iopin.sym} -220 -140 0 1 {name=p9 lab=vdd}
C {iopin.sym} -220 -110 0 1 {name=p10 lab=vss}
T {Bias: 5 uA diode at ibg2. The cmref
diode is a 1/5 replica of the pair,
so Gm1 holds the pair near 23 uA.} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=ibg2}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=ibg2}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=M2
L=1
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=cmref}
C {lab_pin.sym} -20 -210 0 0 {name=l6 lab=ibg2}
C {lab_pin.sym} 20 -240 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -210 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
L=1
W=3.6
nf=1
mult=1
ad=1.044 as=1.044 pd=7.78 ps=7.78
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=cmref}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=cmref}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {Pair 23 uA for gm2 well above
GBW x (C1 + CL). L=1 and 18 um2 for
less offset, which reaches the input
over Gm1's gain at the latch edge.
Longer loads slow both CMFB loops.} 240 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -320 0 0 {name=M4
L=1
W=18
nf=4
mult=1
ad=2.61 as=3.915 pd=19.16 ps=28.74
nrd=0.0322 nrs=0.0322
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -350 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 240 -320 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 280 -290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -210 0 0 {name=M5
L=1
W=18
nf=4
mult=1
ad=2.61 as=3.915 pd=19.16 ps=28.74
nrd=0.0322 nrs=0.0322
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -240 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 240 -210 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 280 -180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 -210 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M6
L=0.5
W=11.25
nf=3
mult=1
ad=1.087 as=2.175 pd=8.08 ps=16.16
nrd=0.0258 nrs=0.0258
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -70 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 280 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 10 0 0 {name=M7
L=0.5
W=11.25
nf=3
mult=1
ad=1.087 as=2.175 pd=8.08 ps=16.16
nrd=0.0258 nrs=0.0258
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 40 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 240 10 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 280 -20 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 10 0 1 {name=l28 lab=vdd}
T {Miller: Cc sets GBW with gm1,
Rz about 1/gm2 moves the zero. Rz is drawn
at the kit's 1.41 um width, 4.3 kohm.} 500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 -320 0 0 {name=R1
W=1.41
L=17.35
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 520 -350 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 520 -290 0 1 {name=l30 lab=zp}
C {lab_pin.sym} 500 -320 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -210 0 0 {name=C1
model=cap_mim_m3_1
W=11
L=11
MF=1
spiceprefix=X
}
C {lab_pin.sym} 520 -240 0 1 {name=l32 lab=zp}
C {lab_pin.sym} 520 -180 0 1 {name=l33 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=R2
W=1.41
L=17.35
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 520 -130 0 1 {name=l34 lab=inn}
C {lab_pin.sym} 520 -70 0 1 {name=l35 lab=zn}
C {lab_pin.sym} 500 -100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 10 0 0 {name=C2
model=cap_mim_m3_1
W=11
L=11
MF=1
spiceprefix=X
}
C {lab_pin.sym} 520 -20 0 1 {name=l37 lab=zn}
C {lab_pin.sym} 520 40 0 1 {name=l38 lab=outp}
T {CMFB: 250 k sense, 400 k divider
for vdd/2, lvt pair keeps its tail
in saturation at 1.62 V. M10 mirrors
the cmref replica at its length and
gives the tail 8 uA, so the loads can reach
90 uA, 4x the pair's 22.5 uA: a Gm1
common mode 40 mV high at ff leaves
the CMFB in range.} 760 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 780 -320 0 0 {name=R3
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 780 -350 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 780 -290 0 1 {name=l40 lab=cms}
C {lab_pin.sym} 760 -320 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -210 0 0 {name=R4
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 780 -240 0 1 {name=l42 lab=cms}
C {lab_pin.sym} 780 -180 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 760 -210 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -100 0 0 {name=R5
W=0.35
L=430
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 780 -130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 -70 0 1 {name=l46 lab=half}
C {lab_pin.sym} 760 -100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 10 0 0 {name=R6
W=0.35
L=430
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 780 -20 0 1 {name=l48 lab=half}
C {lab_pin.sym} 780 40 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 760 10 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 120 0 0 {name=M8
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 90 0 1 {name=l51 lab=pa}
C {lab_pin.sym} 760 120 0 0 {name=l52 lab=cms}
C {lab_pin.sym} 800 150 0 1 {name=l53 lab=cs}
C {lab_pin.sym} 800 120 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 230 0 0 {name=M9
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 200 0 1 {name=l55 lab=pb}
C {lab_pin.sym} 760 230 0 0 {name=l56 lab=half}
C {lab_pin.sym} 800 260 0 1 {name=l57 lab=cs}
C {lab_pin.sym} 800 230 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=M10
L=1
W=5.76
nf=1
mult=1
ad=1.67 as=1.67 pd=12.1 ps=12.1
nrd=0.0906 nrs=0.0906
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 310 0 1 {name=l59 lab=cs}
C {lab_pin.sym} 760 340 0 0 {name=l60 lab=cmref}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 800 340 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 450 0 0 {name=M11
L=0.5
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 480 0 1 {name=l63 lab=pa}
C {lab_pin.sym} 760 450 0 0 {name=l64 lab=pa}
C {lab_pin.sym} 800 420 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 800 450 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 560 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 590 0 1 {name=l67 lab=pb}
C {lab_pin.sym} 760 560 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 800 530 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 800 560 0 1 {name=l70 lab=vdd}
T {Reset: lvt gate conducts at 0.9 V
at ss, 1.62 V.} 1020 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -320 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -350 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 1020 -320 0 0 {name=l72 lab=prst}
C {lab_pin.sym} 1060 -290 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 1060 -320 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -210 0 0 {name=M14
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -180 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1020 -210 0 0 {name=l76 lab=prstb}
C {lab_pin.sym} 1060 -240 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1060 -210 0 1 {name=l78 lab=vdd}
