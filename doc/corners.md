# Corners

Every row of the specification is judged at three corners, which move process, supplies and
temperature together (signoff/firmlock.limits.toml):

| corner | MOS | vdd | vcc | temperature | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 1.500 V | 27 C | typical |
| slow | ss | 1.14 V | 1.425 V | 125 C | wcs |
| fast | ff | 1.26 V | 1.575 V | -40 C | bcs |

The specification's ranges also allow corners where these cross. benches/crossings.toml includes
the project's configuration, with every bench, cell and row, and adds four corners:

| corner | MOS | vdd | vcc | temperature | res, cap | hbt |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | 1.425 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 1.425 V | 125 C | bcs | bcs |
| slow_rc_fast | ss | 1.14 V | 1.425 V | 125 C | bcs | wcs |
| fast_rc_slow | ff | 1.26 V | 1.575 V | -40 C | wcs | bcs |

The bipolars stay on the side of the MOS devices, as both follow the same front-end. The
configuration sits outside signoff/, so CI does not run it. `make crossings` runs each block's
shortest bench at the four corners, one run at a time and every run to its end, and keeps each
log in build/crossings/BENCH.CORNER.log. One bench at one corner runs with
`signoff sim benches/crossings.toml BENCH --corner slow_cold --samples 0`. A block that stops
working or misses a row at a crossing is mended, and the case is kept as a row, or it is listed in
signoff/pending.

Each section below names the run that gave its figures. All are from the schematics.

## Bias

bias bench, `signoff sim`, 2026-12-21.

| corner | start | voltage stress | worst device |
|---|---|---|---|
| slow_cold | 0.048 us | 1.279 V | start-up PMOS xm9, d-s, at the end of the 10 ns ramp |
| fast_hot_low | 0.329 us | 1.168 V | the same |
| slow_rc_fast | 0.384 us | 1.192 V | the same |
| fast_rc_slow | 0.034 us | 1.310 V | the same |

Every row holds. The start-up PMOS (0.3 um by 30 um, gate at vss) draws its channel charge from
the start node while vdd rises, so that node falls to about -0.2 V during a 10 ns ramp and the
device sees vdd plus that dip. It stays 10 mV under 1.32 V with fast devices at -40 C.

## Driver

driver bench (the DCO drives it, div4 loads the DCO, pads and 100 ohm load it), `signoff sim
benches/crossings.toml driver --corner C --samples 0`, 2026-12-21 from 22:26 UTC, commit e17a08c,
schematic.

| corner | duty | swing at 3.2 GHz | driver power | voltage stress |
|---|---|---|---|---|
| slow_cold | 50.002 to 50.003% | 354.0 mVppd | 8.57 mW | 1.14 V |
| fast_hot_low | 49.998 to 50.000% | 455.3 mVppd | 11.39 mW | 1.14 V |
| slow_rc_fast | 49.998 to 50.002% | 407.3 mVppd | 10.71 mW | 1.14 V |
| fast_rc_slow | 49.998 to 50.001% | 419.7 mVppd | 10.61 mW | 1.26 V |

Every row holds at the four crossings. The least swing, 354.0 mVppd with slow devices at -40 C,
is 54 mV over the specification's 300 mVppd. A quarter of the output tail is a copy of the bias
current and three quarters come from a V_BE/R source inside the driver (Blocks and ports, Output
driver). The bias current falls in the cold and V_BE/R rises, so the swing at the seven corners
now lies between 354.0 and 470.9 mVppd (fast, -40 C). The worst device for voltage stress is a
DCO DAC switch (g-b, a code at vdd), as it was: lv_peak_v equals vdd at each crossing, and the
stress list of the fast_rc_slow run names the switch.

The first driver (up to commit 097afeb) took its whole output tail, 258 times the bias current,
from the bias cell. It gave these figures with the same bench and command on 2026-12-21:

| corner | duty | swing at 3.2 GHz | driver power | voltage stress |
|---|---|---|---|---|
| slow_cold | 50.001 to 50.003% | **238.8 mVppd, under 300** | 5.71 mW | 1.14 V |
| fast_hot_low | 49.998 to 49.999% | 554.6 mVppd | 13.42 mW | 1.14 V |
| slow_rc_fast | 49.997 to 50.002% | 459.1 mVppd | 11.79 mW | 1.14 V |
| fast_rc_slow | 49.998 to 50.002% | 309.1 mVppd | 7.79 mW | 1.26 V |

The beta multiplier lowers the bias current in the cold (13.7 uA at slow_cold against 20.5 uA at
the typical corner, bias bench), and the swing followed it. A larger tail ratio alone would have
needed 40% more current at every corner, and at fast_hot_low, where the tail already drew about 8 mA,
the output pair's base-collector junction would have been forward by about 0.5 V (by hand, from the
100 ohm loads and the pre-driver's levels).

## divider

divider bench (DCO, div4, cml2cmos and div678 together), `signoff sim benches/crossings.toml`,
2026-12-21, one temperature a corner.

