v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -30 -66 0 0 0.3 0.3 {}
T {@name} -30 54 0 0 0.2 0.2 {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
L 4 0 -70 0 -50 {}
T {vcc} 5 -45 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 35 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ibias dir=in}
L 4 -80 30 -60 30 {}
T {ibias} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 -80 0 -60 0 {}
T {inn} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 4 60 -20 80 -20 {}
T {outp} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
L 4 60 0 80 0 {}
T {outn} 55 -4 0 1 0.2 0.2 {}
