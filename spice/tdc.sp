* vernier ring tdc: edge captures, window and lap counters, cutoff, flags, done and self-reset,
* calibration counters, around the tdc_core cell. all at vdd; every node is driven at all times.

.subckt tdc_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
.ends tdc_inv

.subckt tdc_nand2 a b y vdd vss wn=0.4u wp=0.4u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a m vss sg13_lv_nmos w={wn} l=0.13u
xmnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_nand2

.subckt tdc_nand3 a b c y vdd vss wn=0.5u wp=0.4u
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xmnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xmnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_nand3

.subckt tdc_nor2 a b y vdd vss wn=0.3u wp=0.8u
xmpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_nor2

.subckt tdc_nor3 a b c y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb m2 b m1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmpc y c m2 vdd sg13_lv_pmos w=1.2u l=0.13u
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tdc_nor3

* y = not (a b + c d)
.subckt tdc_aoi22 a b c d y vdd vss
xmpa m a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpb m b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpc y c m vdd sg13_lv_pmos w=0.8u l=0.13u
xmpd y d m vdd sg13_lv_pmos w=0.8u l=0.13u
xmna y a n1 vss sg13_lv_nmos w=0.4u l=0.13u
xmnb n1 b vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnc y c n2 vss sg13_lv_nmos w=0.4u l=0.13u
xmnd n2 d vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends tdc_aoi22

* clocked inverter: y = not a while en is high (enb low)
.subckt tdc_cinv a en enb y vdd vss wn=0.3u wp=0.4u
xmp1 m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmp2 y enb m1 vdd sg13_lv_pmos w={wp} l=0.13u
xmn2 y en m2 vss sg13_lv_nmos w={wn} l=0.13u
xmn1 m2 a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_cinv

* static latch: q follows d while c is high and holds while c is low; r clears q; qb is a
* buffered not q. sized for a counter bit that must settle within three ring events
.subckt tdc_latch d c r q qb vdd vss
xcb c cb vdd vss tdc_inv wn=0.6u wp=1.2u
xin d c cb n vdd vss tdc_cinv wn=1.0u wp=1.6u
xq n r q vdd vss tdc_nor2 wn=0.6u wp=2.0u
xhold q cb c n vdd vss tdc_cinv
xqb q qb vdd vss tdc_inv wn=0.4u wp=0.8u
.ends tdc_latch

* the same, rb sets q
.subckt tdc_latchs d c rb q qb vdd vss
xcb c cb vdd vss tdc_inv wn=0.6u wp=1.2u
xin d c cb n vdd vss tdc_cinv wn=1.0u wp=1.6u
xq n rb q vdd vss tdc_nand2 wn=1.0u wp=1.0u
xhold q cb c n vdd vss tdc_cinv
xqb q qb vdd vss tdc_inv wn=0.4u wp=0.8u
.ends tdc_latchs

* static flip-flop on the rising edge of c: s = not d and sb = d after the edge; rb low
* clears s in either clock phase. its set-up time is about two gates, for the window samplers
.subckt tdc_dff d c rb s sb vdd vss
xcb c cb vdd vss tdc_inv wn=0.5u wp=1.0u
xin d cb c m vdd vss tdc_cinv wn=0.8u wp=1.2u
xmb m rb mb vdd vss tdc_nand2 wn=0.8u wp=0.8u
xmhold mb c cb m vdd vss tdc_cinv
xout mb c cb s vdd vss tdc_cinv wn=0.8u wp=1.2u
xsb s rb sb vdd vss tdc_nand2 wn=0.6u wp=0.6u
xshold sb cb c s vdd vss tdc_cinv
.ends tdc_dff

* toggle stage of a ripple counter: q toggles on each rising edge of c; qb clocks the next
.subckt tdc_tff c rb q qb vdd vss
xff q c rb q qb vdd vss tdc_dff
.ends tdc_tff

