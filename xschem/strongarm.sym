v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=dec dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=valid dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {@symname} -40 -75 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {inp} -75 -35 0 0 0.2 0.2 {}
T {inn} -75 -15 0 0 0.2 0.2 {}
T {clk} -75 5 0 0 0.2 0.2 {}
T {dec} 75 -35 0 1 0.2 0.2 {}
T {valid} 75 -15 0 1 0.2 0.2 {}
T {vdd} 75 5 0 1 0.2 0.2 {}
T {vss} 75 25 0 1 0.2 0.2 {}
