# Design failures

Each failure met while building firmlock, with its cause and its fix.

## Logic clock counted twice through the co-simulation bridge
The logic, run in ngspice through d_cosim, advanced two states on every REF edge. The
adc_bridge had a band between in_low and in_high, so each edge passed 0, unknown and 1, and
Icarus takes both 0 to x and x to 1 as rising edges. Every adc_bridge in the loop benches now has
in_low equal to in_high, so an edge goes straight from 0 to 1.

## DCO fell into a common-mode mode
With large tail devices (104 um at L = 1 um) the emitter nodes carried so much capacitance that
the ring oscillated in common mode: 800 mV swing, outputs above vcc, and a frequency that ignored
the code. Short, small tails (20 um at L = 0.3 um) fixed it.

## DCO DAC with series switches settled in microseconds
Series switches on large, low-density cells took microseconds to settle, and a switching cell
kicked the shared gate line. A steering DAC with a static gate line replaced it.

## DCO binary cells scaled by width
The sub-DAC's bits first scaled the device width. In weak inversion the kit's model gives a
current per width that varies by 15 to 40% with W, and the sub-DAC's wrap jumped up by 26 LSB.
Every DAC cell is now built of one unit device repeated with m.

## DCO DAC output rose to vcc
A DAC output node that carried no current rose to vcc and put 1.574 V on the switch drains,
beyond the 1.32 V rule. Keep-alive sinks (10% of the DAC current) and PMOS diodes at L = 1 um hold
it at 1.25 V or less.

## dco bench lost its result vectors
ngspice drops vectors created after the first tran when the next run starts, so the band sweep
lost its results. The bench creates every result vector before the first run.

## dco bench window too short at the slow corner
A fixed transient window was too short to measure the lowest band at the slow corner. Each run's
stop time and step now follow the last frequency found.

## Driver tail mirror 25 to 30% high
The driver's tails used 10 um fingers copied from a 2 um wide diode, and the narrow-width effect
skewed the ratio. Every device of the mirror now has 2 um fingers.

## Driver duty under mismatch
One mismatch sample gave 46.94% duty. The kit's emitter-area mismatch in the pre-driver and the
output pair was the cause. Two input transistors in parallel on each side and four-emitter output
devices bring the worst sample at the typical corner to 51.8%.

## Driver bench aimed at fixed codes
Fixed DCO codes gave frequencies 20 to 24% off target at the slow and fast corners, because the
DCO's code map moves with process. The bench fits frequency against the total code in two short
runs and aims each of its three runs at 2.4, 2.8 and 3.2 GHz.

## Bias bench reported a false slow start
At slow and -40 C the bias bench reported a 100 us start. Two copies in one run let the slow
ramp's end disturb the fast copy, and trapezoidal integration rang by about 10% in the current of
the DCO's large input diode. The bench now runs each ramp on its own, with Gear integration.

## Logic outputs one nanosecond late in the co-simulation
In the first settling run the divider model's edges reached the TDC 1 ns after their time. The
d_cosim code model delays its outputs by 1 ns unless its delay parameter is set; the loop benches
set it to 1 ps.

## TDC reported false hits past half a lap
A ring node's level repeats every lap, so the level-sampling arbiters reported hits once the slow
edge led by more than about seven events (an interval over about 420 ps). Gray lap counters on
both rings now enable the arbiters only while the two counts agree.

## TDC lap bit left at mid level
The kill that ends a conversion could cut a counter clock short and leave a lap bit at mid level.
Weak keepers hold the lap bits, and the decoder tolerates one extra lap boundary.

## TDC arbiter read a stale first stage
Arbiters whose clock rested in the evaluate phase read an old first stage when the enable rose.
The first stage is reset, and the enable is buffered for a fast edge.

## TDC lost results before the freeze
Two-stage dynamic arbiters precharged after half a lap, so first hits were lost and odd codes
went missing. A third, holding stage keeps the result.

## TDC DNL from unequal loads
Counter clocks on five taps and the NAND stage skewed some positions, and tap rise and fall
mismatch gave a 12 ps even and odd offset. The counters have taps of their own, each ring node has
a trim capacitor, and the taps' P/N ratio gives equal edges.

## TDC self-reset too slow at the slow corner
At the slow corner the next START was lost. The hit node's pull-down is now off during reset and
the reset delays are shorter.

## TDC wrap ripple unfinished at done
The lap counter's wrap bit could still be rippling at done. The decoder reads lap3 high with lap4
low, or a zero count, as the first wrap.

## TDC longer done delay broke re-arming
A longer done delay also held done high on its way down, so the TDC re-armed late at the slow
corner (range 1.008 ns, one conversion lost). The shorter delay was kept; a done that rises late
and falls at once would allow more hold time.

## Loop runs step two and a half times finer than the block benches
ngspice lowers trtol from 7 to 1 in any circuit that holds an XSPICE device (the bridges and
d_cosim of the loop runs) and says so in its log. The open-loop check probe at the typical corner,
48 ns of the whole transistor deck, took 7643 time points and 316 s; with `set xtrtol=7` it took
3063 points and 139 s. At trtol 7, though, the settling run's TDC (100 ps largest step) returned
codes 12 below the others every few periods, so the loop decks stay at trtol 1, and the presets
are measured at trtol 1 too.

## Check run started off lock by the time step's frequency error
The DCO's frequency depends on the simulator's step. At band 3, fine 72, fast corner: 3.196 GHz
at a 16 ps step and trtol 7, 3.170 GHz at 16 ps and trtol 1, 3.158 GHz at 4 ps (typical, band 5,
fine 194: 3.1993, 3.1976 and 3.2017 GHz). The presets were measured at trtol 7, but a deck with
XSPICE devices runs at trtol 1, so on transistors the settled code sat 15 LSB off at the fast
corner, the check run's REF edges were placed 440 ps wrong, and its codes saturated; the check
still read a falling code and fine code and passed. Now the presets run at trtol 1 as the loop
does; the check starts at the settled code less the offset its own open-loop probe measures,
with the probe's DIV edges scaled to the reference period; and the check requires every closed
period before the step to hold an unsaturated code within 50 ps of the target.

## Loop check run counted no DCO periods at the slow corner
The logic counted DCO periods from the DCO's positive output against a level 0.1 V under vcc.
At the slow corner the CML swing is small and that level was never crossed, so every DIV period
read zero DCO periods. The count now takes a probe of the differential output (an ideal
voltage-controlled source that loads nothing) against zero.

## Divider counter passes the 1.32 V limit at the fast corner
At vdd = 1.26 V, clock edges push the div678 latches' weakly kept nodes about 0.1 V past vdd;
the divide-by-4 gate kicks by6 to -0.1 V and floating stack joints fall to -0.2 V, so about 50
devices see 1.33 to 1.37 V for tens of picoseconds. Minimum-length keepers, a stronger by6 gate
and joint bleeders removed every excursion, but then the gates could no longer write the
latches, and the cell was restored. Open: flops with a clock-switched keeper loop (a TSPC
counter, as the architecture plans).

## KLU lost the divider bench's operating point
With `.option klu` the high-code operating point failed at the slow corner and -40 C (singular
matrix, every stepping method failed); the default solver converges there. The divider bench
uses the default solver, at about 15% more run time.

## Divider bench window too short for the counter's start-up
With one judged period a modulus, the divide-by-24 window missed its period at the slow corner
and 27 C, where the counter's second rise came at 30 ns. The first window now covers the
counter's five-clock entry plus two periods of six clocks, with a margin.

## TDC nodes pushed past the rails
A transient check at the fast corner (vdd 1.26 V, -40 and 125 C, the tdc bench's drive), taking
for every sg13_lv device the largest voltage across any two terminals, found the arbiters'
stack and dynamic nodes, the lap counters' flop nodes and the lap-window stack coupled past the
rails by ring and clock edges, from -0.49 to 1.72 V: up to 181 of the core's 256 devices exceed
1.32 V, worst 1.693 V. It holds with the analysis started at 20 ns and with gear integration.
Open: static keepers or restructured stacks in the arbiters and flops.

## DCO above 1.32 V when vcc comes up before vdd
With vcc at 1.575 V and vdd at 0 there is no bias and every code is low; the DAC node na then
sits at 1.43 V and 40 of the DCO's 68 devices exceed 1.32 V. Fixed by a clamp in the cell (DCO
no-bias clamp, below).

## Check run started a receiver delay off lock
The check run placed the REF source's edges by the target code times the step, as if the TDC
saw the source. It sees the received REF, 103 ps later at the typical corner and 141 ps at the
slow corner, and its codes sit a little off the ideal interval, so the check started 6 codes
under the target (78 and 93 ps) and failed its own in-lock test. The REF source is now placed
from the settling run's locked interval, measured between DIV and the received REF, plus the
receiver delay that the probe measures.

## Check run drifted off lock at the fast corner
The probe's offset came from its last DIV period alone, which the delta-sigma's dither and the
step move by several ps (9.9974, 9.9959 and 10.0092 ns at the fast corner). The last one read
1.3 LSB off, so the check started 1.3 LSB fast and its code fell by about one a period out of
the 50 ps window. The offset now comes from the mean of every probe period after the counter's
start.