* clock gate: en is taken while c is low, so y = c and en has no runt pulse
.subckt tdc_gate c en r y vdd vss
xcb c cb vdd vss tdc_inv
xl en cb r el elb vdd vss tdc_latch
xy cb elb y vdd vss tdc_nor2
.ends tdc_gate

* sticky flag: set while sn is low, cleared while rb is low; f and its complement fb
.subckt tdc_flag sn rb f fb vdd vss wn=0.4u wp=0.4u
xf sn fb f vdd vss tdc_nand2 wn={wn} wp={wp}
xfb f rb fb vdd vss tdc_nand2 wn={wn} wp={wp}
.ends tdc_flag

* 13-bit ripple counter of ring periods, counting while en is high, cleared while rb is low
.subckt tdc_count13 c en rb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd vss
xr rb r vdd vss tdc_inv
xg c en r k vdd vss tdc_gate
xt0 k rb q0 b0 vdd vss tdc_tff
xt1 b0 rb q1 b1 vdd vss tdc_tff
xt2 b1 rb q2 b2 vdd vss tdc_tff
xt3 b2 rb q3 b3 vdd vss tdc_tff
xt4 b3 rb q4 b4 vdd vss tdc_tff
xt5 b4 rb q5 b5 vdd vss tdc_tff
xt6 b5 rb q6 b6 vdd vss tdc_tff
xt7 b6 rb q7 b7 vdd vss tdc_tff
xt8 b7 rb q8 b8 vdd vss tdc_tff
xt9 b8 rb q9 b9 vdd vss tdc_tff
xt10 b9 rb q10 b10 vdd vss tdc_tff
xt11 b10 rb q11 b11 vdd vss tdc_tff
xt12 b11 rb q12 b12 vdd vss tdc_tff
.ends tdc_count13

* six-bit johnson counter of latches, each clocked at its own ring event (three a period), so
* one bit changes at each tick and an equality with the other ring's counter has no glitch;
* bits 0 and 3 open on k0, 1 and 4 on k1, 2 and 5 on k2; rb clears, or in the fast ring's
* counter sets bit 0
.subckt tdc_johnson k0 k1 k2 r rb j0 j1 j2 j3 j4 j5 n0 n1 n2 n3 n4 n5 vdd vss
xb0 n5 k0 r j0 n0 vdd vss tdc_latch
xb1 j0 k1 r j1 n1 vdd vss tdc_latch
xb2 j1 k2 r j2 n2 vdd vss tdc_latch
xb3 j2 k0 r j3 n3 vdd vss tdc_latch
xb4 j3 k1 r j4 n4 vdd vss tdc_latch
xb5 j4 k2 r j5 n5 vdd vss tdc_latch
.ends tdc_johnson

.subckt tdc_johnson1 k0 k1 k2 r rb j0 j1 j2 j3 j4 j5 n0 n1 n2 n3 n4 n5 vdd vss
xb0 n5 k0 rb j0 n0 vdd vss tdc_latchs
xb1 j0 k1 r j1 n1 vdd vss tdc_latch
xb2 j1 k2 r j2 n2 vdd vss tdc_latch
xb3 j2 k0 r j3 n3 vdd vss tdc_latch
xb4 j3 k1 r j4 n4 vdd vss tdc_latch
xb5 j4 k2 r j5 n5 vdd vss tdc_latch
.ends tdc_johnson1

.subckt tdc vdd vss start stop lim0 lim1 lim2 lim3 lim4 cal win
+ arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11 arb12 arb13
+ lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12
+ cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12

* inputs from the logic
xical cal calb vdd vss tdc_inv
xical2 calb calp vdd vss tdc_inv
xil0 lim0 lb0 vdd vss tdc_inv
xil1 lim1 lb1 vdd vss tdc_inv
xil2 lim2 lb2 vdd vss tdc_inv
xil3 lim3 lb3 vdd vss tdc_inv
xil4 lim4 lb4 vdd vss tdc_inv
xil0p lb0 lp0 vdd vss tdc_inv
xil1p lb1 lp1 vdd vss tdc_inv
xil2p lb2 lp2 vdd vss tdc_inv
xil3p lb3 lp3 vdd vss tdc_inv
xil4p lb4 lp4 vdd vss tdc_inv

