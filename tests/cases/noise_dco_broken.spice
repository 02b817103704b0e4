* the same ring with one latch device missing: the parser must refuse it
.subckt dco vcc vss ibias outp outn
xq1 n1 outn ei1 vss npn13G2 Nx=1
xq2 p1 outp ei1 vss npn13G2 Nx=1
xq3 p1 n1 el1 vss npn13G2 Nx=1
xq4 n1 p1 el1 vss npn13G2 Nx=1
xq5 n2 p1 ei2 vss npn13G2 Nx=1
xq6 p2 n1 ei2 vss npn13G2 Nx=1
xq8 n2 p2 el2 vss npn13G2 Nx=1
xq9 outn p2 ei3 vss npn13G2 Nx=1
xq10 outp n2 ei3 vss npn13G2 Nx=1
xq11 outp outn el3 vss npn13G2 Nx=1
xq12 outn outp el3 vss npn13G2
+ Nx=1
xr1 vcc p1 vss rppd w=2u l=3.2u m=1 b=0
.ends dco
