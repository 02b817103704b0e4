v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -70 -226 0 0 0.3 0.3 {}
T {@name} -70 194 0 0 0.2 0.2 {}
L 4 -70 -190 70 -190 {}
L 4 -70 190 70 190 {}
L 4 -70 -190 -70 190 {}
L 4 70 -190 70 190 {}
B 5 -52.5 -212.5 -47.5 -207.5 {name=vcc dir=inout}
L 4 -50 -210 -50 -190 {}
T {vcc} -46 -186 0 0 0.2 0.2 {}
B 5 -52.5 207.5 -47.5 212.5 {name=vss dir=inout}
L 4 -50 190 -50 210 {}
T {vss} -46 174 0 0 0.2 0.2 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=ibias dir=in}
L 4 -90 -170 -70 -170 {}
T {ibias} -66 -176 0 0 0.2 0.2 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=u0 dir=in}
L 4 -90 -150 -70 -150 {}
T {u0} -66 -156 0 0 0.2 0.2 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=u1 dir=in}
L 4 -90 -130 -70 -130 {}
T {u1} -66 -136 0 0 0.2 0.2 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=u2 dir=in}
L 4 -90 -110 -70 -110 {}
T {u2} -66 -116 0 0 0.2 0.2 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=u3 dir=in}
L 4 -90 -90 -70 -90 {}
T {u3} -66 -96 0 0 0.2 0.2 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=u4 dir=in}
L 4 -90 -70 -70 -70 {}
T {u4} -66 -76 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=u5 dir=in}
L 4 -90 -50 -70 -50 {}
T {u5} -66 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=u6 dir=in}
L 4 -90 -30 -70 -30 {}
T {u6} -66 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=u7 dir=in}
L 4 -90 -10 -70 -10 {}
T {u7} -66 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=u8 dir=in}
L 4 -90 10 -70 10 {}
T {u8} -66 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=u9 dir=in}
L 4 -90 30 -70 30 {}
T {u9} -66 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=s0 dir=in}
L 4 -90 50 -70 50 {}
T {s0} -66 44 0 0 0.2 0.2 {}
B 5 -92.5 67.5 -87.5 72.5 {name=s1 dir=in}
L 4 -90 70 -70 70 {}
T {s1} -66 64 0 0 0.2 0.2 {}
B 5 -92.5 87.5 -87.5 92.5 {name=s2 dir=in}
L 4 -90 90 -70 90 {}
T {s2} -66 84 0 0 0.2 0.2 {}
B 5 -92.5 107.5 -87.5 112.5 {name=s3 dir=in}
L 4 -90 110 -70 110 {}
T {s3} -66 104 0 0 0.2 0.2 {}
B 5 -92.5 127.5 -87.5 132.5 {name=s4 dir=in}
L 4 -90 130 -70 130 {}
T {s4} -66 124 0 0 0.2 0.2 {}
B 5 -92.5 147.5 -87.5 152.5 {name=s5 dir=in}
L 4 -90 150 -70 150 {}
T {s5} -66 144 0 0 0.2 0.2 {}
B 5 -92.5 167.5 -87.5 172.5 {name=s6 dir=in}
L 4 -90 170 -70 170 {}
T {s6} -66 164 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=outp dir=out}
L 4 70 -20 90 -20 {}
T {outp} 66 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=outn dir=out}
L 4 70 0 90 0 {}
T {outn} 66 -6 0 1 0.2 0.2 {}