## TSPC counter nodes kicked past the rails
The first TSPC counter (nine-device flops with the logic in stage 1) put 51 of its 80 devices
over 1.32 V at the fast corner and -40 C (own transient check, 1.36 GHz clock, schematic): stack
joints left floating at a rail were kicked by the gate that cut them off, by 0.1 to 0.4 V
(the stage-1 pull-up joints to 1.66 V, the stage-2 foot to -0.14 V), x and y floated low and
were kicked to -0.26 and -0.18 V when x or d fell with the clock high, and light static nodes
rose 60 to 90 mV above vdd on fast input edges. A static NAND2 joint alone, cut off from vss
with the upper device already off, sits at -0.16 to -0.23 V for any input edge from 20 to 100 ps.
The counter now has no floating joint: the logic is pass-transistor NAND and NOR whose pull-down
or pull-up runs into the complement of the other input, and the stage-2 foot is an inverter of
the clock. A keeper from y holds a high x (so y never floats low), dummies on x and y take back
the charge of the device that cuts them off, the device that evaluates into the foot is minimum
so it lifts x little when y and the foot rise, and the logic is minimum with its edges loaded.
A keeper from y to the foot in place of the x pull-down lost counts (five clocks for six), and
one to vss left x at 0.85 V and stopped the counter; both were dropped.

## DCO fine DAC folded back at the MSB switch
Unit cells of 122 units against a sub-DAC of 127 made fine 128 give 5 units less than fine 127,
a step of -5 LSB where +1 is due (the dco bench read -5.0 to -5.4 LSB at every corner). The unit
cells are now 128 units, the sub-DAC's full scale plus one LSB: the step is 0.9997 to 1.0000 LSB
in current and 0.89 to 1.19 LSB in frequency at tt, slow and fast.

## DCO no-bias clamp
A node pulled up to vref by a weak PMOS and held at vss by a mirror of ibias turns on two NMOS
clamps on the DAC nodes a and b when no bias flows, so with vcc alone every DCO device stays at or
under 1.17 V. The clamped ring runs, though, and its swing reached div4's clock tails, whose bias
also comes from ibias: at vcc alone they saw 1.34 to 1.36 V (slow -40 C, fast 125 C). A clamp
that also held the ring still was not found. For a and b to stay under 1.32 V the PMOS diodes
must conduct, so their mirrors feed the ring's bias lines, and the input tails always receive at
least as much as the latch tails (46 and 25 two-hundredths against 4 and 25). div4 now holds its
clock devices' drains with diode bleeds in that state, and the dco bench's worst device over
both supply orders is 1.14 to 1.26 V at every corner and crossing.

## DCO DAC sweep stopped short at the MSB switch
The dco_dac bench's DC sweep at ngspice's default reltol landed on fine 128 with the switched
cell's current 0.8% high at 125 C, so the MSB step read 1.97 LSB and the next one 0.03 LSB; an
operating point started at 128 gave the right current. The deck sets reltol to 1e-5, and every
step now reads within 0.002 LSB of one.

