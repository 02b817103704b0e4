* vernier ring tdc: edge captures, lap counters, lap window, cutoff, stop logic and self-reset
* around the tdc_core cell. all at vdd; every input and output is 1.2 V logic.

.subckt tdc_inv a y vdd vss wn=0.3u wp=0.6u nl=0.13u pl=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l={pl}
xmn y a vss vss sg13_lv_nmos w={wn} l={nl}
.ends tdc_inv

.subckt tdc_nand a b y vdd vss wn=0.4u wp=0.4u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a m vss sg13_lv_nmos w={wn} l=0.13u
xmnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_nand

.subckt tdc_nor a b y vdd vss
xmpa m a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpb y b m vdd sg13_lv_pmos w=0.8u l=0.13u
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tdc_nor

* tspc flip-flop: q = not d after the rising edge of c; r clears q while c is low
.subckt tdc_tff q d c r vdd vss wo=0.3u
xm1 a d vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm2 x c a vdd sg13_lv_pmos w=0.4u l=0.13u
xm3 x d vss vss sg13_lv_nmos w=0.2u l=0.13u
xm4 y c vdd vdd sg13_lv_pmos w=0.2u l=0.13u
xm5 y x b vss sg13_lv_nmos w=0.3u l=0.13u
xm6 b c vss vss sg13_lv_nmos w=0.3u l=0.13u
xm7 q y vdd vdd sg13_lv_pmos w={wo} l=0.13u
xm8 q c h vss sg13_lv_nmos w={wo} l=0.13u
xm9 h y vss vss sg13_lv_nmos w={wo} l=0.13u
xm10 q r vss vss sg13_lv_nmos w=0.2u l=0.13u
.ends tdc_tff

* the same for a clock that rests high: r empties the first stage and fills the second
.subckt tdc_tffh q d c r rb vdd vss
xm1 a d vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm2 x c a vdd sg13_lv_pmos w=0.4u l=0.13u
xm3 x d vss vss sg13_lv_nmos w=0.2u l=0.13u
xm4 y c vdd vdd sg13_lv_pmos w=0.2u l=0.13u
xm5 y x b vss sg13_lv_nmos w=0.3u l=0.13u
xm6 b c vss vss sg13_lv_nmos w=0.3u l=0.13u
xm7 q y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 q c h vss sg13_lv_nmos w=0.3u l=0.13u
xm9 h y vss vss sg13_lv_nmos w=0.3u l=0.13u
xm10 x r vss vss sg13_lv_nmos w=0.2u l=0.13u
xm11 y rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends tdc_tffh

* edge capture: q rises on the rising edge of c while en is high and holds, whatever the
* duty of c, until r; r clears it at any time
.subckt tdc_capture q qb c r rb en vdd vss
xm1 x c vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm2 x r vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm4 y x b vss sg13_lv_nmos w=0.5u l=0.13u
xm5 b c e vss sg13_lv_nmos w=0.5u l=0.13u
xm6 e en vss vss sg13_lv_nmos w=0.5u l=0.13u
xm7 y rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 q y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm9 q c h vss sg13_lv_nmos w=0.3u l=0.13u
xm10 h y vss vss sg13_lv_nmos w=0.3u l=0.13u
xm11 q r vss vss sg13_lv_nmos w=0.5u l=0.13u
xm12 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
* weak keeper: q holds while c is low
xm14 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xm15 q qb vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends tdc_capture

* sticky flag: n filled while rb is low, emptied by the set stack outside; f = not n
.subckt tdc_flag f n rb vdd vss
xm1 n rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm2 f n vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm3 f n vss vss sg13_lv_nmos w=0.2u l=0.13u
xm4 n f vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xm5 n f vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends tdc_flag

.subckt tdc vdd vss start stop lim0 lim1 lim2 cal arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7
+ arb8 arb9 arb10 arb11 arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo

* matched captures of start and stop; a stop is taken only while lateb is high
xcs s sb start r rb vdd vdd vss tdc_capture
xcp p pb stop r rb lateb vdd vss tdc_capture
xical cal calb vdd vss tdc_inv
* two inverters of slow start delay: the first hit comes near code 4, not 9
xsd1 sb sd1 vdd vss tdc_inv
xsd2 sd1 sd2 vdd vss tdc_inv
xsst sd2 calb sst vdd vss tdc_nand wn=0.6u wp=0.6u
xsfst pb calb fst vdd vss tdc_nand wn=0.6u wp=0.6u

