tdc: vernier ring tdc swept from 0 to 1.1 ns, start through the reference receiver

* the first period arms the tdc; then one conversion per 10 ns reference period, the stop
* delay changing each period and the reference duty alternating 45 and 55 %; then stops past
* the range (each given two periods), a late stop and a missing stop. a calibration run first
* measures the free-running rings.
.param calon=1 lim0=1 lim1=1 lim2=0

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* reference: 1.2 V cmos from 50 ohm, 100 ps edges
vref refsrc 0 pwl(
+ 0 0 1.950n 0 2.050n {vdd} 6.450n {vdd} 6.550n 0 11.950n 0 12.050n {vdd} 17.450n {vdd}
+ 17.550n 0 21.950n 0 22.050n {vdd} 26.450n {vdd} 26.550n 0 31.950n 0 32.050n {vdd}
+ 37.450n {vdd} 37.550n 0 41.950n 0 42.050n {vdd} 46.450n {vdd} 46.550n 0 51.950n 0
+ 52.050n {vdd} 57.450n {vdd} 57.550n 0 61.950n 0 62.050n {vdd} 66.450n {vdd} 66.550n 0
+ 71.950n 0 72.050n {vdd} 77.450n {vdd} 77.550n 0 81.950n 0 82.050n {vdd} 86.450n {vdd}
+ 86.550n 0 91.950n 0 92.050n {vdd} 97.450n {vdd} 97.550n 0 101.950n 0 102.050n {vdd}
+ 106.450n {vdd} 106.550n 0 111.950n 0 112.050n {vdd} 117.450n {vdd} 117.550n 0 121.950n 0
+ 122.050n {vdd} 126.450n {vdd} 126.550n 0 131.950n 0 132.050n {vdd} 137.450n {vdd} 137.550n 0
+ 141.950n 0 142.050n {vdd} 146.450n {vdd} 146.550n 0 151.950n 0 152.050n {vdd} 157.450n {vdd}
+ 157.550n 0 161.950n 0 162.050n {vdd} 166.450n {vdd} 166.550n 0 171.950n 0 172.050n {vdd}
+ 177.450n {vdd} 177.550n 0 181.950n 0 182.050n {vdd} 186.450n {vdd} 186.550n 0 191.950n 0
+ 192.050n {vdd} 197.450n {vdd} 197.550n 0 201.950n 0 202.050n {vdd} 206.450n {vdd} 206.550n 0
+ 211.950n 0 212.050n {vdd} 217.450n {vdd} 217.550n 0 221.950n 0 222.050n {vdd} 226.450n {vdd}
+ 226.550n 0 231.950n 0 232.050n {vdd} 237.450n {vdd} 237.550n 0 241.950n 0 242.050n {vdd}
+ 246.450n {vdd} 246.550n 0 251.950n 0 252.050n {vdd} 257.450n {vdd} 257.550n 0 261.950n 0
+ 262.050n {vdd} 266.450n {vdd} 266.550n 0 271.950n 0 272.050n {vdd} 277.450n {vdd} 277.550n 0
+ 281.950n 0 282.050n {vdd} 286.450n {vdd} 286.550n 0 291.950n 0 292.050n {vdd} 297.450n {vdd}
+ 297.550n 0 301.950n 0 302.050n {vdd} 306.450n {vdd} 306.550n 0 311.950n 0 312.050n {vdd}
+ 317.450n {vdd} 317.550n 0 321.950n 0 322.050n {vdd} 326.450n {vdd} 326.550n 0 331.950n 0
+ 332.050n {vdd} 337.450n {vdd} 337.550n 0 341.950n 0 342.050n {vdd} 346.450n {vdd} 346.550n 0
+ 351.950n 0 352.050n {vdd} 357.450n {vdd} 357.550n 0 361.950n 0 362.050n {vdd} 366.450n {vdd}
+ 366.550n 0 371.950n 0 372.050n {vdd} 377.450n {vdd} 377.550n 0 381.950n 0 382.050n {vdd}
+ 386.450n {vdd} 386.550n 0 391.950n 0 392.050n {vdd} 397.450n {vdd} 397.550n 0 401.950n 0
+ 402.050n {vdd} 406.450n {vdd} 406.550n 0 411.950n 0 412.050n {vdd} 417.450n {vdd} 417.550n 0
+ 421.950n 0 422.050n {vdd} 426.450n {vdd} 426.550n 0 441.950n 0 442.050n {vdd} 446.450n {vdd}
+ 446.550n 0 461.950n 0 462.050n {vdd} 466.450n {vdd} 466.550n 0 481.950n 0 482.050n {vdd}
+ 486.450n {vdd} 486.550n 0 501.950n 0 502.050n {vdd} 506.450n {vdd} 506.550n 0 511.950n 0
+ 512.050n {vdd} 517.450n {vdd} 517.550n 0)
rref refsrc ref_in 50
xref vddref 0 ref_in ref_clk refrx
* the logic's clock tree on ref_clk
xrefload ref_clk 0 cparasitic C=20f

