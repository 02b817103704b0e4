tdc: vernier ring tdc, calibration counts and a sweep from 0 to 1.1 ns, start through the receiver

* written by benches/tdc_deck.py. a calibration run first: both rings free-run and count their
* periods over a 10 ns window. then the sweep: the first period arms the tdc, then one
* conversion per 10 ns reference period, the stop delay changing each period and the reference
* duty alternating 45 and 55 %; then a stop before the start, stops past the range, a late stop
* and a missing stop. the lap limit is the logic's, ceil(1.1 ns / (7 step)), from the first run.
.param calon=1 lim0=0 lim1=0 lim2=0 lim3=0 lim4=0 rxd=0.10n

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* reference: 1.2 V cmos from 50 ohm, 100 ps edges
vref refsrc 0 pwl(
+ 0.000n 0 1.950n 0 2.050n {vdd} 7.450n {vdd} 7.550n 0 11.950n 0 12.050n {vdd} 16.450n {vdd}
+ 16.550n 0 21.950n 0 22.050n {vdd} 27.450n {vdd} 27.550n 0 31.950n 0 32.050n {vdd} 36.450n
+ {vdd} 36.550n 0 41.950n 0 42.050n {vdd} 47.450n {vdd} 47.550n 0 51.950n 0 52.050n {vdd}
+ 56.450n {vdd} 56.550n 0 61.950n 0 62.050n {vdd} 67.450n {vdd} 67.550n 0 71.950n 0 72.050n
+ {vdd} 76.450n {vdd} 76.550n 0 81.950n 0 82.050n {vdd} 87.450n {vdd} 87.550n 0 91.950n 0
+ 92.050n {vdd} 96.450n {vdd} 96.550n 0 101.950n 0 102.050n {vdd} 107.450n {vdd} 107.550n 0
+ 111.950n 0 112.050n {vdd} 116.450n {vdd} 116.550n 0 121.950n 0 122.050n {vdd} 127.450n {vdd}
+ 127.550n 0 131.950n 0 132.050n {vdd} 136.450n {vdd} 136.550n 0 141.950n 0 142.050n {vdd}
+ 147.450n {vdd} 147.550n 0 151.950n 0 152.050n {vdd} 156.450n {vdd} 156.550n 0 161.950n 0
+ 162.050n {vdd} 167.450n {vdd} 167.550n 0 171.950n 0 172.050n {vdd} 176.450n {vdd} 176.550n 0
+ 181.950n 0 182.050n {vdd} 187.450n {vdd} 187.550n 0)
rref refsrc ref_in 50
xref vddref 0 ref_in ref_clk refrx
* the logic's clock tree on ref_clk
xrefload ref_clk 0 cparasitic C=20f

* stop: a divider-like cmos edge, 60 ps, from 500 ohm, timed from the received start (rxd)
vdiv divsrc 0 pwl(
+ {0.000n+rxd} 0 {2.470n+rxd} 0 {2.530n+rxd} {vdd} {6.470n+rxd} {vdd} {6.530n+rxd} 0
+ {12.000n+rxd} 0 {12.060n+rxd} {vdd} {16.000n+rxd} {vdd} {16.060n+rxd} 0 {22.080n+rxd} 0
+ {22.140n+rxd} {vdd} {26.080n+rxd} {vdd} {26.140n+rxd} 0 {32.160n+rxd} 0 {32.220n+rxd} {vdd}
+ {36.160n+rxd} {vdd} {36.220n+rxd} 0 {42.240n+rxd} 0 {42.300n+rxd} {vdd} {46.240n+rxd} {vdd}
+ {46.300n+rxd} 0 {52.320n+rxd} 0 {52.380n+rxd} {vdd} {56.320n+rxd} {vdd} {56.380n+rxd} 0
+ {62.400n+rxd} 0 {62.460n+rxd} {vdd} {66.400n+rxd} {vdd} {66.460n+rxd} 0 {72.480n+rxd} 0
+ {72.540n+rxd} {vdd} {76.480n+rxd} {vdd} {76.540n+rxd} 0 {82.560n+rxd} 0 {82.620n+rxd} {vdd}
+ {86.560n+rxd} {vdd} {86.620n+rxd} 0 {92.640n+rxd} 0 {92.700n+rxd} {vdd} {96.640n+rxd} {vdd}
+ {96.700n+rxd} 0 {102.720n+rxd} 0 {102.780n+rxd} {vdd} {106.720n+rxd} {vdd} {106.780n+rxd} 0
+ {112.800n+rxd} 0 {112.860n+rxd} {vdd} {116.800n+rxd} {vdd} {116.860n+rxd} 0 {122.880n+rxd} 0
+ {122.940n+rxd} {vdd} {126.880n+rxd} {vdd} {126.940n+rxd} 0 {132.970n+rxd} 0 {133.030n+rxd}
+ {vdd} {136.970n+rxd} {vdd} {137.030n+rxd} 0 {141.670n+rxd} 0 {141.730n+rxd} {vdd}
+ {145.670n+rxd} {vdd} {145.730n+rxd} 0 {153.010n+rxd} 0 {153.070n+rxd} {vdd} {157.010n+rxd}
+ {vdd} {157.070n+rxd} 0 {163.220n+rxd} 0 {163.280n+rxd} {vdd} {167.220n+rxd} {vdd}
+ {167.280n+rxd} 0 {175.170n+rxd} 0 {175.230n+rxd} {vdd} {179.170n+rxd} {vdd} {179.230n+rxd} 0)
rdiv divsrc stop 500

