v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vref dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vcm dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {vref} -55 -25 0 0 0.2 0.2 {}
T {vcm} 55 -25 0 1 0.2 0.2 {}
