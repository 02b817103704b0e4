driver duty and swing, driven by the dco, into 100 ohm differential with pad loads

* dco code: band cells on below band, fine 0 to 255; the control block sets it for each run
.param band=2 fine=128

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vccdrv vccdrv 0 {vcc}

* bias, with the converter's input diode in place of its block
xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias
xdc2c ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=1u ng=1

* codes from the 1.2 V logic, 2 kohm output resistance
vu0 lu0 0 {vdd*((band>0)+(band==0)*floor(fine/128))}
vu1 lu1 0 {vdd*((band>1)+(band==1)*floor(fine/128))}
vu2 lu2 0 {vdd*((band>2)+(band==2)*floor(fine/128))}
vu3 lu3 0 {vdd*((band>3)+(band==3)*floor(fine/128))}
vu4 lu4 0 {vdd*((band>4)+(band==4)*floor(fine/128))}
vu5 lu5 0 {vdd*((band>5)+(band==5)*floor(fine/128))}
vu6 lu6 0 {vdd*((band>6)+(band==6)*floor(fine/128))}
vu7 lu7 0 {vdd*((band>7)+(band==7)*floor(fine/128))}
vu8 lu8 0 {vdd*((band>8)+(band==8)*floor(fine/128))}
vu9 lu9 0 {vdd*((band>9)+(band==9)*floor(fine/128))}
vs0 ls0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vs1 ls1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vs2 ls2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vs3 ls3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vs4 ls4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vs5 ls5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vs6 ls6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
ru0 lu0 u0 2k
ru1 lu1 u1 2k
ru2 lu2 u2 2k
ru3 lu3 u3 2k
ru4 lu4 u4 2k
ru5 lu5 u5 2k
ru6 lu6 u6 2k
ru7 lu7 u7 2k
ru8 lu8 u8 2k
ru9 lu9 u9 2k
rs0 ls0 s0 2k
rs1 ls1 s1 2k
rs2 ls2 s2 2k
rs3 ls3 s3 2k
rs4 ls4 s4 2k
rs5 ls5 s5 2k
rs6 ls6 s6 2k

xdco vcc 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 dp dn dco
xdrv vccdrv 0 ibdrv dp dn outp outn driver

* the dco's other load: the divider, with the converter's input wire on its outputs
xdiv vcc 0 ibdiv dp dn qp qn div4
xqp qp 0 cparasitic C=10f
xqn qn 0 cparasitic C=10f

* 150 um of route to the pad, then pad and esd; the termination is off chip
xwirep outp 0 cparasitic C=30f
xwiren outn 0 cparasitic C=30f
xpadp outp 0 cparasitic C=150f
xpadn outn 0 cparasitic C=150f
rload outp outn 100

.control
* voltage stress of every sg13_lv device over every run (doc/stress.md)
listing e > stress.lst

* the dco's code map moves by up to a quarter over the corners, so each run is aimed: two probes
* give the frequency's slope in the total code 128*band+fine, in which the dco is nearly linear.
* results pass between runs as variables, since each tran starts a new plot
foreach probe 256 1024
  let code_band = floor({$probe}/128)
  let code_fine = {$probe}-128*code_band
  alterparam band = $&code_band
  alterparam fine = $&code_fine
  reset
  tran 4p 4.5n 0 4p
  write stress.raw
  shell python3 $ROOT/benches/stress.py add
  meas tran t1 when v(dp)=v(dn) rise=1 td=1.5n
  meas tran t2 when v(dp)=v(dn) rise=4 td=1.5n
  let frequency = 3/(t2-t1)
  set frequency_{$probe} = "$&frequency"
end

* the ring leaves its operating point within 1 ns and its duty settles within 2 ns; the run is
* saved from 0 for the stress measurement, and the post script judges it from 2 ns
foreach target 2.4 2.8 3.2
  let code = floor(256+768*({$target}*1e9-{$frequency_256})/({$frequency_1024}-{$frequency_256})+0.5)
  let code = code*(code gt 0)
  let code = code+(1407-code)*(code gt 1407)
  let code_band = floor(code/128)
  let code_band = code_band+(9-code_band)*(code_band gt 9)
  let code_fine = code-128*code_band
  echo "dco_code = $&code"
  alterparam band = $&code_band
  alterparam fine = $&code_fine
  reset
  tran 2p 8n
  write stress.raw
  shell python3 $ROOT/benches/stress.py add
  wrdata wave_{$target}.txt v(outp)-v(outn)
end
meas tran idrv avg i(vccdrv)
let power_mw = -idrv*v(vccdrv)[0]/1m
echo "power_mw = $&power_mw"
shell python3 $ROOT/benches/stress.py report
.endc
.end