* stop: a divider-like cmos edge, 60 ps, from 500 ohm
vdiv divsrc 0 pwl(
+ 0 0 2.470n 0 2.530n {vdd} 6.470n {vdd} 6.530n 0 12.070n 0 12.130n {vdd} 16.070n {vdd}
+ 16.130n 0 22.100n 0 22.160n {vdd} 26.100n {vdd} 26.160n 0 32.130n 0 32.190n {vdd}
+ 36.130n {vdd} 36.190n 0 42.160n 0 42.220n {vdd} 46.160n {vdd} 46.220n 0 52.190n 0
+ 52.250n {vdd} 56.190n {vdd} 56.250n 0 62.220n 0 62.280n {vdd} 66.220n {vdd} 66.280n 0
+ 72.250n 0 72.310n {vdd} 76.250n {vdd} 76.310n 0 82.280n 0 82.340n {vdd} 86.280n {vdd}
+ 86.340n 0 92.310n 0 92.370n {vdd} 96.310n {vdd} 96.370n 0 102.340n 0 102.400n {vdd}
+ 106.340n {vdd} 106.400n 0 112.370n 0 112.430n {vdd} 116.370n {vdd} 116.430n 0 122.400n 0
+ 122.460n {vdd} 126.400n {vdd} 126.460n 0 132.430n 0 132.490n {vdd} 136.430n {vdd} 136.490n 0
+ 142.460n 0 142.520n {vdd} 146.460n {vdd} 146.520n 0 152.490n 0 152.550n {vdd} 156.490n {vdd}
+ 156.550n 0 162.520n 0 162.580n {vdd} 166.520n {vdd} 166.580n 0 172.550n 0 172.610n {vdd}
+ 176.550n {vdd} 176.610n 0 182.580n 0 182.640n {vdd} 186.580n {vdd} 186.640n 0 192.610n 0
+ 192.670n {vdd} 196.610n {vdd} 196.670n 0 202.640n 0 202.700n {vdd} 206.640n {vdd} 206.700n 0
+ 212.670n 0 212.730n {vdd} 216.670n {vdd} 216.730n 0 222.700n 0 222.760n {vdd} 226.700n {vdd}
+ 226.760n 0 232.730n 0 232.790n {vdd} 236.730n {vdd} 236.790n 0 242.760n 0 242.820n {vdd}
+ 246.760n {vdd} 246.820n 0 252.790n 0 252.850n {vdd} 256.790n {vdd} 256.850n 0 262.820n 0
+ 262.880n {vdd} 266.820n {vdd} 266.880n 0 272.850n 0 272.910n {vdd} 276.850n {vdd} 276.910n 0
+ 282.880n 0 282.940n {vdd} 286.880n {vdd} 286.940n 0 292.910n 0 292.970n {vdd} 296.910n {vdd}
+ 296.970n 0 302.940n 0 303.000n {vdd} 306.940n {vdd} 307.000n 0 312.970n 0 313.030n {vdd}
+ 316.970n {vdd} 317.030n 0 323.000n 0 323.060n {vdd} 327.000n {vdd} 327.060n 0 333.030n 0
+ 333.090n {vdd} 337.030n {vdd} 337.090n 0 343.060n 0 343.120n {vdd} 347.060n {vdd} 347.120n 0
+ 353.090n 0 353.150n {vdd} 357.090n {vdd} 357.150n 0 363.120n 0 363.180n {vdd} 367.120n {vdd}
+ 367.180n 0 373.150n 0 373.210n {vdd} 377.150n {vdd} 377.210n 0 383.180n 0 383.240n {vdd}
+ 387.180n {vdd} 387.240n 0 393.210n 0 393.270n {vdd} 397.210n {vdd} 397.270n 0 403.240n 0
+ 403.300n {vdd} 407.240n {vdd} 407.300n 0 411.670n 0 411.730n {vdd} 415.670n {vdd} 415.730n 0
+ 423.370n 0 423.430n {vdd} 427.370n {vdd} 427.430n 0 443.670n 0 443.730n {vdd} 447.670n {vdd}
+ 447.730n 0 463.970n 0 464.030n {vdd} 467.970n {vdd} 468.030n 0 484.270n 0 484.330n {vdd}
+ 488.270n {vdd} 488.330n 0 505.170n 0 505.230n {vdd} 509.170n {vdd} 509.230n 0)
rdiv divsrc stop 500

