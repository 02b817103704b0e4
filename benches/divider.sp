divider chain counts, driven by the dco at its lowest and highest codes, divide by 24, 28 and 32

* dco code: 0 is every band and sub-dac cell off, 1 every cell on; the control block sets it
.param code=0
* modulus steps: m1 m0 = 00, 01, 10 from tstep1 and tstep2; the control block sets both for each code
.param tstep1=52n tstep2=92n

* the high-code operating point fails at the slow corner and 27 C without it (every stepping method,
* at an npn of the dco); 1 tohm to vss on each node draws at most 1.3 pa
.option rshunt=1e12

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vccdco vccdco 0 {vcc}
vccdiv vccdiv 0 {vcc}
vccc2c vccc2c 0 {vcc}
vddc2c vddc2c 0 {vdd}
vddcnt vddcnt 0 {vdd}

xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias

* codes from the 1.2 V logic, 2 kohm output resistance
vcode lcode 0 {vdd*code}
ru0 lcode u0 2k
ru1 lcode u1 2k
ru2 lcode u2 2k
ru3 lcode u3 2k
ru4 lcode u4 2k
ru5 lcode u5 2k
ru6 lcode u6 2k
ru7 lcode u7 2k
ru8 lcode u8 2k
ru9 lcode u9 2k
rs0 lcode s0 2k
rs1 lcode s1 2k
rs2 lcode s2 2k
rs3 lcode s3 2k
rs4 lcode s4 2k
rs5 lcode s5 2k
rs6 lcode s6 2k

xdco vccdco 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 dp dn dco

* the dco's other load: the output driver into its pads and 100 ohm
xdrv vcc 0 ibdrv dp dn outp outn driver
xwirep outp 0 cparasitic C=30f
xwiren outn 0 cparasitic C=30f
xpadp outp 0 cparasitic C=150f
xpadn outn 0 cparasitic C=150f
rterm outp outn 100

* the divider chain
xdiv4 vccdiv 0 ibdiv dp dn qp qn div4
xc2c vccc2c vddc2c 0 ibc2c qp qn clk cml2cmos
xcnt vddcnt 0 clk m0 m1 div div678

* modulus from the logic: real edges, 2 kohm
vm1 lm1 0 pwl(0 0 {tstep2} 0 {tstep2+100p} {vdd})
vm0 lm0 0 pwl(0 0 {tstep1} 0 {tstep1+100p} {vdd} {tstep2} {vdd} {tstep2+100p} 0)
rm1 lm1 m1 2k
rm0 lm0 m0 2k

* div drives the tdc's stop capture: 3 um of gate, twice the capture's clock input, and 100 um of route
xstopp stopb div vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xstopn stopb div 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xstopw div 0 cparasitic C=20f
xstopl stopb 0 cparasitic C=5f

.control
save all i(vccdiv) i(vccc2c) i(vddc2c) i(vddcnt)

* voltage stress of every sg13_lv device over both runs (doc/stress.md)
listing e > stress.lst

* lowest code, 1.5 to 2.3 GHz. the counter finds its cycle within 5 clocks, so its first judged period
* of 6 clocks ends within 17: divide by 24 lasts that and a margin. each later modulus lasts one period
* of the last and one of its own, so at least one whole period of each is judged at 1.5 GHz.
* steps stay at 12 ps: from 16 ps up ngspice stops in the npn13G2 model at the fast corner
alterparam code=0
alterparam tstep1=52n
alterparam tstep2=92n
reset
tran 12p 136n 0 12p
write stress.raw
shell python3 $ROOT/benches/stress.py add
wrdata divider_low.txt v(dp)-v(dn) v(div) v(clk) v(m1) v(m0) v(qp)-v(qn)
meas tran p_div4_low avg i(vccdiv) from=10n to=136n
meas tran p_c2c_low_vcc avg i(vccc2c) from=10n to=136n
meas tran p_c2c_low_vdd avg i(vddc2c) from=10n to=136n
meas tran p_cnt_low avg i(vddcnt) from=10n to=136n
let div4_power_low_mw = -p_div4_low*v(vccdiv)[0]*1000
let c2c_power_low_mw = -(p_c2c_low_vcc*v(vccc2c)[0]+p_c2c_low_vdd*v(vddc2c)[0])*1000
let div678_power_low_mw = -p_cnt_low*v(vddcnt)[0]*1000
echo "div4_power_low_mw = $&div4_power_low_mw"
echo "c2c_power_low_mw = $&c2c_power_low_mw"
echo "div678_power_low_mw = $&div678_power_low_mw"

* highest code, 3.4 to 5.5 GHz, the same plan
alterparam code=1
alterparam tstep1=24n
alterparam tstep2=42n
reset
tran 12p 62n 0 12p
write stress.raw
shell python3 $ROOT/benches/stress.py add
wrdata divider_high.txt v(dp)-v(dn) v(div) v(clk) v(m1) v(m0) v(qp)-v(qn)
meas tran p_div4_high avg i(vccdiv) from=5n to=62n
meas tran p_c2c_high_vcc avg i(vccc2c) from=5n to=62n
meas tran p_c2c_high_vdd avg i(vddc2c) from=5n to=62n
meas tran p_cnt_high avg i(vddcnt) from=5n to=62n
let div4_power_high_mw = -p_div4_high*v(vccdiv)[0]*1000
let c2c_power_high_mw = -(p_c2c_high_vcc*v(vccc2c)[0]+p_c2c_high_vdd*v(vddc2c)[0])*1000
let div678_power_high_mw = -p_cnt_high*v(vddcnt)[0]*1000
echo "div4_power_high_mw = $&div4_power_high_mw"
echo "c2c_power_high_mw = $&c2c_power_high_mw"
echo "div678_power_high_mw = $&div678_power_high_mw"
shell python3 $ROOT/benches/stress.py report
.endc
.end
