v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCIA} -240 -520 0 0 0.6 0.6 {}
C {ipin.sym} -220 -440 0 0 {name=p1 lab=prep}
C {ipin.sym} -220 -410 0 0 {name=p2 lab=pren}
C {opin.sym} -220 -380 0 1 {name=p3 lab=auxp}
C {opin.sym} -220 -350 0 1 {name=p4 lab=auxn}
C {ipin.sym} -220 -320 0 0 {name=p5 lab=win}
C {ipin.sym} -220 -290 0 0 {name=p6 lab=winb}
C {ipin.sym} -220 -260 0 0 {name=p7 lab=chop}
C {ipin.sym} -220 -230 0 0 {name=p8 lab=chopb}
C {ipin.sym} -220 -200 0 0 {name=p9 lab=rstb}
C {iopin.sym} -220 -170 0 1 {name=p10 lab=ibd}
C {iopin.sym} -220 -140 0 1 {name=p13 lab=vcm}
C {iopin.sym} -220 -110 0 1 {name=p11 lab=vdd}
C {iopin.sym} -220 -80 0 1 {name=p12 lab=vss}
T {demodulation, window, Rint} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -340 0 0 {name=M101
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
C {lab_pin.sym} -20 -370 0 1 {name=l1 lab=prep}
C {lab_pin.sym} -60 -340 0 0 {name=l2 lab=chopb}
C {lab_pin.sym} -20 -310 0 1 {name=l3 lab=dp}
C {lab_pin.sym} -20 -340 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -340 0 0 {name=M102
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
C {lab_pin.sym} 100 -370 0 1 {name=l5 lab=prep}
C {lab_pin.sym} 60 -340 0 0 {name=l6 lab=chop}
C {lab_pin.sym} 100 -310 0 1 {name=l7 lab=dp}
C {lab_pin.sym} 100 -340 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -340 0 0 {name=M103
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
C {lab_pin.sym} 220 -370 0 1 {name=l9 lab=pren}
C {lab_pin.sym} 180 -340 0 0 {name=l10 lab=chopb}
C {lab_pin.sym} 220 -310 0 1 {name=l11 lab=dn}
C {lab_pin.sym} 220 -340 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -340 0 0 {name=M104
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
C {lab_pin.sym} 340 -370 0 1 {name=l13 lab=pren}
C {lab_pin.sym} 300 -340 0 0 {name=l14 lab=chop}
C {lab_pin.sym} 340 -310 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 340 -340 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -200 0 0 {name=M105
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
C {lab_pin.sym} -20 -230 0 1 {name=l17 lab=prep}
C {lab_pin.sym} -60 -200 0 0 {name=l18 lab=chop}
C {lab_pin.sym} -20 -170 0 1 {name=l19 lab=dn}
C {lab_pin.sym} -20 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=M106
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
C {lab_pin.sym} 100 -230 0 1 {name=l21 lab=prep}
C {lab_pin.sym} 60 -200 0 0 {name=l22 lab=chopb}
C {lab_pin.sym} 100 -170 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 100 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M107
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
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=pren}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=chop}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=M108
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
C {lab_pin.sym} 340 -230 0 1 {name=l29 lab=pren}
C {lab_pin.sym} 300 -200 0 0 {name=l30 lab=chopb}
C {lab_pin.sym} 340 -170 0 1 {name=l31 lab=dp}
C {lab_pin.sym} 340 -200 0 1 {name=l32 lab=vdd}
T {Straight while chop = 0, crossed while chop = 1.
With chop = 0, prep above pren drives auxp below auxn.} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M1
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
C {lab_pin.sym} 420 -330 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=win}
C {lab_pin.sym} 420 -270 0 1 {name=l35 lab=mp}
C {lab_pin.sym} 420 -300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -300 0 0 {name=M2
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
C {lab_pin.sym} 540 -330 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 500 -300 0 0 {name=l38 lab=winb}
C {lab_pin.sym} 540 -270 0 1 {name=l39 lab=mp}
C {lab_pin.sym} 540 -300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 460 -150 0 0 {name=R1
W=0.35
L=340
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 460 -180 0 1 {name=l41 lab=wp}
C {lab_pin.sym} 460 -120 0 1 {name=l42 lab=sp}
C {lab_pin.sym} 440 -150 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C5 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l44 lab=sp}
C {lab_pin.sym} 600 -120 0 1 {name=l45 lab=wp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=M3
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
C {lab_pin.sym} 720 -330 0 1 {name=l46 lab=dn}
C {lab_pin.sym} 680 -300 0 0 {name=l47 lab=win}
C {lab_pin.sym} 720 -270 0 1 {name=l48 lab=mn}
C {lab_pin.sym} 720 -300 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -300 0 0 {name=M4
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
C {lab_pin.sym} 840 -330 0 1 {name=l50 lab=dn}
C {lab_pin.sym} 800 -300 0 0 {name=l51 lab=winb}
C {lab_pin.sym} 840 -270 0 1 {name=l52 lab=mn}
C {lab_pin.sym} 840 -300 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 760 -150 0 0 {name=R2
W=0.35
L=340
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 760 -180 0 1 {name=l54 lab=wn}
C {lab_pin.sym} 760 -120 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 740 -150 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C6 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 1 {name=l57 lab=sn}
C {lab_pin.sym} 900 -120 0 1 {name=l58 lab=wn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=M33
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
C {lab_pin.sym} 420 -450 0 1 {name=l301 lab=mp}
C {lab_pin.sym} 380 -420 0 0 {name=l302 lab=win}
C {lab_pin.sym} 420 -390 0 1 {name=l303 lab=wp}
C {lab_pin.sym} 420 -420 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -420 0 0 {name=M34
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
C {lab_pin.sym} 540 -450 0 1 {name=l305 lab=mp}
C {lab_pin.sym} 500 -420 0 0 {name=l306 lab=winb}
C {lab_pin.sym} 540 -390 0 1 {name=l307 lab=wp}
C {lab_pin.sym} 540 -420 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 0 {name=M36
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
C {lab_pin.sym} 720 -450 0 1 {name=l309 lab=mn}
C {lab_pin.sym} 680 -420 0 0 {name=l310 lab=win}
C {lab_pin.sym} 720 -390 0 1 {name=l311 lab=wn}
C {lab_pin.sym} 720 -420 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -420 0 0 {name=M37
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
C {lab_pin.sym} 840 -450 0 1 {name=l313 lab=mn}
C {lab_pin.sym} 800 -420 0 0 {name=l314 lab=winb}
C {lab_pin.sym} 840 -390 0 1 {name=l315 lab=wn}
C {lab_pin.sym} 840 -420 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -420 0 0 {name=M35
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
C {lab_pin.sym} 1000 -450 0 1 {name=l317 lab=mp}
C {lab_pin.sym} 960 -420 0 0 {name=l318 lab=winb}
C {lab_pin.sym} 1000 -390 0 1 {name=l319 lab=vcm}
C {lab_pin.sym} 1000 -420 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -300 0 0 {name=M38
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
C {lab_pin.sym} 1000 -330 0 1 {name=l321 lab=mn}
C {lab_pin.sym} 960 -300 0 0 {name=l322 lab=winb}
C {lab_pin.sym} 1000 -270 0 1 {name=l323 lab=vcm}
C {lab_pin.sym} 1000 -300 0 1 {name=l324 lab=vss}
T {Each window switch is a T. While the window is closed
the middle node is held at vcm, so the off-state
leakage of M1 to M4 from a preamplifier output at a
rail goes to vcm and M33, M34, M36 and M37 keep at
least 0.6 V of reverse gate drive. A single gate would
leak about 0.26 uA through Rint into Cint at ff and
85 C. The second gates match the first, and M35 and
M38 are the first gate's nfet, on with at least 1 V.} 1040 -440 0 0 0.25 0.25 {}
T {Low-threshold gates avoid the dead band of a standard
transmission gate near 0.9 V at ss. Rint (340 kohm) sets
a loop factor of about 0.36 per window with the aux pair
at 9% of Gm1. C5 and C6 (72 fF) put a lead zero with
Rint near 6.5 MHz, which the offset loop needs for its
margin once the core's wiring is on auxp, auxn, gp and gn.
The charge they hold at the end of the window is
integrated after it and is part of that factor.} 400 -60 0 0 0.25 0.25 {}
T {amplifier choppers} 1100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -340 0 0 {name=M109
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
C {lab_pin.sym} 1120 -370 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 1080 -340 0 0 {name=l60 lab=chopb}
C {lab_pin.sym} 1120 -310 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 1120 -340 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -340 0 0 {name=M110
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
C {lab_pin.sym} 1240 -370 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 1200 -340 0 0 {name=l64 lab=chop}
C {lab_pin.sym} 1240 -310 0 1 {name=l65 lab=gp}
C {lab_pin.sym} 1240 -340 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -340 0 0 {name=M111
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
C {lab_pin.sym} 1360 -370 0 1 {name=l67 lab=sn}
C {lab_pin.sym} 1320 -340 0 0 {name=l68 lab=chopb}
C {lab_pin.sym} 1360 -310 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 1360 -340 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -340 0 0 {name=M112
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
C {lab_pin.sym} 1480 -370 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 1440 -340 0 0 {name=l72 lab=chop}
C {lab_pin.sym} 1480 -310 0 1 {name=l73 lab=gn}
C {lab_pin.sym} 1480 -340 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=M113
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
C {lab_pin.sym} 1120 -230 0 1 {name=l75 lab=sp}
C {lab_pin.sym} 1080 -200 0 0 {name=l76 lab=chop}
C {lab_pin.sym} 1120 -170 0 1 {name=l77 lab=gn}
C {lab_pin.sym} 1120 -200 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -200 0 0 {name=M114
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
C {lab_pin.sym} 1240 -230 0 1 {name=l79 lab=sp}
C {lab_pin.sym} 1200 -200 0 0 {name=l80 lab=chopb}
C {lab_pin.sym} 1240 -170 0 1 {name=l81 lab=gn}
C {lab_pin.sym} 1240 -200 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -200 0 0 {name=M115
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
C {lab_pin.sym} 1360 -230 0 1 {name=l83 lab=sn}
C {lab_pin.sym} 1320 -200 0 0 {name=l84 lab=chop}
C {lab_pin.sym} 1360 -170 0 1 {name=l85 lab=gp}
C {lab_pin.sym} 1360 -200 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -200 0 0 {name=M116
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
C {lab_pin.sym} 1480 -230 0 1 {name=l87 lab=sn}
C {lab_pin.sym} 1440 -200 0 0 {name=l88 lab=chopb}
C {lab_pin.sym} 1480 -170 0 1 {name=l89 lab=gp}
C {lab_pin.sym} 1480 -200 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -60 0 0 {name=M117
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
C {lab_pin.sym} 1120 -90 0 1 {name=l91 lab=op}
C {lab_pin.sym} 1080 -60 0 0 {name=l92 lab=chopb}
C {lab_pin.sym} 1120 -30 0 1 {name=l93 lab=auxp}
C {lab_pin.sym} 1120 -60 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -60 0 0 {name=M118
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
C {lab_pin.sym} 1240 -90 0 1 {name=l95 lab=op}
C {lab_pin.sym} 1200 -60 0 0 {name=l96 lab=chop}
C {lab_pin.sym} 1240 -30 0 1 {name=l97 lab=auxp}
C {lab_pin.sym} 1240 -60 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -60 0 0 {name=M119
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
C {lab_pin.sym} 1360 -90 0 1 {name=l99 lab=on}
C {lab_pin.sym} 1320 -60 0 0 {name=l100 lab=chopb}
C {lab_pin.sym} 1360 -30 0 1 {name=l101 lab=auxn}
C {lab_pin.sym} 1360 -60 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -60 0 0 {name=M120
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
C {lab_pin.sym} 1480 -90 0 1 {name=l103 lab=on}
C {lab_pin.sym} 1440 -60 0 0 {name=l104 lab=chop}
C {lab_pin.sym} 1480 -30 0 1 {name=l105 lab=auxn}
C {lab_pin.sym} 1480 -60 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=M121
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
C {lab_pin.sym} 1120 50 0 1 {name=l107 lab=op}
C {lab_pin.sym} 1080 80 0 0 {name=l108 lab=chop}
C {lab_pin.sym} 1120 110 0 1 {name=l109 lab=auxn}
C {lab_pin.sym} 1120 80 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 80 0 0 {name=M122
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
C {lab_pin.sym} 1240 50 0 1 {name=l111 lab=op}
C {lab_pin.sym} 1200 80 0 0 {name=l112 lab=chopb}
C {lab_pin.sym} 1240 110 0 1 {name=l113 lab=auxn}
C {lab_pin.sym} 1240 80 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 80 0 0 {name=M123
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
C {lab_pin.sym} 1360 50 0 1 {name=l115 lab=on}
C {lab_pin.sym} 1320 80 0 0 {name=l116 lab=chop}
C {lab_pin.sym} 1360 110 0 1 {name=l117 lab=auxp}
C {lab_pin.sym} 1360 80 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 80 0 0 {name=M124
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
C {lab_pin.sym} 1480 50 0 1 {name=l119 lab=on}
C {lab_pin.sym} 1440 80 0 0 {name=l120 lab=chopb}
C {lab_pin.sym} 1480 110 0 1 {name=l121 lab=auxp}
C {lab_pin.sym} 1480 80 0 1 {name=l122 lab=vdd}
T {Both flip with chop, so the amplifier is
transparent and its own offset alternates.
Low-threshold gates are used here because
a standard gate reaches 300 kohm near 0.9 V
at ss, 1.62 V, -20 C.} 1100 160 0 0 0.25 0.25 {}
T {Cint, Rz, reset} 1700 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l123 lab=sp}
C {lab_pin.sym} 1700 -270 0 1 {name=l124 lab=zp}
C {sky130_fd_pr/res_high_po.sym} 1700 -150 0 0 {name=R3
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1700 -180 0 1 {name=l125 lab=zp}
C {lab_pin.sym} 1700 -120 0 1 {name=l126 lab=auxp}
C {lab_pin.sym} 1680 -150 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -300 0 0 {name=M5
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 -330 0 1 {name=l128 lab=sp}
C {lab_pin.sym} 1800 -300 0 0 {name=l129 lab=rstb}
C {lab_pin.sym} 1840 -270 0 1 {name=l130 lab=auxp}
C {lab_pin.sym} 1840 -300 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l132 lab=sn}
C {lab_pin.sym} 2000 -270 0 1 {name=l133 lab=zn}
C {sky130_fd_pr/res_high_po.sym} 2000 -150 0 0 {name=R4
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2000 -180 0 1 {name=l134 lab=zn}
C {lab_pin.sym} 2000 -120 0 1 {name=l135 lab=auxn}
C {lab_pin.sym} 1980 -150 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -300 0 0 {name=M6
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2140 -330 0 1 {name=l137 lab=sn}
C {lab_pin.sym} 2100 -300 0 0 {name=l138 lab=rstb}
C {lab_pin.sym} 2140 -270 0 1 {name=l139 lab=auxn}
C {lab_pin.sym} 2140 -300 0 1 {name=l140 lab=vdd}
T {Rz puts the loop zero below its crossover.
The top plate faces the summing node.} 1700 -60 0 0 0.25 0.25 {}
T {telescopic amplifier} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M7
L=0.85
W=6.8
nf=2
mult=1
ad=0.986 as=1.972 pd=7.38 ps=14.76
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l141 lab=cp}
C {lab_pin.sym} -20 640 0 0 {name=l142 lab=gp}
C {lab_pin.sym} 20 670 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l145 lab=op}
C {lab_pin.sym} -20 520 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 20 550 0 1 {name=l147 lab=cp}
C {lab_pin.sym} 20 520 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l149 lab=ep}
C {lab_pin.sym} -20 400 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 20 430 0 1 {name=l151 lab=op}
C {lab_pin.sym} 20 400 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M10
L=2
W=16
nf=2
mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l154 lab=cmy}
C {lab_pin.sym} 20 310 0 1 {name=l155 lab=ep}
C {lab_pin.sym} 20 280 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 520 0 0 {name=C3 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l157 lab=auxp}
C {lab_pin.sym} 140 550 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=M11
L=0.85
W=6.8
nf=2
mult=1
ad=0.986 as=1.972 pd=7.38 ps=14.76
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 610 0 1 {name=l159 lab=cn}
C {lab_pin.sym} 280 640 0 0 {name=l160 lab=gn}
C {lab_pin.sym} 320 670 0 1 {name=l161 lab=tail}
C {lab_pin.sym} 320 640 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M12
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 490 0 1 {name=l163 lab=on}
C {lab_pin.sym} 280 520 0 0 {name=l164 lab=vcn}
C {lab_pin.sym} 320 550 0 1 {name=l165 lab=cn}
C {lab_pin.sym} 320 520 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M13
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l167 lab=en}
C {lab_pin.sym} 280 400 0 0 {name=l168 lab=vcp}
C {lab_pin.sym} 320 430 0 1 {name=l169 lab=on}
C {lab_pin.sym} 320 400 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=M14
L=2
W=16
nf=2
mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 250 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l172 lab=cmy}
C {lab_pin.sym} 320 310 0 1 {name=l173 lab=en}
C {lab_pin.sym} 320 280 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 520 0 0 {name=C4 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l175 lab=auxn}
C {lab_pin.sym} 440 550 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 760 0 0 {name=M15
L=2
W=4
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 730 0 1 {name=l177 lab=tail}
C {lab_pin.sym} 130 760 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 170 790 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 170 760 0 1 {name=l180 lab=vss}
T {About 3.5 uA a side in weak inversion gives 80 uS.
The pair (5.8 um2) and loads (32 um2) are sized for offset:
the held output alternates by the amplifier's offset, and
through the aux pair and the top chopper that becomes
unchopped offset at the input, which the loop cannot null.
The 0.9 pF on each output sets the dominant pole, so the
amplifier keeps its margin while its feedback is Rz and
Cint into a floating summing node. A wider input pair
adds gate capacitance behind Rint and costs that margin.
C3 and C4 sit on auxp and auxn, beyond the output
chopper: a chop toggle then swaps only op and on, and
the held output stays put before the null window.} 0 840 0 0 0.25 0.25 {}
T {common-mode feedback} 700 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=M16
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 490 0 1 {name=l181 lab=cmx}
C {lab_pin.sym} 680 520 0 0 {name=l182 lab=op}
C {lab_pin.sym} 720 550 0 1 {name=l183 lab=ta}
C {lab_pin.sym} 720 520 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=M17
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 490 0 1 {name=l185 lab=cmy}
C {lab_pin.sym} 800 520 0 0 {name=l186 lab=cmref}
C {lab_pin.sym} 840 550 0 1 {name=l187 lab=ta}
C {lab_pin.sym} 840 520 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 640 0 0 {name=M18
L=2
W=0.75
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0.3867 nrs=0.3867
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 610 0 1 {name=l189 lab=ta}
C {lab_pin.sym} 740 640 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 780 670 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 780 640 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M19
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 490 0 1 {name=l193 lab=cmx}
C {lab_pin.sym} 940 520 0 0 {name=l194 lab=on}
C {lab_pin.sym} 980 550 0 1 {name=l195 lab=tb}
C {lab_pin.sym} 980 520 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=M20
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 490 0 1 {name=l197 lab=cmy}
C {lab_pin.sym} 1060 520 0 0 {name=l198 lab=cmref}
C {lab_pin.sym} 1100 550 0 1 {name=l199 lab=tb}
C {lab_pin.sym} 1100 520 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 640 0 0 {name=M21
L=2
W=0.75
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0.3867 nrs=0.3867
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 610 0 1 {name=l201 lab=tb}
C {lab_pin.sym} 1000 640 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 1040 670 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1040 640 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=M22
L=1
W=2.8
nf=1
mult=1
ad=0.812 as=0.812 pd=6.18 ps=6.18
nrd=0.1036 nrs=0.1036
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 250 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 680 280 0 0 {name=l206 lab=cmx}
C {lab_pin.sym} 720 310 0 1 {name=l207 lab=cmx}
C {lab_pin.sym} 720 280 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M23
L=1
W=2.8
nf=1
mult=1
ad=0.812 as=0.812 pd=6.18 ps=6.18
nrd=0.1036 nrs=0.1036
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 250 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 880 280 0 0 {name=l210 lab=cmy}
C {lab_pin.sym} 920 310 0 1 {name=l211 lab=cmy}
C {lab_pin.sym} 920 280 0 1 {name=l212 lab=vdd}
T {The two pairs add their halves, so the sensed
common mode stays right for any differential swing.
A rise of the outputs lowers the current in M23
and the loads back off.} 700 720 0 0 0.25 0.25 {}
T {bias} 1300 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 280 0 0 {name=M24
L=1
W=10
nf=2
mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 250 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1280 280 0 0 {name=l214 lab=ibd}
C {lab_pin.sym} 1320 310 0 1 {name=l215 lab=ibd}
C {lab_pin.sym} 1320 280 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 280 0 0 {name=M25
L=1
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 250 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1430 280 0 0 {name=l218 lab=ibd}
C {lab_pin.sym} 1470 310 0 1 {name=l219 lab=nb}
C {lab_pin.sym} 1470 280 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=M26
L=2
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 370 0 1 {name=l221 lab=nb}
C {lab_pin.sym} 1430 400 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 1470 430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1470 400 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=M27
L=1
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 250 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1580 280 0 0 {name=l226 lab=ibd}
C {lab_pin.sym} 1620 310 0 1 {name=l227 lab=vcn}
C {lab_pin.sym} 1620 280 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M28
L=4
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l229 lab=vcn}
C {lab_pin.sym} 1580 400 0 0 {name=l230 lab=vcn}
C {lab_pin.sym} 1620 430 0 1 {name=l231 lab=tail}
C {lab_pin.sym} 1620 400 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 280 0 0 {name=M29
L=4
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 250 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1730 280 0 0 {name=l234 lab=vcp}
C {lab_pin.sym} 1770 310 0 1 {name=l235 lab=vcp}
C {lab_pin.sym} 1770 280 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 400 0 0 {name=M30
L=2
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 370 0 1 {name=l237 lab=vcp}
C {lab_pin.sym} 1730 400 0 0 {name=l238 lab=nb}
C {lab_pin.sym} 1770 430 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1770 400 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 280 0 0 {name=M31
L=1
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 250 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1880 280 0 0 {name=l242 lab=ibd}
C {lab_pin.sym} 1920 310 0 1 {name=l243 lab=cmref}
C {lab_pin.sym} 1920 280 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M32
L=5
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 370 0 1 {name=l245 lab=cmref}
C {lab_pin.sym} 1880 400 0 0 {name=l246 lab=cmref}
C {lab_pin.sym} 1920 430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l248 lab=vss}
T {M24 is the diode that the bias block sinks 5 uA from.
M28 stands on the amplifier's own tail, so vcn follows
the input common mode and the input pair keeps about
0.2 V across it at every corner. M32 runs at high
overdrive and sets cmref at 0.94 to 0.98 V over the
corners, where the aux pair of Gm1 keeps more than
0.1 V on its tail for +-0.2 V of differential.} 1300 480 0 0 0.25 0.25 {}