xcore vdd vss sst fst g gb frz frzb r rb arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9
+ arb10 arb11 arb12 arb13 sc5 sc6 fc1 fc2 fc6 tdc_core

* slow lap count, gray coded in half laps: lap0 toggles at start and at slow event 13 mod 14,
* the johnson pair lap1 lap2 at event 5 mod 14; counting stops at the kill
xks s killb ks vdd vss tdc_nand
xcks0 sc6 ks ck0 vdd vss tdc_nor
xcks1 sc5 ks ck1 vdd vss tdc_nor
xb0s lap0 lap0 ck0 r vdd vss tdc_tff wo=0.6u
xjas lap1 lap2 ck1 r vdd vss tdc_tff wo=0.6u
xjbs lap2 jasb ck1 r vdd vss tdc_tff wo=0.6u
xib0s lap0 b0sb vdd vss tdc_inv
xijas lap1 jasb vdd vss tdc_inv
xijbs lap2 jbsb vdd vss tdc_inv
* weak keepers: a lap clock cut short by the kill leaves no bit at mid level
xk0 b0sb lap0 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.5u pl=0.5u
xk1 jasb lap1 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.5u pl=0.5u
xk2 jbsb lap2 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.5u pl=0.5u
* wrap count: lap3 toggles when lap2 falls (every 8 half laps), lap4 when lap3 rises
xw0 lap3 lap3 jbsb r rb vdd vss tdc_tffh
xw1 lap4 lap4 lap3 r vdd vss tdc_tff

* fast lap count in the same code, three fast events late: events 2 and 8 mod 14
xb0f b0f b0f fc2 r vdd vss tdc_tff wo=0.6u
xckf1 fc1 fc6 ckfb vdd vss tdc_nand
xckf2 ckfb ckf vdd vss tdc_inv
xjaf jaf jbf ckf r vdd vss tdc_tff wo=0.6u
xjbf jbf jafb ckf r vdd vss tdc_tff wo=0.6u
xib0f b0f b0fb vdd vss tdc_inv
xijaf jaf jafb vdd vss tdc_inv
xijbf jbf jbfb vdd vss tdc_inv

* lap window: g is set once the stop is in and both counts agree, so an arbiter only
* compares edges less than half a lap apart; a ring node's level alone repeats every lap
xmg1 gn p g1 vss sg13_lv_nmos w=0.5u l=0.13u
xmg2 g1 lap0 g2a vss sg13_lv_nmos w=0.5u l=0.13u
xmg3 g2a b0f g2 vss sg13_lv_nmos w=0.5u l=0.13u
xmg4 g1 b0sb g2b vss sg13_lv_nmos w=0.5u l=0.13u
xmg5 g2b b0fb g2 vss sg13_lv_nmos w=0.5u l=0.13u
xmg6 g2 lap1 g3a vss sg13_lv_nmos w=0.5u l=0.13u
xmg7 g3a jaf g3 vss sg13_lv_nmos w=0.5u l=0.13u
xmg8 g2 jasb g3b vss sg13_lv_nmos w=0.5u l=0.13u
xmg9 g3b jafb g3 vss sg13_lv_nmos w=0.5u l=0.13u
xmg10 g3 lap2 g4a vss sg13_lv_nmos w=0.5u l=0.13u
xmg11 g4a jbf vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg12 g3 jbsb g4b vss sg13_lv_nmos w=0.5u l=0.13u
xmg13 g4b jbfb vss vss sg13_lv_nmos w=0.5u l=0.13u
xfg g0 gn rb vdd vss tdc_flag
* g drives seven arbiter stacks, gb seven: 20 fF each, a 50 ps edge
xgb g0 gb vdd vss tdc_inv wn=0.6u wp=1.2u
xgg gb g vdd vss tdc_inv wn=0.6u wp=1.2u

