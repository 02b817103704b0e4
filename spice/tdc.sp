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

.subckt tdc_nand4 a b c d y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmpd y d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmna y a m1 vss sg13_lv_nmos w=1.2u l=0.13u
xmnb m1 b m2 vss sg13_lv_nmos w=1.2u l=0.13u
xmnc m2 c m3 vss sg13_lv_nmos w=1.2u l=0.13u
xmnd m3 d vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends tdc_nand4

.subckt tdc_nor2 a b y vdd vss wn=0.3u wp=0.8u
xmpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_nor2

.subckt tdc_nor3 a b c y vdd vss wn=0.3u wp=1.2u
xmpa m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u
xmpc y c m2 vdd sg13_lv_pmos w={wp} l=0.13u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xmnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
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
* start and stop
xcsd s vdd sdin vdd vss tdc_nor2
xcs sdin start rb sq sqb vdd vss tdc_dff
xcpd p vdd pd0 vdd vss tdc_nor2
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

xcore vdd vss sst fst g rb h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tdc_core

* the hit latches drive the hit tree; the pins, 6 fF each, go through buffers
xab0 h0 hn0 vdd vss tdc_inv
xa0 hn0 arb0 vdd vss tdc_inv wn=0.6u wp=1.2u
xab1 h1 hn1 vdd vss tdc_inv
xa1 hn1 arb1 vdd vss tdc_inv wn=0.6u wp=1.2u
xab2 h2 hn2 vdd vss tdc_inv
xa2 hn2 arb2 vdd vss tdc_inv wn=0.6u wp=1.2u
xab3 h3 hn3 vdd vss tdc_inv
xa3 hn3 arb3 vdd vss tdc_inv wn=0.6u wp=1.2u
xab4 h4 hn4 vdd vss tdc_inv
xa4 hn4 arb4 vdd vss tdc_inv wn=0.6u wp=1.2u
xab5 h5 hn5 vdd vss tdc_inv
xa5 hn5 arb5 vdd vss tdc_inv wn=0.6u wp=1.2u
xab6 h6 hn6 vdd vss tdc_inv
xa6 hn6 arb6 vdd vss tdc_inv wn=0.6u wp=1.2u
xab7 h7 hn7 vdd vss tdc_inv
xa7 hn7 arb7 vdd vss tdc_inv wn=0.6u wp=1.2u
xab8 h8 hn8 vdd vss tdc_inv
xa8 hn8 arb8 vdd vss tdc_inv wn=0.6u wp=1.2u
xab9 h9 hn9 vdd vss tdc_inv
xa9 hn9 arb9 vdd vss tdc_inv wn=0.6u wp=1.2u
xab10 h10 hn10 vdd vss tdc_inv
xa10 hn10 arb10 vdd vss tdc_inv wn=0.6u wp=1.2u
xab11 h11 hn11 vdd vss tdc_inv
xa11 hn11 arb11 vdd vss tdc_inv wn=0.6u wp=1.2u
xab12 h12 hn12 vdd vss tdc_inv
xa12 hn12 arb12 vdd vss tdc_inv wn=0.6u wp=1.2u
xab13 h13 hn13 vdd vss tdc_inv
xa13 hn13 arb13 vdd vss tdc_inv wn=0.6u wp=1.2u

