bias start-up on a fast and a slow supply ramp, loaded by the consumers' input diodes

.param tramp=10n

* gear integration: trap rings by 10% in the current of the dco's large input diode and fakes late crossings
.option method=gear

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xbias vdd 0 ib1 ib2 ib3 ib4 bias
vsense1 ib1 d1 0
vsense2 ib2 d2 0
vsense3 ib3 d3 0
vsense4 ib4 d4 0

* input diodes as drawn in the dco, div4 and driver; the converter's is taken as the driver's
xd1 d1 d1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=58
xd2 d2 d2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
* voltage stress of every sg13_lv device over both runs (doc/stress.md)
listing e > stress.lst

* one run for each ramp, so that neither sees the other's breakpoints. the start time is the
* last rise through 90% of the settled current, counted from the end of the ramp; results
* pass between runs as variables, since each tran starts a new plot
set worst = 0
foreach ramp 10n 100u
  alterparam tramp = {$ramp}
  reset
  let tstop = {$ramp}+5u
  let settle = tstop-1u
  set tstop = "$&tstop"
  set settle = "$&settle"
  tran 2n {$tstop} 0 50n
  write stress.raw
  shell python3 $ROOT/benches/stress.py add
  foreach output 1 2 3 4
    meas tran settled find i(vsense{$output}) at={$settle}
    let threshold = 0.9*settled
    meas tran up when i(vsense{$output})=$&threshold rise=last
    let late = up-{$ramp}
    if settled lt 5u
      let late = {$tstop}
    end
    if late gt $worst
      set worst = "$&late"
    end
  end
end
let start_us = 1e6*$worst
echo "start_us = $&start_us"

* settled figures after the slow ramp
meas tran i_dco find i(vsense1) at=104u
meas tran i_div find i(vsense2) at=104u
meas tran i_drv find i(vsense4) at=104u
meas tran resistor find v(xbias.vr) at=104u
meas tran supply find i(vsupply) at=104u
meas tran port_dco find v(ib1) at=104u
meas tran port_div find v(ib2) at=104u
let i_ua = i_dco/1u
let i_drv_ua = i_drv/1u
let ir_mv = resistor/1m
let power_mw = -supply*v(vdd)[length(v(vdd))-1]/1m
echo "i_ua = $&i_ua"
echo "i_drv_ua = $&i_drv_ua"
echo "ir_mv = $&ir_mv"
echo "power_mw = $&power_mw"
shell python3 $ROOT/benches/stress.py report
.endc
.end
