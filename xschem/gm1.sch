v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm1} -240 -520 0 0 0.6 0.6 {}
T {PMOS-input folded cascode, chopped at fa/fb and ta/tb, output common mode at cmref} -240 -460 0 0 0.3 0.3 {}
C {ipin.sym} -220 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -220 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -220 -320 0 0 {name=p3 lab=vcm}
C {ipin.sym} -220 -290 0 0 {name=p4 lab=zero}
C {ipin.sym} -220 -260 0 0 {name=p5 lab=zerob}
C {ipin.sym} -220 -230 0 0 {name=p6 lab=prst}
C {ipin.sym} -220 -200 0 0 {name=p7 lab=prstb}
C {ipin.sym} -220 -170 0 0 {name=p8 lab=auxp}
C {ipin.sym} -220 -140 0 0 {name=p9 lab=auxn}
C {ipin.sym} -220 -110 0 0 {name=p10 lab=cmref}
C {ipin.sym} -220 -80 0 0 {name=p24 lab=latclk}
C {opin.sym} -160 -80 0 0 {name=p11 lab=outp}
C {opin.sym} -160 -50 0 0 {name=p12 lab=outn}
C {iopin.sym} -220 -20 0 1 {name=p13 lab=fap}
C {iopin.sym} -220 10 0 1 {name=p14 lab=fan}
C {iopin.sym} -220 40 0 1 {name=p15 lab=fbp}
C {iopin.sym} -220 70 0 1 {name=p16 lab=fbn}
C {iopin.sym} -220 100 0 1 {name=p17 lab=tap}
C {iopin.sym} -220 130 0 1 {name=p18 lab=tan}
C {iopin.sym} -220 160 0 1 {name=p19 lab=tbp}
C {iopin.sym} -220 190 0 1 {name=p20 lab=tbn}
C {iopin.sym} -220 220 0 1 {name=p21 lab=ibg1}
C {iopin.sym} -220 250 0 1 {name=p22 lab=vdd}
C {iopin.sym} -220 280 0 1 {name=p23 lab=vss}
T {Input zero: series gates open and
shunt gates short to vcm while zero=1.
Small sizes keep the charge low.} -20 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1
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
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=zerob}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=M2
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
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=gp}
C {lab_pin.sym} -20 -210 0 0 {name=l6 lab=zero}
C {lab_pin.sym} 20 -240 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 20 -210 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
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
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=inn}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=zerob}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 10 0 0 {name=M4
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
C {lab_pin.sym} 20 40 0 1 {name=l13 lab=gn}
C {lab_pin.sym} -20 10 0 0 {name=l14 lab=zero}
C {lab_pin.sym} 20 -20 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 20 10 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M5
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
C {lab_pin.sym} 20 90 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=zero}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=M6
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
C {lab_pin.sym} 20 260 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 230 0 0 {name=l22 lab=zerob}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M7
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
C {lab_pin.sym} 20 310 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} -20 340 0 0 {name=l26 lab=zero}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=gn}
C {lab_pin.sym} 20 340 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M8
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
C {lab_pin.sym} 20 480 0 1 {name=l29 lab=gn}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=zerob}
C {lab_pin.sym} 20 420 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 20 450 0 1 {name=l32 lab=vdd}
T {Input pair: lvt, bulk to source,
wide for moderate inversion at 9 uA
(gm near 125 uS), headroom at ss.} 240 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -320 0 0 {name=M9
L=0.5
W=24
nf=4
mult=1
ad=3.48 as=5.22 pd=25.16 ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -290 0 1 {name=l33 lab=fap}
C {lab_pin.sym} 240 -320 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 280 -350 0 1 {name=l35 lab=src}
C {lab_pin.sym} 280 -320 0 1 {name=l36 lab=src}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -210 0 0 {name=M10
L=0.5
W=24
nf=4
mult=1
ad=3.48 as=5.22 pd=25.16 ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -180 0 1 {name=l37 lab=fan}
C {lab_pin.sym} 240 -210 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 280 -240 0 1 {name=l39 lab=src}
C {lab_pin.sym} 280 -210 0 1 {name=l40 lab=src}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M11
L=1
W=14.4
nf=4
mult=1
ad=2.088 as=3.132 pd=15.56 ps=23.34
nrd=0.0201 nrs=0.0201
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -70 0 1 {name=l41 lab=src}
C {lab_pin.sym} 240 -100 0 0 {name=l42 lab=ibg1}
C {lab_pin.sym} 280 -130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l44 lab=vdd}
T {Bias: 5 uA diode at ibg1, mirrors of
0.8 um per uA, L=1. Cascode gates from
1.25 uA diodes, long L for the NMOS one.} 500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -320 0 0 {name=M12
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
C {lab_pin.sym} 540 -290 0 1 {name=l45 lab=ibg1}
C {lab_pin.sym} 500 -320 0 0 {name=l46 lab=ibg1}
C {lab_pin.sym} 540 -350 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 540 -320 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -210 0 0 {name=M13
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
C {lab_pin.sym} 540 -180 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 500 -210 0 0 {name=l50 lab=ibg1}
C {lab_pin.sym} 540 -240 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 540 -210 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=M14
L=1
W=8
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -130 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 500 -100 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 540 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 10 0 0 {name=M15
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 40 0 1 {name=l57 lab=vbnc}
C {lab_pin.sym} 500 10 0 0 {name=l58 lab=ibg1}
C {lab_pin.sym} 540 -20 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 540 10 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=M16
L=8
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 90 0 1 {name=l61 lab=vbnc}
C {lab_pin.sym} 500 120 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} 540 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=M17
L=1
W=4
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 200 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} 500 230 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 540 260 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 540 230 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=M18
L=1
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 370 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 500 340 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 540 310 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 540 340 0 1 {name=l72 lab=vdd}
T {Top sources 7.9 uA, ahead of the
top chopper. L=2 and 36 um2 each hold
their share of the chopped offset near
1 mV. PMOS cascodes after it.} 760 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -320 0 0 {name=M19
L=2
W=18
nf=2
mult=1
ad=2.61 as=5.22 pd=18.58 ps=37.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -290 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 760 -320 0 0 {name=l74 lab=ibg1}
C {lab_pin.sym} 800 -350 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 800 -320 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -210 0 0 {name=M20
L=2
W=18
nf=2
mult=1
ad=2.61 as=5.22 pd=18.58 ps=37.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -180 0 1 {name=l77 lab=tan}
C {lab_pin.sym} 760 -210 0 0 {name=l78 lab=ibg1}
C {lab_pin.sym} 800 -240 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 800 -210 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -100 0 0 {name=M21
L=0.5
W=6
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 -70 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 760 -100 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 800 -130 0 1 {name=l83 lab=tbp}
C {lab_pin.sym} 800 -100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 10 0 0 {name=M22
L=0.5
W=6
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 40 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 760 10 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 800 -20 0 1 {name=l87 lab=tbn}
C {lab_pin.sym} 800 10 0 1 {name=l88 lab=vdd}
T {Bottom sinks 15 uA at W/L=2: low gm
and 10 um2 each hold their share of the
chopped offset near 1.4 mV. Larger gates
slow the CMFB loop. NMOS cascodes
after the bottom chopper.} 1020 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -320 0 0 {name=M23
L=2.25
W=4.5
nf=2
mult=1
ad=0.6525 as=1.305 pd=5.08 ps=10.16
nrd=0.0387 nrs=0.0387
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -350 0 1 {name=l89 lab=fap}
C {lab_pin.sym} 1020 -320 0 0 {name=l90 lab=cmfb}
C {lab_pin.sym} 1060 -290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 -320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -210 0 0 {name=M24
L=2.25
W=4.5
nf=2
mult=1
ad=0.6525 as=1.305 pd=5.08 ps=10.16
nrd=0.0387 nrs=0.0387
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -240 0 1 {name=l93 lab=fan}
C {lab_pin.sym} 1020 -210 0 0 {name=l94 lab=cmfb}
C {lab_pin.sym} 1060 -180 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1060 -210 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=M25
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
C {lab_pin.sym} 1060 -130 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 1020 -100 0 0 {name=l98 lab=vbnc}
C {lab_pin.sym} 1060 -70 0 1 {name=l99 lab=fbp}
C {lab_pin.sym} 1060 -100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 10 0 0 {name=M26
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
C {lab_pin.sym} 1060 -20 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 1020 10 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 1060 40 0 1 {name=l103 lab=fbn}
C {lab_pin.sym} 1060 10 0 1 {name=l104 lab=vss}
T {Aux pair: lvt, long L, 1.65 uA a side:
gm near 9% of Gm1, so the DCIA output
range corrects about 20 mV. More gm
also scales the DCIA's own offset into
the unchopped offset. Tail 3.3 uA at low
density to stay saturated at ss.} 1280 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -320 0 0 {name=M27
L=8
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -350 0 1 {name=l105 lab=tap}
C {lab_pin.sym} 1280 -320 0 0 {name=l106 lab=auxp}
C {lab_pin.sym} 1320 -290 0 1 {name=l107 lab=auxs}
C {lab_pin.sym} 1320 -320 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -210 0 0 {name=M28
L=8
W=1.5
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -240 0 1 {name=l109 lab=tan}
C {lab_pin.sym} 1280 -210 0 0 {name=l110 lab=auxn}
C {lab_pin.sym} 1320 -180 0 1 {name=l111 lab=auxs}
C {lab_pin.sym} 1320 -210 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M29
L=1
W=9.6
nf=2
mult=1
ad=1.392 as=2.784 pd=10.18 ps=20.36
nrd=0.0453 nrs=0.0453
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 0 1 {name=l113 lab=auxs}
C {lab_pin.sym} 1280 -100 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1320 -70 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l116 lab=vss}
T {CMFB: two lvt pairs against cmref,
tails near 2.5 uA. NMOS diodes at the
sinks' length, narrowed until the
output common mode sits within 20 mV
of cmref at every corner.} 1540 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -320 0 0 {name=M30
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -290 0 1 {name=l117 lab=cma}
C {lab_pin.sym} 1540 -320 0 0 {name=l118 lab=outp}
C {lab_pin.sym} 1580 -350 0 1 {name=l119 lab=cs1}
C {lab_pin.sym} 1580 -320 0 1 {name=l120 lab=cs1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -210 0 0 {name=M31
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -180 0 1 {name=l121 lab=cmfb}
C {lab_pin.sym} 1540 -210 0 0 {name=l122 lab=cmref}
C {lab_pin.sym} 1580 -240 0 1 {name=l123 lab=cs1}
C {lab_pin.sym} 1580 -210 0 1 {name=l124 lab=cs1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -100 0 0 {name=M32
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -70 0 1 {name=l125 lab=cma}
C {lab_pin.sym} 1540 -100 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 1580 -130 0 1 {name=l127 lab=cs2}
C {lab_pin.sym} 1580 -100 0 1 {name=l128 lab=cs2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 10 0 0 {name=M33
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 40 0 1 {name=l129 lab=cmfb}
C {lab_pin.sym} 1540 10 0 0 {name=l130 lab=cmref}
C {lab_pin.sym} 1580 -20 0 1 {name=l131 lab=cs2}
C {lab_pin.sym} 1580 10 0 1 {name=l132 lab=cs2}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 0 {name=M34
L=1
W=1.6
nf=1
mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78
nrd=0.1812 nrs=0.1812
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 150 0 1 {name=l133 lab=cs1}
C {lab_pin.sym} 1540 120 0 0 {name=l134 lab=ibg1}
C {lab_pin.sym} 1580 90 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 230 0 0 {name=M35
L=1
W=1.6
nf=1
mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78
nrd=0.1812 nrs=0.1812
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 260 0 1 {name=l137 lab=cs2}
C {lab_pin.sym} 1540 230 0 0 {name=l138 lab=ibg1}
C {lab_pin.sym} 1580 200 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1580 230 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 340 0 0 {name=M36
L=2.25
W=0.78
nf=1
mult=1
ad=0.2262 as=0.2262 pd=2.14 ps=2.14
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 310 0 1 {name=l141 lab=cma}
C {lab_pin.sym} 1540 340 0 0 {name=l142 lab=cma}
C {lab_pin.sym} 1580 370 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 340 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 450 0 0 {name=M37
L=2.25
W=0.78
nf=1
mult=1
ad=0.2262 as=0.2262 pd=2.14 ps=2.14
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 420 0 1 {name=l145 lab=cmfb}
C {lab_pin.sym} 1540 450 0 0 {name=l146 lab=cmfb}
C {lab_pin.sym} 1580 480 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1580 450 0 1 {name=l148 lab=vss}
T {Reset: lvt gates conduct at 0.65 V
with 1.62 V drive. M40 to M43, two stacks
of minimum 0.5 um devices, join the fold
nodes from the decision until latclk falls,
so a full-scale input cannot leave one at
the supply. They open before prst, so the
fold nodes settle before the outputs move.} 1800 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -320 0 0 {name=M38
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
C {lab_pin.sym} 1840 -350 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 1800 -320 0 0 {name=l150 lab=prst}
C {lab_pin.sym} 1840 -290 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 1840 -320 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -210 0 0 {name=M39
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
C {lab_pin.sym} 1840 -180 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 1800 -210 0 0 {name=l154 lab=prstb}
C {lab_pin.sym} 1840 -240 0 1 {name=l155 lab=outp}
C {lab_pin.sym} 1840 -210 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -100 0 0 {name=M40
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 -130 0 1 {name=l40d lab=fap}
C {lab_pin.sym} 1800 -100 0 0 {name=l40g lab=prst}
C {lab_pin.sym} 1840 -70 0 1 {name=l40s lab=fm1}
C {lab_pin.sym} 1840 -100 0 1 {name=l40b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 10 0 0 {name=M41
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 -20 0 1 {name=l41d lab=fm1}
C {lab_pin.sym} 1800 10 0 0 {name=l41g lab=latclk}
C {lab_pin.sym} 1840 40 0 1 {name=l41s lab=fan}
C {lab_pin.sym} 1840 10 0 1 {name=l41b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 120 0 0 {name=M42
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 90 0 1 {name=l42d lab=fan}
C {lab_pin.sym} 1800 120 0 0 {name=l42g lab=prst}
C {lab_pin.sym} 1840 150 0 1 {name=l42s lab=fm2}
C {lab_pin.sym} 1840 120 0 1 {name=l42b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 230 0 0 {name=M43
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 200 0 1 {name=l43d lab=fm2}
C {lab_pin.sym} 1800 230 0 0 {name=l43g lab=latclk}
C {lab_pin.sym} 1840 260 0 1 {name=l43s lab=fap}
C {lab_pin.sym} 1840 230 0 1 {name=l43b lab=vss}
