v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -240 -520 0 0 0.6 0.6 {}
T {evaluates while clk is high, dec = 1 when inp > inn} -240 -460 0 0 0.3 0.3 {}
C {ipin.sym} -220 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -220 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -220 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -160 -290 0 0 {name=p4 lab=dec}
C {opin.sym} -160 -260 0 0 {name=p5 lab=valid}
C {iopin.sym} -220 -230 0 1 {name=p6 lab=vdd}
C {iopin.sym} -220 -200 0 1 {name=p7 lab=vss}
T {Tail and input pair: 4.8 um2 per
input device, offset sigma near 3 mV.} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -210 0 0 {name=M2
L=0.4
W=12
nf=2
mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -240 0 1 {name=l5 lab=xp}
C {lab_pin.sym} -20 -210 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -210 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
L=0.4
W=12
nf=2
mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=xn}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {Cross-coupled pairs: L=0.25 trims
their share of the offset.} 240 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -320 0 0 {name=M4
L=0.25
W=3
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -350 0 1 {name=l13 lab=on}
C {lab_pin.sym} 240 -320 0 0 {name=l14 lab=op}
C {lab_pin.sym} 280 -290 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 280 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -210 0 0 {name=M5
L=0.25
W=3
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -240 0 1 {name=l17 lab=op}
C {lab_pin.sym} 240 -210 0 0 {name=l18 lab=on}
C {lab_pin.sym} 280 -180 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 280 -210 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M6
L=0.25
W=3
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -70 0 1 {name=l21 lab=on}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=op}
C {lab_pin.sym} 280 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 10 0 0 {name=M7
L=0.25
W=3
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 40 0 1 {name=l25 lab=op}
C {lab_pin.sym} 240 10 0 0 {name=l26 lab=on}
C {lab_pin.sym} 280 -20 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 10 0 1 {name=l28 lab=vdd}
T {Precharge while clk is low} 500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -320 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -290 0 1 {name=l29 lab=on}
C {lab_pin.sym} 500 -320 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 540 -350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 -320 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -210 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -180 0 1 {name=l33 lab=op}
C {lab_pin.sym} 500 -210 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 540 -240 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 -210 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -70 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 500 -100 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 540 -130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 10 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 40 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 500 10 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 540 -20 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 10 0 1 {name=l44 lab=vdd}
T {Output inverters, equal loads} 760 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -320 0 0 {name=M12n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -350 0 1 {name=l45 lab=set}
C {lab_pin.sym} 760 -320 0 0 {name=l46 lab=on}
C {lab_pin.sym} 800 -290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 -320 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -210 0 0 {name=M12p
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -180 0 1 {name=l49 lab=set}
C {lab_pin.sym} 760 -210 0 0 {name=l50 lab=on}
C {lab_pin.sym} 800 -240 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 800 -210 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=M13n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -130 0 1 {name=l53 lab=rst}
C {lab_pin.sym} 760 -100 0 0 {name=l54 lab=op}
C {lab_pin.sym} 800 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 10 0 0 {name=M13p
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 40 0 1 {name=l57 lab=rst}
C {lab_pin.sym} 760 10 0 0 {name=l58 lab=op}
C {lab_pin.sym} 800 -20 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 800 10 0 1 {name=l60 lab=vdd}
T {NOR SR latch holds dec
through precharge} 1020 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -320 0 0 {name=M14na
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -350 0 1 {name=l61 lab=dec}
C {lab_pin.sym} 1020 -320 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1060 -290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 -320 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -210 0 0 {name=M14nb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -240 0 1 {name=l65 lab=dec}
C {lab_pin.sym} 1020 -210 0 0 {name=l66 lab=decb}
C {lab_pin.sym} 1060 -180 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 -210 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -100 0 0 {name=M14pa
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
C {lab_pin.sym} 1060 -70 0 1 {name=l69 lab=M14_m}
C {lab_pin.sym} 1020 -100 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1060 -130 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 -100 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 10 0 0 {name=M14pb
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
C {lab_pin.sym} 1060 40 0 1 {name=l73 lab=dec}
C {lab_pin.sym} 1020 10 0 0 {name=l74 lab=decb}
C {lab_pin.sym} 1060 -20 0 1 {name=l75 lab=M14_m}
C {lab_pin.sym} 1060 10 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=M15na
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 90 0 1 {name=l77 lab=decb}
C {lab_pin.sym} 1020 120 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1060 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 120 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 230 0 0 {name=M15nb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 200 0 1 {name=l81 lab=decb}
C {lab_pin.sym} 1020 230 0 0 {name=l82 lab=dec}
C {lab_pin.sym} 1060 260 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 230 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=M15pa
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
C {lab_pin.sym} 1060 370 0 1 {name=l85 lab=M15_m}
C {lab_pin.sym} 1020 340 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1060 310 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1060 340 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 450 0 0 {name=M15pb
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
C {lab_pin.sym} 1060 480 0 1 {name=l89 lab=decb}
C {lab_pin.sym} 1020 450 0 0 {name=l90 lab=dec}
C {lab_pin.sym} 1060 420 0 1 {name=l91 lab=M15_m}
C {lab_pin.sym} 1060 450 0 1 {name=l92 lab=vdd}
T {Completion, then a delay longer
than the SR latch plus a register
setup. Long-L inverters set it.} 1280 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -320 0 0 {name=M16na
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -350 0 1 {name=l93 lab=done}
C {lab_pin.sym} 1280 -320 0 0 {name=l94 lab=set}
C {lab_pin.sym} 1320 -290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 -320 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -210 0 0 {name=M16nb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -240 0 1 {name=l97 lab=done}
C {lab_pin.sym} 1280 -210 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 1320 -180 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1320 -210 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M16pa
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 1 {name=l101 lab=M16_m}
C {lab_pin.sym} 1280 -100 0 0 {name=l102 lab=set}
C {lab_pin.sym} 1320 -130 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 10 0 0 {name=M16pb
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 40 0 1 {name=l105 lab=done}
C {lab_pin.sym} 1280 10 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1320 -20 0 1 {name=l107 lab=M16_m}
C {lab_pin.sym} 1320 10 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=M17n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 90 0 1 {name=l109 lab=d1}
C {lab_pin.sym} 1280 120 0 0 {name=l110 lab=done}
C {lab_pin.sym} 1320 150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1320 120 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 230 0 0 {name=M17p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 260 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 1280 230 0 0 {name=l114 lab=done}
C {lab_pin.sym} 1320 200 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1320 230 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=M18n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 310 0 1 {name=l117 lab=d2}
C {lab_pin.sym} 1280 340 0 0 {name=l118 lab=d1}
C {lab_pin.sym} 1320 370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 340 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 450 0 0 {name=M18p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 480 0 1 {name=l121 lab=d2}
C {lab_pin.sym} 1280 450 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 1320 420 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1320 450 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=M19n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 530 0 1 {name=l125 lab=d3}
C {lab_pin.sym} 1280 560 0 0 {name=l126 lab=d2}
C {lab_pin.sym} 1320 590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 560 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 670 0 0 {name=M19p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 700 0 1 {name=l129 lab=d3}
C {lab_pin.sym} 1280 670 0 0 {name=l130 lab=d2}
C {lab_pin.sym} 1320 640 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1320 670 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=M20n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 750 0 1 {name=l133 lab=d4}
C {lab_pin.sym} 1280 780 0 0 {name=l134 lab=d3}
C {lab_pin.sym} 1320 810 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1320 780 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 890 0 0 {name=M20p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 920 0 1 {name=l137 lab=d4}
C {lab_pin.sym} 1280 890 0 0 {name=l138 lab=d3}
C {lab_pin.sym} 1320 860 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1320 890 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M21n
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 970 0 1 {name=l141 lab=valid}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=d6}
C {lab_pin.sym} 1320 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1110 0 0 {name=M21p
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
C {lab_pin.sym} 1320 1140 0 1 {name=l145 lab=valid}
C {lab_pin.sym} 1280 1110 0 0 {name=l146 lab=d6}
C {lab_pin.sym} 1320 1080 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1320 1110 0 1 {name=l148 lab=vdd}
T {Two more long-L inverters hold valid
past dec settled at the register's D pin
through the mux with the synthesised
fan-out of dec and valid.} 1540 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -320 0 0 {name=M22n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -350 0 1 {name=l200 lab=d5}
C {lab_pin.sym} 1540 -320 0 0 {name=l201 lab=d4}
C {lab_pin.sym} 1580 -290 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1580 -320 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -210 0 0 {name=M22p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -180 0 1 {name=l204 lab=d5}
C {lab_pin.sym} 1540 -210 0 0 {name=l205 lab=d4}
C {lab_pin.sym} 1580 -240 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1580 -210 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=M23n
L=0.6
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -130 0 1 {name=l210 lab=d6}
C {lab_pin.sym} 1540 -100 0 0 {name=l211 lab=d5}
C {lab_pin.sym} 1580 -70 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 10 0 0 {name=M23p
L=0.6
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 40 0 1 {name=l214 lab=d6}
C {lab_pin.sym} 1540 10 0 0 {name=l215 lab=d5}
C {lab_pin.sym} 1580 -20 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1580 10 0 1 {name=l217 lab=vdd}