* cutoff: once the slow count equals lim (gray), a stop is refused and the conversion ends
* as sat_hi; lim sets the range and bounds the conversion time
xil0 lim0 limb0 vdd vss tdc_inv wn=0.15u wp=0.15u
xil1 lim1 limb1 vdd vss tdc_inv wn=0.15u wp=0.15u
xil2 lim2 limb2 vdd vss tdc_inv wn=0.15u wp=0.15u
xml1 ln pb l1 vss sg13_lv_nmos w=0.3u l=0.13u
xml2 l1 lap0 l2a vss sg13_lv_nmos w=0.3u l=0.13u
xml3 l2a lim0 l2 vss sg13_lv_nmos w=0.3u l=0.13u
xml4 l1 b0sb l2b vss sg13_lv_nmos w=0.3u l=0.13u
xml5 l2b limb0 l2 vss sg13_lv_nmos w=0.3u l=0.13u
xml6 l2 lap1 l3a vss sg13_lv_nmos w=0.3u l=0.13u
xml7 l3a lim1 l3 vss sg13_lv_nmos w=0.3u l=0.13u
xml8 l2 jasb l3b vss sg13_lv_nmos w=0.3u l=0.13u
xml9 l3b limb1 l3 vss sg13_lv_nmos w=0.3u l=0.13u
xml10 l3 lap2 l4a vss sg13_lv_nmos w=0.3u l=0.13u
xml11 l4a lim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xml12 l3 jbsb l4b vss sg13_lv_nmos w=0.3u l=0.13u
xml13 l4b limb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfl sat_hi ln rb vdd vss tdc_flag
xil sat_hi lateb vdd vss tdc_inv

* stop before start
xmo1 on p o1 vss sg13_lv_nmos w=0.3u l=0.13u
xmo2 o1 sb vss vss sg13_lv_nmos w=0.3u l=0.13u
xfo sat_lo on rb vdd vss tdc_flag

* hit: any arbiter, sat_hi, or sat_lo once start is in; h1 is sticky so that a slow first
* hit still completes the kill; the foot opens during reset so h1 refills at once
xmh1p h1 rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmhs hs rb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmh0 h1 arb0 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh1 h1 arb1 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh2 h1 arb2 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh3 h1 arb3 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh4 h1 arb4 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh5 h1 arb5 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh6 h1 arb6 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh7 h1 arb7 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh8 h1 arb8 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh9 h1 arb9 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh10 h1 arb10 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh11 h1 arb11 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh12 h1 arb12 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh13 h1 arb13 hs vss sg13_lv_nmos w=0.4u l=0.13u
xmh1b h1 sat_hi vss vss sg13_lv_nmos w=0.3u l=0.13u
xmh1c h1 sat_lo h1c vss sg13_lv_nmos w=0.3u l=0.13u
xmh1d h1c s vss vss sg13_lv_nmos w=0.3u l=0.13u
xmh1k h1 kill vss vss sg13_lv_nmos w=0.15u l=0.5u
xmh1q h1 kill vdd vdd sg13_lv_pmos w=0.2u l=0.3u
xkill h1 kill vdd vss tdc_inv wn=0.6u wp=1.2u
xkillb kill killb vdd vss tdc_inv

* freeze: the rings stop from the kill until the reset, so the arbiters keep their results;
* released during reset (else the rings could not return to rest) and in calibration
xmf1 frzb kill vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmf2 frzb rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmf3 frzb calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmf4 frzb kill fz1 vss sg13_lv_nmos w=1.2u l=0.13u
xmf5 fz1 rb fz2 vss sg13_lv_nmos w=1.2u l=0.13u
xmf6 fz2 calb vss vss sg13_lv_nmos w=1.2u l=0.13u
* frz drives both 6 um headers
xfrz frzb frz vdd vss tdc_inv wn=1.0u wp=2.0u

* done about 300 ps after the kill, when the arbiters and the lap ripple have settled;
* held low in calibration
xd1 kill d1 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.35u pl=0.35u
xd2 d1 d2 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.35u pl=0.35u
xd3 d2 d3 vdd vss tdc_inv wn=0.3u wp=0.3u
xdone d3 cal done vdd vss tdc_nor
* self-reset about 450 ps after done (the bits hold at least 300 ps for the capture
* register), released when done falls
xr1 done r1 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.5u pl=0.5u
xr2 r1 r2 vdd vss tdc_inv wn=0.15u wp=0.15u nl=0.5u pl=0.5u
xrn done r2 rb vdd vss tdc_nand
xri rb r vdd vss tdc_inv wn=0.6u wp=0.8u
.ends tdc
