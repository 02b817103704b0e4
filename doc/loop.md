# The loop bench

`benches/loop.py` is the command bench `loop`: the whole firmlock loop at 3.2 GHz (divide by
32) at one corner, every analog block on transistors (bias, refrx, tdc, dco, div4, cml2cmos,
div678, driver, joined in spice/pll.sp) and the logic RTL in Icarus through ngspice's d_cosim
(benches/loop_logic.sv around rtl/). signoff runs it at tt, slow and fast. The logic starts from
preset codes that the bench measures at the corner and writes through the register overrides,
with the sequencer bypassed.

## Presets, measured at the corner
- DCO: the DCO loaded as in the loop (div4, cml2cmos and div678 at 32 with the loop's wire
  loads, the driver into 100 ohm), each code a DC source, its frequency counted over eight periods
  from 4.5 ns. Band 0 and band 9 at fine 128 pick the band; the band is then run at fine 32, 96,
  127, 128, 160 and 224, and at two codes about 8 LSB either side of the lock code that these
  give. Straight lines between neighbouring points, one set below the sub-DAC's wrap and one from
  128, give the frequency at every fine code, so the fold at 127 to 128 is the measured one; the
  lock code (with fraction) and K_DCO there come from these lines. The step from 127 to 128 in
  sub-DAC LSBs is printed as preset_fold_lsb (1 for a handover cell of exactly 128 units), and
  the cell's size as preset_cell_units. The run at fine 128 lasts 24 ns and gives the divider
  chain's delay (preset_delay_ns): from the DCO's crossing to DIV's rising edge, each stage from
  its input's last crossing before its output's edge.
- TDC: both rings free-running (cal high) for 12 ns; step = (T_slow − T_fast) / 14 from the
  periods of the ring nodes xcore.s3 and xcore.f3 between their 3rd and 9th rises. The lap limit
  is L = ceil(1.1 ns / 7Δ) whole laps of the slow ring, 5 to 31, in binary on lim4 to lim0.
- G = T_ref·K_DCO / (f_out·Δ), target = round(500 ps / Δ).

The decks run at trtol 1, as every deck with XSPICE devices does (doc/failures.md). In the runs
with the DCO on transistors the operating point holds the DCO's code inputs and the divider's
modulus at their preset levels (.ic): the bridges of the logic's outputs sit at 0 V there, and a
DAC started from code 0 drifts for hundreds of nanoseconds (doc/failures.md). Every run clears
the TDC by holding cal high for its first 1.5 ns, as the tdc bench does; the logic's wrapper
(benches/loop_logic.sv) adds that to the logic's own cal. The write that closes the loop takes
REF's first edge for its APB setup cycle and completes on the second, so the loop has closed by
the third edge. DIV's first edge in the transistor decks comes before any START, so the TDC's
first conversion reads sat_lo; it stays outside the closed loop.

