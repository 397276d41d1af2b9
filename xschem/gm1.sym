v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vcm dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=zero dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=zerob dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=prst dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=prstb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=auxp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=auxn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cmref dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=latclk dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=outp dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=outn dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=fap dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=fan dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=fbp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=fbn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=tap dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=tan dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=tbp dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=tbn dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=ibg1 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
T {@symname} -40 -165 0 0 0.3 0.3 {}
T {@name} 85 -165 0 0 0.2 0.2 {}
T {inp} -75 -125 0 0 0.2 0.2 {}
T {inn} -75 -105 0 0 0.2 0.2 {}
T {vcm} -75 -85 0 0 0.2 0.2 {}
T {zero} -75 -65 0 0 0.2 0.2 {}
T {zerob} -75 -45 0 0 0.2 0.2 {}
T {prst} -75 -25 0 0 0.2 0.2 {}
T {prstb} -75 -5 0 0 0.2 0.2 {}
T {auxp} -75 15 0 0 0.2 0.2 {}
T {auxn} -75 35 0 0 0.2 0.2 {}
T {cmref} -75 55 0 0 0.2 0.2 {}
T {latclk} -75 75 0 0 0.2 0.2 {}
T {outp} 75 -125 0 1 0.2 0.2 {}
T {outn} 75 -105 0 1 0.2 0.2 {}
T {fap} 75 -85 0 1 0.2 0.2 {}
T {fan} 75 -65 0 1 0.2 0.2 {}
T {fbp} 75 -45 0 1 0.2 0.2 {}
T {fbn} 75 -25 0 1 0.2 0.2 {}
T {tap} 75 -5 0 1 0.2 0.2 {}
T {tan} 75 15 0 1 0.2 0.2 {}
T {tbp} 75 35 0 1 0.2 0.2 {}
T {tbn} 75 55 0 1 0.2 0.2 {}
T {ibg1} 75 75 0 1 0.2 0.2 {}
T {vdd} 75 95 0 1 0.2 0.2 {}
T {vss} 75 115 0 1 0.2 0.2 {}
