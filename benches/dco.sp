dco tuning range, band overlap, fine gain, the msb switch and both supply orders, loaded by div4 and driver

.param band=0 fine=0 vddon=1 vccon=1

* vddon or vccon at 0 holds that supply down, for the supply-order runs
vdd vdd 0 {vdd*vddon}
vcc vcc 0 {vcc*vccon}
vccdco vccdco 0 {vcc*vccon}

* bias, with the converter's input diode in place of its block
xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias
xdc2c ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=1u ng=1

* codes from the 1.2 V logic, 2 kohm output resistance
vu0 lu0 0 {vdd*vddon*((band>0)+(band==0)*floor(fine/128))}
vu1 lu1 0 {vdd*vddon*((band>1)+(band==1)*floor(fine/128))}
vu2 lu2 0 {vdd*vddon*((band>2)+(band==2)*floor(fine/128))}
vu3 lu3 0 {vdd*vddon*((band>3)+(band==3)*floor(fine/128))}
vu4 lu4 0 {vdd*vddon*((band>4)+(band==4)*floor(fine/128))}
vu5 lu5 0 {vdd*vddon*((band>5)+(band==5)*floor(fine/128))}
vu6 lu6 0 {vdd*vddon*((band>6)+(band==6)*floor(fine/128))}
vu7 lu7 0 {vdd*vddon*((band>7)+(band==7)*floor(fine/128))}
vu8 lu8 0 {vdd*vddon*((band>8)+(band==8)*floor(fine/128))}
vu9 lu9 0 {vdd*vddon*((band>9)+(band==9)*floor(fine/128))}
vs0 ls0 0 {vdd*vddon*(floor(fine/1)-2*floor(fine/2))}
vs1 ls1 0 {vdd*vddon*(floor(fine/2)-2*floor(fine/4))}
vs2 ls2 0 {vdd*vddon*(floor(fine/4)-2*floor(fine/8))}
vs3 ls3 0 {vdd*vddon*(floor(fine/8)-2*floor(fine/16))}
vs4 ls4 0 {vdd*vddon*(floor(fine/16)-2*floor(fine/32))}
vs5 ls5 0 {vdd*vddon*(floor(fine/32)-2*floor(fine/64))}
vs6 ls6 0 {vdd*vddon*(floor(fine/64)-2*floor(fine/128))}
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

* band 6 at fine 0 (and band 5 at 128, the same currents) found no operating point in 100
* iterations at the fast transistors, 125 C and both supplies 5% low
.option itl1=1000

xdco vccdco 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 outp outn dco

* loads: the divider with the converter's input wire on its outputs, the driver into its pads
xdiv vcc 0 ibdiv outp outn qp qn div4
xqp qp 0 cparasitic C=10f
xqn qn 0 cparasitic C=10f
xdrv vcc 0 ibdrv outp outn dop don driver
xpadp dop 0 cparasitic C=180f
xpadn don 0 cparasitic C=180f
rterm dop don 100

.control
* voltage stress of every sg13_lv device over every run (doc/stress.md)
listing e > stress.lst

* results go in vectors made before the first tran: a vector made later belongs to that run's
* plot and is out of reach after the next run
let fb = vector(10)
let ft = vector(10)
let fw = vector(2)
let tmax = 8p
let tstop = 8n

* every band at fine 0 and 255. each code starts from the operating point, which the ring leaves
* by itself within about 1 ns; five cycles after 1.5 ns, with the step from the last frequency
let band_index = 0
while band_index < 10
  let fine_index = 0
  while fine_index < 2
    let code_fine = 255*fine_index
    alterparam band = $&band_index
    alterparam fine = $&code_fine
    reset
    tran $&tmax $&tstop 0 $&tmax
    write stress.raw
    shell python3 $ROOT/benches/stress.py add
    meas tran t1 when v(outp)=v(outn) rise=1 td=1.5n
    meas tran t2 when v(outp)=v(outn) rise=6 td=1.5n
    let freq = 5/(t2-t1)
    if fine_index = 0
      let fb[band_index] = freq
    else
      let ft[band_index] = freq
    end
    let tmax = 1/freq/50
    let tstop = 1.5n+7.5/freq
    let fine_index = fine_index+1
  end
  let band_index = band_index+1
end

* the msb switch in band 5, fine 127 to 128, over twelve cycles; swing and power at fine 128.
* the frequency still drifts by about one lsb for a few ns after the ring's start, so these
* cycles begin at 4.5 ns; from 1.5 ns the step read 0.6 to 1.5 lsb where the current gives one
let fine_index = 0
while fine_index < 2
  let code_fine = 127+fine_index
  alterparam band = 5
  alterparam fine = $&code_fine
  reset
  let tstop = 4.5n+14/ft[4]
  tran $&tmax $&tstop 0 $&tmax
  write stress.raw
  shell python3 $ROOT/benches/stress.py add
  meas tran t1 when v(outp)=v(outn) rise=1 td=4.5n
  meas tran t2 when v(outp)=v(outn) rise=13 td=4.5n
  let fw[fine_index] = 12/(t2-t1)
  let fine_index = fine_index+1
end
meas tran vhigh max v(outp) from=t1 to=t2
meas tran vlow min v(outp) from=t1 to=t2
meas tran idco avg i(vccdco) from=t1 to=t2

* figures
let overlap = 100*(ft[0,8]-fb[1,9])/fb[1,9]
let f_bottom_ghz = fb[0]/1e9
let f_top_ghz = ft[9]/1e9
let overlap_min_pct = vecmin(overlap)
let lsb = (ft[5]-fb[5])/255
let kdco_mhz = lsb/1e6
let msb_freq_lsb = (fw[1]-fw[0])/lsb
let swing_mv = (vhigh-vlow)*1000
let power_mw = -idco*v(vccdco)[0]*1000

let index = 0
while index < 10
  let low = fb[index]/1e9
  let high = ft[index]/1e9
  echo "band $&index: $&low to $&high GHz"
  let index = index+1
end
echo "f_bottom_ghz = $&f_bottom_ghz"
echo "f_top_ghz = $&f_top_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "kdco_mhz = $&kdco_mhz"
echo "msb_freq_lsb = $&msb_freq_lsb"
echo "swing_mv = $&swing_mv"
echo "power_mw = $&power_mw"

* supply order, after the figures since each analysis starts a new plot: vcc up with vdd and
* the codes down (no bias, so the clamp holds the dac, and the ring runs), then vdd up with the
* codes at the top and vcc down, a static state
alterparam vddon = 0
alterparam band = 0
alterparam fine = 0
reset
tran 4p 4n 0 4p
write stress.raw
shell python3 $ROOT/benches/stress.py add
alterparam vddon = 1
alterparam vccon = 0
alterparam band = 9
alterparam fine = 255
reset
op
write stress.raw
shell python3 $ROOT/benches/stress.py add

shell python3 $ROOT/benches/stress.py report
.endc
.end
