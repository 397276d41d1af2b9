v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=prep dir=in}
T {prep} -55 -65 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pren dir=in}
T {pren} -55 -45 0 0 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=auxp dir=out}
T {auxp} 55 -65 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=auxn dir=out}
T {auxn} 55 -45 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=win dir=in}
T {win} -55 -25 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=winb dir=in}
T {winb} -55 -5 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=chop dir=in}
T {chop} -55 15 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=chopb dir=in}
T {chopb} -55 35 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rstb dir=in}
T {rstb} -55 55 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ibd dir=inout}
T {ibd} 55 -25 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=inout}
T {vcm} 55 -5 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 110 0 90 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -40 -85 0 0 0.3 0.3 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