* lap limit, calibration and count window from the logic, 2 kohm outputs; cal also clears
* the tdc for the first 1.5 ns of each run
vlim0 lim0s 0 {vdd*lim0}
vlim1 lim1s 0 {vdd*lim1}
vlim2 lim2s 0 {vdd*lim2}
vlim3 lim3s 0 {vdd*lim3}
vlim4 lim4s 0 {vdd*lim4}
vcal cals 0 pwl(0 {vdd} 1.5n {vdd} 1.6n {vdd*calon})
vwin wins 0 pwl(0 0 2.300n 0 2.360n {vdd*calon} 12.300n {vdd*calon} 12.360n 0)
rlim0 lim0s lim0 2k
rlim1 lim1s lim1 2k
rlim2 lim2s lim2 2k
rlim3 lim3s lim3 2k
rlim4 lim4s lim4 2k
rcal cals cal 2k
rwin wins win 2k

xtdc vdd 0 ref_clk stop lim0 lim1 lim2 lim3 lim4 cal win
+ arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11 arb12 arb13
+ lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12
+ cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 tdc

* the logic's registers on every output: a flip-flop input and 20 um of wire each
xarb0load arb0 0 cparasitic C=6f
xarb1load arb1 0 cparasitic C=6f
xarb2load arb2 0 cparasitic C=6f
xarb3load arb3 0 cparasitic C=6f
xarb4load arb4 0 cparasitic C=6f
xarb5load arb5 0 cparasitic C=6f
xarb6load arb6 0 cparasitic C=6f
xarb7load arb7 0 cparasitic C=6f
xarb8load arb8 0 cparasitic C=6f
xarb9load arb9 0 cparasitic C=6f
xarb10load arb10 0 cparasitic C=6f
xarb11load arb11 0 cparasitic C=6f
xarb12load arb12 0 cparasitic C=6f
xarb13load arb13 0 cparasitic C=6f
xlap0load lap0 0 cparasitic C=6f
xlap1load lap1 0 cparasitic C=6f
xlap2load lap2 0 cparasitic C=6f
xlap3load lap3 0 cparasitic C=6f
xlap4load lap4 0 cparasitic C=6f
xdoneload done 0 cparasitic C=6f
xsat_hiload sat_hi 0 cparasitic C=6f
xsat_loload sat_lo 0 cparasitic C=6f
xcs0load cs0 0 cparasitic C=6f
xcs1load cs1 0 cparasitic C=6f
xcs2load cs2 0 cparasitic C=6f
xcs3load cs3 0 cparasitic C=6f
xcs4load cs4 0 cparasitic C=6f
xcs5load cs5 0 cparasitic C=6f
xcs6load cs6 0 cparasitic C=6f
xcs7load cs7 0 cparasitic C=6f
xcs8load cs8 0 cparasitic C=6f
xcs9load cs9 0 cparasitic C=6f
xcs10load cs10 0 cparasitic C=6f
xcs11load cs11 0 cparasitic C=6f
xcs12load cs12 0 cparasitic C=6f
xcf0load cf0 0 cparasitic C=6f
xcf1load cf1 0 cparasitic C=6f
xcf2load cf2 0 cparasitic C=6f
xcf3load cf3 0 cparasitic C=6f
xcf4load cf4 0 cparasitic C=6f
xcf5load cf5 0 cparasitic C=6f
xcf6load cf6 0 cparasitic C=6f
xcf7load cf7 0 cparasitic C=6f
xcf8load cf8 0 cparasitic C=6f
xcf9load cf9 0 cparasitic C=6f
xcf10load cf10 0 cparasitic C=6f
xcf11load cf11 0 cparasitic C=6f
xcf12load cf12 0 cparasitic C=6f
.include $ROOT/spice/tdc.sp
.option rshunt=1e12 klu trtol=1

