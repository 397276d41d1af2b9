v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switch} -240 -420 0 0 0.6 0.6 {}
T {up high puts bot on vref, dn high on vss, neither on vcm} -240 -360 0 0 0.3 0.3 {}
C {ipin.sym} -220 -280 0 0 {name=p1 lab=up}
C {ipin.sym} -220 -250 0 0 {name=p2 lab=dn}
C {iopin.sym} -220 -220 0 1 {name=p3 lab=bot}
C {iopin.sym} -220 -190 0 1 {name=p4 lab=vref}
C {iopin.sym} -220 -160 0 1 {name=p5 lab=vcm}
C {iopin.sym} -220 -130 0 1 {name=p6 lab=vdd}
C {iopin.sym} -220 -100 0 1 {name=p7 lab=vss}
T {Break-before-make: each switch turns on only after the
gate of the one it replaces has reached its off level.
Logic is near minimum size, 0.5 um NMOS and 1 um PMOS.} 0 -420 0 0 0.25 0.25 {}
T {refx = NOR(up, refon)} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -300 0 0 {name=M1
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
C {lab_pin.sym} 40 -330 0 1 {name=l8 lab=na}
C {lab_pin.sym} 0 -300 0 0 {name=l9 lab=up}
C {lab_pin.sym} 40 -270 0 1 {name=l10 lab=refx}
C {lab_pin.sym} 40 -300 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=M2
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
C {lab_pin.sym} 180 -330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 140 -300 0 0 {name=l13 lab=refon}
C {lab_pin.sym} 180 -270 0 1 {name=l14 lab=na}
C {lab_pin.sym} 180 -300 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l16 lab=refx}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=up}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=M4
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -330 0 1 {name=l20 lab=refx}
C {lab_pin.sym} 420 -300 0 0 {name=l21 lab=refon}
C {lab_pin.sym} 460 -270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 460 -300 0 1 {name=l23 lab=vss}
T {gndx = NOR(dn, gndon)} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -160 0 0 {name=M5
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
C {lab_pin.sym} 40 -190 0 1 {name=l24 lab=nb}
C {lab_pin.sym} 0 -160 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 40 -130 0 1 {name=l26 lab=gndx}
C {lab_pin.sym} 40 -160 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=M6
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
C {lab_pin.sym} 180 -190 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 140 -160 0 0 {name=l29 lab=gndon}
C {lab_pin.sym} 180 -130 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 180 -160 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M7
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -190 0 1 {name=l32 lab=gndx}
C {lab_pin.sym} 280 -160 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 320 -130 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -160 0 0 {name=M8
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -190 0 1 {name=l36 lab=gndx}
C {lab_pin.sym} 420 -160 0 0 {name=l37 lab=gndon}
C {lab_pin.sym} 460 -130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 460 -160 0 1 {name=l39 lab=vss}
T {cmoff = NAND(refx, gndx), cmon = NOT cmoff, cmonb = NOT cmon} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -20 0 0 {name=M9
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
C {lab_pin.sym} 40 -50 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 0 -20 0 0 {name=l41 lab=refx}
C {lab_pin.sym} 40 10 0 1 {name=l42 lab=cmoff}
C {lab_pin.sym} 40 -20 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -20 0 0 {name=M10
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
C {lab_pin.sym} 180 -50 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 140 -20 0 0 {name=l45 lab=gndx}
C {lab_pin.sym} 180 10 0 1 {name=l46 lab=cmoff}
C {lab_pin.sym} 180 -20 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M11
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -50 0 1 {name=l48 lab=cmoff}
C {lab_pin.sym} 280 -20 0 0 {name=l49 lab=refx}
C {lab_pin.sym} 320 10 0 1 {name=l50 lab=nc}
C {lab_pin.sym} 320 -20 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=M12
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -50 0 1 {name=l52 lab=nc}
C {lab_pin.sym} 420 -20 0 0 {name=l53 lab=gndx}
C {lab_pin.sym} 460 10 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 460 -20 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -20 0 0 {name=M13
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
C {lab_pin.sym} 600 -50 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 560 -20 0 0 {name=l57 lab=cmoff}
C {lab_pin.sym} 600 10 0 1 {name=l58 lab=cmon}
C {lab_pin.sym} 600 -20 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -20 0 0 {name=M14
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
C {lab_pin.sym} 740 -50 0 1 {name=l60 lab=cmon}
C {lab_pin.sym} 700 -20 0 0 {name=l61 lab=cmoff}
C {lab_pin.sym} 740 10 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 740 -20 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 -20 0 0 {name=M15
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
C {lab_pin.sym} 880 -50 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 840 -20 0 0 {name=l65 lab=cmon}
C {lab_pin.sym} 880 10 0 1 {name=l66 lab=cmonb}
C {lab_pin.sym} 880 -20 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=M16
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
C {lab_pin.sym} 1020 -50 0 1 {name=l68 lab=cmonb}
C {lab_pin.sym} 980 -20 0 0 {name=l69 lab=cmon}
C {lab_pin.sym} 1020 10 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1020 -20 0 1 {name=l71 lab=vss}
T {refb = NAND(up, cmonb) drives the vref switch, refon = NOT refb} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 120 0 0 {name=M17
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
C {lab_pin.sym} 40 90 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l73 lab=up}
C {lab_pin.sym} 40 150 0 1 {name=l74 lab=refb}
C {lab_pin.sym} 40 120 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 120 0 0 {name=M18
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
C {lab_pin.sym} 180 90 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 140 120 0 0 {name=l77 lab=cmonb}
C {lab_pin.sym} 180 150 0 1 {name=l78 lab=refb}
C {lab_pin.sym} 180 120 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M19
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
C {lab_pin.sym} 320 90 0 1 {name=l80 lab=refb}
C {lab_pin.sym} 280 120 0 0 {name=l81 lab=up}
C {lab_pin.sym} 320 150 0 1 {name=l82 lab=nd}
C {lab_pin.sym} 320 120 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 120 0 0 {name=M20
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
C {lab_pin.sym} 460 90 0 1 {name=l84 lab=nd}
C {lab_pin.sym} 420 120 0 0 {name=l85 lab=cmonb}
C {lab_pin.sym} 460 150 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 460 120 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 120 0 0 {name=M21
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
C {lab_pin.sym} 600 90 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 560 120 0 0 {name=l89 lab=refb}
C {lab_pin.sym} 600 150 0 1 {name=l90 lab=refon}
C {lab_pin.sym} 600 120 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=M22
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 90 0 1 {name=l92 lab=refon}
C {lab_pin.sym} 700 120 0 0 {name=l93 lab=refb}
C {lab_pin.sym} 740 150 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l95 lab=vss}
T {gndb = NAND(dn, cmonb), gndon = NOT gndb drives the vss switch} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 260 0 0 {name=M23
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
C {lab_pin.sym} 40 230 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 40 290 0 1 {name=l98 lab=gndb}
C {lab_pin.sym} 40 260 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 260 0 0 {name=M24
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
C {lab_pin.sym} 180 230 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 140 260 0 0 {name=l101 lab=cmonb}
C {lab_pin.sym} 180 290 0 1 {name=l102 lab=gndb}
C {lab_pin.sym} 180 260 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M25
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l104 lab=gndb}
C {lab_pin.sym} 280 260 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 320 290 0 1 {name=l106 lab=ne}
C {lab_pin.sym} 320 260 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=M26
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 230 0 1 {name=l108 lab=ne}
C {lab_pin.sym} 420 260 0 0 {name=l109 lab=cmonb}
C {lab_pin.sym} 460 290 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 460 260 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 260 0 0 {name=M27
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
C {lab_pin.sym} 600 230 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 560 260 0 0 {name=l113 lab=gndb}
C {lab_pin.sym} 600 290 0 1 {name=l114 lab=gndon}
C {lab_pin.sym} 600 260 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M28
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
C {lab_pin.sym} 740 230 0 1 {name=l116 lab=gndon}
C {lab_pin.sym} 700 260 0 0 {name=l117 lab=gndb}
C {lab_pin.sym} 740 290 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l119 lab=vss}
T {Switches sized for about 500 ohm at ss, 1.62 V, -20 C, so the
256 Cu plate (4 pF at high cap) settles with tau near 2 ns.
vcm uses lvt devices because vcm sits at 0.6 V.} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 440 0 0 {name=M29
L=0.15
W=30
nf=6
mult=1
ad=4.35 as=5.8 pd=31.74 ps=42.32
nrd=0.009667 nrs=0.009667
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 40 410 0 1 {name=l120 lab=vref}
C {lab_pin.sym} 0 440 0 0 {name=l121 lab=refb}
C {lab_pin.sym} 40 470 0 1 {name=l122 lab=bot}
C {lab_pin.sym} 40 440 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 440 0 0 {name=M30
L=0.15
W=4
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 410 0 1 {name=l124 lab=bot}
C {lab_pin.sym} 140 440 0 0 {name=l125 lab=gndon}
C {lab_pin.sym} 180 470 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 180 440 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 440 0 0 {name=M31
L=0.15
W=8
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 410 0 1 {name=l128 lab=bot}
C {lab_pin.sym} 280 440 0 0 {name=l129 lab=cmon}
C {lab_pin.sym} 320 470 0 1 {name=l130 lab=vcm}
C {lab_pin.sym} 320 440 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 440 0 0 {name=M32
L=0.35
W=8
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 410 0 1 {name=l132 lab=vcm}
C {lab_pin.sym} 420 440 0 0 {name=l133 lab=cmonb}
C {lab_pin.sym} 460 470 0 1 {name=l134 lab=bot}
C {lab_pin.sym} 460 440 0 1 {name=l135 lab=vdd}