* window: an arbiter may compare only while the fast ring is 0 to 7 events behind. two 4-bit
* johnson counters count ring periods, the slow one at event 4 (sc4 rises), the fast one at
* event 0 (fc0 rises) just after it is sampled; sampled there, their counts agree while the
* fast ring is about -3 to 10 events behind (the count, its flip-flop and the comparator take
* about 9 slow events). at each fast lap tick (both edges of fc0, two gates late) a flip-flop
* samples sc0, in phase while the fast ring is 0 to 7 events behind modulo a period, and one
* takes the equality; both high set the window
* clock buffers: each drives two to four flip-flop clocks, 9 to 18 fF
xks1 sc4 ks1 vdd vss tdc_inv wn=0.6u wp=1.2u
xks ks1 ks vdd vss tdc_inv wn=1.2u wp=2.4u
xkd1 fc0 kd1 vdd vss tdc_inv wn=1.0u wp=2.0u
xkd kd1 kd vdd vss tdc_inv wn=1.0u wp=2.0u
xkd7 kd kd7 vdd vss tdc_inv wn=0.6u wp=1.2u
xkf kd1 kf vdd vss tdc_inv wn=1.2u wp=2.4u
xjs0 js3 ks rb js0 jsb0 vdd vss tdc_dff
xjs1 jsb0 ks rb js1 jsb1 vdd vss tdc_dff
xjs2 jsb1 ks rb js2 jsb2 vdd vss tdc_dff
xjs3 jsb2 ks rb js3 jsb3 vdd vss tdc_dff
xjf0 jf3 kf rb jf0 jfb0 vdd vss tdc_dff
xjf1 jfb0 kf rb jf1 jfb1 vdd vss tdc_dff
xjf2 jfb1 kf rb jf2 jfb2 vdd vss tdc_dff
xjf3 jfb2 kf rb jf3 jfb3 vdd vss tdc_dff
* neq: the counts differ
xe0 js0 jf0 jsb0 jfb0 x0 vdd vss tdc_aoi22
xe1 js1 jf1 jsb1 jfb1 x1 vdd vss tdc_aoi22
xe2 js2 jf2 jsb2 jfb2 x2 vdd vss tdc_aoi22
xe3 js3 jf3 jsb3 jfb3 x3 vdd vss tdc_aoi22
xea x0 x1 xa vdd vss tdc_nor2
xeb x2 x3 xb vdd vss tdc_nor2
xeq xa xb neq vdd vss tdc_nand2
* sc0's sampled copies pass one gate more than their clocks, which puts the window's opening
* 2 to 5 events behind at every corner
xsc01 sc0 sc01 vdd vss tdc_inv
xsc02 sc01 sc02 vdd vss tdc_inv
xsc0b sc02 sc0b vdd vss tdc_inv
xsc0d sc0b sc0d vdd vss tdc_inv
* at kd: counts equal and sc0 high; at kd7: equal at kd and sc0 low
xse neq kd rb eqs eqsb vdd vss tdc_dff
xsl0 sc0b kd rb ld0 ld0b vdd vss tdc_dff
xse7 eqsb kd7 rb eq7 eq7b vdd vss tdc_dff
xsl7 sc0d kd7 rb ld7 ld7b vdd vss tdc_dff
xw0 eqs ld0 w0n vdd vss tdc_nand2 wn=0.8u wp=0.8u
xw7 eq7 ld7 w7n vdd vss tdc_nand2 wn=0.8u wp=0.8u
* a stop that comes before sd (the fast ring then under about four events behind) opens the
* window at once; the stop capture samples sd
xsd1 s sd1 vdd vss tdc_inv wn=0.15u wp=0.15u l=0.35u
xsd2 sd1 sd vdd vss tdc_inv
xgs0 sd p rb gs0 gs0b vdd vss tdc_dff
* sticky window flag, set by any of the three
xgf w0n w7n gs0b gqb gq vdd vss tdc_nand4
xgfb gq rb gqb vdd vss tdc_nand2
* the window closes at the first hit or a flag; g drives fourteen mutex inputs and 49 fF of the
* core's wire (its extraction), about 85 fF: every hit that comes before g is down lengthens the
* run of hits, and a run of fourteen has no first hit
xgk gq blockb satb gxn vdd vss tdc_nand3 wn=2.0u wp=4.0u
xgb gxn g vdd vss tdc_inv wn=5.0u wp=10.0u

