# Blocks and ports

firmlock is built from eight leaf cells drawn as xschem schematics (cells/) and two hand-written
SPICE levels above them (spice/). The logic is synthesisable SystemVerilog (rtl/). This page
fixes the ports that join them. Sizes and the reasons for them are in the schematics.

## Supplies

| net | value | blocks |
|---|---|---|
| vdd | 1.2 V ± 5% | refrx, tdc_core, tdc, div678, bias, the CMOS side of cml2cmos, logic |
| vcc | 1.5 V ± 5% | dco, div4, the CML side of cml2cmos, driver |
| vss | 0 V | every block |

Every sg13_lv device sees at most 1.32 V across any two of its terminals, at vcc = 1.575 V too.
Codes from the 1.2 V logic switch only NMOS devices whose sources sit near vss, or pass a level
shifter. Passives are cap_cmim, rsil and rppd; wire loads are the kit's cparasitic.

## Bias distribution

The `bias` cell sources one current into each consumer from vdd. Each consumer ends its `ibias`
port in an sg13_lv_nmos diode to vss, so the port sits below 0.8 V at every corner (the DCO's,
a weak-inversion DAC diode, at 0.19 to 0.34 V), inside the compliance of the bias cell's PMOS
outputs at vdd = 1.14 V. The nominal current is
20 uA at the typical corner; consumers are designed for the cell's own spread over process and
temperature, which the bias bench reports.

## Leaf cells

