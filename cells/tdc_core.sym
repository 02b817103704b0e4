v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -30 -316 0 0 0.3 0.3 {}
T {@name} -30 304 0 0 0.2 0.2 {}
L 4 -60 -300 60 -300 {}
L 4 -60 300 60 300 {}
L 4 -60 -300 -60 300 {}
L 4 60 -300 60 300 {}
B 5 -2.5 -322.5 2.5 -317.5 {name=vdd dir=inout}
L 4 0 -320 0 -300 {}
T {vdd} 5 -295 0 0 0.2 0.2 {}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
L 4 0 300 0 320 {}
T {vss} 5 285 0 0 0.2 0.2 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=sst dir=in}
L 4 -80 -280 -60 -280 {}
T {sst} -55 -284 0 0 0.2 0.2 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=fst dir=in}
L 4 -80 -260 -60 -260 {}
T {fst} -55 -264 0 0 0.2 0.2 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=g dir=in}
L 4 -80 -240 -60 -240 {}
T {g} -55 -244 0 0 0.2 0.2 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=rb dir=in}
L 4 -80 -220 -60 -220 {}
T {rb} -55 -224 0 0 0.2 0.2 {}
B 5 77.5 -282.5 82.5 -277.5 {name=a0 dir=out}
L 4 60 -280 80 -280 {}
T {a0} 55 -284 0 1 0.2 0.2 {}
B 5 77.5 -262.5 82.5 -257.5 {name=a1 dir=out}
L 4 60 -260 80 -260 {}
T {a1} 55 -264 0 1 0.2 0.2 {}
B 5 77.5 -242.5 82.5 -237.5 {name=a2 dir=out}
L 4 60 -240 80 -240 {}
T {a2} 55 -244 0 1 0.2 0.2 {}
B 5 77.5 -222.5 82.5 -217.5 {name=a3 dir=out}
L 4 60 -220 80 -220 {}
T {a3} 55 -224 0 1 0.2 0.2 {}
B 5 77.5 -202.5 82.5 -197.5 {name=a4 dir=out}
L 4 60 -200 80 -200 {}
T {a4} 55 -204 0 1 0.2 0.2 {}
B 5 77.5 -182.5 82.5 -177.5 {name=a5 dir=out}
L 4 60 -180 80 -180 {}
T {a5} 55 -184 0 1 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=a6 dir=out}
L 4 60 -160 80 -160 {}
T {a6} 55 -164 0 1 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=a7 dir=out}
L 4 60 -140 80 -140 {}
T {a7} 55 -144 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=a8 dir=out}
L 4 60 -120 80 -120 {}
T {a8} 55 -124 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=a9 dir=out}
L 4 60 -100 80 -100 {}
T {a9} 55 -104 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=a10 dir=out}
L 4 60 -80 80 -80 {}
T {a10} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=a11 dir=out}
L 4 60 -60 80 -60 {}
T {a11} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=a12 dir=out}
L 4 60 -40 80 -40 {}
T {a12} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=a13 dir=out}
L 4 60 -20 80 -20 {}
T {a13} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=sc0 dir=out}
L 4 60 0 80 0 {}
T {sc0} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=sc1 dir=out}
L 4 60 20 80 20 {}
T {sc1} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=sc2 dir=out}
L 4 60 40 80 40 {}
T {sc2} 55 36 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=sc3 dir=out}
L 4 60 60 80 60 {}
T {sc3} 55 56 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=sc4 dir=out}
L 4 60 80 80 80 {}
T {sc4} 55 76 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=sc5 dir=out}
L 4 60 100 80 100 {}
T {sc5} 55 96 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=sc6 dir=out}
L 4 60 120 80 120 {}
T {sc6} 55 116 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=fc0 dir=out}
L 4 60 140 80 140 {}
T {fc0} 55 136 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=fc1 dir=out}
L 4 60 160 80 160 {}
T {fc1} 55 156 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=fc2 dir=out}
L 4 60 180 80 180 {}
T {fc2} 55 176 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=fc3 dir=out}
L 4 60 200 80 200 {}
T {fc3} 55 196 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=fc4 dir=out}
L 4 60 220 80 220 {}
T {fc4} 55 216 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=fc5 dir=out}
L 4 60 240 80 240 {}
T {fc5} 55 236 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=fc6 dir=out}
L 4 60 260 80 260 {}
T {fc6} 55 256 0 1 0.2 0.2 {}