.control
listing e > stress.lst
* calibration: both rings free-run; their periods give the step, (T_slow - T_fast) / 14, and
* the counters count them over the window
tran 100p 14.5n 0 100p uic
write stress.raw
shell python3 $ROOT/benches/stress.py add
meas tran ts_a when v(xtdc.xcore.s3)=0.6 rise=3
meas tran ts_b when v(xtdc.xcore.s3)=0.6 rise=13
meas tran tf_a when v(xtdc.xcore.f3)=0.6 rise=3
meas tran tf_b when v(xtdc.xcore.f3)=0.6 rise=13
let t_slow = (ts_b-ts_a)/10
let t_fast = (tf_b-tf_a)/10
let cs = 1*(v(cs0) gt 0.6) + 2*(v(cs1) gt 0.6) + 4*(v(cs2) gt 0.6) + 8*(v(cs3) gt 0.6) + 16*(v(cs4) gt 0.6) + 32*(v(cs5) gt 0.6) + 64*(v(cs6) gt 0.6) + 128*(v(cs7) gt 0.6) + 256*(v(cs8) gt 0.6) + 512*(v(cs9) gt 0.6) + 1024*(v(cs10) gt 0.6) + 2048*(v(cs11) gt 0.6) + 4096*(v(cs12) gt 0.6)
let cf = 1*(v(cf0) gt 0.6) + 2*(v(cf1) gt 0.6) + 4*(v(cf2) gt 0.6) + 8*(v(cf3) gt 0.6) + 16*(v(cf4) gt 0.6) + 32*(v(cf5) gt 0.6) + 64*(v(cf6) gt 0.6) + 128*(v(cf7) gt 0.6) + 256*(v(cf8) gt 0.6) + 512*(v(cf9) gt 0.6) + 1024*(v(cf10) gt 0.6) + 2048*(v(cf11) gt 0.6) + 4096*(v(cf12) gt 0.6)
let count_s = cs[length(cs)-1]
let count_f = cf[length(cf)-1]
* the receiver's delay, so that each stop lands at its interval after the received start
meas tran t_rx when v(ref_clk)=0.6 rise=1
let rx_delay = t_rx - 2.000e-9
let rx_delay_ps = rx_delay*1e12
echo "tdc_rx_delay_ps = $&rx_delay_ps"
alterparam rxd = $&rx_delay
meas tran done_max max v(done) from=2n to=14.5n
* lap limit of the logic: ceil(1.1 ns / (7 step))
let lim_count = ceil(1.1e-9/(7*(t_slow-t_fast)/14))
let bits = lim_count
echo "$&t_slow $&t_fast $&lim_count $&count_s $&count_f 10.0e-9 $&done_max" > tdc_cal.txt
alterparam calon=0
if bits % 2 = 1
  alterparam lim0=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim1=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim2=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim3=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim4=1
end
reset
* the sweep
tran 100p 192.0n 0 100p uic
write stress.raw
shell python3 $ROOT/benches/stress.py add
meas tran i_tdc avg i(vdd) from=2n to=192.0n
let supply = v(vdd)
let tdc_power_mw = -i_tdc*supply[0]*1e3
echo "tdc_power_mw = $&tdc_power_mw"
let start = v(ref_clk)
let stopin = v(stop)
let fin = v(done)
let word_a = 1*(v(arb0) gt 0.6) + 2*(v(arb1) gt 0.6) + 4*(v(arb2) gt 0.6) + 8*(v(arb3) gt 0.6) + 16*(v(arb4) gt 0.6) + 32*(v(arb5) gt 0.6) + 64*(v(arb6) gt 0.6) + 128*(v(arb7) gt 0.6) + 256*(v(arb8) gt 0.6) + 512*(v(arb9) gt 0.6) + 1024*(v(arb10) gt 0.6) + 2048*(v(arb11) gt 0.6) + 4096*(v(arb12) gt 0.6) + 8192*(v(arb13) gt 0.6)
let word_b = 1*(v(lap0) gt 0.6) + 2*(v(lap1) gt 0.6) + 4*(v(lap2) gt 0.6) + 8*(v(lap3) gt 0.6) + 16*(v(lap4) gt 0.6) + 32*(v(sat_hi) gt 0.6) + 64*(v(sat_lo) gt 0.6)
wrdata tdc_wave.txt start stopin fin word_a word_b
shell python3 $ROOT/benches/stress.py report
.endc
.end