* lap limit and calibration from the logic, 2 kohm outputs
vlim0 lim0s 0 {vdd*lim0}
vlim1 lim1s 0 {vdd*lim1}
vlim2 lim2s 0 {vdd*lim2}
vcal cals 0 {vdd*calon}
rlim0 lim0s lim0 2k
rlim1 lim1s lim1 2k
rlim2 lim2s lim2 2k
rcal cals cal 2k

xtdc vdd 0 ref_clk stop lim0 lim1 lim2 cal arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11 arb12 arb13
+ lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo tdc

* the capture register in the logic: a flip-flop input on each output, plus 20 um of wire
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

.include $ROOT/spice/tdc.sp
* the rings start at rest; the operating point of a ring is not unique
.ic v(xtdc.r)=0 v(xtdc.rb)={vdd} v(xtdc.kill)=0 v(xtdc.killb)={vdd} v(xtdc.h1)={vdd}
+ v(xtdc.s)=0 v(xtdc.sb)={vdd} v(xtdc.p)=0 v(xtdc.pb)={vdd} v(xtdc.gn)={vdd} v(xtdc.g0)=0
+ v(xtdc.ln)={vdd} v(xtdc.lateb)={vdd} v(xtdc.on)={vdd} v(done)=0 v(sat_hi)=0 v(sat_lo)=0
.option rshunt=1e12 klu trtol=1

.control
* calibration: both rings free-run; their periods give the step, (T_slow - T_fast) / 14
tran 20p 16n 0 20p uic
meas tran ts_a when v(xtdc.xcore.s3)=0.6 rise=3
meas tran ts_b when v(xtdc.xcore.s3)=0.6 rise=9
meas tran tf_a when v(xtdc.xcore.f3)=0.6 rise=3
meas tran tf_b when v(xtdc.xcore.f3)=0.6 rise=9
let t_slow = (ts_b-ts_a)/6
let t_fast = (tf_b-tf_a)/6
* lap limit from the slow period: half-lap count 2 (gray 110), or 3 (gray 010) when fast
let tau_slow = t_slow/14
let lim_count = 2
if tau_slow < 56e-12
  let lim_count = 3
end
echo "$&t_slow $&t_fast $&lim_count" > tdc_cal.txt
alterparam calon=0
if lim_count > 2
  alterparam lim0=0
end
reset
* the sweep
tran 100p 521.0n 0 100p uic
meas tran i_tdc avg i(vdd) from=2n to=521.0n
meas tran i_ref avg i(vddref) from=2n to=521.0n
let supply = v(vdd)
let tdc_power_mw = -i_tdc*supply[0]*1e3
let refrx_power_mw = -i_ref*supply[0]*1e3
echo "tdc_power_mw = $&tdc_power_mw"
echo "refrx_power_mw = $&refrx_power_mw"
let start = v(ref_clk)
let stopin = v(stop)
let fin = v(done)
let word_a = 1*(v(arb0) gt 0.6) + 2*(v(arb1) gt 0.6) + 4*(v(arb2) gt 0.6) + 8*(v(arb3) gt 0.6) + 16*(v(arb4) gt 0.6) + 32*(v(arb5) gt 0.6) + 64*(v(arb6) gt 0.6) + 128*(v(arb7) gt 0.6) + 256*(v(arb8) gt 0.6) + 512*(v(arb9) gt 0.6) + 1024*(v(arb10) gt 0.6) + 2048*(v(arb11) gt 0.6) + 4096*(v(arb12) gt 0.6) + 8192*(v(arb13) gt 0.6)
let word_b = 1*(v(lap0) gt 0.6) + 2*(v(lap1) gt 0.6) + 4*(v(lap2) gt 0.6) + 8*(v(lap3) gt 0.6) + 16*(v(lap4) gt 0.6) + 32*(v(sat_hi) gt 0.6) + 64*(v(sat_lo) gt 0.6)
wrdata tdc_wave.txt start stopin fin word_a word_b
.endc
.end
