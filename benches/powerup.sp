power-up in both supply orders: bias, dco, dividers and driver joined as in the loop, every code at 0

* each supply follows a control input from 0 to 1. first_up holds the first supply up from the
* operating point, the state after a long wait; second_on = 0 keeps the second at 0. the control
* block sets all three
.param vdd_first=1 first_up=0 second_on=1 ramp=10n delay=20n
.param t_vdd={vdd_first ? 5n : 5n+ramp+delay}
.param t_vcc={vdd_first ? 5n+ramp+delay : 5n}
.param up_vdd={vdd_first*first_up}
.param up_vcc={(1-vdd_first)*first_up}
.param end_vdd={vdd_first ? 1 : second_on}
.param end_vcc={vdd_first ? second_on : 1}

vvdd vddctl 0 pwl(0 {up_vdd} {t_vdd} {up_vdd} {t_vdd+ramp} {end_vdd})
vvcc vccctl 0 pwl(0 {up_vcc} {t_vcc} {up_vcc} {t_vcc+ramp} {end_vcc})
evdd vdd 0 vddctl 0 {vdd}
evcc vcc 0 vccctl 0 {vcc}

* bias, with ammeters on its outputs for the start time
xbias vdd 0 ib_dco ib_div ib_c2c ib_drv bias
vsdco ib_dco ibdco 0
vsdiv ib_div ibdiv 0
vsc2c ib_c2c ibc2c 0
vsdrv ib_drv ibdrv 0

* codes from the logic in reset: every output at 0 through its 2 kohm
vcode lcode 0 0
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
rm0 lcode m0 2k
rm1 lcode m1 2k

* the blocks that meet vcc, joined as in spice/pll.sp
xdco vcc 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 dco_p dco_n dco
xdiv4 vcc 0 ibdiv dco_p dco_n div4_p div4_n div4
xc2c vcc vdd 0 ibc2c div4_p div4_n div4_clk cml2cmos
xdiv678 vdd 0 div4_clk m0 m1 div div678
xdriver vcc 0 ibdrv dco_p dco_n clk_outp clk_outn driver

* wires of the loop, about 0.2 fF/um
xwdp dco_p 0 cparasitic C=12f
xwdn dco_n 0 cparasitic C=12f
xw4p div4_p 0 cparasitic C=8f
xw4n div4_n 0 cparasitic C=8f
xw4c div4_clk 0 cparasitic C=8f
xwdiv div 0 cparasitic C=12f

* div drives the tdc's stop capture: 3 um of gate, twice the capture's clock input
xstopp stopb div vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xstopn stopb div 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xstopl stopb 0 cparasitic C=5f

* 150 um of route to the pad, then pad and esd; the termination is off chip
xwirep clk_outp 0 cparasitic C=30f
xwiren clk_outn 0 cparasitic C=30f
xpadp clk_outp 0 cparasitic C=150f
xpadn clk_outn 0 cparasitic C=150f
rload clk_outp clk_outn 100

* 1 tohm from every node to ground (at most 1.3 pA) lets klu find the operating point with vdd up
* and vcc at 0, where the converter's bias node is otherwise singular
.option rshunt=1e12

.control
listing e > stress.lst

* a 100 us ramp of vcc is quasi-static: dc sweeps of vcc with vdd at 0 (vcc first, then a long
* wait) and with vdd up (vcc second). in a transient the ring would run for tens of microseconds
* of such a ramp. the second sweep ends with both supplies up and gives the bias outputs' final
* currents. vdd is not swept: the beta multiplier's start is a fold, and a dc sweep of vdd finds no
* solution near it (0.6 to 0.7 V at the slow corner, rising or falling). the bias bench ramps vdd
* over 100 us, and the transients below ramp it in 10 ns
alterparam vdd_first = 0
alterparam first_up = 0
reset
dc vvcc 0 1 0.02
write stress.raw
shell python3 $ROOT/benches/stress.py add
alterparam vdd_first = 1
alterparam first_up = 1
reset
dc vvcc 0 1 0.02
write stress.raw
shell python3 $ROOT/benches/stress.py add
let current = i(vsdco)
let level = 0.9*current[length(current)-1]
set level_dco = "$&level"
let current = i(vsdiv)
let level = 0.9*current[length(current)-1]
set level_div = "$&level"
let current = i(vsc2c)
let level = 0.9*current[length(current)-1]
set level_c2c = "$&level"
let current = i(vsdrv)
let level = 0.9*current[length(current)-1]
set level_drv = "$&level"

* the bias start is the first rise of each output through 90% of its final current, counted from
* the end of the vdd ramp. once the ring runs, the converter's and the driver's outputs carry more
* than 10% of ripple, and the currents overshoot before they settle. a run whose vdd ramps stops
* 60 ns after the last output passes 90% of its final current, which covers the bias start at
* every corner (0.39 us at the slow corner) and what it starts
* every step stays at 10 ps. at 100 ps the divider's nodes overshoot by 0.14 V more when the
* converter's bias arrives; with 16 ps, or 12 ps and the default solver, ngspice stops in the
* npn13G2 model (timestep too small) as vcc rises or the ring starts. klu solves the runs with
* bipolars at work; the dc sweeps keep the default solver, with which klu finds no operating point
* at vcc = 0 with vdd up
set worst = 0

* 10 ns ramps of one supply with the other at 0: vcc alone, then vdd alone
alterparam first_up = 0
alterparam second_on = 0
alterparam vdd_first = 0
reset
option klu
tran 10p 60n 0 10p
write stress.raw
shell python3 $ROOT/benches/stress.py add
foreach first 1 0
  alterparam vdd_first = $first
  if $first eq 1
    alterparam first_up = 0
    alterparam second_on = 0
    set vdd_end = 15n
  else
    alterparam first_up = 1
    alterparam second_on = 1
    set vdd_end = 45n
  end
  reset
  option klu
  stop when i(vsdco) > $level_dco
  tran 10p 1u 0 10p
  delete all
  stop when i(vsdiv) > $level_div
  resume
  delete all
  stop when i(vsc2c) > $level_c2c
  resume
  delete all
  stop when i(vsdrv) > $level_drv
  resume
  let t_stop = time[length(time)-1]+60n
  set t_stop = "$&t_stop"
  delete all
  stop when time > $t_stop
  resume
  delete all
  write stress.raw
  shell python3 $ROOT/benches/stress.py add
  meas tran up_dco when i(vsdco)=$level_dco rise=1
  meas tran up_div when i(vsdiv)=$level_div rise=1
  meas tran up_c2c when i(vsc2c)=$level_c2c rise=1
  meas tran up_drv when i(vsdrv)=$level_drv rise=1
  let late = up_dco
  foreach name up_div up_c2c up_drv
    if $name gt late
      let late = $name
    end
  end
  let late = late-$vdd_end
  if late gt $worst
    set worst = "$&late"
  end

* vdd up from the operating point, vcc's 10 ns ramp at 35 ns, 60 ns on
  if $first eq 1
    alterparam first_up = 1
    alterparam second_on = 1
    reset
    option klu
    tran 10p 105n 0 10p
    write stress.raw
    shell python3 $ROOT/benches/stress.py add
  end
end
let bias_start_us = 1e6*$worst
echo "bias_start_us = $&bias_start_us"
shell python3 $ROOT/benches/stress.py report
.endc
.end
