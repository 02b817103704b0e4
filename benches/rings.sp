rings: tdc_core alone, both rings free-running, loaded as in the converter; the Vernier step

* the core's inputs are driven by the converter's own last gates (spice/tdc.sp), each fed by
* a small inverter from a 50 ps source edge, so sst, fst, g and rb see the source impedance and
* edge that they see in the converter. rb low first clears the hit latches; then rb high, so a
* hit latch holds once set as in a conversion, and g high, so every mutex's fast side switches;
* then both rings start together and run to the end, every input held
.param tclr=0.2n tg=0.3n tst=0.5n tedge=50p

* an ideal supply, as in the converter's own bench: the ring period alone is judged here
vdd vdd 0 {vdd}

vsst sst_s 0 pwl(0 0 {tst} 0 {tst+tedge} {vdd})
vfst fst_s 0 pwl(0 0 {tst} 0 {tst+tedge} {vdd})
vg g_s 0 pwl(0 0 {tg} 0 {tg+tedge} {vdd})
vrb rb_s 0 pwl(0 0 {tclr} 0 {tclr+tedge} {vdd})
xsst1 sst_s sst_n vdd 0 tdc_inv
xfst1 fst_s fst_n vdd 0 tdc_inv
xg1 g_s g_n vdd 0 tdc_inv
xrb1 rb_s rb_n vdd 0 tdc_inv
* the start nands that run the rings in the converter (xsst, xfst), their other input high
xsst sst_n vdd sst vdd 0 tdc_nand2 wn=1.6u wp=1.6u
xfst fst_n vdd fst vdd 0 tdc_nand2 wn=1.6u wp=1.6u
* the window and reset buffers (xgb, xrb), each sized for its fan-out in the converter
xg g_n g vdd 0 tdc_inv wn=5.0u wp=10.0u
xrb rb_n rb vdd 0 tdc_inv wn=3.0u wp=6.0u

xcore vdd 0 sst fst g rb a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tdc_core

* the converter's loads on the core's outputs (spice/tdc.sp), the same gates at the same sizes:
* each hit pin drives a buffer inverter (xab) and a hit-tree input (xh1 to xh5)
xab0 a0 hn0 vdd 0 tdc_inv
xab1 a1 hn1 vdd 0 tdc_inv
xab2 a2 hn2 vdd 0 tdc_inv
xab3 a3 hn3 vdd 0 tdc_inv
xab4 a4 hn4 vdd 0 tdc_inv
xab5 a5 hn5 vdd 0 tdc_inv
xab6 a6 hn6 vdd 0 tdc_inv
xab7 a7 hn7 vdd 0 tdc_inv
xab8 a8 hn8 vdd 0 tdc_inv
xab9 a9 hn9 vdd 0 tdc_inv
xab10 a10 hn10 vdd 0 tdc_inv
xab11 a11 hn11 vdd 0 tdc_inv
xab12 a12 hn12 vdd 0 tdc_inv
xab13 a13 hn13 vdd 0 tdc_inv
xh1 a0 a1 a2 hb1 vdd 0 tdc_nor3 wn=1.0u wp=2.4u
xh2 a3 a4 a5 hb2 vdd 0 tdc_nor3 wn=1.0u wp=2.4u
xh3 a6 a7 a8 hb3 vdd 0 tdc_nor3 wn=1.0u wp=2.4u
xh4 a9 a10 a11 hb4 vdd 0 tdc_nor3 wn=1.0u wp=2.4u
xh5 a12 a13 hb5 vdd 0 tdc_nor2 wn=1.0u wp=1.6u
* the counter taps in use: sc0 the phase sampler (xsc01), sc3 and fc3 the calibration counters
* (xcntsb, xcntfb), sc4 and fc0 the johnson counters' clock buffers (xks1, xkd1), sc5 the lap
* latch's input (xug), here transparent as while the lap count runs. sc1, sc2, sc6, fc1, fc2,
* fc4, fc5 and fc6 are dummy taps, open in the converter too
xsc0l sc0 sc0o vdd 0 tdc_inv
xsc3l sc3 sc3o vdd 0 tdc_inv
xsc4l sc4 sc4o vdd 0 tdc_inv wn=0.6u wp=1.2u
xsc5l sc5 vdd 0 sc5o vdd 0 tdc_cinv wn=1.0u wp=1.6u
xfc0l fc0 fc0o vdd 0 tdc_inv wn=1.0u wp=2.0u
xfc3l fc3 fc3o vdd 0 tdc_inv
* wire from each used pin to its gate in the periphery: 2 fF, the project's estimate for a local
* wire; spice/tdc.sp gives these nets none, and the core's extraction holds only its own side
xa0w a0 0 cparasitic C=2f
xa1w a1 0 cparasitic C=2f
xa2w a2 0 cparasitic C=2f
xa3w a3 0 cparasitic C=2f
xa4w a4 0 cparasitic C=2f
xa5w a5 0 cparasitic C=2f
xa6w a6 0 cparasitic C=2f
xa7w a7 0 cparasitic C=2f
xa8w a8 0 cparasitic C=2f
xa9w a9 0 cparasitic C=2f
xa10w a10 0 cparasitic C=2f
xa11w a11 0 cparasitic C=2f
xa12w a12 0 cparasitic C=2f
xa13w a13 0 cparasitic C=2f
xsc0w sc0 0 cparasitic C=2f
xsc3w sc3 0 cparasitic C=2f
xsc4w sc4 0 cparasitic C=2f
xsc5w sc5 0 cparasitic C=2f
xfc0w fc0 0 cparasitic C=2f
xfc3w fc3 0 cparasitic C=2f

* the gates above, as the converter defines them
.include $ROOT/spice/tdc.sp

.control
* 2 ps steps: an edge of 30 to 80 ps then has 15 or more points, and the period is averaged
* over five of them, so the step of 10 to 20 ps is read to well under 0.1 ps (1 ps moves it
* 0.001 ps). 11 ns holds the seventh rising edge of a slow ring up to 1.5 times as slow as the
* schematic's at the slow corner (1.03 ns), room for the extracted wire
tran 2p 11n
let half = v(vdd)[0]/2
* rising edges of the counter taps: the first period after the start is left out, then five
* whole periods of each ring (14 stage delays each)
meas tran ts_a when v(sc0)=$&half rise=2
meas tran ts_b when v(sc0)=$&half rise=7
meas tran tf_a when v(fc0)=$&half rise=2
meas tran tf_b when v(fc0)=$&half rise=7
let period_slow_ps = (ts_b - ts_a)/5*1e12
let period_fast_ps = (tf_b - tf_a)/5*1e12
let step_ps = (period_slow_ps - period_fast_ps)/14
echo "period_slow_ps = $&period_slow_ps"
echo "period_fast_ps = $&period_fast_ps"
echo "step_ps = $&step_ps"
.endc
.end