| cell | ports, in order | function |
|---|---|---|
| `bias` | vdd vss ib_dco ib_div ib_c2c ib_drv | beta multiplier with a start-up leg; four PMOS current outputs |
| `refrx` | vdd vss ref_in ref_clk | inverter receiver of the 100 MHz CMOS reference |
| `tdc_core` | vdd vss sst fst g rb a0 … a13 sc0 … sc6 fc0 … fc6 | slow and fast rings (NAND start stage and six inverters each, the slow ring's stages each with a series rppd), 14 static arbiters (mutex and hit latch) gated by g and cleared by rb, a counter tap on every ring node |
| `dco` | vcc vss ibias u0 … u9 s0 … s6 outp outn | three-stage npn13G2 CML ring; u0 to u9 are ten unit cells of 128 DAC units, s0 to s6 the 7-bit binary sub-DAC of 127; a clamp holds the DAC when vcc is up without bias |
| `div4` | vcc vss ibias inp inn qp qn | two static CML divide-by-2 stages; diode bleeds hold the clock devices' drains when there is no bias |
| `cml2cmos` | vcc vdd vss ibias inp inn out | CML (vcc) to rail-to-rail CMOS (vdd) |
| `div678` | vdd vss clk m0 m1 div | TSPC counter dividing by 6, 7 or 8 (m1 m0 = 00, 01, 10) on the falling edges of clk; m is read in its terminal state alone; div high for four clocks |
| `driver` | vcc vss ibias inp inn outp outn | CML output driver into 100 ohm differential; its output tail a quarter from ibias and three quarters from its own V_BE/R source |

## SPICE levels

| level | ports, in order | function |
|---|---|---|
| `tdc` (spice/tdc.sp) | vdd vss start stop lim0 … lim4 cal win arb0 … arb13 lap0 … lap4 done sat_hi sat_lo cs0 … cs12 cf0 … cf12 | tdc_core, START and STOP edge captures, window from ring-period counters and a phase sample, slow lap count, cutoff at lim laps (binary), sat_hi, sat_lo, done and self-reset; cal makes both rings free-run and win gates their 13-bit period counters cs and cf |
| `pll` (spice/pll.sp) | vdd vcc vss ref_in ref_clk div u0 … u9 s0 … s6 m0 m1 lim0 lim1 lim2 cal arb0 … arb13 lap0 … lap4 done sat_hi sat_lo dco_p dco_n clk_outp clk_outn | every analog block, joined by estimated wires; the logic drives the codes |

## Tuning code of the DCO

The DCO's current is split into ten unit cells (u0 to u9) of 128 units and a 7-bit binary
sub-DAC (s0 to s6) of 127 units, every cell and bit built of one unit device repeated, so a unit
cell is the sub-DAC's full scale plus one LSB. The logic drives them from its band and fine
registers:

| DCO input | level |
|---|---|
| u_i, i < band | 1 |
| u_band | fine[7] (the handover cell) |
| u_i, i > band | 0 |
| s6 … s0 | fine[6:0] |

Band k with fine code 128 + c and band k + 1 with fine code c set exactly the same currents, so a
band move hands one physical cell from the fine role to the band role. The fine code's full scale
is two unit cells, and adjacent bands overlap by one.
From fine 127 to 128 the handover cell takes over from the whole sub-DAC and the current rises by
one LSB, so it rises with every code. Unit mismatch moves that step, by a different amount for
each band's handover cell, so the logic still measures the residual at the MSB switch and applies
it there.

The dco_dac bench (benches/dco_dac.sp, benches/dco_dac_post.py) measures the DAC. With the DCO
loaded by div4 and the driver as in the loop, a DC sweep over the 256 fine codes of the lowest
band (0) and of the highest (9) takes the current into node a as the sum of the drain currents
of the switches that steer there. Each step is divided by the LSB of the line through codes 0 and
255: dnl_max_lsb is the largest |DNL| of both bands, dnl_sub_lsb the same without the MSB switch,
and msb_step_lsb the step from 127 to 128 in each band. The dco bench checks the same switch in
frequency: band 5 at fine 127 and at 128, each over twelve cycles from 4.5 ns after the ring
starts, gives msb_freq_lsb in LSBs of band 5's mean gain, so the local curvature of f(I) enters
it. The figures below are from the schematic, `signoff sim` on 2026-12-21, each corner at -40, 27
and 125 C and the mismatch samples at 27 C.

| figure | tt | slow | fast | tt, 8 mismatch samples |
|---|---|---|---|---|
| dnl_max_lsb | 0.0012 to 0.0143 | 0.0011 to 0.0089 | 0.0013 to 0.0167 | 0.46 to 1.34 |
| dnl_sub_lsb | 0.0012 to 0.0143 | 0.0011 to 0.0089 | 0.0013 to 0.0167 | 0.34 to 0.63 |
| msb_step_lsb | 0.9997 to 1.0004 | 0.9999 to 1.0005 | 0.9998 to 1.0002 | -0.28 to 2.34 |
| msb_freq_lsb | 0.996 to 1.005 | 1.004 to 1.011 | 0.991 to 1.004 | not run |

Under mismatch the sub-DAC stays monotonic (its steps 0.34 to 0.63 LSB from one), and the residual
that the logic applies at the MSB switch is -1.28 to +1.34 LSB.

## Supply order of the DCO

The DAC nodes a and b are PMOS diodes fed by mirrors of ibias, which the bias cell sources from
vdd. With vcc up and no bias current (vdd down, or the bias not yet started) nothing pulls them
down, and they would rise to 1.43 V, past the 1.32 V rule for the DAC switches, the keep-alive
sinks and the PMOS mirrors. A clamp in the cell holds them. Node nob is pulled up to vref by a
weak PMOS and held within 15 mV of vss by an eight-unit mirror of ibias whenever bias current
flows. With no bias it rises to vref (0.77 to 0.87 V), and two NMOS clamps sink 0.2 to 0.6 mA from
a and from b, which then sit at 0.84 to 1.17 V while the ring runs on that current, drawing 2.4 to
7.5 mA from vcc. With bias the clamps leak at most 0.5 uA (fast, 125 C), a code-independent
offset.

Either supply may come first. The dco bench runs both orders at every corner and temperature:
vcc up with vdd and the codes at 0 for 4 ns, and vdd up with the codes at the top and vcc at 0
(an operating point). The bench's worst over all its runs is the code gates' vdd (1.14 to
1.26 V); apart from the code gates, no DCO device exceeds 1.23 V in either order (the latch
line's PMOS mirrors with vcc alone at fast and 125 C, 0.91 V at slow and -40 C). A power-up bench needs nothing of the DCO but its
ports (codes at any level, ibias present or not). Note that with vcc alone the DCO oscillates, so
div4 and the driver see a clock before vdd is up; div4, whose clock bias also comes from ibias,
holds its clock devices with bleeds in that state.

## Noise of the DCO

The ring's frequency follows the split of each stage's current between its input and latch
pairs, so noise in a tail current moves the frequency as the tuning does, and the tail nodes
carry most of the ring's sensitivity (doc/model.md, Noise budget). The tails' bias chain is sized
for it:

| devices | size | reason |
|---|---|---|
| PMOS diodes of a and b, their mirrors into the two lines | L = 2 um | against 1 um, a quarter of the flicker at the same current and 1.4 times the overdrive |
| line diodes (nin, nl) | 18 fingers of 1 by 0.6 um, 0.45 of a tail | their noise reaches the three tails of a line at once |
| tails | 40 fingers of 1 by 0.6 um | twice the minimum length; the drain capacitance this adds costs no range |
| ring capacitors | 50 fF | the longer tails raise the tuning curve, so R C is larger to keep it centred in 2.4 to 3.2 GHz |

The ratios keep the latch share of each stage as it was: a feeds the input line with 138 and the
latch line with 12 two-hundredths of its current, b both with 75, and each tail carries 40/18 of
its line's diode current.

The figures are estimates on the schematic from model/noise_budget.py, run by `signoff sim` as a
command bench with every cell (a configuration outside the project that holds only that bench),
on 2026-12-21, with the DCO at the code nearest 3.2 GHz; the in-band figures are the linear
loop's at its 2 MHz setting, from 10 kHz to 50 MHz. The last row is the same run on the DCO before
this change (3 by 0.3 um line diodes at 0.15 of a tail, 1 um PMOS mirrors, 45 fF).

| figure | tt | fast |
|---|---|---|
| DCO code (band, fine); frequency in the kick run | 6, 80; 3.220 GHz | 3, 83; 3.223 GHz |
| white FM, L(1 MHz) | -79.5 dBc/Hz | -79.2 dBc/Hz |
| 1/f³ corner | 298 kHz | 852 kHz |
| period jitter | 585 fs | 606 fs |
| in band: DCO white FM, DCO flicker FM | 9.06, 5.12 ps | 9.39, 8.96 ps |
| random total (rss), every source | 10.41 ps | 12.98 ps |
| random total before this change | 17.4 ps | 19.5 ps |

The slow corner was not run on this DCO (13.1 ps before the change).

The estimate stays over the specification's 10 ps. White FM now sets most of it, and at the
typical corner, at one bias point of the same bias chain with 45 fF rings, its sources are the ring pairs (29%), the PMOS mirrors (24%),
the DAC units and keep-alives (15%), the tails (14%) and the line diodes (12%), so no one device
leads any more. signoff/pending lists the row.

A third attempt degenerated the chain with rppd in the sources of the PMOS mirrors (0.16 V at the
top current), the line diodes and the tails (0.1 V at the largest tail current) and doubled the
DAC current. The same runs read 9.51 ps at tt, 6.65 ps at slow and 10.35 ps at fast (white FM
L(1 MHz) -79.7, -82.8 and -80.4 dBc/Hz; 1/f³ corner 158, 146 and 573 kHz), still over 10 ps at
fast, and it was not kept, since at fast and 125 C it left 3.05% of band overlap, 0.05 points
over the specification's 3% (doc/failures.md).

The dco bench reads this DCO as below (schematic, `signoff sim` of each corner at each
temperature, 2026-12-21). Every dco row is met at every corner and temperature, and so is every
dco_dac row: the DNL and MSB step of the table above are from the same runs, on this DCO.

| corner | temperature | f_bottom | f_top | overlap_min | msb_freq_lsb | power | swing | lv_peak |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.853 GHz | 4.281 GHz | 5.30% | 1.004 | 5.38 mW | 260 mV | 1.20 V |
| tt | 27 C | 1.822 GHz | 4.232 GHz | 5.46% | 1.005 | 6.85 mW | 333 mV | 1.20 V |
| tt | 125 C | 1.761 GHz | 4.131 GHz | 5.58% | 0.996 | 9.13 mW | 450 mV | 1.20 V |
| slow | -40 C | 1.560 GHz | 3.470 GHz | 5.01% | 1.004 | 3.87 mW | 212 mV | 1.14 V |
| slow | 27 C | 1.531 GHz | 3.443 GHz | 5.18% | 1.005 | 5.06 mW | 280 mV | 1.14 V |
| slow | 125 C | 1.480 GHz | 3.373 GHz | 5.36% | 1.011 | 6.93 mW | 388 mV | 1.14 V |
| fast | -40 C | 2.255 GHz | 5.355 GHz | 5.43% | 0.991 | 7.27 mW | 306 mV | 1.26 V |
| fast | 27 C | 2.224 GHz | 5.281 GHz | 5.56% | 1.004 | 9.04 mW | 382 mV | 1.26 V |
| fast | 125 C | 2.141 GHz | 5.156 GHz | 5.64% | 1.000 | 12.0 mW | 515 mV | 1.26 V |

The range is tightest at fast and -40 C (2.255 GHz against 2.4 GHz at the bottom) and at slow and
125 C (3.373 GHz against 3.2 GHz at the top). The power and the single-ended swing follow the bias
cell's current, which rises with temperature: 3.9 mW and 212 mV at slow and -40 C, 12.0 mW and 515 mV at
fast and 125 C, over the architecture's budget of 10 mW for this block.

## Vernier ring TDC

The core (cells/tdc_core.sch, written by cells/tdc_core.py) is two rows of seven identical stage
cells. Each row is a ring: a NAND start stage and six inverters, 7 inversions, so each lap flips
the polarity of the edge at every node. The two rings are the same devices (2/4 um at the
minimum length, the NAND's stacked NMOS at 4 um); the slow ring adds a 0.5 x 1.0 um rppd in
series after each stage, and its step is about 0.7 R C of the node that the resistor drives.
Every ring node drives the next stage, two tap inverters (t1 for the arbiters, t3 for a counter
or as its dummy) and a dummy gate equal to the start NAND's wider NMOS input (every node but the
one into the NAND), so the loads are equal by construction; no node has a capacitor of its own.
The schematic carries no wire loads: the core is drawn (Layout of the core, below), and every
bench that holds it simulates its extraction.

Arbiter e (0 to 13) compares event e of both rings, modulo 14: the ring position is e mod 7, even
events are falling edges (taken from t1) and odd events rising edges (taken through a second tap,
t2). The slow ring's t2 is 1.5 times the fast ring's (0.75/1.5 um): its input, from a t1 whose node
edge comes through the resistor, is slower, and with equal t2s the rising-edge events lagged the
falling-edge ones by 8 to 19 ps, about one step (free-running rings on the extraction, tt,
2026-12-22); at 1.5 times the two kinds of event lie within 6 ps of each other. t2 hangs on t1's
output, so the ring nodes' loads stay equal. Every arbiter is the same static cell: a mutex of two
NAND gates decides which edge rose first, its fast side granted only while the window g is high; a
fast grant that the slow edge then meets sets a NAND latch that holds until rb. No node of the
arbiter floats.

The level around the core (spice/tdc.sp) is static CMOS throughout:

| function | how |
|---|---|
| start and stop | matched edge captures, set by the first rising edge and held until the self-reset, whatever the duty; a late stop needs no refusal, since the window cannot open before the cutoff |
| rings | run from their capture until 2 gates after the kill, or while cal is high; a stop's path has two more inverters than the start's, which puts the first hit near event 3 at zero interval |
| window g | an arbiter compares the right pair of edges only while the fast ring is 0 to 7 events behind when g opens. Two 4-bit Johnson counters of edge flip-flops count ring periods (the slow one at event 4, sc4 rising; the fast one at event 0, fc0 rising); at each fast lap tick (both edges of fc0, two gates late) one flip-flop samples their equality (true while the fast ring is about -3 to 10 events behind) and another samples sc0 (in phase while it is 0 to 7 events behind, modulo a period); both true set the sticky window flag, the fast ring then 1 to 5 events behind (short decks at the three corners, schematic). A stop within about four events of the start opens g at once. g closes at the first hit |
| lap count | slow-ring ticks at position 5, held by a latch from about six events after the window closes: lap0 the tick parity, lap4..lap1 a synchronous count of every second tick, so lap[4:0] is the binary count of ticks up to the last hit and at most one more. The parity passes five gates, as many as the flip-flops' clock and output, so every bit changes within a gate of the others; the pins are buffered |
| cutoff | the lap count equal to lim sets sat_hi; the match is sampled nine gates after each tick (lk and six inverters), mid-way through the time it is valid |
| sat_lo | a stop captured before the start |
| done, reset | done three gates of long length after the kill (a hit, sat_hi, or sat_lo once the start is in) and, after a hit, once the frozen count has settled; low in calibration. The self-reset three long gates after done clears everything; done falls three gates after the kill and releases it |
| calibration | cal runs both rings and holds the reset; while win is high, two 13-bit ripple counters count ring periods (cs on the slow ring's position 3, cf on the fast ring's), win taken into each ring by a clock gate that opens only while the ring's clock is low; cleared while cal is low |

rtl/tdc_decode.sv turns the bits into the code: the first hit e is where the longest circular
run of hits starts and the run has length R; the count C holds the ticks (events 5 mod 7) up to
the last hit, e + 14 q + R - 1, and at most one more, which fixes q = floor((7 C + 5 - e - R) /
14), whatever the latency of the freeze. The code is 14 q + e - 3.

Benches and the loop probe the ring nodes xcore.s0 to xcore.s6 and xcore.f0 to xcore.f6 (the
periods of s3 and f3 give T_slow and T_fast); the slow ring's stage outputs before the resistors
are xcore.s0d to xcore.s6d. A deck that does not start in calibration clears the TDC by holding
cal high for a nanosecond; the reset node is rb, the kill kill, the captures s and p.

### The step over corners and after layout

The step of the slow ring's resistors tracks the stage delay less than a step made of loads or
drive ratios. From the free-running rings (tdc bench, calibration run, `signoff sim` at each
corner, schematic, 2026-12-21; fast is ff at -40 C and 1.26 V, slow ss at 125 C and 1.14 V):

| corner | τ_slow, ps | τ_fast, ps | step (T_slow − T_fast)/14, ps |
|---|---|---|---|
| fast | 43.66 | 30.37 | 13.29 |
| typical | 56.17 | 41.81 | 14.35 |
| slow | 74.37 | 59.05 | 15.32 |

From fast to slow the stage delay moves 1.70:1 and the step 1.15:1; the previous core's step, a
difference of loads, moved 2.0:1 (9.48 to 18.97 ps). The rppd's sheet resistance moves
±10% with process and its temperature coefficient is 170 ppm/K, so most of what remains comes
from the node capacitance and the edge rate that the resistor slows.

Those figures carried 2 fF of estimated wire on every ring node. The drawn core's ring nodes
extract at 5.7 to 5.8 fF of wiring in the slow ring and 7.0 to 8.2 fF in the fast one (below),
yet the extracted rings run within 1 to 7% of the schematic without wire loads: the kit's
MOS model adds gate overlap charge to a schematic's device (its pre_layout=1) that an extracted
device (pre_layout=0) leaves to the extracted wiring. The rings bench (the core alone, both rings free-running and loaded as
in the converter; `signoff sim` of signoff/tdc_core.toml at each corner, 2026-12-22 about 23:55,
the core as committed with its slow t2 at 1.5 times):

| corner | τ_slow schematic / extracted, ps | ratio | τ_fast schematic / extracted, ps | ratio | step schematic / extracted, ps |
|---|---|---|---|---|---|
| fast | 40.18 / 40.73 | 1.014 | 28.37 / 29.05 | 1.024 | 11.81 / 11.69 |
| typical | 51.09 / 53.07 | 1.039 | 38.68 / 40.52 | 1.047 | 12.41 / 12.55 |
| slow | 66.84 / 70.92 | 1.061 | 54.08 / 57.72 | 1.067 | 12.76 / 13.20 |

The schematic here is the core without wire loads, as LVS compares it. At the slow corner the
extracted step is 13.2 ps, inside the 17 ps that keeps a 1 ns conversion near 7 ns, so the
resistor keeps its 0.5 x 1.0 um.

### Layout of the core

layout/tdc_core.py draws the core in Magic with the kit's device types (`make layout`, into
build/gds/tdc_core.gds; doc/tdc_core_layout.png, rendered by `make layout-png`). Rows, bottom to
top: the slow ring, a Metal3 channel, the seven falling-edge arbiters, the seven rising-edge
arbiters, a channel, and the fast ring; the upper half is the lower one mirrored about the
middle rail. The ring positions sit in the columns in the order 0 6 1 5 2 4 3, so that every
node spans two column pitches and no node runs back along the row; a column holds one
position's two stage cells and its two arbiters, and the three columns whose stages pass the
edge to the left (positions 4, 5 and 6) are drawn mirrored, so every node leaves its stage
towards the next one.

Each ring node is one Metal3 run over its own row, joined to its gates and its driver by
Metal2 risers of about 1.2 um: the three nodes that run right on a track 1.2 um above the gate
pads, the four that run left on one 1.2 um below them, and a vss shield on the pad line between
the two, so no two consecutive nodes run side by side. The two nodes that turn at the row's
ends run on past their outer end, so every node's run is 28.06 um long. Every column is routed
alike: each kind of net (slow and fast taps of either edge, g, rb, the start, the outputs) has
its own channel track and Metal4 column at a fixed place in the column; each arbiter takes one
ring's tap from its own channel and the other's across both arbiter rows on Metal4, and the
near tap carries a Metal4 stub as deep as that crossing. Taps that overlap are kept apart by a
net that holds still through a conversion. The arbiters' own nets run on Metal3 over their
row. The outputs cross their ring row on Metal4 to the block's edge; the inputs enter at the
left, the counter taps leave at the top and bottom on Metal2; Metal2 straps at both sides join
every rail, with substrate and well taps under every rail.

Extracted wiring, capacitance only (Magic through `signoff extract`, 2026-12-22, the core as
committed), in fF a net:

| nets | positions 0 to 6 |
|---|---|
| slow ring nodes s0..s6 | 5.80 5.80 5.81 5.83 5.81 5.82 5.73 |
| fast ring nodes f0..f6 | 8.20 7.04 7.05 7.00 7.05 7.06 6.97 |
| slow taps sb, st | 9.39 to 9.65; 8.06 to 8.58 |
| fast taps fb, ft | 8.22 to 8.50; 7.14 to 7.24 |
| arbiter nets na, nb, x, sn, hb | 2.4 to 2.5, 3.4, 1.9, 2.0, 1.9 |
| hit outputs a0..a13 | 4.3 to 5.0 |
| g, rb | 49.3, 73.0 |

f0 is the start NAND's output, with its four output columns. Consecutive ring nodes share at
most 0.52 fF (f6 to f0), through a stage's own gate and output; the slow nodes, which the
resistors separate, under 0.1 fF. The first drawing of the core had 10.1 to 20.7 fF on the ring
nodes and up to 8.5 fF between consecutive ones, and taps of 11 to 21 fF that differed from
column to column (doc/failures.md). The core measures 4988.8 um2 (signoff's lvs check,
2026-12-22), against the stretch target of 2500 um2: the arbiter's width sets the column pitch,
and the two channels of seven tracks each.

### Bench figures

The tdc bench on the schematic through `signoff sim` at each corner, 2026-12-21, in two runs: A,
the design with the cutoff sampled ten gates after each tick (commit 4c14924); B, the cutoff sampled fourteen gates after the tick, with the wider hit latch
pull-up, hit tree and sat_hi buffer (commit e02ad12). The committed design is B's with A's
cutoff, which met the typical and fast corners' late and missing stops in A (and in short decks
of the committed level at tt and fast); neither sampling point holds at the slow corner
(doc/failures.md). Every conversion of B's sweep at the typical and slow corners lies within
1 LSB of the fitted line.