* matched edge captures, set by the first edge and held until the reset whatever the duty of
* start and stop; a stop is refused once the slow johnson count reaches 11 (late)
xcsd s vdd sdin vdd vss tdc_nor2
xcs sdin start rb sq sqb vdd vss tdc_dff
xcpd p lateb pd0 vdd vss tdc_nor2
xcp pd0 stop rb pq pqb vdd vss tdc_dff
* each capture drives about ten gates
xcsb1 sq sn vdd vss tdc_inv wn=0.6u wp=1.2u
xcsb2 sn s vdd vss tdc_inv wn=1.2u wp=2.4u
xcpb1 pq pn vdd vss tdc_inv wn=0.6u wp=1.2u
xcpb2 pn p vdd vss tdc_inv wn=1.2u wp=2.4u
* the stop path's two extra inverters put the first hit near event 4 at zero interval, so the
* window is open before the rings first meet
xpd1 p pd1 vdd vss tdc_inv wn=0.6u wp=1.2u
xpd2 pd1 pd vdd vss tdc_inv wn=0.6u wp=1.2u
* start stages: the captures run the rings until the kill, or cal runs them; the kill
* reaches them after d1, once g has closed, so their last edges meet no open arbiter
xsrn s d1 srn vdd vss tdc_nand2 wn=0.8u wp=0.8u
xsst srn calb sst vdd vss tdc_nand2 wn=1.6u wp=1.6u
xfrn pd d1 frn vdd vss tdc_nand2 wn=0.8u wp=0.8u
xfst frn calb fst vdd vss tdc_nand2 wn=1.6u wp=1.6u

xcore vdd vss sst fst g rb arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11 arb12 arb13
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tdc_core

* window: johnson counters tick at slow events 0, 5, 9 and fast events 10, 1, 5 (mod 14), the
* fast one from one (its tick at -4 is before the stop). the window opens when a fast tick makes
* the counts equal, with the fast ring then 4 to 9 events behind (4 to 7 once the equality is
* long enough to be seen); g is up about eight events later, 2 to 5 behind, where every arbiter
* compares the right pair of edges
xks0n sc0 s ks0n vdd vss tdc_nand2 wn=0.6u wp=0.6u
xks0 ks0n ks0 vdd vss tdc_inv wn=0.6u wp=1.2u
xks1 sc5 sn ks1 vdd vss tdc_nor2 wn=0.4u wp=1.6u
xks2 sc2 sn ks2 vdd vss tdc_nor2 wn=0.4u wp=1.6u
xjs ks0 ks1 ks2 r rb js0 js1 js2 js3 js4 js5 ns0 ns1 ns2 ns3 ns4 ns5 vdd vss tdc_johnson
xkf0n fc3 p kf0n vdd vss tdc_nand2 wn=0.6u wp=0.6u
xkf0 kf0n kf0 vdd vss tdc_inv wn=0.6u wp=1.2u
xkf1 fc1 pn kf1 vdd vss tdc_nor2 wn=0.4u wp=1.6u
xkf2 fc5 pn kf2 vdd vss tdc_nor2 wn=0.4u wp=1.6u
xjf kf0 kf1 kf2 r rb jf0 jf1 jf2 jf3 jf4 jf5 nf0 nf1 nf2 nf3 nf4 nf5 vdd vss tdc_johnson1
xe0 js0 nf0 ns0 jf0 e0 vdd vss tdc_aoi22
xe1 js1 nf1 ns1 jf1 e1 vdd vss tdc_aoi22
xe2 js2 nf2 ns2 jf2 e2 vdd vss tdc_aoi22
xe3 js3 nf3 ns3 jf3 e3 vdd vss tdc_aoi22
xe4 js4 nf4 ns4 jf4 e4 vdd vss tdc_aoi22
xe5 js5 nf5 ns5 jf5 e5 vdd vss tdc_aoi22
xea e0 e1 e2 eqa vdd vss tdc_nand3 wn=1.0u wp=0.8u
xeb e3 e4 e5 eqb vdd vss tdc_nand3 wn=1.0u wp=0.8u
xeq eqa eqb eq vdd vss tdc_nor2 wn=0.6u wp=2.4u
* equal counts last from a fast tick to the next slow tick; the rise opens the window, and a
* rise before the stop is not taken. the slow count's first tick meets the fast count's preset
* one, which no fast tick made: that equality can come after a stop up to eleven events behind,
* so the rise is taken only once the fast ring has ticked (jf1)
xeqgn eq jf1 eqgn vdd vss tdc_nand2
xeqg eqgn eqg vdd vss tdc_inv
xgs1 pn eqg rb gs1 gs1b vdd vss tdc_dff
* a stop that comes before sd (the fast ring then under six events behind) opens the window at
* once; the stop capture samples sd
xsd1 s sd1 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.35u
xsd2 sd1 sd vdd vss tdc_inv
xgs0 sd p rb gs0 gs0b vdd vss tdc_dff
xgo gs1b gs0b gsi vdd vss tdc_nand2 wn=0.8u wp=0.8u
xgi gsi gsn vdd vss tdc_inv wn=0.6u wp=1.2u
* sticky window flag
xgf gsn rb gq gqb vdd vss tdc_flag wn=0.8u wp=0.8u
* the window closes at the first hit or a flag; g drives fourteen mutex inputs
xgk gq blockb satb gxn vdd vss tdc_nand3 wn=1.2u wp=0.8u
xgb gxn g vdd vss tdc_inv wn=1.5u wp=3.0u
* late: slow johnson state 000001, eleven ticks
xlt js5 ns4 ltsn vdd vss tdc_nand2
xlf ltsn rb late lateb vdd vss tdc_flag