| corner | miscounts | delay, lowest / highest code | DCO | voltage stress | div678 power |
|---|---|---|---|---|---|
| slow_cold, -40 C | 0 | 1.205 / 1.241 ns | 1.58 / 3.62 GHz | 1.2006 V (counter, stage 1 of flop 2) | 0.036 / 0.063 mW |
| fast_hot_low, 125 C | 0 | 0.657 / 0.682 ns | 2.15 / 5.01 GHz | 1.1848 V (counter, flop 1 dummy) | 0.052 / 0.093 mW |

Both rows hold, div stays high for at least 3.3 ns and the converter's duty is 46.9 to 49.6%.
slow_rc_fast and fast_rc_slow are not run yet; fast_rc_slow, with the fast corner's supplies at
-40 C, is the one nearest the counter's 1.3143 V at the fast corner.

## dco

dco bench and dco_dac bench, `signoff sim benches/crossings.toml`, 2026-12-21, each corner at its
own temperature.

| corner | f_bottom / f_top | least overlap | msb_freq_lsb | dnl_max_lsb | msb_step_lsb | voltage stress | power |
|---|---|---|---|---|---|---|---|
| slow_cold, -40 C | 1.578 / 3.618 GHz | 5.48% | 1.005 | 0.0008 | 1.0000 | 1.14 V | 3.53 mW |
| fast_hot_low, 125 C | 2.137 / 5.041 GHz | 6.13% | 1.006 | 0.0027 | 0.9999 to 1.0001 | 1.14 V | 9.16 mW |
| slow_rc_fast, 125 C | 2.102 / 4.703 GHz | 5.70% | 1.009 | 0.0016 | 0.9999 to 1.0000 | 1.14 V | 7.52 mW |
| fast_rc_slow, -40 C | 1.543 / 3.918 GHz | 6.67% | 0.990 | 0.0008 | 1.0000 | 1.26 V | 5.67 mW |

Every row holds, inside the range the three corners span (highest f_bottom 2.217 GHz at fast and
-40 C, lowest f_top 3.433 GHz at slow and 125 C). The voltage stress is the bench's worst over all
its runs, both supply orders among them, and at each corner it is the DAC switches' gate-to-body
voltage with the code at vdd. fast_hot_low at first found no operating point at band 6, fine 0,
and the deck now allows 1000 iterations (doc/failures.md). Power is the DCO's alone, at band 5,
fine 128.

Those rows are from the DCO before its tails went to 0.6 um and its ring capacitors to 50 fF
(doc/blocks.md, Noise of the DCO). On the committed DCO the dco bench at the two passive
crossings reads as below (`signoff sim benches/crossings.toml`, schematic, 2026-12-21, each at
-40, 27 and 125 C); every dco row holds. The slow_cold and fast_hot_low crossings and the dco_dac
bench were not run again on it.

| corner | temperature | f_bottom / f_top | least overlap | msb_freq_lsb | voltage stress | power |
|---|---|---|---|---|---|---|
| slow_rc_fast | -40 C | 2.241 / 4.793 GHz | 4.65% | 1.005 | 1.14 V | 4.64 mW |
| slow_rc_fast | 27 C | 2.202 / 4.753 GHz | 4.79% | 1.007 | 1.14 V | 6.05 mW |
| slow_rc_fast | 125 C | 2.131 / 4.631 GHz | 4.82% | 1.004 | 1.14 V | 8.23 mW |
| fast_rc_slow | -40 C | 1.536 / 3.801 GHz | 6.00% | 1.007 | 1.26 V | 6.10 mW |
| fast_rc_slow | 27 C | 1.515 / 3.750 GHz | 6.11% | 1.031 | 1.26 V | 7.61 mW |
| fast_rc_slow | 125 C | 1.460 / 3.670 GHz | 6.28% | 1.010 | 1.264 V | 10.22 mW |

## tdc

tdc bench (the receiver and the converter, calibration and sweep), `signoff sim
benches/crossings.toml tdc --corner CORNER --samples 0`, schematic, 2026-12-21 from 17:07, commit
7f035ad, each corner at its own temperature.

| corner | step | range | INL | conversion | cal | count | voltage stress | power |
|---|---|---|---|---|---|---|---|---|
| slow_cold, -40 C | 18.34 ps | 1.045 ns | 0.933 LSB | 7.286 ns | 2.057% | 0.647 | **1.546 V** | 0.846 mW |
| fast_hot_low, 125 C | 12.39 ps | 1.046 ns | 0.918 LSB | 6.407 ns | 0.687% | 0.447 | **1.419 V** | 1.091 mW |
| slow_rc_fast, 125 C | 12.98 ps | 1.046 ns | 1.332 LSB | **8.014 ns** | 1.234% | 0.269 | **1.537 V** | 0.893 mW |
| fast_rc_slow, -40 C | 15.94 ps | 1.043 ns | 0.685 LSB | 4.753 ns | 1.118% | 0.350 | **1.709 V** | 1.109 mW |

Step, range, INL, calibration and count hold at every crossing. The conversion misses 8 ns at
slow_rc_fast by 14 ps, the longest conversion a late stop's, as at the slow corner, where it does
not end (tdc_conversion in signoff/pending). The voltage stress misses at each crossing, as at the
three corners, at the joints of the periphery's stacked gates (rule_lv_1v32_tdc). The step at
slow_cold, 18.34 ps, is the largest of all corners, 1.66 ps under the limit of 20 before the
layout's wiring slows both rings.