| figure | typical A / B | slow A / B | fast A / B | limit |
|---|---|---|---|---|
| step, swept, ps | 14.50 / 14.40 | 15.61 / 15.60 | 13.43 / 13.43 | 8 to 20 |
| step from the ring periods, ps | 14.35 | 15.32 | 13.29 | |
| range, ns | 1.005 / 1.004 | 0.436 / 1.256 | 1.043 / 1.253 | ≥ 1.0 |
| INL, LSB | 0.892 / 0.985 | 0.735 / 0.783 | 1.604 / 1.604 | ≤ 1.5 |
| conversion, ns | 6.317 / 6.098 | none / none | 5.181 / none | ≤ 8 |
| calibration error, % | 0.99 / 0.32 | 1.83 / 1.78 | 1.13 / 1.11 | ≤ 3 |
| count error, counts | 0.28 / 0.28 | 0.60 / 0.60 | 0.52 / 0.52 | ≤ 1 |
| lv_peak_v, V | 1.597 / 1.597 | 1.489 / 1.489 | 1.712 / 1.701 | ≤ 1.32 |
| power, mW | 1.10 / 1.08 | 0.87 / 0.87 | 1.23 / 1.31 | |

At the slow corner in A a stop of 0.52 ns made a run of 14 hits (no first hit, so the range
ended at 0.436 ns); B's faster hit latch and tree read it right. "none": the cutoff missed the
lim-th lap, so the late stop's conversion never ended; where it missed, a stop of 1.25 ns read a
code instead of sat_hi, which is why B's range there passes 1.25 ns. At the fast corner the stop
33 ps after the start reads 2 codes below the line of the others. A 1 ns stop's conversion takes
4.6, 5.7 and 7.3 ns at the fast, typical and slow corners; the window opens with the fast ring 1
to 5 events behind (short decks at the three corners).