* lap count in whole slow laps, ticked at position 5 (sc5 falls at events 5, 19, ... and rises
* at 12, 26, ...) and frozen after the first hit: ug holds sc5 from then on, so lap0 = not ug
* and the count of its rising edges (lap4..lap1, synchronous) always move together
xh1 arb0 arb1 arb2 hb1 vdd vss tdc_nor3
xh2 arb3 arb4 arb5 hb2 vdd vss tdc_nor3
xh3 arb6 arb7 arb8 hb3 vdd vss tdc_nor3
xh4 arb9 arb10 arb11 hb4 vdd vss tdc_nor3
xh5 arb12 arb13 hb5 vdd vss tdc_nor2
xh6 hb1 hb2 hb3 hx1 vdd vss tdc_nand3 wn=0.8u wp=0.8u
xh7 hb4 hb5 hx2 vdd vss tdc_nand2 wn=0.8u wp=0.8u
xbk hx1 hx2 blockb vdd vss tdc_nor2 wn=0.6u wp=1.6u
xbi blockb block vdd vss tdc_inv
* the count freezes about six events after g has closed: a slow edge whose fast edge came before
* g closed still hits, up to four events later, so every tick up to the last hit is in the count
* and at most one more
xbd1 blockb bd1 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.35u
xbd2 bd1 bd2a vdd vss tdc_inv wn=0.15u wp=0.3u l=0.35u
xbd3 bd2a bd3 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.35u
xbd4 bd3 bd2 vdd vss tdc_inv
xenn s bd2 lenn vdd vss tdc_nand2
xen lenn len vdd vss tdc_inv wn=0.6u wp=1.2u
xug sc5 len rb ug lap0 vdd vss tdc_latchs
xlkb ug lkb vdd vss tdc_inv wn=0.6u wp=1.2u
xlk lkb lk vdd vss tdc_inv wn=1.2u wp=2.4u
xl1 lap1 lk rb lap1 lb1q vdd vss tdc_dff
xt2 lap2 lb1q lb2q lap1 t2 vdd vss tdc_aoi22
xl2 t2 lk rb lap2 lb2q vdd vss tdc_dff
xu3n lap1 lap2 u3n vdd vss tdc_nand2
xu3 u3n u3 vdd vss tdc_inv
xt3 lap3 u3n lb3q u3 t3 vdd vss tdc_aoi22
xl3 t3 lk rb lap3 lb3q vdd vss tdc_dff
xu4n lap1 lap2 lap3 u4n vdd vss tdc_nand3
xu4 u4n u4 vdd vss tdc_inv
xt4 lap4 u4n lb4q u4 t4 vdd vss tdc_aoi22
xl4 t4 lk rb lap4 lb4q vdd vss tdc_dff
xlapn0 lap0 lapn0 vdd vss tdc_inv