* lap count in whole slow laps, ticked at position 5 (sc5 falls at events 5, 19, ... and rises
* at 12, 26, ...) and frozen after the first hit: ug holds sc5 from then on, so lap0 = not ug
* and the count of its rising edges (lap4..lap1, synchronous) always move together
* the hit tree: fast both ways, for a short run of hits and a short self-reset; sized for its
* edge towards the kill, from a hit to g down in about 250 ps at tt on the extracted core
xh1 h0 h1 h2 hb1 vdd vss tdc_nor3 wn=1.0u wp=2.4u
xh2 h3 h4 h5 hb2 vdd vss tdc_nor3 wn=1.0u wp=2.4u
xh3 h6 h7 h8 hb3 vdd vss tdc_nor3 wn=1.0u wp=2.4u
xh4 h9 h10 h11 hb4 vdd vss tdc_nor3 wn=1.0u wp=2.4u
xh5 h12 h13 hb5 vdd vss tdc_nor2 wn=1.0u wp=1.6u
xh6 hb1 hb2 hb3 hx1 vdd vss tdc_nand3 wn=1.6u wp=2.0u
xh7 hb4 hb5 hx2 vdd vss tdc_nand2 wn=1.2u wp=2.0u
xbk hx1 hx2 blockb vdd vss tdc_nor2 wn=2.0u wp=3.2u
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
xug sc5 len rb ug ugb vdd vss tdc_latchs
xlkb ug lkb vdd vss tdc_inv wn=0.6u wp=1.2u
xlk lkb lk vdd vss tdc_inv wn=1.2u wp=2.4u
xl1 q1 lk rb q1 qb1 vdd vss tdc_dff
xt2 q2 qb1 qb2 q1 t2 vdd vss tdc_aoi22
xl2 t2 lk rb q2 qb2 vdd vss tdc_dff
xu3n q1 q2 u3n vdd vss tdc_nand2
xu3 u3n u3 vdd vss tdc_inv
xt3 q3 u3n qb3 u3 t3 vdd vss tdc_aoi22
xl3 t3 lk rb q3 qb3 vdd vss tdc_dff
xu4n q1 q2 q3 u4n vdd vss tdc_nand3
xu4 u4n u4 vdd vss tdc_inv
xt4 q4 u4n qb4 u4 t4 vdd vss tdc_aoi22
xl4 t4 lk rb q4 qb4 vdd vss tdc_dff
* the parity bit passes as many gates as the flip-flops' clock and output, so every bit of the
* count changes within about a gate of the others
xq01 ug q01 vdd vss tdc_inv
xq02 q01 q02 vdd vss tdc_inv
xq03 q02 q03 vdd vss tdc_inv
xq04 q03 qb0 vdd vss tdc_inv
xq0 qb0 q0 vdd vss tdc_inv
* pins through buffers, 6 fF each
xlp0 qb0 lap0 vdd vss tdc_inv wn=0.6u wp=1.2u
xlp1 qb1 lap1 vdd vss tdc_inv wn=0.6u wp=1.2u
xlp2 qb2 lap2 vdd vss tdc_inv wn=0.6u wp=1.2u
xlp3 qb3 lap3 vdd vss tdc_inv wn=0.6u wp=1.2u
xlp4 qb4 lap4 vdd vss tdc_inv wn=0.6u wp=1.2u