## DCO supply-order run stopped on its time step
The dco bench's run with vcc up and vdd down starts the clamped ring from its operating point. At
a 20 ps largest step it stopped at 0.71 ns (timestep too small in the first stage's npn13G2) at
the fast corner, -40 and 27 C. A 4 ps step, near the 5 ps of the ring's other runs, completes.

## Band search window one period long
The band search read the DIV count at the start of its window one edge before the window began,
so every count spanned 129 or 257 REF periods and the start code came out 0.5 to 1% high. The
window now closes one edge early and spans exactly its periods (tb/test_band_search).

## G measurement walked out of the TDC's range
With the loop held for the whole measurement, the held code's offset from the needed one moved
the phase by 16 G d a pair, and over four pairs and the step-size division that ran with the loop
already open the codes reached the lap limit and every pair was dropped (cal_fail with cause 4 in
the logic bench). The step size is now computed with the loop closed, and between pairs the loop
closes on its proportional term alone, which brings the phase back and leaves the held code.

## Step re-measurement in lock broke a ramp
Holding the code at the integrator while the TDC counted its rings dropped the proportional share
that a tracked frequency ramp needs, and the phase moved 80 to 115 ps in each 48-period window.
The loop now coasts through the window on its code averaged over 16 periods, kept in 1/4096 of a
code so that the shift of the average does not bias it.

## Conversions at a pattern's ends timed under the next code
The divider edge that a conversion times lies up to a period before or after its REF edge, under
the code of the period before or after. Conversions at the ends of the G segments and of the
residual's blocks therefore mixed in a neighbouring code, which biased G by 1 to 4% and a residual
of 20 LSB by 4%. Every segment and block is now padded so each conversion used has its own code on
both sides of its edge. A residual of tens of LSB still comes out within 3% of 1 + r, because it
is timed at the test code's own frequency.

## Divide-by-4 clock devices over 1.32 V with vdd down
With vcc up and vdd down there is no bias, so the div4 clock devices' gates sit at 0 V and the
ac-coupled DCO swing takes them to -0.07 to -0.12 V, while their drains float up to vcc less a
leakage vbe: four track devices saw 1.35 to 1.36 V drain to gate (dco bench, supply-order run,
slow -40 C and fast 125 C, schematic). A diode-connected 0.15/2 um nmos on each of the eight
emitter nodes now bleeds 1 to 2.3 uA, which holds the drains at 0.7 to 1.0 V with no bias and is
under 6% of the 40 uA track current in operation. In a copy of that run (4 ns, vdd down, codes
at 0, own deck, 2026-12-21) the worst device over div4 and the DCO is 0.84 to 1.17 V at tt 27 C,
slow -40 and 125 C and fast -40 and 125 C, and the worst div4 device 0.96 to 1.03 V where it is
among the five worst. The divider bench still counts without a miss with it, at every corner
and temperature.

## Noise budget: kick shifts lost in the measures' rounding
The first kick run read every output crossing from its own measure. ngspice keeps a measure's
result to seven digits, 10 fs of an absolute time near 40 ns, as large as the smaller kick
shifts, and the quiet periods scattered by ±15 fs. The crossings are now read as the first one
and then period by period, each to 0.1 fs.

## Noise budget: kick shifts biased by the settling bias network
The DCO's period fell by 40 fs over the first 75 ns of the kick run while its bias network
settled, and a fit with one constant period moved the early kicks' shifts by up to 200 fs. The
fit now carries a cubic drift in the crossing's index, and the first kick comes 3 ns in.

## Noise budget: a free-running TDC ring held through 1 ohm
Holding one node of a free-running TDC ring through 1 ohm left the ring at its metastable
point: the loop gain around the ring made the node's own drive far stiffer than the hold, and
stage 3's gain from the hold came out 0.005. The rings are now stopped (start stages off) while
a node is held and swept, and started again for the transient.

## Noise budget: ring-node noise read far above the pole
Reading a ring node's noise as S_v (2 pi f)^2 at 1 THz assumed a node driven by a noise current
into its capacitance alone. tdc_core's stages drive their node through a resistor, whose thermal
noise sits on the node at every frequency, so the density stopped falling (it only halved from
100 GHz to 1 THz) and no asymptote could be read. Each stage is now referred to its input and
divided by its input's slope over the edge's bandwidth.

## Noise budget: cml2cmos gain read below its coupling corner, then at the wrong node
cml2cmos's inputs are AC coupled with a corner near 100 MHz, so its gains read at 1 MHz were all
under 0.2 and no node qualified. The gains are now read at 1 GHz. Taking then the node of most
gain among those still linear picked square at the fast corner (gain 30), whose small-signal
noise is amplified thirty times while its edge is limited by slewing, and its crossing was read
at the start of the run: 111 ps. The first amplifying node (slew, gain 2.6 there) is now taken,
and its crossing read on an edge after 1 ns: 0.22 ps with the typical corner's input edge.

## Divider bench operating point lost at the slow corner and 27 C
The highest-code operating point failed at the slow corner and 27 C (dynamic and true gmin
stepping and source stepping all failed, at an npn of the DCO), with div4's bleeds and without
them, while -40 and 125 C converged. `.option rshunt=1e12`, 1 tohm from every node to vss
(at most 1.3 pA), lets it converge; `.option klu` did too, but it lost the slow -40 C point
before. The bench carries the rshunt option.

## Noise budget: no operating point with every load on held inputs
With the DCO's ring nodes held at one bias point of the cycle and div4, cml2cmos and the driver
all hanging on the held outputs, ngspice found no operating point (gmin and source stepping and
the transient start all failed; typical corner, bias point 5, after the DCO's clamp and div4's
bleeds came in), though any two of the three loads converged. The noise decks now hold the DCO
alone: the holds cut the loads off from the ring, and the driver's base current noise is the
part left out. The kick run keeps every load.

## Noise budget: the receiver's load found no operating point
The receiver's noise deck first loaded refrx with the whole TDC, idle, as in the loop. At the
receiver's switching point the TDC's START capture has its clock at mid-supply, and at the fast
corner ngspice spent over 10 minutes on that operating point without finding it (at the typical
corner it took 14 s of gmin stepping). The deck now drives refrx with its wire estimate alone; its
noise is referred to its input, which its first stage sets.

## Model divider dropped its edges in Verilator
The divider model scheduled DIV with intra-assignment delays inside a fork that a change of the
DCO's frequency disabled. Verilator runs such a delayed assignment as a child process, and
`disable fork` killed it, so no DIV edge ever came out (Icarus kept them). The wait is now
restarted by a change of the DCO and only counts; the edges go through a queue that a process of
their own drives.

## Model TDC lost its STOP edges to a race
The TDC model's conversion waited on STOP's edge and then read its time from another always
block, which Verilator ran after it, so every conversion read an old STOP and ended saturated.
The time is now taken where the edge is awaited.

## Model TDC decks never finished a conversion
The TDC's operating point is not unique: from it the self-reset stayed latched, done never rose
and the rings ran for the whole deck, 80 s a conversion. The decks now hold cal high for the
first 1.5 ns, which clears the TDC, as the tdc bench does.

## Jitter transfer above 0 dB at low frequency
With 40 ps reference tones the model's transfer read 0.7 dB at 20 kHz and fell from there, where
the z-domain loop gives 0.02 dB rising to 0.6 dB near 0.3 MHz. The loop's error at low
frequencies is under one TDC step, and the quantised loop then follows the reference in steps.
The tones are now 100 ps, which brings the mid-band within 0.1 dB of the linear loop; below
about 0.1 MHz the transfer still reads 0.3 to 0.4 dB, the quantiser's own gain.

## DCO MSB frequency check read during the ring's start
At the fast_rc_slow crossing the dco bench read the frequency step at the MSB switch as 0.63 LSB
where the current steps one. Each code's run starts from the operating point, and the frequency
drifts by about 1.4 MHz (near one LSB) over the first few nanoseconds while the bias lines and the
swing settle; twelve cycles from 1.5 ns read steps of 0.6 to 1.5 LSB around fine 128, even at a
1.8 ps step. The twelve cycles now start at 4.5 ns, where neighbouring steps read 0.98 to 1.02 LSB,
and msb_freq_lsb is 0.995 to 1.018 at tt, slow and fast.

## dco bench found no operating point at a crossing
At fast transistors, 125 C and both supplies 5% low, band 6 at fine 0 (and band 5 at 128, the same
currents) found no operating point within ngspice's 100 iterations, through gmin and source
stepping; codes one LSB away converged. The deck allows 1000 iterations.

## DCO tail-current noise over the jitter row
The noise budget put the DCO's noise at 17.4, 13.1 and 19.5 ps in band (tt, slow, fast) against
the specification's 10 ps, with a 1/f³ corner of 1.4 to 2.3 MHz. The tails set the frequency
through the split of each stage's current between input and latch pairs, and their bias lines
ended in 3 by 0.3 um diodes copied 6.7 times into three tails each: their flicker, common to a
line, was half of the flicker at 1 kHz. The diodes are now 18 by 0.6 um at 0.45 of a tail, the
tails 40 by 0.6 um and the PMOS mirrors 2 um long (ratios unchanged). The noise budget then read a
1/f³ corner of 326 kHz and 10.4 ps at tt, 800 kHz and 12.1 ps at fast (schematic, 2026-12-21),
still over 10 ps: white FM at about -79.6 dBc/Hz at 1 MHz gives 8.9 ps of it. The longer tails
raised the whole tuning curve (2.486 GHz at band 0, fine 0, fast, -40 C, over the 2.4 GHz row), so
the ring capacitors went from 45 to 50 fF, which brought it to 2.255 GHz; with them the estimate is
10.41 ps at tt and 12.98 ps at fast.

A second attempt, diodes at 0.9 of a tail and every tail device 0.9 um long, cut the flicker part
at fast from 8.2 to 6.7 ps but raised the white part from 8.9 to 9.6 ps, because the curve rose
further and 3.2 GHz fell to band 0, fine 188, on less current (11.7 ps in all); it was not kept.
At tt the white part's sources at one bias point are the ring pairs (29%), the PMOS mirrors
(24%), the DAC units and keep-alives (15%), the tails (14%) and the line diodes (12%).

## TDC window counters slower than the ring ticks
The first static window counters were Johnson counters of small latches, each bit opened by a
ring tap. A latch took 135 to 210 ps from its tap to its output, more than the 4 to 5 ring events
(170 to 200 ps at the typical corner) between ticks, so each bit saw its input change late, the
delay grew from tick to tick and a tick was lost. The latches were sized up (input stage 1.0/0.6
um, output NOR 1.6/0.5 um) until each settles within about three ring events.

## TDC window opened at the wrong lag
The window g may open only while the fast ring is 0 to 7 events behind: later than that the
first hit is lost, earlier an arbiter can take the fast ring's edge of two laps before. The
window is the equality of two Johnson counters (three ticks a ring period), and that equality
lasts from a fast tick to the next slow tick, a pulse that starts near zero width as the fast
ring closes in. A sticky flag set by the level missed the first pulses and opened after the
rings had met at 0.8 and 1.0 ns; samplers clocked by the fast counter's bit changes read the
slow count about two events old; a flip-flop clocked by the rise of the equality, and then by a
rise that lasts two ring events, opens the window between about -0.5 and 6.5 events behind
over the sweep at the typical corner (tdc bench and runs of five conversions, schematic), a
spread wider than the 7 events that are allowed, so two conversions near 0.6 ns read 30 codes
low. Open: four ticks a period (a narrower pulse range) with latches that settle within three
ring events, or a window that each arbiter qualifies itself.

## TDC stop capture taken again by a later stop
The stop capture sampled the late flag at every rising edge of STOP, so a second STOP edge in a
long conversion cleared the capture and the fast ring stopped without a result. Each capture now
holds itself once set (its input is the OR of its output and the new edge's condition).

## TDC nets named twice in the hand netlist
Two nets of spice/tdc.sp had the same name in two places (the window comparator's e3 and e4 and
the lap counter's enables, later the start delay sd and the start capture's input), which tied
gate outputs together: the window comparator read 0.3 V and never matched. A check that every
net of the level has exactly one driver found both; it is run after each edit of the level.

## TDC cutoff missed by a delay filter
The cutoff compared the lap count with lim and passed the match through a delay filter against
ripple glitches. A ripple counter settles in about 300 ps, longer than a ring lap at the fast
corner, so the true match was as short as the glitches and the filter dropped it (sat_hi came two
laps late). The lap count is now synchronous (it settles in one flip-flop delay) and the match is
sampled five ring events after each tick.

## TDC lap count frozen at the wrong tick
The lap count was first frozen by the hit of a fixed arbiter a few events before the counter's
tick. When that arbiter held the first hit its decision was marginal and slow enough to let one
more tick in. Freezing by the first hit of any arbiter, a gate or two after the window closed,
still missed a tick: a slow edge whose fast edge came before the window closed still hits, up to
four events later, so the last hit could come after the freeze (codes 14 low at 0.41 ns,
typical, and 0.77 ns, fast). The count now freezes about six events after the window closes, so
it holds every tick up to the last hit and at most one more, and the decoder finds the first
hit's lap from the run's length, whatever the latency.

## TDC static gates pushed past the rails by ring clocks
The static periphery still breaks the 1.32 V rule (tdc bench, typical corner, calibration run:
1.449 V, 98 of 2088 devices). The nodes inside series stacks float when the outer device is off
and the inner one turns off: the clock gates of the window counters (a NOR or NAND of a ring tap
and an enable) and the clocked inverters of the counters' latches and flip-flops, whose clock is
a ring tap that keeps toggling while the other input holds the stack off. Each clock edge then
couples the floating node 0.2 to 0.25 V past a rail, most of all in calibration, where the rings
run and the conversion logic is held. Open: transmission-gate clock gates with a clamp, latches
whose internal nodes are always driven by one of two complementary transmission gates, and
resets that do not put a stack in the clock path.

## TDC bench over its time budget
The static TDC has about 2090 sg13_lv devices against 525 of the dynamic one, and each time
point costs about four times as much (about 10 us a device and Newton iteration, 4 to 6
iterations a point at trtol 1). The bench was cut to 16 sweep points, a 1 ns stop, a stop before
the start, two stops past the range, a late and a missing stop, and a 10 ns count window; its
run time is in doc/blocks.md and over the 8 core-minutes of the architecture. Open: fewer devices
in the counters (the two 13-bit calibration counters are a third of them).

## TDC calibration run too short at the slow corner
The calibration run measured the ring periods between the 4th and 16th rising edges of the ring
nodes, and at the slow corner the 16th edge of the slow ring came after the run's 14.5 ns, so the
measure failed and the lap limit was computed from nothing: every conversion ended as sat_hi
after three laps. The periods are now measured between the 3rd and 13th edges.

## DCO noise over the jitter row after degenerating its bias chain
The third attempt on the DCO's noise degenerated the tails' bias chain and doubled the DAC
current. Every PMOS mirror of a and b got an rppd in its source (153 ohm under diodes of 400
fingers, 0.16 V at the top current, the mirrors' in inverse proportion to their fingers), the line
diodes and tails one each for 0.1 V at the largest tail current (247 and 111 ohm, all that the
tails' drains keep at slow and -40 C), and the ibias diode went from 61 to 30 units, so a DAC unit
carries 0.67 uA. The noise budget (schematic, `signoff sim`, 2026-12-21) then read 9.51 ps at tt,
6.65 ps at slow and 10.35 ps at fast, against 10.41 and 12.98 ps before at tt and fast: white FM
8.79, 6.18 and 8.15 ps, flicker FM 3.61, 2.44 and 6.37 ps in band. The fast corner stays over the
specification's 10 ps. There, at one bias point, the white noise came from the ring pairs and
their loads (39%), the PMOS mirrors and their resistors (18%), the line diodes (15%), the tails
(15%) and the DAC (10%), and the flicker at 1 kHz from the line diodes (29%), the bias cell (21%,
half of it its PMOS diode xm4), the tails (20%), the PMOS mirrors (14%) and the DAC (11%). The DCO
drew 0.47 to 0.57 mW more (7.73 mW at fast and -40 C).

It was not kept. On the dco bench at fast and 125 C (schematic, 2026-12-21), where the bias
current is largest, the tuning curve flattened at the high codes: band 9 spanned only 4.65 to 4.89 GHz and the
least band overlap fell to 3.05% against the specification's 3% (5.64% on the committed DCO), the
latch line's PMOS mirrors reached 1.28 V with vcc alone (1.23 V), and the DCO drew 12.6 mW (12.0
mW). The least overlap at slow and 125 C fell from 5.36 to 4.37% as well. The committed DCO already
draws more than its 10 mW budget at fast and 125 C because the bias current rises with
temperature, so neither more degeneration nor more current in the lines or the ring is the way on
without a bias current flatter over temperature; that, and the bias cell's own flicker, are the
next attempt.

## TDC window opened by the fast count's preset
The fast Johnson counter starts at one, its tick at event -4 counted before the stop. The slow
count's first tick reaches its latch about 420 ps after the start (typical corner), and its
equality with that preset passes the comparator about 240 ps later, so a stop up to eleven slow
events behind the start came before the rise and the window opened with the fast ring too far
behind: every arbiter then met the slow ring's edge of the next lap, and stops of 0.61 to 0.81 ns
read code 16 (the filter that took only rises lasting two ring events opened at the same moment,
1.54 ns after every start). Taking the rise of the equality itself, and only once the fast counter
has made its first real tick (jf1 high), opens the window at a lag that grows with the interval
(runs of five conversions, schematic, 2026-12-21: 0.23 to 0.63 ns at the typical corner and 0.22
to 0.72 ns at the slow corner within about 2 LSB of one line). A capture of the stop delayed by
250 ps, tried first, refused the same rise but also opened a 0.38 ns stop too late (10 codes
high). Still open after this fix in those runs: at the typical corner a 0.56 ns conversion read a
lap count of zero after 3.9 ns (its bits otherwise right), and at the slow corner a 0.89 ns stop
opened the window at 6.0 ns, after the rings had met (9 codes high).

## Power-up bench stopped in the npn13G2 model
With every block starting from zero supplies, the power-up transients stopped with "timestep too
small" in an npn13G2 of the driver, div4 or the DCO as vcc rose or the ring started: at 16 and
25 ps steps at the typical corner, at 100 ps with vcc ramping alone, and at 12 ps at the fast
corner (70 ns into the vdd-first run). Gear integration, rshunt, a larger itl4, gmin, abstol,
reltol or a slower vcc ramp did not move it. At 10 ps, or at 12 ps with KLU, it runs through. The
transients now take 10 ps steps and KLU; the dc sweeps keep the default solver, since KLU found
no operating point at vcc = 0 with vdd up.

## Power-up operating point taken from a failed KLU solve
With vdd up and vcc at 0, KLU found no operating point (singular matrix at the converter's bias
node, gmin and source stepping failed), and the transient went on from a wrong one: the divider's
keeper read 1.433 V at time 0, where the default solver finds every node within the rails. One
tohm from every node to ground (`.option rshunt=1e12`, at most 1.3 pA) lets KLU solve it.

## Power-up divider overshoot from long steps
The vdd-alone transient first ran at 100 ps steps, since no bipolar works with vcc at 0. At the
fast corner it reported 1.426 V across a divider device as the converter's bias arrived and
clocked the counter; at 10 ps the same run gives 1.286 V there. Every power-up transient now steps
at 10 ps.

## Power-up transient with a coarse step never started the bias
A first power-up transient given as `tran 100p 200n` took 180 points, about 1 ns each, and the
bias never left its zero state, so the run showed no start-up at all. In ngspice the print step
does not bound the time step; the largest step defaults to a fiftieth of the span. Every
power-up transient now states its largest step.

## Power-up bias start read from ripple and overshoot
The first power-up run at the typical corner reported a bias start of 0.49998 us, the end of its
window. Once the ring and the dividers run, the converter's and the driver's bias outputs carry
more than 10% of ripple, so the last rise through 90% of the final current fell in the ripple at
the end; a later, shorter run ended while the currents still overshot, 50% over their final
value. The start is now the first rise through 90% of the final current of the dc operating point
with both supplies up.

## Power-up dc sweep of vdd stopped at the bias start
At the slow corner a dc sweep of vdd stopped with "timestep too small" at 0.58 to 0.66 V rising
and 0.73 V falling, with vcc at 0 and with vcc up, in finer steps, with KLU, more iterations or a
larger gmin alike. The beta multiplier's start is a fold in vdd, so a continuation in vdd has
nothing to follow across it. vdd is no longer swept in the power-up bench: its slow ramp is the
bias bench's, and the power-up transients ramp it in 10 ns.

## Loop check run passed on signs alone
The check run's locked = 1 rested on the code falling on the 100 ps step and on the logic's own
fine register, averaged over three periods, falling two edges later. A dead filter with the
delta-sigma dithering 194/195 and a TDC gain 8 times low passed that. The check now measures
magnitudes on the analog nets: the code step against the step of the REF-to-DIV interval, the
fine codes at the DCO against the filter's answer to the logged codes, and the interval's
recovery against G·Δ a period for each fine LSB. Behavioural cases with a dithering open loop
and with the filter's, the DCO's or the TDC's gain twice off fail it (tests/test_loop_measure.py).

## Settling run's DCO set to the target
The settling run's behavioural DCO took the target frequency at the preset code, a unit cell of
122 LSB and a divider delay of 0.9 ns at every corner, so the loop started with no frequency
error and its settled offset from the preset (0.02 LSB) proved nothing. The model now takes its
frequency at every code from the band's measured points, fold included, and the chain delay
measured at the corner, and the run closes 0.5 LSB above the lock code that the points give. A
3 LSB start did not lock before the step: the integral part removes a frequency error with a time
constant of α/ρ periods (44 in acquisition, 106 in tracking), and the lock flag needs 64 periods.

## Transistor loop runs started with the DCO at code 0
The bridges of the logic's outputs sit at 0 V in the operating point, so every transistor loop run
started with the DCO's DAC at code 0 and stepped to the preset codes in its first nanoseconds.
The DIV period at a fixed code then drifted from -31 to -19 ps over 20 periods (typical corner),
which biased the probe's offset and the check run's magnitudes. The decks now hold the code inputs
and the divider's modulus at their preset levels in the operating point (.ic), and the logic's
reset codes are the preset; the DIV period settles within three periods.

## Loop presets read the DCO in its start-up
The preset runs counted eight DCO periods from 2 ns, while the ring was still settling: at band 5,
fine 195 (typical corner, DCO alone, codes as DC sources) that read 3201.8 MHz against 3205.6 MHz
at 80 ns. They count from 4.5 ns now (3204.0 MHz); what remains is in the probe's offset. K_DCO
came from the line through fine 160 and 224, 12% under the slope near fine 195; two codes 8 LSB
either side of the lock code now give it.

## Loop check run counted DCO periods through an ideal probe
The logic counted DCO periods from an ideal voltage-controlled source across the DCO's outputs,
fed to a bridge. The transistor decks now write the DCO's outputs (wrdata) and the bench counts
the rising zero crossings of their difference between DIV's rising edges.

## Loop bench past CI's time with the static TDC
In the CI run of 2026-12-21 the loop bench had not finished at tt after 80 minutes. The static
TDC has about 2090 sg13_lv devices and each Newton iteration evaluates all of them (about 24 ms
an iteration at tt); the settling run with refrx and the TDC on transistors took 55 s a REF
period and needed 82 of them for the lock flag's 64, and the whole transistor deck about 130 s a
period for a 4-period probe and 14 check periods, about two hours a corner. The settling run now
takes the TDC behavioural as well (benches/loop_tdc_model.sv, the step measured at the corner)
and runs in seconds; the transistor TDC's interval at the target comes from a three-conversion
transfer run; the probe gave way to a DCO run alone and the whole deck's first 14 ns; the loop
closes on REF's second edge, so the check run has 12 edges and ends 2 ns after the last.

## Loop check start taken from the DCO run's first DIV edge
The check run's DIV edges were predicted from the whole deck's first DIV edge and the DCO run's
periods, with the DCO run's first edge required within half a DCO period of the whole deck's. At
tt they came at 2.129 and 1.791 ns: the divider's state at the start is not the same in the two
decks, and at the fast corner its first count can be short. The prediction now starts from the
whole deck's second DIV edge (a 14 ns start probe) and the DCO run's periods from its second.

## Loop TDC transfer run read code 0
The first transfer run placed DIV 552 ps after the received REF (the receiver's delay guessed,
the DCO model's 62 ps path to the analog net left out), and every conversion read code 0. The
TDC raised done while its lap count was still rippling from 7 to 8: lap read 00000 at done's
rise and 01000 11 ps later, so the capture held lap 0 and the decoder's event count fell below
zero (typical corner, transfer deck, 2026-12-21). At the target's interval, about 500 ps, the
same TDC read 36, 38 and 38. The transfer run now places DIV with the receiver's delay less the
model's path (45 ps at tt), and a reading more than 150 ps off the target's code times the step
is counted as a misconversion and left out. The race between done and the lap count is the
TDC's; it remains open there.

## Loop check run closed on the TDC's sat_lo
With the close's write completing on REF's first edge, the check run's loop closed on the second
line, whose conversion read sat_lo (code 0) at tt and slow: DIV's first edge comes before any
START in the whole deck, and the TDC holds that STOP until the next START. The filter took the
saturated error and kicked the fine code 10 LSB (typical corner, 2026-12-21), and the closed line
failed the check's start in lock. The write now takes REF's first edge for its setup cycle and
completes on the second, so the loop closes on the third edge, past that conversion.

## Model ramp stopped at a lost lock
The ramp treated a period without a DIV edge near REF as a failed simulation, so when the loop
lost lock in the ramp (typical corner, 2026-12-21) the bench exited 1 and printed no model row at
all. A lost lock is a result: ramp_lol counts it, ramp_phase_ps is printed as the half period, a
bound, with the temperature at which lock fell, and every figure is printed as it is made, so a
later failure keeps the earlier rows.

## Lock lost in the ramp at the MSB switch of a new band
In the model's ramp at 2.8 GHz the logic measures the residual at the MSB switch once, on the
handover cell of the band it starts in, and keeps it after a band move. With the model's seeded
cell mismatch (σ 1.6 LSB, seed 1) band 3's cell reads −2.24 LSB and band 4's is +1.28 LSB: when
the fine code later reaches the MSB switch of band 4 the DCO steps by about 4.3 LSB where 1 is
due, the phase swings by 700 ps and lock falls at 98 C (model bench, typical corner, 2026-12-21;
at the slow corner at 122 C in band 7). The same ramp with every cell at the measured weight
holds lock within 34 ps. The fix is the logic's: measure the residual again after a band move, or
once for each band's handover cell at start-up. Open; the ramp rows stay in signoff/pending.

## Model TDC line tilted by a miscounted lap
At the slow corner the static TDC's sweep read code 70 at 874 ps, where the others' line gives 55
(one lap of 14 codes too many), and the least-squares line through five conversions gave a step
of 10.26 ps against the rings' 15.22 ps. The logic calibrates by the rings, so its G measurement
came out 1.5 times its estimate and every start ended in cal_fail, cause 4. The model now takes
the step from the ring periods, as the logic does, the offset as the median over the sweep's
conversions and the miscounted lap as the INL of its code; the sweep's own step is printed as a
check. The lap miscount itself is the TDC's.

## Model TDC conversion longer than a period
With the TDC's line fixed, done at the lap limit came 10.1 ns after START at the slow corner with
the reset lap limit of 14, so the next START came mid-conversion and the TDC model stopped the
run before the sequencer had set the lap limit (11). The transistor TDC is as slow there (8.43 ns
at 11 laps in the sweep). The model now drops and counts such a START and stops the run only if
it happens with the loop closed; the logic's own bench keeps the stop at once.

## Noise budget without an operating point at the slow corner
Inside the model bench at the slow corner (2026-12-21) the DCO's first held-node noise deck, at
band 9 fine 180, found no operating point: a singular matrix at the internal base and collector
of a ring transistor whose terminals sit between held nodes. Every model row was lost with it,
since the bench exits 1 when a simulation fails. The decks now tie every node to ground through
1 Tohm (.option rshunt), which moved a deck that solved without it (typical corner, band 5) by
under 1 ppm.

## Model ring periods past the deck's end
After the TDC's calibration counters took back their reset inverter, the slow counter's first
bit rose first 4.5 ns after cal at the slow corner and −40 C, and its fifth rise (12.8 ns) fell
past the ring deck's 12 ns, so the measure failed and the bench with it. The ring decks now run
18 ns.

## Model TDC sweep stopped at bits still moving at done
At the fast corner (2026-12-21) one conversion of the sweep, at 540 ps, read its raw bits at
mid level as done rose, and the bench stopped on it as on a garbled measure. It is the TDC's
result, not the measure's: the conversion is now left out of the line and named.

## TDC window, lap count and cutoff, third attempt
The second attempt's window (Johnson counters of latches ticked three times a ring period, opened
at the rise of their equality) still opened at the wrong lag: the equality is a pulse that shrinks
to nothing as the fast ring closes in, and a latch took three to five ring events to follow its
tick. Short decks of the tdc bench's stimulus (schematic, 2026-12-21) found four more faults
behind the misread and missing conversions. The cutoff's match of the lap count and lim was
sampled five events after each tick, before the count had settled, and the count's parity bit
changed five gates before the other bits, so an even count was visible for 190 ps at the
typical corner, less than the comparator's delay: a missing stop's conversion never ended at the
typical and fast corners and ended three laps late (8.5 ns) at the slow corner. At the slow
corner done came before the frozen count had settled (a code 14 low), and the self-reset took
2.7 to 3.5 ns after done, so a late conversion's reset ran into the next start. And the window
closed about 620 ps after the first hit at the slow corner, which made runs of 11 to 14 hits (a
run of 14 has no first hit).

The window now counts whole ring periods on edge flip-flops (4-bit Johnson counters, the slow one
ticked at event 4, the fast one at event 0), and at each fast lap tick (both edges of fc0, two
gates late) one flip-flop samples their equality, true while the fast ring is about -3 to 10
events behind, and another samples the slow ring's tap sc0, in phase while it is 0 to 7 events
behind modulo a period; both true set the window, so no pulse is caught and no count is compared
while it moves. The lap count's parity bit passes five gates so that the bits change nearly
together, the pins are buffered, and the match is sampled about fourteen gates after each tick.
Done waits for the frozen count after a hit and falls three gates after the kill; the hit tree,
the hit latch's pull-up and the reset buffer were sized for both edges. Faults of this attempt's
own drafts: an inverter of 0.3/0.6 um driving four flip-flop clocks never finished an edge at the
fast ring's rate; the counts' comparator took 400 ps at the slow corner, which moved the slow
count's tick from event 8 to event 4; a cutoff sampled nine gates after the tick sampled before
the match had settled at the slow corner (the late stop's conversion never ended); and a line
deleted inside the calibration counter's subcircuit left its clock gate's reset floating (counts
of zero), found by a check of every subcircuit's nets.

On the tdc bench (`signoff sim` at tt, slow and fast, schematic, 2026-12-21) this attempt meets
every row at the typical corner, and step, INL, calibration and count at the slow corner. Still
open at the slow corner: the cutoff missed the lim-th lap twice in the bench, so a late stop's
conversion never ended and a 1.26 ns stop read a code instead of sat_hi, while a short deck of a
missing stop caught it (the match valid from 0.55 to 1.06 ns after the latch's edge, sampled at
0.73 ns) and still ended at 8.2 ns, since each small gate there takes 60 to 100 ps and the
sampler, the flag and the done chain add about 1 ns. A sample four gates later (run B in
doc/blocks.md) missed it at the fast corner too, so the level keeps the ten-gate sample. The next
attempt takes the cutoff from the ring (a sample at a fixed ring event after the tick, and a
faster sampler and flag). At the fast
corner the stop 33 ps after the start read 2 codes below the line of the others (INL 1.6 LSB in
the run before the last): its hit falls in the rings' first events, whose delays differ from the
running ring's, and the stop path's offset cannot grow without losing range under the logic's
lap limit.

## Model DCO past its measured curve at the top code
At the slow corner (2026-12-21, 11:40) the loop, with a TDC whose sweep read 4.2 ps a code at that
hour, drove the DCO to its top code, where the seeded cells' sum (n = 1404.1) lay past the curve
tabled on the nominal cell, and the model stopped every run. The curve's end segments now carry
on for 16 LSB, three standard deviations of the ten cells' mismatch; beyond that it still stops.

## Logic bench left on the DCO model's old parameter file
The DCO model came to take each cell's weight at both temperature ends (weights_cold and
weights_hot), and the model bench wrote the new file, but the logic bench still wrote one weights
line and read a weight array that the model no longer had; in the CI run of 2026-12-21 it failed
to compile, so logic_bench, logic_cases, logic_reset and the band-move fault gave nothing. The
logic bench now writes both lines (its cells do not move with temperature) and reads the current
through the model's own function, and passes its 17 cases. A change to a model's file is run
through every bench that reads it before it lands.

## Noise budget without an operating point under the model fault
In the CI run of commit 428bd9f (2026-12-21) the fault dco_cell_short (a DCO band cell drawn 24
units short) was not caught: at the slow corner the patched DCO's locked code moved to band 9,
fine 187, and there the noise deck's operating point with the ring nodes held at bias point 6
failed (gmin stepping, source stepping and the transient start all failed, at singular internal
nodes of an npn13G2). The model bench exits non-zero when a simulation fails, so lock_28 had no
value at slow and signoff counted no pass turned to fail. The noise decks now take 2000 Newton
iterations and 50 gmin steps for their operating point; the patched point solves (noise budget
rerun by hand on that corner's folder, 2026-12-21 16:50), and the clean slow corner's points 3
and 6 give the same noise to within 1e-8.

## Band residual measured in lock: the loop crossed the switch during its own measurement
The first form of the in-lock residual measurement (review case S1) ran the start-up measurement
unchanged once the loop came within 2.5 LSB of an unmeasured band's switch. In tb/test_drift,
with band 7's cell 3.6 LSB above band 6's and a ramp five times the specification's, the
proportional kicks of the closed periods between blocks pushed the quantiser across the switch
on the stale residual, and the dither hunted (135 ps); the same measurement started on the band
move itself counted the band as unmeasured for one more period and ran twice. The switch of an
unmeasured band is now a wall (the side in use kept, its last code a rail), a move sets the side
explicitly, and the sequencer waits for its own mark. A second form ran the four blocks of a group
back to back to save time: in the loop model at tt the staircases of the two B blocks added up
(66 ps; the ramp alone, by hand, on the parameters of the model bench's tt run of 2026-12-21 16:36). Blocks now take 14 closed periods each, the
needed code is taken afresh for each group (a step of y inside a group biased r by 0.4 LSB),
and the measurement starts 1.75 LSB from the switch (44.7 ps at 2 LSB, 38.0 ps at 1.75 LSB, the same ramp at tt).

## Model TDC sweep in decks: a deck's first point lost to its arming conversion
Split into two decks run at once, each with its own clear and arming conversion, the sweep read the
missing STOP's check (the second deck's first point) as giving no done, where the whole sweep had
read done 6.24 ns after START. The model's rule for a missing STOP turned from done to none, and
bw_2mhz at tt moved from 1.94229 to 1.94293 MHz. The arming conversion, the first after the clear,
holds done high until 6.6 ns after its START (done at 5.5 ns, high for 1.1 ns, at tt). The next
START comes 6 ns after it, so the next conversion gives no done. In the whole sweep that is the
first point (base + 150 ps), which the tt runs leave out as giving no done. Each deck after the
first now leads in with the sweep's point before its first, and the lead-in's rows are dropped. The
figures are then those of the whole sweep, but for tdc_offset_ps in its sixth digit.

## Loop mode of the model bench: the transistor runs' files beside the model's
The loop mode ran benches/loop.py's transistor runs in the model's run folder. Before commit
d622470 they wrote the DCO's waveform there as dco.txt, the name of the DCO model's parameter file,
which the model's step then reads. This was found in the code; the mode had not run. The transistor
runs now work in the run folder's loop/, beside the model's block measurements.

## Driver swing under 300 mVppd in the cold
At the crossing corner slow_cold (slow devices, -40 C, low supplies) the driver bench gave a
swing of 238.8 mVppd against the specification's 300, and fast_rc_slow kept 309.1. The whole output
tail was a copy of the bias current, which the beta multiplier makes proportional to absolute
temperature (13.7 uA at slow_cold against 20.5 uA at tt), so the swing followed the bias cell into
the cold. A larger ratio alone would have needed 40% more current at every corner and would have
saturated the output pair at fast_hot_low. Three quarters of the output tail now come from a
V_BE/R source inside the driver, which rises in the cold as the bias current falls. slow_cold gives
354.0 mVppd, and the swing over the seven corners lies between 354.0 and 470.9 mVppd (driver bench,
commit e17a08c). The driver draws 1.27 mW more at tt.

## The check run's recovery lost to the time step's period-to-period error
At the slow corner the loop bench's check run moved the REF-to-DIV interval back 4.03 ps where
its fine codes gave 25.04 (CI runs of 2026-12-21 from 12:43 and 18:08; lock_corners 0 there).
The DAC received the logged codes and its nodes followed them, the bias and supplies held, and
every DIV period counted 32; the DCO's simulated frequency did not follow its code. At a 16 ps
largest step ngspice accepted steps of 7.85 to 16 ps in a pattern that changed from period to
period, and the transistor DCO's frequency moved with the pattern by about -20 MHz per ps of
mean step: up to 3.7 MHz (3.3 fine LSB) between 5 ns windows at a held code in the whole deck,
against the 2.25 LSB correction under test (whole deck with the loop open, 16 ps against 8 ps,
and the DCO alone driven with the check run's own code sequence: 15.5 ps short of the check's
formula at 16 ps, 2.8 ps at 8 ps; hand-run decks from the bench's slow run, 2026-12-21 from
22:00, schematic). Fix: every loop deck with the DCO on transistors runs at a largest step under the error
control's own choice, so that the step is uniform (8 ps first, 6 ps since: the next note); the whole deck took 3% fewer
Newton iterations there. The check's printed check_lock_code was also the recovery's own
estimate, which overwrote the DCO run's; the recovery's is now check_recovery_lock_code.

## The slow corner's check run stopped by a time step too small at 8 ps
With the 8 ps largest step, the loop bench's check run at slow stopped at 66.46 ns: "Timestep too
small ... trouble with xpll.xdco.xq6" (one of the DCO's npn13G2, VBIC), at a breakpoint where
the logic's bridges move the fine code (`signoff sim signoff/firmlock.toml loop --corner slow`,
2026-12-21 from 23:24, commit 81d8a58, schematic). The same deck cut at 75 ns (copies of the run's
deck, 2026-12-21 from 23:46): with reltol 2e-3 it stopped at the same time; with Gear
integration it ran on, but the conversion on the step's REF edge read sat_lo (code 0) and the
fine code jumped to 182; with a 10 ps step it ran on and converted, but at tt a preset deck of the
DCO at 10 ps found no transient operating point ("Transient op failed, timestep too small",
`signoff sim ... loop --corner tt`, from 23:55). The bench keeps 8 ps, with which tt and fast run
through and lock; at slow the bench fails in its check run, and lock_corners and model_agreement
have no value there (signoff/pending). Not fixed yet: a smaller step (5 or 6 ps, which the DCO
alone takes without this failure and with uniform steps) at the cost of about a third more time
points is the next attempt, or softer code edges from the bridges.
Fixed: the loop's decks with the DCO on transistors run at a 6 ps largest step. The bench ran
through at slow and tt with it (`signoff sim signoff/firmlock.toml loop --corner C`, 2026-12-22
from 01:06, commit a8c6486 with the step at 6 ps, schematic), and both locked, slow's check with code step −8 against −6.51, correction −2.75 against −2.62 LSB and
recovery 18.5 against 27.1 ps; the check run took 15.7 minutes at tt, against 13.5 at 16 ps.

## The model's comparison started off its own lock
model_err_pct read 32.30 / 61.42 / 33.20% at tt / slow / fast (CI run of 2026-12-22 from 01:29,
model against schematic), the model moving back after the reference step about twice as fast as
the transistors. Cause: the model was placed at the transistor run's REF-to-DIV interval on the
edge where the loop closed, four periods before the step. Its TDC, swept with a 60 ps STOP edge from
500 ohm, reads 3 to 4 codes lower than the transistor TDC in the loop deck at the same interval (32
against 36 at 501.5 ps at tt), so it closed 3 codes under its target, was still moving back when
the step came and answered from a 9-code error where the transistors had 5 to 6. Fix: the model
steps from its own settled state (DIV in the middle of its TDC's target bin, 40 periods in lock
before the step), as finding R10 of the design review of the plan asks; and its TDC is swept over
the loop's codes (the sweep had taken five codes placed by a fixed 100 ps receiver, which at slow
missed them by up to 9), with a conversion read as STOP before START left out. Replayed on the CI
run's saved states (2026-12-22 from 03:47, commit 83f3fac): 14.36 / 46.06 / 0.00%. At slow the
rest lay in the transistors' check run, which started 3 codes over its target; the next note
mends that, after which the comparison read 14.36 / 15.35 / 26.56% (CI run of 2026-12-22 from
05:33; fast open, doc/loop.md, The model's comparison).

## The check run started off its target (the transfer run's DIV edge)
The check run starts with DIV where the TDC transfer run read the target, but before its step it
read 36 for a target of 35 at tt and 36 for 33 at slow, 0 codes off at fast (CI run of 2026-12-22
from 01:29, schematic), so the transistors' e before the step was not settled and their answer to
it was compared from the wrong place. Cause: the transfer run's DIV came from the DCO model through
the logic's 50 ps bridge, while the divider's own DIV rises in 180 / 265 / 118 ps from 20 to 80%
at tt / slow / fast in the whole deck; the TDC reads the slower edge later at the same vdd/2
crossing. First fix (commit 1c26d98): the transfer run's DIV ramp from the DCO run's DIV edge.
That deck loads DIV with 40 fF, against about 16 fF in the loop (12 fF of wire and the STOP
capture's clock), and its edge, 332 / 510 / 206 ps, was two to three times too slow: the
transfer runs read 40 to 42 codes for targets of 35, 33 and 38 (loop bench runs of 2026-12-22 from
04:15, cut off). Second fix (commit 61ca9b0): the rise measured on the whole deck's own second DIV
edge in the start probe, which now runs before the transfer run. Its check runs read 35 for 35 at
tt, 32 for 33 at slow (the slow TDC reads codes in pairs) and 38 for 38 at fast before the step,
but the settling run, whose DIV took the same ramp, no longer locked (error tail 28.7 ps at tt,
15.4 at slow, loop bench runs from 04:32): its TDC model reads the bridges' digital edges, and a
300 to 440 ps ramp crossed at a 100 ps largest step jittered its codes by up to 3. Fix (commit
df84c63): the divider's edge for the transfer run only.

## The TDC core's layout drawn over its previous run
The first DRC of the drawn core after a change of its row plan found thick-oxide, buried-layer and
3.3 V gate rules broken over the upper rows (signoff run --only drc,lvs on the core's GDS,
2026-12-22, extracted layout), and the .mag held varactors. Cause: layout/tdc_core.py ran Magic in
build/layout, where `load tdc_core` opened the previous run's tdc_core.mag and the new paint went
over the old; poly of the new plan over the old well tap became varactors, which the kit's GDS
output draws with ThickGateOx and nBuLay. Fix: the script deletes the old .mag and GDS before
Magic runs; the next DRC found no violation and LVS matched 471 devices and 34 ports (same day,
about 16:05, on a configuration in build/ only).

## TDC core: ring nodes between two shields
The first redraw of the ring nodes (each node one Metal3 run over its own row) put a vss shield
400 nm from each side of both node tracks, and each slow-ring node extracted at 9.4 fF of wiring
(capacitance only, Magic, 2026-12-22), most of it to the shields. Cause: a shield that close adds
more to the node than the neighbour it replaces. Fix: the right- and left-running nodes 1.2 um
either side of the gate pads and one shield between them, 1 um from each: 5.7 to 5.8 fF on the
slow nodes, 7.0 fF on the fast ones (8.2 fF on f0, the start NAND's output columns), and 0.3 to
0.5 fF between consecutive fast nodes, through the stage's own gate and output.

## TDC core: arbiter outputs on long Metal3
With the ring rows' Metal3 taken by the nodes, the arbiters' outputs were first run out to the
block's right edge on their channel tracks, 9 to 43 fF each, which slows the hit latches; the
converter on that extraction read runs of 12 hits with holes in them and codes off their line
(tdc bench, tt, 2026-12-22 from 21:45, extracted: range 0.914 ns, INL 4.68 LSB). Fix: the outputs
cross their ring row on Metal4 to the near edge again (7 fF each); each crossing adds about
0.1 fF to the node beneath. That alone did not mend the converter (the next note).

## TDC core: taps routed by first fit
The channel router of the first drawing gave each net the first free track and the nearest free
Metal4 column, so every tap reached its arbiter by another path: slow taps 15 to 21 fF, fast ones
11 to 14 fF, the slow tap's delay over the fast one's 11 to 50 ps depending on the position
(free-running rings, extracted, tt), against a step of 12.6 ps. In the converter all fourteen
arbiters hit in 12 of the 13 conversions of the sweep (tdc bench, tt, 2026-12-22 from 21:58,
extracted, the outputs on Metal4), and hits came out of event order. The arbiters' own nets, routed through the
channel as well, carried 4 to 10 fF each. Cause: no two columns were routed alike. Fix: a column
holds one position's two stages and its two arbiters and is routed the same in every column
(mirrored with its stages): each kind of net has its own channel track and Metal4 column, the
falling-edge arbiters sit in the slow ring's channel and the rising-edge ones in the fast
ring's, and the arbiters' own nets run on Metal3 over their row. Taps are now 7.1 to 9.7 fF,
equal within 0.3 fF from column to column, the arbiters' nets 1.9 to 3.4 fF, and g 49 fF where
it had been 104 (g and rb had run on neighbouring tracks and shared 41 fF).

## TDC: runs of fourteen hits on the extracted core
With the taps alike, the extracted core's codes lay on their line, but a conversion's run of hits
held 12 to 14 arbiters, and one of 13 conversions at tt and two at slow had all fourteen, which
the decoder cannot read (tdc bench, 2026-12-22 from 22:35, extracted: range 0.194 ns at tt).
The schematic without wire loads already ran 10 to 12 hits. Cause: from the first hit to g down
took 358 ps at tt, six to seven slow-ring events, and grants already given still set hits for
about 160 ps after g fell: the hit tree's PMOS pull-ups and g's driver were sized for 40 fF,
where the extracted g carries about 85 fF. Fix: the hit tree's nor gates at 1 um NMOS, its nand
pull-ups at 2 um, the block nor at 2 um NMOS, the window gate's pull-up at 4 um and g's driver
at 5/10 um: 256 ps from the first hit to g down (short deck, tt, extracted).

## Model TDC three bins wide at one code
On the extracted core the model bench's sweep points in the upper or lower sixth of their bins
read the neighbouring code near the loop's target at every corner, and each such point set its
whole bin's INL to one code: at fast code 43 took three bins and 44 none, and ramp_phase read
50.74 ps against 50; at slow no bin read the target, 38, and the loop bench's comparison stopped
(CI run of 2026-12-23 from 00:09, model on the extracted core). Cause: the core's DNL of up to
0.32 LSB moves a transition a sixth of a step, which the table of whole codes turned into a
whole bin. Fix: such a point sets no INL unless it reads two codes or more off (model/measure.py,
tests/test_model_measure.py).

## tdc bench's conversion time blind to a hang at other stops
On the extracted core at slow the stop before the start and the stop at 1.256 ns never ended,
yet conv_ns read 7.905 ns, inside its row (tdc bench, 2026-12-22 from 23:17, extracted). Cause:
benches/tdc_post.py took the conversion time from the 1 ns stop, the first late stop and the
missing stop only, and counted periods without one done over the fine sweep alone. Fix: a period
without its done at any stop makes the conversion time infinite (no value), and the bench prints
how many such periods it saw (periods_without_done); tests/test_tdc_post.py plants both cases.

## Logic flow: the TDC decoder in its 2 ns window
In the first run of the logic's OpenROAD flow (flow/ as in commit e3f082e but TNS_END_PERCENT
100, 2026-12-23 from 04:31, NUM_CORES 4) the path from done's holding registers through tdc_decode and
phase_error to the REF sampling registers took about 17.8 ns at slow with the 5% derate against
its 2 ns: slack −15.78 ns after placement, −14.59 ns after the clock tree. Cause: the decoder's
loops over the fourteen arbiter bits carry a running count from bit to bit, and its division by
14 follows, which synthesis leaves as a chain of about 130 gates. Fix: a parallel decoder, then
moved behind the REF sample with the loop's latency unchanged (the two notes below).

## Logic flow: filter and calibration paths over a REF period at slow
The same run left 421 endpoints past their 10 ns at slow with the derate after placement:
filter.carry −6.86 ns (the loop filter's products and sum), gain_measure.divider.remainder
−6.57 ns, the APB read mux to prdata −2.43 ns against 3.5 ns budgets each side, step_measure's
sums −0.78 ns. Cause: the RTL computes each in one REF period in one combinational block. Fix:
the dividers, step_measure's sums and the APB read path are mended in the notes below; the
filter's path stays open (its rows, not kept, below), since the clocks stay as the
specification states.

## Logic flow: setup repair without end
With TNS_END_PERCENT = 100 the flow's repair after the clock tree worked on all 626 failing
endpoints for more than 12 minutes without moving the worst slack (−14.59 ns). Cause: the misses
are tens of gates deep, beyond sizing and buffering. Fix: TNS_END_PERCENT = 5 (flow/config.mk),
the worst 5% of endpoints; hold repair is untouched.

## Logic flow: the TDC decoder made parallel
The flow run of 2026-12-23 from 04:31 found the decoder between done's holding registers and the
REF sample about 21 ns deep at slow. Cause: run lengths counted bit by bit, then a division by 14.
Fix: tdc_decode finds every run bound at once (the 14 windows of each length), picks the first
longest start with a one-hot priority, and forms each start's three results beside that choice,
since the division by 14 reduces to a quotient of 0, 1 or 2 over lap / 2. About 5.1 ns from done
to the sample at slow (yosys and OpenSTA, logic only); the 2 ns crossing itself stays open.

## Logic flow: step_measure's sums behind the step's product
The flow run of 2026-12-23 from 04:31 had sum_slow, sum_fast and windows about 1.1 to 1.4 ns
late at slow. Cause: FINISH's decision, which clears them, waited on the period difference, its
product by 4681 and the step's range compares. Fix: the difference is registered a clock ahead
from DIVIDE_FAST's last quotient (FINISH follows only that clock), and FINISH checks the step's
range as the difference's range; the product feeds the step register alone.

## Logic flow: the decoder moved behind the REF sample
Even parallel, the decoder took about 5 ns from done's holding registers to the REF sample at
slow, against the crossing's 2 ns. Cause: the decoder sat inside the crossing. Fix: tdc_capture
samples the held bits, their toggle and the target at the REF edge and decodes after the sample,
in REF's own period; the outputs equal the former ones on every edge (yosys miter of the REF
part, sat -tempinduct from reset; three planted slips fail it), so the loop's latency is
unchanged. The decoder's time now adds to every path that takes the code in that period: after
placement in a flow run of 2026-12-23 (from 05:13, working tree with the filter's rows in
progress) the worst was −3.22 ns, from the sample through the decoder into filter.carry.

## Logic flow: the APB read between paddr and prdata
The flow run of 2026-12-23 from 04:31 had prdata −2.43 ns at slow after placement (about −2 ns in
yosys and OpenSTA, logic only): paddr arrives 3.5 ns into the period and prdata leaves 3.5 ns
before its end, and the read mux lay between them, behind the fields formed on the way (KDCO's
product, lock_window's target × 82 / 1024, the clamps). Cause: a read formed combinationally in
the access phase. Fix: regs registers the read data and PSLVERR at the setup phase (paddr and
pwrite hold into the access phase) and drives them in the access phase, zero otherwise; the ports
are a flop's clock to output (+6.2 ns), the read path ends at that flop (+1.2 to +1.5 ns,
KDCO's product the longest). PSLVERR is unchanged on every edge; the read-backs that move (STATUS, its W1C LOL
included, BAND to COUNTS) now read their value at the setup phase's edge, one REF period older;
the RW registers read as before. Proven: the rest of regs equal to the old one (equiv_make,
equiv_simple and equiv_induct -seq 5), and under a cycle-accurate APB master each access phase's
prdata equal to the old one's at the setup phase (sat -tempinduct).

## Logic flow: the dividers' two restoring steps a clock
The flow run of 2026-12-23 from 04:31 had gain_measure.divider about −10 ns at slow,
step_measure.divider −5 to −7 ns and gains.divider −1 to −2 ns (−11.0, −5.3 and −0.7 ns in yosys
and OpenSTA, logic only). Cause: each clock took two restoring steps in series, each a full
subtract, behind divisors formed combinationally (sat(7 step), gain × groups × block weight).
Fix: one radix-4 step a clock against d, 2d and 3d at once, with the same bits and remainder as
the two steps from any remainder (the second bit from the signs of s − 2d and s − 3d); the
divisor and 3d are latched at start where the divisor holds while busy (step_measure, search,
gains: +1.9, +6.0 and +3.4 ns). gain_measure keeps its divisor live, since after a cancel a start
can take the done of a division whose divisor changed with the state; it is at −4.0 ns, its
path the divisor's product into the subtracts.

## Logic flow: repair after global routing without end
A flow run of 2026-12-23 from 05:36 (commit 40a7214, NUM_CORES 2) spent over 1000 passes of the
repair after global routing at an unchanged worst slack of −7.59 ns (filter.carry). Cause: as
after the tree, the misses are tens of gates deep. Fix: SKIP_INCREMENTAL_REPAIR = 1
(flow/config.mk); the repair after the clock tree stays.

## Logic flow: the loop filter's products as rows, not kept
The filter's path from the TDC's code through code_used * proportional, the sums, the fit
compares and carry = wanted − level takes about 8 ns at slow, after the decoder's 5 ns. A
rewrite with the gains' multiples 0 to 7 formed from the gain registers, one row for each
radix-8 digit of the code, carry-save sums and the held terms (base, offsets, carry, residual)
joined at 16 times their scale, shortened those paths by 2.4 to 3.8 ns (yosys and OpenSTA, logic
only) and matched the committed filter over 400,000 random cycles in Icarus, but yosys's SAT
could not prove the rows equal to the products (undecided after 300 s even for one code value,
and after 20 minutes in equiv_induct), and ABC's dsec was undecided after 10 minutes. Cause of
the miss: the code arrives late and the filter multiplies it in the same period. Not kept, since
an unproven rewrite of the loop's arithmetic would need every loop row run again; a proof with a
multiplier-aware checker (ABC's &acec) or by a chain of small steps comes first.

## Logic flow: gain_measure's sums behind the late code
The flow run of 2026-12-23 from 05:13 had the paths from the TDC's code into gain_measure's sums
(slope_sum, slope_difference, group_sum, first, second) at −1.7 to −2.6 ns after placement
(−4.1 to −2.4 ns in yosys and OpenSTA, logic only). Cause: the code arrives about 5 ns into the
period, after the decoder, and each sum took weight × code as a product and then full-width
adds. Fix: the weight's radix-4 digits pick 0, ±c or ±2c a row (negations' ones added to the
early sum), the rows and the sum's low 13 bits are carry-save added, and the short add's carry
picks the sum's high part less one, as it is or plus one. Logic only: first −0.35, second −0.50,
slope_sum −0.41, slope_difference −0.46, group_sum −2.05 ns, so group_sum's four rows still
miss. The divisor register (products from the next state's values) gained about 1 ns on
gain_measure.divider (found from 04:31) but was not kept: its proof did not finish in time.

## TDC INL at tt taken as met from the sweep's stops
The tdc bench's sweep (12 stops 80 ps apart) read the row as met at tt on the extracted core,
and the results table, the datasheet and the pending list gave that reading as tt's figure. A
one-conversion run at tt outside the benches (extracted core with the receiver and periphery
schematic, the stop from an inverter sized as div678's output stage through DIV's wire, the
logic's lap limit, decoded by rtl/tdc_decode.sv), with stops 10 ps apart near 0.62 ns after REF,
read the middle stop one lap low, its lap count one short, so the codes are not monotonic in a
window narrower than the sweep's step that lies between two of its stops. Cause: the lap count's
freeze (review table, M1), as at slow; the sweep's spacing (M5) passes it by. Fix: none yet; the
documents say the row fails at tt and the row stays in signoff/pending.

## Bandwidth figures stated for the reset state
The datasheet marked BANDWIDTH 1 as the reset value beside the 2 MHz setting's measured bandwidth
and peaking, but the model bench writes CONTROL.STEP_TRACK clear before it measures, and only
the model's manual said so. In the reset state STEP_TRACK is set and the loop coasts about 48
periods in every 1024 while the step is measured again, so a reference tone's transfer reads
lower. Cause: the bench's condition was not carried into the documents. Fix: the datasheet and
the results table say the figures are taken with STEP_TRACK clear and that the measured
bandwidth lies lower with the reset state's step re-measurement.

## CI past its 120 minutes with the flow bench
Two whole CI runs of 2026-12-23 (from 21:15 on a clean clone of b7de301, and from 23:29 on one of
f2a61bd) took 125.6 and 126.5 minutes, 674.6 and 868.4 minutes of user time; the second also
failed its logic rows, since the logic bench had not finished after its 15 minutes. The same
code's run from 06:58 had taken 80.8 minutes. Cause: the flow bench (153 core-minutes in a run
of 2026-12-24 from 03:52 at PLACE_DENSITY 0.40, 105 of them in the detailed route and its pin
access, more at the committed 0.60) was the run's longest chain, and the machine was so
loaded that its stages ran 4 to 5 times slower than alone (synthesis 4:14 against 0:53, global
placement 8:58 against 1:56); the logic bench, its 17 runs one at a time, went from 4.3 minutes
alone to 14.5 beside the others; the loop and model benches each measured the same blocks at
each corner, and the fault dco_cell_short measured the TDC again at each. Fix: the logic bench
runs three at a time; the blocks are measured once a corner for both benches and the TDC's runs
kept for the fault (doc/model.md, Block measurements); the flow's repair after the clock tree
stops at 200 iterations (next note); every time-out of signoff/firmlock.toml is doubled
(patience 2), since the loop bench at fast had taken 68.7 of its 75 minutes.

## The flow at a thread a core
A CI run of 2026-12-24 from 04:56 (clean clone of ec0100f) ran the flow with 8 threads, to give
the run's longest chain more of a loaded machine. Its global placement then took 779 s of CPU
time (424 s at 4 threads in the run from 23:29) and its global route 1047 s (845 s), in about
the same wall time, and the loop's transistor runs went slower beside it: at 68 minutes the
check run at fast had 9 of its 13 periods, and the run was stopped. Cause: the extra threads
spent CPU time waiting, and took it from the single-threaded simulations. Fix: 4 threads again.

## Logic flow: the repair after the clock tree bounded
After the clock tree the setup repair worked about 1000 iterations on the worst 5% of endpoints:
the worst slack went from −6.82 to −6.43 ns in the first 100 and to −6.23 ns in the rest, 7.5
minutes of a lightly loaded machine (run of 2026-12-24 from 03:52 on the tree of commit be63934,
4 threads). Cause: the misses are tens of gates deep, as in the notes above. Fix: repair_timing
stops at 200 iterations (flow/post_cts.tcl): −6.33 ns and the same hold result (−0.160 ns on
capture.held_arb), the stage 3:16 in place of 8:49 (run of the same tree from the same
placement, 2 threads).
