v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -70 -86 0 0 0.3 0.3 {}
T {@name} -70 54 0 0 0.2 0.2 {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=vcc dir=inout}
L 4 -50 -70 -50 -50 {}
T {vcc} -46 -46 0 0 0.2 0.2 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
L 4 -20 -70 -20 -50 {}
T {vdd} -16 -46 0 0 0.2 0.2 {}
B 5 -52.5 67.5 -47.5 72.5 {name=vss dir=inout}
L 4 -50 50 -50 70 {}
T {vss} -46 34 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ibias dir=in}
L 4 -90 -20 -70 -20 {}
T {ibias} -66 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=inp dir=in}
L 4 -90 0 -70 0 {}
T {inp} -66 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=inn dir=in}
L 4 -90 20 -70 20 {}
T {inn} -66 14 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=out dir=out}
L 4 70 -20 90 -20 {}
T {out} 66 -26 0 1 0.2 0.2 {}