A run takes 24 to 32 minutes of one core (three corners at once on the shared machine): 2268
devices and 19 reference periods, against the 8 core-minutes of the architecture.

## Loop path

| from | to | signal |
|---|---|---|
| refrx.ref_clk | tdc start, logic clock | REF, 100 MHz |
| dco.outp/outn | div4, driver | 2.4 to 3.2 GHz CML |
| div4.qp/qn | cml2cmos | 600 to 800 MHz CML |
| cml2cmos.out | div678.clk | 600 to 800 MHz CMOS |
| div678.div | tdc stop | DIV, 100 MHz in lock |
| logic | dco u0 … u9, s0 … s6; div678 m0, m1; tdc lim0 … lim4, cal, win | 1.2 V CMOS codes |
| tdc | logic | raw arbiter and lap bits, done, sat_hi, sat_lo; ring period counts cs, cf |

## Divider delay

The loop model takes the divider's delay from the DCO edge to the DIV edge. The divider bench
(benches/divider.sp) traces each rising edge of div back through the falling edge of clk that
made it and the div4 output edge (v(qp) - v(qn) crossing zero) before that, to the DCO edge
(v(dp) - v(dn) crossing zero) before that, and prints the mean as delay_low_ns and delay_high_ns
for the lowest and highest DCO codes. A deck of its own can do the same on the nodes dp, dn, qp,
qn, clk and div of a divider chain driven by the DCO.