* cutoff: the lap count equal to lim sets sat_hi. the match is sampled ten gates after each
* edge of ug (lk and six inverters), within its valid time at the typical and fast corners; at
* the slow corner, where a small gate takes 60 to 100 ps, it can miss (doc/failures.md)
xc0 q0 lb0 qb0 lp0 c0 vdd vss tdc_aoi22
xc1 q1 lb1 qb1 lp1 c1 vdd vss tdc_aoi22
xc2 q2 lb2 qb2 lp2 c2 vdd vss tdc_aoi22
xc3 q3 lb3 qb3 lp3 c3 vdd vss tdc_aoi22
xc4 q4 lb4 qb4 lp4 c4 vdd vss tdc_aoi22
xca c0 c1 c2 cla vdd vss tdc_nand3
xcb c3 c4 clb vdd vss tdc_nand2
xcl cla clb cl vdd vss tdc_nor2
xcln cl cln vdd vss tdc_inv
xcd1 lk cd1 vdd vss tdc_inv
xcd2 cd1 cd2 vdd vss tdc_inv
xcd3 cd2 cd3 vdd vss tdc_inv
xcd4 cd3 cd4 vdd vss tdc_inv
xcd5 cd4 cd5 vdd vss tdc_inv
xcd6 cd5 cdr vdd vss tdc_inv
xcdf cdr cdf vdd vss tdc_inv
xch1 cln cdr rb ch1 ch1b vdd vss tdc_dff
xch2 cln cdf rb ch2 ch2b vdd vss tdc_dff
xchs ch1b ch2b hisn vdd vss tdc_nand2
xhin hisn hisi vdd vss tdc_inv
xhi hisi rb shi hib vdd vss tdc_flag wn=0.8u wp=0.8u
xshp hib sat_hi vdd vss tdc_inv wn=0.6u wp=1.2u

* stop before start
xlo pd sn losn vdd vss tdc_nand2
xlof losn rb sat_lo lob vdd vss tdc_flag
xlos lob sn los vdd vss tdc_nor2

* kill: any hit, the cutoff, or a stop before start once the start is in
xsat shi los satb vdd vss tdc_nor2
xkn block shi los killb vdd vss tdc_nor3 wn=0.6u wp=2.4u
xk killb kill vdd vss tdc_inv wn=0.6u wp=1.2u
* done about 300 ps after the kill, when the hit latches and the lap count have settled; low
* in calibration
xd1 kill d1 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
xd2 d1 d2 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
xd3 d2 d3 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
* after a hit, done also waits for the frozen lap count: len low and six gates more
xlw1 len lw1 vdd vss tdc_inv
xlw2 lw1 lw2 vdd vss tdc_inv
xlw3 lw2 lw3 vdd vss tdc_inv
xlw4 lw3 lw4 vdd vss tdc_inv
xlw5 lw4 lw5 vdd vss tdc_inv
xlw6 lw5 lw6 vdd vss tdc_inv
xwtn block lw6 wtn vdd vss tdc_nand2
xwt wtn wt vdd vss tdc_inv
* done falls three gates after the kill
xdo1 killb d3 do1 vdd vss tdc_nor2
xdo2 calp wt do2 vdd vss tdc_nor2
xdon do1 do2 donen vdd vss tdc_nand2
xdone donen done vdd vss tdc_inv wn=0.6u wp=1.2u
* self-reset about 400 ps after done (the bits hold at least 300 ps for the capture register),
* released when done falls; cal holds the reset
xr1 done r1 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
xr2 r1 r2 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
xr3 r2 r3 vdd vss tdc_inv wn=0.15u wp=0.3u l=0.18u
xr4 r3 r4 vdd vss tdc_inv
xrs done r4 rsn vdd vss tdc_nand2
xrbn rsn calb rbnn vdd vss tdc_nand2
xrbi rbnn rbn vdd vss tdc_inv wn=0.4u wp=0.8u
* rb reaches about 90 gates
xrb1 rbn rb1 vdd vss tdc_inv wn=1.0u wp=2.0u
xrb rb1 rb vdd vss tdc_inv wn=3.0u wp=6.0u

* calibration: both rings' periods counted while cal and win are high, win taken into each
* ring's own clock by the counter's gate; cleared while cal is low
xwn calp win wenn vdd vss tdc_nand2
xwe wenn wen vdd vss tdc_inv
xcntsb sc3 cts vdd vss tdc_inv
xcntfb fc3 ctf vdd vss tdc_inv
xcnts cts wen calp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 vdd vss tdc_count13
xcntf ctf wen calp cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 vdd vss tdc_count13
.ends tdc
