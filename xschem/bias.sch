v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -240 -520 0 0 0.6 0.6 {}
C {iopin.sym} -220 -440 0 1 {name=p1 lab=ibg1}
C {iopin.sym} -220 -410 0 1 {name=p2 lab=ibg2}
C {iopin.sym} -220 -380 0 1 {name=p3 lab=ibd}
C {iopin.sym} -220 -350 0 1 {name=p4 lab=vdd}
C {iopin.sym} -220 -320 0 1 {name=p5 lab=vss}
T {beta multiplier} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M2
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M4
L=2
W=8
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 180 -160 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 -130 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 220 -160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 -40 0 0 {name=R1
W=0.35
L=27.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 220 -10 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l19 lab=vss}
T {M4 is 4 times M3, so the loop settles where
I R matches the difference of their gate voltages,
about 2.5 uA in each branch. L = 2 um holds
the current within a few percent over the supply.} 0 0 0 0 0.25 0.25 {}
T {start-up} 500 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 0 {name=M5a
L=8
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -450 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 480 -420 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 -390 0 1 {name=l22 lab=st1}
C {lab_pin.sym} 520 -420 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -420 0 0 {name=M5b
L=8
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -450 0 1 {name=l24 lab=st1}
C {lab_pin.sym} 600 -420 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 640 -390 0 1 {name=l26 lab=st2}
C {lab_pin.sym} 640 -420 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -420 0 0 {name=M5c
L=8
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 760 -450 0 1 {name=l28 lab=st2}
C {lab_pin.sym} 720 -420 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 760 -390 0 1 {name=l30 lab=st3}
C {lab_pin.sym} 760 -420 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -420 0 0 {name=M5d
L=8
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -450 0 1 {name=l32 lab=st3}
C {lab_pin.sym} 840 -420 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 880 -390 0 1 {name=l34 lab=kick}
C {lab_pin.sym} 880 -420 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M6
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
C {lab_pin.sym} 520 -190 0 1 {name=l36 lab=kick}
C {lab_pin.sym} 480 -160 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 520 -130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=M7
L=1
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 760 -190 0 1 {name=l40 lab=pbias}
C {lab_pin.sym} 720 -160 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 760 -130 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 760 -160 0 1 {name=l43 lab=vss}
T {M5a-d are a weak pull-up of about 0.3 uA. Until nbias rises,
kick stays high and M7 pulls the PMOS diode
down. Once the core runs, M6 holds kick low
and M7 is off.} 500 0 0 0 0.25 0.25 {}
T {cascode gate} 1000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M8
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 1020 -270 0 1 {name=l46 lab=ncas}
C {lab_pin.sym} 1020 -300 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M9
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
C {lab_pin.sym} 1020 -190 0 1 {name=l48 lab=ncas}
C {lab_pin.sym} 980 -160 0 0 {name=l49 lab=ncas}
C {lab_pin.sym} 1020 -130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l51 lab=vss}
T {M9 runs at high overdrive, so ncas sits
a few hundred mV above the mirror gate and
the mirrors keep 0.15 V or more across them.} 1000 0 0 0 0.25 0.25 {}
T {outputs, 5 uA each} 1400 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M10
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
C {lab_pin.sym} 1420 -330 0 1 {name=l52 lab=ibg1}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=ncas}
C {lab_pin.sym} 1420 -270 0 1 {name=l54 lab=m1}
C {lab_pin.sym} 1420 -300 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M11
L=2
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -190 0 1 {name=l56 lab=m1}
C {lab_pin.sym} 1380 -160 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 1420 -130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1420 -160 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M12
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
C {lab_pin.sym} 1620 -330 0 1 {name=l60 lab=ibg2}
C {lab_pin.sym} 1580 -300 0 0 {name=l61 lab=ncas}
C {lab_pin.sym} 1620 -270 0 1 {name=l62 lab=m2}
C {lab_pin.sym} 1620 -300 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=M13
L=2
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -190 0 1 {name=l64 lab=m2}
C {lab_pin.sym} 1580 -160 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 1620 -130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M14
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
C {lab_pin.sym} 1820 -330 0 1 {name=l68 lab=ibd}
C {lab_pin.sym} 1780 -300 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 1820 -270 0 1 {name=l70 lab=m3}
C {lab_pin.sym} 1820 -300 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=M15
L=2
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -190 0 1 {name=l72 lab=m3}
C {lab_pin.sym} 1780 -160 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 1820 -130 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1820 -160 0 1 {name=l75 lab=vss}
T {Each mirror is twice M3 and is cascoded.
The outputs hold 5 uA down to about 0.35 V,
close to the 0.37 V that a 4/1 um PMOS diode
leaves at ss, 1.62 V, -20 C.} 1400 0 0 0 0.25 0.25 {}
