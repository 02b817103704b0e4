stress measurement end to end: one lv nmos across ideal sources
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* d-g peaks at amp + 0.25 V at 2.5 ns
.param amp=1.1
vd d 0 pwl(0 0 1n {amp} 3n {amp} 4n 0)
vg g 0 pwl(0 0 2n 0 2.5n -0.25 3n 0)
vb b 0 0
xm d g 0 b sg13_lv_nmos w=1u l=0.13u ng=1

.control
listing e > stress.lst
tran 10p 5n
write stress.raw
shell python3 $ROOT/benches/stress.py add
alterparam amp=0.9
reset
tran 10p 5n
write stress.raw
shell python3 $ROOT/benches/stress.py add
shell python3 $ROOT/benches/stress.py report
.endc
.end