* cutoff: the lap count equal to lim sets sat_hi. the count moves at each sc5 edge and settles
* within about four events, so it is compared five events after each edge (both edges of sc3)
xc0 lap0 lb0 lapn0 lp0 c0 vdd vss tdc_aoi22
xc1 lap1 lb1 lb1q lp1 c1 vdd vss tdc_aoi22
xc2 lap2 lb2 lb2q lp2 c2 vdd vss tdc_aoi22
xc3 lap3 lb3 lb3q lp3 c3 vdd vss tdc_aoi22
xc4 lap4 lb4 lb4q lp4 c4 vdd vss tdc_aoi22
xca c0 c1 c2 cla vdd vss tdc_nand3
xcb c3 c4 clb vdd vss tdc_nand2
xcl cla clb cl vdd vss tdc_nor2
xcln cl cln vdd vss tdc_inv
xcs3 sc3 sc3b vdd vss tdc_inv
xch1 cln sc3 rb ch1 ch1b vdd vss tdc_dff
xch2 cln sc3b rb ch2 ch2b vdd vss tdc_dff
xchs ch1b ch2b hisn vdd vss tdc_nand2
xhin hisn hisi vdd vss tdc_inv
xhi hisi rb sat_hi hib vdd vss tdc_flag

* stop before start
xlo pd sn losn vdd vss tdc_nand2
xlof losn rb sat_lo lob vdd vss tdc_flag
xlos lob sn los vdd vss tdc_nor2

* kill: a hit at position 0 (the lap count is frozen), the cutoff, or a stop before start
xsat sat_hi los satb vdd vss tdc_nor2
xkn block sat_hi los killb vdd vss tdc_nor3
xk killb kill vdd vss tdc_inv wn=0.6u wp=1.2u
* done about 300 ps after the kill, when the hit latches and the lap count have settled; low
* in calibration
xd1 kill d1 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.35u
xd2 d1 d2 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.35u
xd3 d2 d3 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.35u
xdone d3 calp done vdd vss tdc_nor2 wn=0.6u wp=1.6u
* self-reset about 400 ps after done (the bits hold at least 300 ps for the capture register),
* released when done falls; cal holds the reset
xr1 done r1 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.5u
xr2 r1 r2 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.5u
xr3 r2 r3 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.5u
xr4 r3 r4 vdd vss tdc_inv
xrs done r4 rsn vdd vss tdc_nand2
xrbn rsn calb rbn vdd vss tdc_nand2
* rb and r reach about 60 gates
xrb rbn rb vdd vss tdc_inv wn=1.0u wp=2.0u
xr rb r vdd vss tdc_inv wn=1.0u wp=2.0u

* calibration: both rings' periods counted while cal and win are high, win taken into each
* ring's own clock by the counter's gate; cleared while cal is low
xwn calp win wenn vdd vss tdc_nand2
xwe wenn wen vdd vss tdc_inv
xcntsb sc3 cts vdd vss tdc_inv
xcntfb fc3 ctf vdd vss tdc_inv
xcnts cts wen calp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 vdd vss tdc_count13
xcntf ctf wen calp cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 vdd vss tdc_count13
.ends tdc