| corner | temperature | lowest code | highest code | largest lv voltage |
|---|---|---|---|---|
| tt | -40 C | 0.826 ns (1.85 GHz) | 0.860 ns (4.42 GHz) | 1.2539 V |
| tt | 27 C | 0.810 ns (1.82 GHz) | 0.843 ns (4.34 GHz) | 1.2505 V |
| tt | 125 C | 0.800 ns (1.75 GHz) | 0.829 ns (4.16 GHz) | 1.2472 V |
| slow | -40 C | 1.205 ns (1.58 GHz) | 1.241 ns (3.62 GHz) | 1.2006 V |
| slow | 27 C | 1.179 ns (1.55 GHz) | 1.216 ns (3.57 GHz) | 1.1962 V |
| slow | 125 C | 1.147 ns (1.49 GHz) | 1.181 ns (3.43 GHz) | 1.1899 V |
| fast | -40 C | 0.583 ns (2.23 GHz) | 0.613 ns (5.47 GHz) | 1.3143 V |
| fast | 27 C | 0.575 ns (2.20 GHz) | 0.604 ns (5.36 GHz) | 1.3128 V |
| fast | 125 C | 0.574 ns (2.11 GHz) | 0.600 ns (5.12 GHz) | 1.3091 V |

These are schematic figures from `signoff sim` of the divider bench on 2026-12-21, with the
committed counter and div4 with its emitter bleeds (the slow 27 C run with the bench's rshunt
option, added for that corner's operating point, the others just before it); every run counted 24,
28 and 32 without a miss and kept div high for at least 3.0 ns (fast, highest code). From -40 to 125
C the delay falls by 0.05 to 0.08 ps/K at the fast corner, 0.16 to 0.18 at the typical and 0.36 at
the slow corner; its spread over the corners, 0.57 to 1.24 ns, is far larger. The largest voltage is
lv_peak_v over both runs of the bench (the DCO, driver and bias in it too). Its worst, 1.3143 V at
the fast corner and -40 C, is the stage-1 node x4 of the counter, lifted 54 mV above vdd as y4
precharges and the evaluating device's channel rises under its gate; the margin to 1.32 V is 6 mV.
The counter draws 0.03 to 0.12 mW.

## Output driver

The driver is a CML pre-driver (two npn13G2 pairs in parallel on the DCO's outputs, 222 ohm loads
under a 150 ohm level shift) and an output pair of four-emitter npn13G2 with 100 ohm rppd back
terminations. It drives 100 ohm differential with 180 fF of route and pad on each side. The
pre-driver's tail (0.9 mA at 27 C) and a quarter of the output tail (1.4 mA) are copies of the
bias current at ibias, which the beta multiplier makes proportional to absolute temperature. The
other three quarters (4.6 mA at 27 C) are a V_BE/R current made inside the driver from vcc. A
loop of Q7, M3 and the PMOS mirror M4 and M5 holds Q7's V_BE across the 40 kohm rppd R6, and M6
copies twice that current into the diode M7 of the tail's larger part. From 27 to -40 C the bias
current's part of the tail falls by 21% while the V_BE/R part rises by 9%, and the whole tail
moves by 2% (a hand-run operating point of the bias cell and the driver at the typical process).
The loop has no zero-current state, because R7 turns M3 on as vcc rises. A 0.9 pF Miller
capacitor across Q7 sets its bandwidth: in hand-run transients of the loop alone, at the seven
corners, a 2 uA step into Q7's base settled with at most 3% of undershoot (fast), and a 10 ns
ramp of vcc took Q7's collector, the gate of M3, no higher than 0.88 V. The input devices and the
pre-driver's current are as they were, so the DCO sees the same load.

driver bench (the DCO drives it, div4 loads the DCO, pads and 100 ohm load it), `signoff sim
signoff/firmlock.toml driver --corner C`, 2026-12-21 from 22:26 UTC, commit e17a08c, schematic:

| corner | duty at 2.4, 2.8, 3.2 GHz | swing at 3.2 GHz | driver power | voltage stress |
|---|---|---|---|---|
| tt | 49.996 to 50.001% | 413.2 mVppd | 10.60 mW | 1.20 V |
| slow | 50.002 to 50.005% | 361.0 mVppd | 8.82 mW | 1.14 V |
| fast | 49.996 to 49.997% | 470.9 mVppd | 12.83 mW | 1.26 V |

Under mismatch (eight seeded samples a corner, each at the three rates) the duty lies between
49.184 and 51.790% at tt, 49.160 and 52.005% at slow and 49.156 and 51.640% at fast, and the swing
between 401.0 and 422.0, 352.2 and 367.8, and 455.6 and 481.8 mVppd. The row duty_mismatch holds
the samples at tt. The crossing corners are in Corners, Driver; their least swing is 354.0 mVppd,
with slow devices at -40 C.

At tt the driver draws 10.60 mW, against 9.33 mW for the first driver, whose tail was 258 times
the bias current (same bench, `--samples 0`, commit 097afeb, 22:34 UTC). The loop's power at tt
grows by about the difference, 1.27 mW; the loop bench has not been run on this driver. The
architecture gives the driver 10 mW, which it now exceeds by 0.6 mW at tt (the first driver drew
13.42 mW at fast_hot_low). With this driver the powerup bench (`signoff sim signoff/firmlock.toml
powerup --corner C`, 22:34 to 22:52 UTC, commit e17a08c, schematic) gives lv_peak_v of 1.257,
1.2146 and 1.3143 V and bias_start_us of 0.0604, 0.3599 and 0.0359 us at tt, slow and fast. The
driver's largest voltage there is 1.105 V, on M6 (d-s) with vcc at 1.575 V and vdd at 0.
