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
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -45 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 35 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ref_in dir=in}
L 4 -80 -30 -60 -30 {}
T {ref_in} -55 -34 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ref_clk dir=out}
L 4 60 -30 80 -30 {}
T {ref_clk} 55 -34 0 1 0.2 0.2 {}