## Form of the run
The static TDC has about 2090 sg13_lv devices, and every Newton iteration evaluates all of them
(about 24 ms an iteration at tt). The whole transistor deck takes about 560 iterations a
nanosecond, set by the DCO's 3.2 GHz: 20 ns of it took 278 s at tt (2026-12-21, on a machine
shared with four other runs), about 130 s a REF period. A deck with refrx and the TDC on
transistors and the DCO behavioural took 55 s a REF period (2026-12-21, 07:03), so the earlier
settling run (82 periods) alone took over an hour, and with a 4-period probe and 14 check periods
a corner came to about two hours. The lock flag needs 64 periods in its window, so no run that
shows it can hold the transistor TDC within CI's time. Each corner runs this form, with `make
loop` running it at tt through signoff and `make loop-whole` the whole form outside CI (below).

The loop's decks take the TDC from a copy of spice/tdc.sp that the bench writes into its run
folder (tdc_loop.sp, by loop_tdc_netlist in benches/loop.py): the two calibration counters' toggle
stages 1 to 12 are left out, each output tied low through 1 Mohm, 624 of the converter's devices.
The loop's logic never opens the count window in these runs (its sequencer is bypassed, and the
step's re-measure in lock comes every 1024 periods), so each counter's clock gate holds its
output low and the counter's first stage, which stays in as the gate's load, never toggles; the
ring taps, the gates and every other device are as drawn, and the tdc bench runs the whole
netlist. Every run with the transistor TDC measures the window's peak (win_peak) and fails if it rose.
The TDC transfer run at tt gave the same codes (255, 34, 35, 35), REF and DIV edges within 0.02
ps and the same supply power (0.792094 against 0.792091 mW) with the whole netlist and with the
loop's, in 114.7 and 76.6 s (hand-run copies of the run's deck side by side, 2026-12-21 22:05,
schematic, this machine with two other benches running).

The runs that do not need each other's results go on at once: the TDC's ring periods beside the
DCO's preset codes, whose decks run one a code, three at a time; then the DCO run and the start
probe (whose DIV edge the transfer run takes); then the transfer run and the settling run. Each
run's files carry its name.

1. TDC transfer run: refrx and the TDC on transistors, the DCO and dividers behavioural
   (benches/loop_dco_model.sv), the loop open. DIV comes about the target's interval after the
   received REF and a third of a step later each period, and three conversions give three
   readings, each its interval less its code's distance from the target in steps. Their mean is
   the interval at which the transistor TDC reads the target (tdc_target_interval_ps); a reading
   more than 150 ps from the target's code times the step is a misconversion
   (tdc_transfer_misread), left out of the mean. The run also gives the receiver's delay with the
   TDC's START capture as its load (check_receiver_delay_ps) and the model's DIV path from its edge
   time to the analog net. The model's DIV leaves the logic through a bridge of its own whose
   linear ramp takes as long from 20 to 80% as the divider's own DIV edge in the whole deck, which
   the start probe measures on its second DIV edge (div_rise_ps; 180 / 265 / 118 ps at tt / slow /
   fast, loop bench runs of 2026-12-22 from 04:32, schematic). Until commit 1c26d98 it rose in
   50 ps, and the TDC read that sharp edge earlier than the divider's slower one crossing vdd/2 at
   the same time: the check run, started where the transfer run read the target, read 36 for 35 at
   tt and 36 for 33 at slow before its step (doc/failures.md). The settling run's DIV keeps the
   logic's own 50 ps bridge: its TDC model reads the bridges' digital edges.
2. Settling run: refrx on transistors; the DCO, dividers and TDC behavioural. The DCO model's
   frequency at each fine code is the preset's lines through the eight measured points of the
   band, fold included, and its DIV edges follow the DCO cycles by the measured chain delay; the
   TDC model (benches/loop_tdc_model.sv) reads floor(interval / Δ) with the preset's Δ and lap
   limit, both its inputs taken through the deck's bridges so that it reads the analog interval.
   Nothing in it is set to the target. The loop closes in acquisition with its integrator 0.5 LSB
   above the lock code of the lines (about 270 ppm) and DIV 60 ps behind the target between the
   analog nets, so it must find the frequency as well as the phase, and runs 100 periods from the
   close; the lock flag needs 64 periods in its window after the pull-in. The run takes seconds.
   It shows the logic acquiring and its lock flag with blocks fitted at the corner; the transistor
   TDC enters the transfer and check runs only. The run takes no reference step.
3. DCO run (first of these): the DCO loaded as in the loop (the preset runs' deck), at the integer
   fine code nearest the preset's lock code, 48 ns from its start. Its DIV period from 15 ns on
   gives the lock code of the transistors (check_lock_code) and their offset from the preset's
   lines at that code (preset_offset_lsb, in fine LSB); its DIV periods from the start carry the
   check run's DIV on.
4. Start probe: the check run's own deck, every block on transistors, for its first 14 ns, which
   its REF source does not reach. It also gives the rise of DIV's second edge from 20 to 80%
   (div_rise_ps) for the transfer run. The check run is the same deck up to its first REF edge, so its
   DIV comes at the same time. The DCO run's DIV periods from its second edge, scaled to the REF
   period, carry on from the whole deck's second DIV edge (check_second_div_ns) to the check run's
   DIV edges. The first edge is left out: the divider's state at the start differs between the two
   decks (at tt the first DIV edge came at 2.129 ns in the DCO run and 1.791 ns in the whole deck,
   about one DCO period apart), and its first count may be short.
5. Check run: every block on transistors, 13 REF edges, the first placed so that at the close DIV
   follows the received REF by tdc_target_interval_ps. The DCO runs at the lock code from the
   start; the loop closes on the third edge in the tracking gear, the reference is delayed by
   100 ps from the seventh edge, three periods after the close, and the run ends 2 ns after the
   13th edge, past its DIV edge.

locked = 1 when the settling run is locked (each of its last 10 periods within 50 ps of the
target, unsaturated, with the lock flag high and no loss of lock) and the check run counts right,
starts in lock and passes its three magnitudes. power_mw is the check run's, all supplies (vdd
and vcc, the 100 ohm load included), from its third REF edge to its end. Each figure's name says
its run; minutes_NAME is the wall time of each ngspice run and minutes_ngspice their sum.

## The check run's magnitudes
Line n of the logic's period log holds the conversion that REF edge n − 1 started and the fine
code registered on edge n. The REF-to-DIV interval of each REF edge is measured on the analog
nets (received REF and DIV at vdd/2). The check holds when all of the following hold.

| quantity | expected | tolerance |
|---|---|---|
| DCO periods in every DIV period after the first two | 32 | exact |
| every closed line before the step | within 50 ps of the target, unsaturated | |
| code step: first stepped conversion less the last one before | the interval's step over the same two REF edges, over Δ | 2·1.5 + 1 = 4 codes: the INL of two conversions at the specification's 1.5 LSB, and their rounding |
| interval step less −100 ps (the DIV period's wander in that period) | 0 | 3·G·Δ, three fine LSB of frequency error for one period |
| fine correction: mean fine code over the 4 lines from two edges after the first stepped conversion, less its mean over the 4 lines before | the filter's answer (α = 0.085, ρ = 8.0e-4, the preset G) to the logged codes, sign included | 1/4 + 1/4 LSB (a first-order delta-sigma's mean over n periods is within 1/n of its input) + 2% |
| the interval moving back over those 4 periods | G·Δ a period for each fine LSB under the lock code, the lock code taken from the DIV periods from the fourth REF edge to the correction | 35% of the prediction, or 3 ps: the lock code comes from the dithered periods before the correction (five since the loop closes on the third edge, six before), and each DIV period carries about 2 ps that its fine code does not explain (tt, 2026-12-21) |

A dead filter with the delta-sigma dithering 194/195 fails the correction; a filter gain twice
or half the right one fails the correction; a DCO gain (G) twice or half the preset's fails the
interval's recovery; a TDC gain twice the preset's fails the code step. Each is a case of
tests/test_loop_measure.py (tests/cases/loop_check_*.txt, written by
tests/cases/make_loop_cases.py from a behavioural loop). A TDC gain that is half the preset's at
tt (code step −3.8 where −7.6 is due) lies inside the code step's INL tolerance and is caught by
the tdc bench's step row, not here.

## The 100 ps step at tt in the first loop
In the CI run of 2026-12-20 the check run's 100 ps step read −6 codes at tt, where 100/13.10 =
7.6 are due. That figure was one conversion less the mean of the three before it, so the DIV
edge's wander in lock entered it, and it was taken through the old TDC's most uneven codes: the
settling run of the same corner, read against the intervals measured on the analog nets, shows
code 38 (the target) about 24 ps wide (466 to 490 ps) and codes 29 and 30 missing at a lap
boundary (code 28 at 355 ps, code 31 at 372 ps). A code step between those two places can lose
1.5 codes to the TDC alone. The check now takes the code step from the last conversion before
the step to the first after it, compares it with the interval step measured on the same two REF
edges, and bounds the difference by the INL, as in the table above. With the repaired DCO and
divider and the same TDC (tt, 2026-12-21, 05:57) the step read −8 codes where the interval step,
−96.0 ps, gives −7.33: the DIV period's wander in that period was 4.0 ps, and the TDC's share of
the difference 0.67 codes.

## Lock time and pull-in
settle_lock_ns, from the close to the lock flag, is at least 640 ns: the lock detector counts 64
periods in its window. settle_pull_in_ns, from the close to the first period from which every
period before the step stays within 40 ps, is the loop's own settling.

## The DCO count
The DCO periods in each DIV period are counted from the DCO's outputs: the transistor runs write
dco_p and dco_n (ngspice wrdata, in the run folder) and loop_measure.py counts the rising zero
crossings of their difference between DIV's rising edges. No probe device is added to the loop.

## The model's comparison
`measure(context)` in benches/loop.py runs the bench (the context as `context_of` reads it from
signoff's variables: header, netlist, dir, corner, vdd, vcc, folder, minutes) and returns the
figures and the state of the run with every block on transistors (the check run, or the whole
run), which `python3 model/bench.py loop` replays in the model. `python3 benches/loop.py` prints
the same figures alone.

| key | meaning |
|---|---|
| band, gain, target, lap, bandwidth, modulus | the registers written (gain as the Q2.14 value in use) |
| fine, gear | integrator (fine LSB with fraction) and gear on the line on which the loop closed |
| interval_ps | DIV less the received REF on that line's REF edge |
| ref_step_ps, tdc_step_ps | the reference step (+100 in the check run, +250 in the whole run) and the preset's Δ |
| before | e = code − target of the conversions that the REF edges from the close up to the step started |
| after | e of the conversions from the first stepped REF edge on |

signoff runs the bench as `python3 model/bench.py loop`: the transistor runs of benches/loop.py go
on in a thread, in the run folder's loop/, while the model bench measures the blocks at the corner
(without the noise budget) beside them; the transistor run's state is kept as loop/loop_state.json.
The blocks' runs at a corner are made once for both the loop and the model bench of a signoff run
(doc/model.md, Block measurements), by whichever comes to them first (in CI the model bench, while the
loop's transistor runs go on), two sweep decks at a time.
The model then closes in lock at the same band and frequency (its own fine code for the transistor
run's frequency: its DCO, measured on the same transistors at other simulator settings, sits a few
LSB from the transistors' code) with the same gain, target, lap limit and gear, DIV in the middle
of its own TDC's target bin, runs 40 periods in lock and takes the same reference step: each side
steps from its own settled state (design review of the plan, finding R10). model_err_pct is the
largest difference, period by period after the step, of each run's code error less its mean
before the step (the model's last 16 periods), as a share of the step in codes (doc/model.md).

### Attempts
1. The model placed at the transistor run's interval on the edge where it closed, four periods
   before the step (CI run of 2026-12-22 from 01:29, clean clone of c6649a5; model against
   schematic): **32.30 / 61.42 / 33.20%** at tt / slow / fast (35.89 / none / 26.56% at an 8 ps
   step in the CI run from 00:07). The transistors' codes did not move back at all over the six
   periods after the step (tt: e +1 before, −5 after; slow +3, −5; fast 0, −6), the model's by 2
   to 3 codes. The first reading blamed the DCO's fine-DAC lag (about 4 ns to half and 9 ns to
   90% of a code step at slow, hand-run decks, 2026-12-21), which the model's DCO leaves out. The
   periods of the model's own log show the larger cause: its TDC (swept with a 60 ps STOP edge
   from 500 ohm) reads 3 to 4 codes lower than the transistor TDC in the loop deck at the same
   interval (32 against 36 at 501.5 ps at tt), so the model closed 3 codes under its target, was
   still moving back when the step came (+3.4 ps a period at tt) and answered from a 9-code error
   where the transistors had 5 to 6.
2. The model from its own settled state (above; commit 83f3fac), replayed outside the bench on the
   CI run's saved states and the blocks measured again at each corner by model/bench.py at commit
   83f3fac (2026-12-22 from 03:47, the CI run's headers and cells; model against schematic):
   **14.36 / 46.06 / 13.28%**. The model holds its target before the step and reads −7 for six
   periods at tt (−7, −7, −7, −7, −6, −5; transistors −6 throughout, relative to +1).
3. The same with the model's TDC swept over the loop's codes (a point a code from a reference
   step under the target to 2 over it, the receiver's delay measured; a conversion read as STOP
   before START left out; commit 83f3fac, same replay): **14.36 / 46.06 / 0.00%**. At fast the
   model now reads −6 throughout, as the transistors do.

4. The transistors' side: the check run started where the divider's own DIV edge reads the
   target (the transfer run's DIV rising as the divider's, doc/failures.md; commit df84c63), so
   that their e before the step is settled too (35, 32 and 38 for targets of 35, 33 and 38): loop
   bench runs `signoff sim signoff/firmlock.toml loop --corner C` of 2026-12-22 from 04:59 (three
   corners at once, schematic): **14.36 / 15.35 / 26.56%**, met at tt and slow; the same in the CI
   run of 2026-12-22 from 05:33 (clean clone of 05d5df0). Each side reads
   −7, −7, −7, −7 for four periods at tt and slow; then the transistors −6, −5 and the model −5,
   −5. At fast the transistors read −8 and the model −6 for the first four periods: 100 ps is
   7.53 codes, and the model's TDC reads its bin 31 as 32 (its INL, one point a code, from the sweep
   point in that bin), where the transistor TDC in the loop read 30.

So the comparison now holds at tt and slow; at fast it turns on a single code of the model's TDC
at one bin, which an INL taken from one point a code places for the whole bin. The row stays in
signoff/pending with these four recorded attempts; the next is an INL of the model's TDC at two
points a code over the loop's codes (the bin edges, not one place in each bin).

## The whole form
`make loop-whole` writes the typical corner's header, the cells and a start-up file into
build/loop-whole and runs `benches/loop.py --form whole` there (FIRMLOCK_LOOP_FORM=whole does the
same through signoff, whose time-out for the bench is shorter than the run). The whole form: an
open-loop probe of 4 periods finds the DIV phase, then the loop closes in acquisition at the preset
code, 60 ps off the target, settles for 72 periods, takes a 250 ps reference step and runs 38 more
periods. Its figures are those of the settling run (locked, error_tail_ps, pull_in_ns, lock_ns,
step_peak_ps, settle_ns, preset_offset_lsb) with counts_right and power_mw, every block on
transistors. At about 130 s a REF period at tt its 116 periods take about four hours on one core
(whole_minutes_estimate prints the figure from each check run).

It ran once on the current blocks (static TDC, 128-unit DCO, TSPC div678), at tt, from 16:54 on
2026-12-21 on a clean clone of commit 7f035ad, niced beside other runs (about 2.2 minutes a REF
period on a free core, far slower during a CI run); it had not ended when these notes were
written, and what follows is read from its period log (build/loop-whole/whole.periods) up to
period 58, 55 periods after the close (schematic, every block on transistors). Presets: band 6,
fine 73.26, target code 35, lap limit 11. The loop closed on REF edge 3 at code 42 (7 codes over
the target), in acquisition gear. Two conversions misread: REF edges 7
and 12 read code 0 between neighbours of 40 and 38, and each time the filter drove the fine code
to 49 for one period, after which the codes ran from 34 to 41. From period 30 every
conversion read 34, one code under the target, the fine code 72 and its mean falling by 0.0154
LSB a period (72.91 at period 30, 72.59 at period 51): the integrator was still taking up the
last code. At period 52 the logic changed to tracking gear, and the mean then fell by 0.0026 LSB
a period (72.55 at period 58), the fine code 72 or 73; the lock flag was still low at period 58. The reference step of the
form (at period 75) and the figures that the bench prints at its end were not reached. So the
whole transistor loop closes from a phase error and holds within one code of the target on the
static TDC, with two misconversions that the filter rode out; whether it locks, and its step
response, are not yet shown. It stays in signoff/pending (loop_whole).

It ran to its end once more, at tt, from 22:14 on 2026-12-21 on a clean clone of commit a91ee58
(the loop's TDC netlist, the 16 ps largest step of that commit; `make loop-whole`, niced beside
other runs and a CI run, 180 minutes for the run itself; schematic, every block on transistors).
Presets: band 6, fine 73.26, target 35, lap limit 11. The loop closed on REF edge 3 at code 42,
100.5 ps from the target, in acquisition gear. Conversions misread three times (code 0 on edge 7,
24 on edge 13 and 10 on edge 84, each between neighbours some 12 to 38 codes away) and the filter
rode each out in a period or two. From period 20 every conversion read 32 to 35, one to three
codes under the target, mostly 33 and 34; tracking gear from period 47. The lock flag never rose:
the lock window is 40 ps, 2.79 codes at this step, and conversions of 32 (43 ps under) at periods
33 and 34 and 59 to 64 restarted its count of 64 periods, so it could not complete before the
reference step at period 75. The 250 ps step moved the code from 33 to 16 (17.4 codes due), and
the loop came back to 32 in 13 periods and to 34 in 18, holding 34 to its end (period 113). The
bench printed locked 0, error_tail_ps 14.36 (its last ten periods within a code), pull_in_ns 620,
step_peak_ps 358.9 (the misread at edge 84 included), settle_ns 131, counts_right 1 and power
18.52 mW. So the whole transistor loop closes from a 100 ps phase error, rides out misreads and
answers a 250 ps step, but sits one to two codes under its target, and with it the lock flag
stays low. It stays in signoff/pending (loop_whole).

Why the error stands, read from that run's period log (build/loop-whole/whole.periods, every line
from the close to the end) and one more run (below): it is the loop's own integral path taking up
the preset's frequency offset, slower than the form lasts. Over periods 36 to 47 the DAC code
stayed 72 and the interval flat (455 to 459 ps), so fine 72 is the whole deck's lock code, while
the integrator stood 0.7 to 0.85 LSB above it (72.85 to 72.68; the preset run put the transistor
DCO 0.72 LSB off the preset's lines, preset_offset_lsb). The proportional path holds the DCO at
the lock code with a standing error e = −(integrator − lock code)/Kp, and the integrator takes
it up at Ki e a period. From the log: in acquisition Kp ≈ 0.7 LSB a code and Ki ≈ 0.015 LSB a
code a period (e −1, the integrator falling 0.0154 LSB a period), a time constant Kp/Ki of about
50 periods; in tracking Kp ≈ 0.25 and Ki ≈ 0.0026 (falling 0.0026 a period at e −1 and 0.0052 at
−2), about 100 periods. With tracking's smaller Kp the same 0.6 LSB needs e ≈ −2.5: the codes of
32 (e −3) at periods 59 to 64, which restarted the lock window's count. The form has 72 periods
from the close to its step, under two tracking time constants, so its lock flag could not rise;
the settling run, which closes 0.5 LSB off with the behavioural DCO exactly on its lines, locks
670 ns after the close. The model's lock rows (25 to 29 µs from reset) include this take-up.

The other cause considered, a slow drift of the transistor DCO in the deck, is not there: the DCO
with its bias, dividers and driver (the preset runs' deck) at band 6 fine 72 held its DIV period
at 9980.16 ps to within 0.01 ps in every 100 ns from 100 ns to 1.2 µs (a hand-run copy of that
deck, 2026-12-22 from 04:08, tt, 6 ps largest step, schematic). A whole form that shows the lock
flag needs about 300 periods from the close (some 11 hours on one core at tt): out of this form's
reach, so loop_whole stays listed with this analysis.

## Voltage stress
The loop bench prints no lv_peak_v. benches/stress.py reads a raw file of every node voltage of a
transient: for the check run, more than 7600 node voltages (refrx and the TDC alone have that many)
over about 19000 time points, about 1.2 GB a corner to write and read again, on the bench that is
already the longest of CI; and the TDC inside it breaks the rule by itself (stress_tdc,
signoff/pending). Every block's own bench holds its lv_peak_v at 1.32 V at every corner (the
stress rows of signoff/firmlock.toml), and the powerup bench covers the supply orders with the
blocks joined as in the loop.

## Results
The runs of this bench, each `signoff sim signoff/firmlock.toml loop` at one corner on
schematics, on a shared machine:

| run | blocks | what it gave |
|---|---|---|
| tt, 2026-12-21, 05:57 | the repaired DCO (128-unit cells) and TSPC div678, the previous TDC (dynamic arbiters), the earlier form | locked 1; check run: code step −8 against −7.33 from the interval step (−96.0 ps, wander 4.0 ps), correction −1.50 LSB against −1.42 ± 0.54, recovery 33.2 ps against 42.3 ps; settling run: lock flag 650 ns after the close (pull-in 10 ns), 250 ps step peak 262 ps, settled in 201 ns; preset_offset_lsb 1.51; power 17.80 mW |
| tt, 2026-12-21, CI | every repaired block (static TDC), the earlier form | not finished within the bench's 80 minutes |
| tt, 2026-12-21, 10:44 | every block of the current tree: static TDC, 128-unit DCO, TSPC div678; this form | locked 0: the check run's conversion on REF edge 3 read 23 where the lines around it read 37 (target 35, DIV 503 ps after REF throughout), which fails its start in lock. Its magnitudes held: code step −7 against −6.97 from the interval step (−97.5 ps, wander 2.5 ps), correction −0.75 LSB against −1.00 ± 0.53, recovery 20.4 ps against 18.6 ps; counts right. Settling run (behavioural TDC): locked, start error 43 ps, pull-in 30 ns, lock flag 670 ns after the close. Transfer run: codes 4, 35 and 35, the first a misconversion, target interval 506.7 ps; receiver 108.2 ps; preset_offset_lsb 1.33, lock code 71.81 (band 6); power 18.61 mW |
| slow, 2026-12-21, 10:44 | the same | locked 0: the conversion on REF edge 4 read 22 (target 33, DIV 494 ps after REF) and that on edge 10 read 255 with no saturation flag, which the filter took as a large error (fine 185 to 221); code step −6 against −6.10, correction 8 LSB against 20.1 (the 255), recovery −50.1 against −100.1 ps; counts right. Settling run locked (lock flag 670 ns). Transfer: 31, 32 and 32, target interval 494.5 ps; the check read 36 at 494 to 498 ps, three codes above the transfer run, whose DIV comes from the DCO model through 500 ohm; receiver 147.0 ps; preset_offset_lsb 1.04, lock code 186.38 (band 9); power 19.22 mW |
| fast, 2026-12-21, 10:44 | the same | no value: the check run's ngspice passed the bench's own limit of 55 minutes a run at line 11 of 13 (109 ns), and the bench exited 1. Its lines before the step read 36, 35, 36, 38 and 38 (target 38), those after it 32, 34, 34 and 36, with no misconversion |
| tt, 2026-12-21, 22:07 | the current blocks, the loop's TDC netlist, 16 ps step, benches/loop.py alone (commit a91ee58) | locked 1: code step −7 against −6.96, correction −2.00 against −2.19 ± 0.55 LSB, recovery 19.7 against 25.1 ps; power 18.59 mW; 16.2 minutes |
| tt, 2026-12-21, 23:24 | the same with the V_BE/R driver tail, 8 ps step, through the model bench's loop mode (commit 81d8a58) | locked 1: code step −7 against −6.96, correction −1.50 against −1.64 ± 0.54 LSB, recovery 18.6 against 27.1 ps; power 19.84 mW; 17.5 minutes; the model's step, replayed outside the bench with the later placement (its own lock code, DIV repeated into place; commit b58f482), 35.9% |
| fast, 2026-12-21, 23:24 | the same | locked 1: code step −7 against −7.53, correction −1.00 against −1.17 ± 0.53 LSB, recovery 24.1 against 26.3 ps; power 22.47 mW; 22.6 minutes; the model's step, replayed as at tt, 26.6% |
| slow, 2026-12-21, 23:24 | the same | no value: the check run stopped at 66.46 ns, a time step too small in one of the DCO's bipolars (doc/failures.md) |
| slow, 2026-12-22, 01:06 | the same at a 6 ps step (commit a8c6486 with the step changed) | locked 1: code step −8 against −6.51, correction −2.75 against −2.62 LSB, recovery 18.5 against 27.1 ps; power 18.21 mW; the model's step 61.4% |
| tt, 2026-12-22, 01:06 | the same | locked 1: code step −6 against −6.96, correction −1.50 against −1.40 LSB, recovery 20.5 against 26.2 ps; power 19.84 mW; 18.1 minutes (the check run 15.7); the model's step 32.3% |

### Time
With the loop's TDC netlist and the runs that go on at once (above), the bench at tt took 16.2
minutes of wall time (`signoff sim signoff/firmlock.toml loop --corner tt`, 2026-12-21 from 22:07,
tree of commit a91ee58, schematic, beside five to seven other runs on the machine): the presets
about 1.5 minutes (the DCO's codes three decks at a time, the TDC's rings 0.80 beside them), the
transfer run 1.05 and the settling run 0.04 beside the DCO run 0.45 and the start probe 1.46, and
the check run 13.5 minutes (607 s of ngspice for every ten periods); 18.7 minutes of ngspice in
all. It gave locked 1: code step −7 against −6.96 from the interval step (−104.9 ps, wander
−4.9 ps), correction −2.00 against −2.19 ± 0.55 LSB, recovery 19.7 against 25.1 ps, counts right;
power 18.59 mW; target interval 509.8 ps, receiver 108.3 ps, lock code 72.19 (band 6).

Before them, at each corner, on the machine shared with three tdc benches (signoff sim of the three corners
at once, 2026-12-21), in minutes of ngspice:

| run | tt | slow | fast |
|---|---|---|---|
| presets (DCO ends, band, local codes; TDC rings) | 6.8 | 5.4 | 10.1 |
| TDC transfer run (34.5 ns, refrx and TDC on transistors) | 3.8 | 3.4 | 4.2 |
| settling run (100 periods, refrx on transistors) | 0.13 | 0.14 | about 0.1 |
| DCO run (43 ns) | 1.4 | 1.4 | 2.2 |
| start probe (14 ns of the whole deck) | 4.8 | 4.1 | 6.3 |
| check run (13 periods of the whole deck) | 41.9 | 36.7 | 55, cut off at line 11 of 13 |
| all | 58.9 | 51.3 | 78, cut off |

The whole deck ran at about 19 s a nanosecond there, against 14 s (20 ns of it in 278 s) with
four other runs on the machine earlier the same day; at that rate the bench takes about 40
minutes, so it is not within the 35 minutes aimed at, and under CI's load it may reach its
time-out, now 75 minutes to leave the typical corner's 59 some room (signoff/pending, ci_time_aim); the fast corner passed 60 minutes in these runs, whose signoff time-out was still 80, and its check run was cut off by the bench's own limit of 55 minutes a run. It was not timed on a machine of its own. The fast corner's times come from the run folder's file times. The settling run, which took over an
hour with the transistor TDC, now takes seconds; the check run is most of the rest, its cost the
static TDC's 2090 devices at each of the DCO's time points. What the earlier form spent: 82
settling periods at 55 s, a 4-period probe and 14 check periods at about 130 s.

## In CI
In the CI run of 2026-12-22 from 05:33 UTC (clean clone of 05d5df0, the loop's decks at a 6 ps
largest step, the transfer run's DIV rising as the divider's own, through the model bench's loop
mode) the bench locked at every corner (schematic; the settling run's TDC behavioural, the check
run with every block on transistors):

| figure | tt | slow | fast |
|---|---|---|---|
| DIV's rise, 20 to 80% (start probe) | 180.4 ps | 265.3 ps | 118.0 ps |
| code step, due from the interval step | −7, −6.96 | −6, −6.51 | −8, −7.53 |
| correction, due | −2.00, −1.64 LSB | −2.00, −2.01 LSB | −1.25, −1.33 LSB |
| recovery, due | 31.63, 39.00 ps | 30.24, 31.79 ps | 31.95, 35.66 ps |
| power | 19.84 mW | 18.19 mW | 22.45 mW |
| model_err_pct | 14.36 | 15.35 | 26.56 |
| bench's time (model_minutes) | 39.7 min | 38.8 min | 46.9 min |

The recovery now comes within 5 to 19% of its due (it fell short by 5 to 32% when the check run
started off its target). The bench took 13 to 19 minutes longer than in the CI run from 01:29: the
transfer run now waits for the start probe (about 4 minutes on the bench's chain), and the model's
wider TDC sweep, one deck at a time in this mode, loads the machine beside it (doc/ci_time.md).

The CI run of 2026-12-22 from 01:29 UTC (clean clone of c6649a5, the transfer run's DIV rising in
50 ps, so the check run started 1 and 3 codes over its target at tt and slow):

| figure | tt | slow | fast |
|---|---|---|---|
| code step, due from the interval step | −6, −6.96 | −8, −6.51 | −6, −7.53 |
| correction, due | −1.50, −1.40 LSB | −2.75, −2.62 LSB | −1.00, −1.00 LSB |
| recovery, due | 20.54, 26.25 ps | 18.48, 27.10 ps | 25.95, 27.18 ps |
| power | 19.84 mW | 18.21 mW | 22.47 mW |
| model_err_pct | 32.30 | 61.42 | 33.20 |

Before that:
In the CI run of 2026-12-21 from 12:43 UTC (clean clone, on the TDC committed at a23492e and
after) the bench ended at every corner, in 47.6, 44.2 and 70.6 minutes at tt, slow and fast:
loop.locked is 1 at tt and at fast and 0 at slow (schematic; the settling run's TDC
behavioural, the check run with every block on transistors).

| figure | tt | slow | fast |
|---|---|---|---|
| code step, due from the interval step | −7, −6.97 | −6, −6.52 | −6, −7.53 |
| correction, due | −2.25, −2.12 ± 0.55 LSB | −2.25, −2.24 ± 0.55 LSB | −0.50, −0.53 LSB |
| recovery, due | 23.05, 26.54 ps | **4.03, 25.04 ps** | 73.63, 72.06 ps |
| settling run's lock flag after the close | 670 ns | | |
| power | 18.58 mW | 19.19 mW | 19.06 mW |

At slow the interval moved back by a sixth of what the fine codes predict, outside the recovery's
35%; lock_corners stays in signoff/pending.

The DCO alone does follow such a step at slow. With the slow corner's header and cells of that
run, band 9 and the bench's own DCO, divider and driver loads (trtol 1, 16 ps largest step, as
the loop's decks; hand-run decks, 2026-12-21, schematic), fine 187 gave 3.20234 GHz and fine 184
3.19861 GHz over 60 cycles from 38 ns (3.73 MHz, 1.24 MHz a code against the preset's 1.12), and
a step from 187 to 184 at 20 ns gave 3.19847 GHz from 38 ns: the DCO had settled to the lower
code within 18 ns. At the check run's codes (184 and 185 after the step, 186.6 before) that is
about 8 ps a period of DIV moving later, where the check run's interval moved about 1 ps a
period. The shortfall therefore lies in the joined run (the codes as the DCO receives them from
the logic's bridges, or the interval the TDC reads), not in the DCO's gain; the check run keeps no
waveforms to tell which, and a run that writes the DCO's code lines and DIV is the next step.
