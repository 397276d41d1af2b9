v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 60 -40 80 -40 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 77.5 -42.5 82.5 -37.5 {name=bot dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=up dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {bot} 55 -45 0 1 0.2 0.2 {}
T {up} -55 -45 0 0 0.2 0.2 {}
T {dn} -55 -25 0 0 0.2 0.2 {}
T {vref} -55 15 0 0 0.2 0.2 {}
T {vcm} -55 35 0 0 0.2 0.2 {}
