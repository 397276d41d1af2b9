v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=prst dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=prstb dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=cmref dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ibg2 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {@symname} -40 -95 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {inp} -75 -55 0 0 0.2 0.2 {}
T {inn} -75 -35 0 0 0.2 0.2 {}
T {prst} -75 -15 0 0 0.2 0.2 {}
T {prstb} -75 5 0 0 0.2 0.2 {}
T {outp} 75 -55 0 1 0.2 0.2 {}
T {outn} 75 -35 0 1 0.2 0.2 {}
T {cmref} 75 -15 0 1 0.2 0.2 {}
T {ibg2} 75 5 0 1 0.2 0.2 {}
T {vdd} 75 25 0 1 0.2 0.2 {}
T {vss} 75 45 0 1 0.2 0.2 {}
