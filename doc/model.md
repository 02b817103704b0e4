# Loop model

The loop model runs the logic RTL (rtl/, `firmlock_logic`) in Verilator with real-number
models of the DCO, the TDC and the divider (model/). The models take their parameters from
block simulations that `model/bench.py` makes at the corner, through the corner's model header
and the cells' netlist, and the bench turns the model's runs into the model rows. Jitter figures
are estimates from the device-noise estimates of `model/noise_budget.py`, injected as seeded
sequences; they are never taken from a noiseless run.

## Models

Time is in ns with a resolution of 1 fs (`timescale 1ns/1fs`). Each model reads its parameters
from a text file that the bench writes into the run folder (plusargs `+dco=`, `+tdc=`,
`+divider=`).

### DCO (model/dco_model.sv)

The DAC current in sub-DAC LSBs is

n = Σ u_i W_i + s,

with u_i the unit cells, s the sub-DAC code and W_i the weight of cell i. The frequency is

f = F_cold(n) + (T + 40) / 165 · (F_hot(n) − F_cold(n)) + f_noise,

where F_cold and F_hot are the measured curves at −40 and 125 C, tabled every 2 LSB and read
linearly between table points, T is the model's temperature input and f_noise a frequency noise
held over each REF period. The output is the phase φ in cycles, integrated at every change of f.
A code that is not a thermometer code on the cells, or an n beyond the measured curve, stops the
run.

The nominal weight W of every cell is measured (below); the model's cells carry a seeded mismatch,
W_i = W + m_i, m_i normal with σ = 1.6 LSB (the design review of the plan, finding 6, seed 1).
The handover at the MSB switch of band k therefore changes n by W_k − 127 where one LSB is due,
so the fold of the drawn cell and the residual of each cell reach the loop as they would on the
chip.

### Divider (model/divider_model.sv)

DIV rises d(T) after the DCO's phase reaches the next terminal count, a multiple of
N = 4 (6 + m) counted from the last one; the modulus m is loaded at the terminal count. The
delay d(T) is linear between the delays measured at −40 and 125 C, plus the jitter of that period.
DIV stays high for N/2 DCO periods.

### TDC (model/tdc_model.sv)

With τ the interval from START (REF) to STOP (DIV) plus the conversion's jitter,

c = floor((τ − τ0) / Δ(T)) + INL[c],  Δ(T) = Δ0 · δ(T) / δ(T0),  δ = (T_slow − T_fast) / 14,

where δ(T) is the step from the free-running ring periods, linear between −40 and 125 C, Δ0 =
δ(T0) the step at the corner's temperature T0, τ0 the sweep's offset and INL[c] the measured
code's difference from the line at one point per code. A STOP before START (after the TDC
re-armed) ends as sat_lo; no STOP within 7 L steps, with L the lap limit from the logic, ends as
sat_hi at the lap limit's time (or with no done, where the transistor TDC gives none for a missing
STOP). done follows START by a + b c, or a + 7 b L at the limit, both fitted to the sweep. The raw
bits of a code are a pattern that `tdc_decode` reads as that code: at time zero the model sweeps
circular runs of arbiter hits and every lap count through the decoder and keeps the first
pattern of each code. In calibration (cal high) both rings free-run with the periods T_slow(T)
and T_fast(T), and the counters take the ring edges while win is high. A START that comes while
a conversion runs (a + 7 b L longer than a period, as the reset lap limit of 14 makes it at the
slow corner) is dropped and counted; in the loop model's harness that stops the run only while
the loop is closed, and in other benches it stops the run at once.

### Harness (model/harness.sv)

The harness drives REF (edge k at 10 ns + k · 10 ns, shifted by the schedule), releases reset,
makes the APB writes and reads of the schedule, and logs every REF edge (lock, lol, loop closed),
DIV edge, conversion code, APB access and, where asked, the DCO's phase mid-period. It stops the
run when lock stays high through eight saturated or missing conversions outside the TDC's
calibration windows. The same models pass the known answers of model/check_models.sv
(tests/test_model_sv.py).

## Block measurements

Each bench run measures, at its corner (model header, supplies, process) and on the cells'
netlist:

| block | deck | what |
|---|---|---|
| DCO | `dco_cold`, `dco_hot` | frequency at band 0 to 9 fine 0, band 9 fine 128 and 255, band 5 fine 127, at −40 and 125 C, each code from its operating point, six cycles after 1.5 ns at 30 points a cycle; loaded by div4, cml2cmos, div678 and the driver into 100 ohm as in the loop |
| divider | the same decks, band 5 fine 127, to 36 cycles past 4.5 ns | delay from the DCO's edge to DIV's, the sum of each stage's delay from the latest edge of its input, at −40 and 125 C |
| TDC rings | `tdc_rings_cold`, `tdc_rings_hot` | ring periods from the counters' first bits with cal and win high |
| TDC sweep | `tdc_sweep_1`, `tdc_sweep_2` | one conversion a period through refrx: one point a code from ⌈100 ps/Δ⌉ + 1 codes under the target to 2 over it (the lock, the loop bench's 100 ps step and the ramp), one near each end of the range, a STOP before START, within and beyond the lap limit, a missing STOP |

The cell weight is W = 127 (F(band 6) − F(band 5)) / (F(band 5, fine 127) − F(band 5)), the
mean of the two ends. The raw TDC bits at each done are read as one number through a probe that
loads nothing and decoded by rtl/tdc_decode.sv (model/decode_codes.sv, Icarus).

The sweep's points are placed by the logic's target (500 ps in steps), an offset of 30 ps at the
TDC's pins (27 to 32 ps in the sweeps at the three corners so far) and the receiver's delay, which
the ring decks measure beside the rings (refrx from 50 ohm with 100 ps edges, loaded by 20 fF for
the logic's clock tree and 3 fF for a capture flop's clock; 92 to 174 ps over the corners and both
temperature ends), interpolated to the corner's temperature. The points lie in turn in the middle,
the upper and the lower third of their bins, so that the offset, a median over them, is not the
place that they would share. Until commit 83f3fac the sweep took five codes placed by a fixed
100 ps receiver, which at slow (146 ps) missed the loop's codes by up to 9: the model's INL then
held nothing of the slow corner's pairs of codes (every odd code missing from 25 to 35).

The TDC's step is the Vernier's, δ(T0) from the ring periods, which is what the logic's own
calibration measures. The sweep gives the offset, as the median over its conversions of
τ − Δ0 (c + 1/2), and each code's INL against that line, so a conversion whose lap was
miscounted stays in the model as the INL of its code and does not tilt the line. A conversion in
the upper or lower sixth of its bin that reads the neighbouring code sets no INL: it does so
wherever a transition lies a sixth of a step off the line, a DNL under half a step that the
table of whole codes can't hold, and taken as INL it made its code three bins wide. On the
extracted core such points read one code off at every corner near the target (the CI run of
2026-12-23 from 00:09, models of bins 42 and 44 at fast and 38 at slow), which took ramp_phase
at fast to 50.74 ps and left the slow corner's model with no bin reading the loop's target; the
core's own DNL there is +0.32 / +0.04 / -0.16 LSB at slow / tt / fast (widest or narrowest code
of a sweep in 2 ps steps from 480 to 510 ps, short decks on the extraction, 2026-12-23). A
conversion two or more codes off still sets its bin's INL. The sweep's own
least-squares step is printed beside it (tdc_sweep_step_ps) as a check. done's line is fitted to
the conversions within 2 codes of the line and to the lap limit's conversion. The static TDC
still misses some of its rows at some corners (its own bench judges them), so the model takes
what the transistors give and says what it took: a conversion without a done or a code is left
out and named (tdc_sweep_codes_used, tdc_sweep_codes_left_out), and so is an ordinary
conversion that reads STOP before START (the sat_lo flag, code 0, done at once): at slow the wider
sweep of 2026-12-22 (doc/loop.md, The model's comparison) read two such, at 425 ps after the STOP-before-START check and
at 476 ps, which as INL would have put a code 0 into the loop's range. The model has no such
misconversions. Fewer than four codes fail the bench, and a saturation check that fails is named
while the model keeps its own rule there.

The sweep runs as two decks at once. They are cut between its points so that each check keeps the
ordinary point after it and the longer deck is as short as the cuts allow: at tt the first eight
points and the last eight. Each deck clears the TDC (cal high for the first 1.5 ns) and arms it with a
conversion at 3 ns, as one deck did. On the present TDC at tt, the arming conversion (the first
after the clear) holds done high past the next START: its done rises 5.5 ns after its START and
falls 1.1 ns later, while the next START comes 6 ns after it, so the conversion after it gives no
done. In the whole sweep that is the first point (base + 150 ps); the runs in Bench time leave it
out as giving no done at 124 ps. The second deck therefore leads in with the sweep's point before its first, and the lead-in's rows are dropped, so
that each of its points follows the conversion that it follows in the whole sweep. The rows are
merged in the sweep's order, and the notes number the conversions as the whole sweep does.

The bench runs at most three simulations at a time:

- the TDC's ring periods at both ends run at once, beside the DCO's cold deck;
- then the sweep's two decks run beside the DCO's hot deck, the Verilator build and the noise
  budget, which run one at a time;
- then the model's runs go two at a time, longest first, beside the noise budget while it still
  runs. The jitter run waits for the noise budget's estimate.

The rows print in the order of the table below.

The loop bench (doc/loop.md) measures the same blocks at the same corner from the same netlist,
so one signoff run makes these runs once a corner, the DCO's and the TDC's each under a lock in
the run's shared_blocks/ folder (build/signoff/firmlock/shared_blocks). Whichever bench comes
first measures in its own run folder and keeps the result there; the other waits on the lock,
takes it and prints where it was made. A block's key is the header, the subcircuits that its
decks reach, the corner's supplies and temperature and the measuring code: for the TDC the
periphery and the receiver with every subcircuit under them, for the DCO the whole netlist less
its comment lines (the first names the bench). So the model bench under the fault
dco_cell_short, whose patched DCO leaves the TDC as it was, takes the TDC's runs that the spec
check made and measures the DCO again. Where the first bench fails it keeps nothing and the
next measures. The Verilator build and the noise budget run in a thread of their own from the
bench's start, beside the measurement or the wait. In a trial at tt (2026-12-24, the netlist and
header of the CI run of 2026-12-23 from 23:29, two flow runs beside it) the model bench, waiting
on the loop side's runs, had its parameters after 8.5 minutes, and its parameters.json was the
same to the byte as that CI run's own measurement.

## Runs and rows

Every run starts from reset with the sequencer on (no register access), as the chip does, except
the loop comparison, which starts from the transistor run's preset codes with the sequencer off.

| row | run |
|---|---|
| lock_us_n24, n28, n32 | cold start at each rate (the rate written in the bias wait), 80 µs; time from reset release to the lock that holds to the end, or 80 where it does not lock |
| relock_us | cold start at 3.2 GHz, then 24, 28, 32, 28, 24 and 32 written every 70 µs: each ordered pair of rates once; the worst time from a write to the lock that holds until the next, or 70 where it does not lock |
| bw_1mhz, 2mhz, 4mhz; peaking_* | cold start at 3.2 GHz, the setting written with STEP_TRACK off, then the reference edges modulated by 100 ps sine tones from 1% to 5 times the setting (whole cycles, 2000 periods or more each, 1000 periods to settle); the DCO's phase against the tone gives the jitter transfer; −3 dB by log-linear interpolation, peak the largest gain |
| ramp_lol, ramp_phase_ps, ramp_band_moves | cold start at −40 C, then 2 ms to 125 C in steps of 8 mC, at the rate whose locked fine code lies nearest the rail that the ramp drives it to; loss-of-lock events (each fall of lock and each rise of lol), the largest DIV less REF from its mean over the 1000 periods before the ramp, changes of the BAND register read every 64 periods. A period with no DIV edge within half a period of REF (a lost lock) makes the phase figure 5000 ps, a bound; where lock falls, the bench prints the temperature (ramp_first_loss_c) and the largest error before it (ramp_phase_before_loss_ps) |
| ramp_equal_cells_* (no row) | the same ramp with every cell at the measured weight and no mismatch: the TDC step's temperature coefficient and the drift without the cells' differences at the MSB switch, which parts review case S2 from S1 |
| jitter_ps | cold start at 3.2 GHz with every noise sequence from reset; 65536 periods in lock; the DCO's time error at each mid-period, Welch's average of 16384-point segments, integrated from 10 kHz to 50 MHz |
| jitter_det_ps | the same run with no noise |

A run that needs lock (bandwidth, ramp, jitter) and does not lock within 60 µs makes no figure,
and the bench says so; its rows fail as not measured. A simulation that fails (ngspice, the noise
budget, a model's assertion) fails the bench after the figures that were made.

The time error of the DCO is (N f_ref t − φ(t)) / (N f_ref), sampled at the REF rate, so noise
above 50 MHz folds into the band, which makes the figure an upper estimate.

## Figures

Every figure here is from the loop model, its parameters measured on the schematics (no
extracted layout) by `signoff sim signoff/firmlock.toml model --corner C` on 2026-12-21: tt at
10:21 UTC, slow at 11:40, fast at 11:24. The tt run came before three changes of the TDC's
netlist (10:40 to 11:15) and before the bench's ring decks grew to 18 ns. The slow run measured
every block, but its model runs stopped where the loop drove the DCO model past its measured
curve (a TDC whose sweep read 4.2 ps a code at that hour); its slow column is the model's runs
again by hand on that run's parameters, with the curve's end segments carried on for the cells'
mismatch (model/dco_model.sv), the noise budget left out. jitter_ps is an estimate
from the device-noise estimates of model/noise_budget.py, injected as seeded sequences; the
noiseless run's jitter_det_ps is printed apart.

| row (figure) | limit | tt | slow | fast |
|---|---|---|---|---|
| lock_24 (lock_us_n24) | ≤ 50 µs | 28.36 | 25.92 | 28.16 |
| lock_28 (lock_us_n28) | ≤ 50 µs | 29.78 | 27.16 | 28.27 |
| lock_32 (lock_us_n32) | ≤ 50 µs | 26.38 | 26.89 | 29.12 |
| relock (relock_us) | ≤ 50 µs | 27.77 | 25.53 | 70, no lock (2.4 to 2.8 GHz) |
| bw_1mhz | 0.75 to 1.25 MHz | 1.012 | 0.978 | 1.080 |
| bw_2mhz | 1.5 to 2.5 MHz | 1.983 | 1.949 | 2.008 |
| bw_4mhz | 3.0 to 5.0 MHz | 3.943 | 3.955 | 4.003 |
| peaking_1mhz (stretch) | ≤ 1.5 dB | 0.22 | 0.47 | 0.32 |
| peaking_2mhz | ≤ 1.5 dB | 0.31 | 0.53 | 0.27 |
| peaking_4mhz (stretch) | ≤ 1.5 dB | 0.53 | 0.71 | 0.50 |
| ramp_lol | 0 flags | 2 (lock fell at 98.3 C, band 4) | 0 | 0 |
| ramp_phase (ramp_phase_ps) | ≤ 50 ps | 5000, a bound (701 before lock fell) | 469.8 | 149.6 |
| ramp_bands (ramp_band_moves) | ≥ 1 | 1 | 1 | 1 |
| jitter (jitter_ps), an estimate | ≤ 10 ps | 11.47 | not measured | 15.74 |
| jitter_target (stretch), an estimate | ≤ 2 ps | 11.47 | not measured | 15.74 |
| ramp rate; start fine code | | 2.8 GHz; 184.1 | 2.8 GHz; 169.9 | 3.2 GHz; 189.5 |
| ramp with equal cells: phase, lol, moves | | 34.0 ps, 0, 1 | 28.1 ps, 0, 1 | 20.6 ps, 0, 0 (2.8 GHz, from fine 135.7) |
| jitter_det_ps (noiseless) | | 2.68 | 1.20 | 2.73 |
| noise budget: L(1 MHz) white FM; 1/f³ corner | | −79.5 dBc/Hz; 298 kHz | not printed | −79.2 dBc/Hz; 852 kHz |
| TDC step (rings); sweep's own step; codes used, left out | | 14.31; 14.31 ps; 7, 0 | 15.36; 4.19 ps; 4, 3 | 13.14; 13.14 ps; 7, 0 |
| bench minutes (two simulations at a time) | ≤ 40 | 12.8 | 16.8 (stopped before the model's runs) | 16.1 |

What the TDC sweep left out or named: at slow three conversions gave no done (74, 447 and 462 ps) and the interval beyond 11 laps did not
saturate, and a conversion far from the line read 79 codes off it; at fast the interval beyond 12 laps
did not saturate (the model saturates it) and, in the run before, a conversion at 540 ps read its
bits at mid level. The TDC's largest INL against the ring step's line, 6 and 13 codes at tt and
fast, is the sweep's point near the end of the range (base + 950 ps), a lap miscounted there.

Findings for the logic, from these runs:

- Ramp, review case S1 (since answered in the logic; see Each band's residual measured in lock):
  the residual at the MSB switch is measured once, on the start band's
  handover cell, and kept after a band move. With the seeded cell mismatch, band 4's cell differs
  from band 3's by 3.5 LSB (tt): once the fine code reaches band 4's MSB switch the DCO steps by
  about 4.3 LSB where 1 is due, and lock falls (tt, 98.3 C). The same ramp with every cell at the
  measured weight holds (34.0 ps at tt, 28.1 ps at slow, 20.6 ps at fast), so the step's
  temperature coefficient (case S2) is taken out; the ramp's remaining error is the cells'.
- Re-lock at fast: after the change from 2.4 to 2.8 GHz the sequencer's acquisition did not
  settle within 1000 periods (cal_fail, cause 5), and the loop stays open until the next rate.
- At the slow corner, with the reset lap limit of 14, a conversion lasts past the next REF edge
  (done at about 10 ns); the harness drops that START while the loop is still open.

### On the committed TDC

The same bench again at tt, slow and fast (`signoff sim`, 2026-12-21 from 12:19 UTC, all three
at once, schematics, the TDC as committed at that hour; model figures):

| row (figure) | limit | tt | slow | fast |
|---|---|---|---|---|
| lock_24 / lock_28 / lock_32 | ≤ 50 µs | 27.46 / 27.13 / 26.34 | 25.90 / 27.92 / 26.88 | 28.17 / 28.26 / 29.08 |
| relock | ≤ 50 µs | 27.64 | 25.12 | 27.32 |
| bw_1mhz / bw_2mhz / bw_4mhz | | 0.993 / 1.942 / 3.803 | 1.027 / 2.005 / 3.995 | 0.994 / 1.955 / 3.924 |
| peaking 1 / 2 / 4 MHz | ≤ 1.5 dB | 0.55 / 0.62 / 0.72 | 0.47 / 0.54 / 0.72 | 0.72 / 0.69 / 0.71 |
| ramp_lol; ramp_phase; ramp_bands | 0; ≤ 50 ps; ≥ 1 | 0; 575.4; 1 | 0; 497.7; 1 | 0; 153.1; 1 |
| jitter, an estimate | ≤ 10 ps | 12.45 | 8.66 | 17.12 |

Every run printed every row. With this TDC the re-lock at fast holds and no ramp loses lock; the
ramp's phase error at the new band's MSB switch (case S1) and the jitter estimate stay over their
limits (signoff/pending).

### Each band's residual measured in lock (review case S1)

The logic now keeps a residual for each band's MSB cell and measures a band's own in lock, the
first time the loop's value comes within 1.75 LSB of that band's switch, with the switch held as
a wall until then (doc/logic.md, Residual at the MSB switch). The model bench again at each
corner (`signoff sim signoff/firmlock.toml model --corner C`, 2026-12-21, slow and fast from 17:20
UTC side by side, tt from 17:38 UTC, the logic of commit 354af17, schematics; model figures); the
tt run of 16:36 on the logic before it read 575.37 ps as before:

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| ramp_phase (ramp_phase_ps) | ≤ 50 ps | 37.96 | 39.86 | 43.49 |
| ramp_lol; ramp_bands | 0; ≥ 1 | 0; 1 | 0; 1 | 0; 1 |
| ramp rate; start fine code; drift | | 2.8 GHz; 184.1; 84.1 LSB | 2.8 GHz; 169.9; 97.3 LSB | 3.2 GHz; 189.5; 80.1 LSB |
| ramp with equal cells: phase, lol, moves | | 32.59 ps, 0, 1 | 39.50 ps, 0, 1 | 27.43 ps, 0, 1 |
| lock_24 / lock_28 / lock_32; relock | ≤ 50 µs | 27.46 / 27.13 / 26.34; 27.64 | 25.90 / 27.92 / 26.88; 25.12 | 28.17 / 28.26 / 29.08; 27.32 |

The largest error of each ramp now falls in the window that holds the measurement and the
crossing after it (the measurement's zigzag between the test code and y, and its staircase of
about G (1 + r) codes a block, lie on top of the ramp's standing error): read from these runs'
logs in windows of 10000 periods, the error outside that window stays within 20.5 ps at tt and
28.6 ps at fast (at the band move); at slow the measurement comes in the ramp's last 6000
periods. The equal-cells ramp carries the same measurement (every band but the start band is
unmeasured there too): it reads more than before at slow and fast (28.1 and 20.6 ps), less at tt
(34.0 ps). Start-up is unchanged, and so are the lock times.

### Bench time

The TDC sweep in two decks at once, the model's runs two at a time and the noise budget beside the
sweep, measured by `signoff sim signoff/firmlock.toml model --corner tt` (schematics, model
figures) on 2026-12-21:

- **before:** from 21:59:39 UTC, on a clean clone of commit 948089b, with the sweep in one deck;
- **after:** from 22:15:03 UTC, on the tree of commit a91ee58 with this bench. That commit and the
  one before it change only the loop bench, which the model bench does not run.

No other bench was running in either clone. Workers on other tasks shared the machine's 8 cores.

| | before | after |
|---|---|---|
| model_minutes | 5.568 | 3.905 |
| signoff's wall time | 5 min 35 s | 3 min 56 s |
| ring periods (both at once) | 70 s | 64 s |
| TDC sweep | 4 min 5 s, one deck | 2 min 39 s and 2 min 24 s, two decks at once |
| DCO decks, build, noise budget | 51 + 44 s, 20 s, 84 s | 47 + 40 s, 18 s, 82 s |
| model's runs | 19 s, one at a time | 11 s, two at a time |
| tdc_offset_ps | 26.9751 | 26.9750 |
| every other printed figure | | the same to the printed digits |

The split changes one printed figure. tdc_offset_ps moves by 0.00005 ps: the second deck's four
conversions start from their own clear and lead-in, not from the whole sweep's history, and
ngspice steps through them at other times. They read the same words and codes. done comes 0.34,
0.20, −0.12 and −0.02 ps from where it came before, and one interval comes 0.0001 ps from its
value; the first deck's six conversions are the same to the digit. In the model's TDC file, done's
line moves by 0.03 ps at its origin and 0.6 fs a code, and the offset moves by 0.00005 ps. The
DCO's and the divider's files are the same.

A first form without the lead-in lost the second deck's first point, the missing STOP, as above.
That turned the model's rule for a missing STOP from done to none, and moved bw_2mhz from 1.94229
to 1.94293 MHz (doc/failures.md). The sweep's simulated time grows from 95.6 to 112.6 ns (the
second clear, arming conversion and lead-in), so the bench takes about a core-minute more in all:
its sweep took 4.1 core-minutes before and 5.1 after. Neither the faults' runs nor CI have run
this bench yet.

## Fault

tests/faults/dco_cell_short.patch draws the DCO's unit cell 5 with 104 units in place of 128. The
model bench measures the cell from band 5 to band 6, so every cell of the model folds by about 23
LSB at its MSB switch. The [[fault]] dco_cell_short of signoff/firmlock.toml plants it and has
signoff run the row lock_28 on the patched copy. In the CI run of 2026-12-21 from 12:43 the same
patch, run through a command that measured the blocks at the typical corner and ran the cold start
at 2.8 GHz alone, read lock_28 as 80 µs, no lock in the run, where the clean copy read 27.13 µs
(model, schematic), and the fault was caught; the entry that names the row itself has not yet run
through signoff.

## Interface of the noise budget

`model/noise_budget.py` provides `estimate(context)`. `context` is a dict with the keys
`header` and `netlist` (the corner's model header and the cells' netlist), `folder` (a
`pathlib.Path` in which it may write and run its own decks), `corner`, `vdd`, `vcc` and `temp`
(floats). It returns a dict of floats with exactly these keys:

| key | unit | meaning |
|---|---|---|
| dco_white_dbc | dBc/Hz | phase noise of the free-running DCO at 1 MHz offset from its white-FM (thermal) part, at 3.2 GHz |
| dco_flicker_corner_hz | Hz | offset at which the flicker-FM part (−30 dB/decade) equals the white-FM part (−20 dB/decade) |
| tdc_jitter_ps | ps rms | the TDC's own random error per conversion, referred to the interval |
| receiver_jitter_ps | ps rms | jitter that refrx adds to each REF edge |
| divider_jitter_ps | ps rms | jitter that div4, cml2cmos and div678 add to each DIV edge |
| reference_jitter_ps | ps rms | white jitter of the 100 MHz reference per edge, a stated crystal-grade figure |

A missing key, or a value that is not finite, fails the jitter run. The sequences are seeded
(seed 1 to 4): the DCO's frequency noise a period is white FM of σ = sqrt(S_ν / 2T_ref) with
S_ν = 2 (1 MHz)² 10^(L/10), plus flicker FM shaped as S_ν f_c / f; REF edges carry the reference
and receiver jitter, each conversion the TDC's, each DIV edge the divider's.

## Interface of the loop comparison

As the command bench `loop`, `python3 model/bench.py loop` starts `benches/loop.py`'s
`measure(context)` in a thread and measures the model's parameters at the corner while it runs. The
context is the loop bench's (`header`, `netlist`, `dir`, `corner`, `vdd`, `vcc`, `folder`,
`minutes`), with `dir` and `folder` set to the run folder's `loop/`, so no file of the transistor
runs can overwrite one of the model's. The block measurements leave out the noise budget and run one
simulation at a time in each of their two threads (the TDC's, the DCO's and the build's), two beside
the loop's own. They print their figures as soon as they are made. By the times in Bench time that
is some 8 minutes in at tt (this mode has not been run), well within the transistor runs' time, so
the mode takes the transistor runs' time and then the model's step. Where the block measurements
fail, the loop's figures are still printed, and the bench fails without model_err_pct.
`measure(context)` returns a pair: the loop bench's own figures (a dict, printed as they are) and
the state of the run in which every block is transistors, as a dict:

| key | meaning |
|---|---|
| band | band in use |
| fine | integrator at the step, fine LSB with its fraction |
| gain | G written to the register (float) |
| target | target code |
| lap | lap limit written to the register |
| bandwidth | BANDWIDTH setting |
| gear | gear in use (1 tracking) |
| modulus | divide ratio |
| interval_ps | DIV less the received REF at the last period before the step |
| ref_step_ps | reference step, ps (+100) |
| tdc_step_ps | TDC step Δ that the run's preset measured, ps |
| before | phase errors e = code − target (codes) of the closed periods before the step |
| after | e of each period after the step, the first being the conversion of the first stepped REF edge |

The model takes the same band, gains, target, lap limit, bandwidth and gear; its integrator starts
at its own fine code for the transistor run's frequency, and DIV is placed in the middle of its own
TDC's target bin, offset + (L + 1/2) Δ with L the bin that reads the target (the divider's count is
brought forward by the DCO cycles that a probe with the same writes shows are needed, and the run is
repeated with the shift corrected until DIV lies within a tenth of a step). It then runs
SETTLE_PERIODS = 40 periods in lock and takes the same step: it steps from its own settled state,
as the design review of the plan asks for the comparison (finding R10). With e_settled the mean of
`before` for the transistors and of the model's last SETTLED_PERIODS = 16 periods before the step,
model_err_pct is the largest |(e − e_settled)_transistor − (e − e_settled)_model| over the periods
of `after`, as a share of the step in codes (`ref_step_ps` over `tdc_step_ps`).

Until commit 83f3fac the model was placed at the transistor run's `interval_ps` instead. Its TDC,
measured by the sweep with a 60 ps STOP edge from 500 ohm, reads 3 to 4 codes lower than the
transistor TDC in the loop deck at the same interval (32 where the transistors read 36 at tt), so
the model closed 3 codes under its target, was still moving back when the step came (3.4 ps a
period at tt) and answered the step from a 9-code error where the transistors had 6: it moved back
about twice as fast (doc/loop.md, The model's comparison).

## Noise budget

`model/noise_budget.py` estimates, at the corner, the device noise that the jitter run injects,
from transistor simulations of the schematics through the corner's model header and the cells'
netlist. ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure of this section is an estimate built from simulated sensitivities and device noise.

### DCO

The DCO runs at the band and fine code nearest 3.2 GHz at the corner, found by a secant on
128 band + fine (the current is monotonic in it), loaded as in the loop: div4 into cml2cmos, the
driver into 100 Ω and the loop's wire estimates. div678, two stages past the DCO, is left out.

Its impulse sensitivity comes from 48 charge kicks of 1 fC (a 4 ps triangle, about 3% of a ring
node's swing charge) in one transient, one every three cycles. Each stage takes four kicks on
each collector, at alternate eighths of a cycle; the ring's differential symmetry makes one
collector's sensitivity the other's half a cycle on, so each collector is known at eight phases.
Each emitter (tail) node takes four kicks over the half cycle in which its waveform repeats. The
edge shift of each kick comes from one least-squares fit of every rising output crossing: an
intercept between each pair of kicks, and a cubic in the crossing's index for the period and its
slow drift as the bias network settles. The period is back within one cycle after a kick. The
crossings are read as periods, because a measure keeps seven digits (doc/failures.md). The
sensitivity h_n(φ) of node n is the shift per unit charge, in s/C.

Its device noise comes from eight bias points over one clean cycle before the first kick. At
each, the DCO has its twelve ring nodes (six collectors, six tails) held by DC sources at that
point's voltages. The currents in the hold sources are what every device (ring, tails, DAC,
mirrors, bias cell) pushes into the ring nodes; current-controlled sources in series sum them as
y_k = Σ h_n(φ_k) i_n, correlations included, and .noise gives the single-sided PSD S_y,k(f).
The loads are left out of these decks, since the holds cut them off from the ring and ngspice
found no operating point with all of them on held inputs; the driver's base current noise into
the outputs is the part this leaves out. Then

| quantity | equation |
|---|---|
| white FM diffusion D | D = mean_k S_y,k(white) / 2, in s²/s; S_y,k = W + K/f fitted at 1 kHz and 10 MHz |
| phase noise, white FM | L(f) = (2π f_0)² D / (2π f)² |
| period jitter | σ_T = sqrt(D / f_0) |
| 1/f³ corner | f_c = mean_k K_z,k / (2D), with z_k = Σ h̄_n i_n weighted by the sensitivity's mean over the cycle, since flicker is slow against a cycle |

The method was checked once at the typical corner (2026-12-21, outside the flow, with the
unseeded trnoise, on an earlier DCO netlist with the same ring at band 6, fine 67): white current
noise of a known PSD injected at the six tail nodes of the kick run's deck gave a period jitter of
2.18 ps over 141 periods, where the kicks' sensitivities predicted 1.99 ps.

### TDC, receiver and divider

A TDC ring stage is taken at its switching point in tdc_core alone: with both rings stopped,
ring node 2 is held through 1 Ω and swept until node 3 equals it, and .noise at node 3 referred
to the hold gives the stage's input-referred noise S_in. A transient with both rings
free-running gives the step Δ from the two ring periods and node 2's edges. For each edge
σ² = ∫ S_in df / s², from 10 kHz to the edge's own noise bandwidth 0.55/t_r (t_r its 10-90%
time, s its slope), averaged over the rising and the falling edge. A conversion at the target
code runs each ring's edge through N = round(500 ps / Δ) + 1 stages, so the TDC's jitter is
sqrt(N (σ_slow² + σ_fast²)).

The receiver is refrx driven through 50 Ω at the switching point that a bare copy's sweep finds;
its input-referred noise at the source, over the reference edge's bandwidth (0.55/80 ps) and
slope (vdd/100 ps), gives its jitter. Its output carries the wire estimate alone: the TDC's START
capture, a latch with its clock at mid-supply there, found no operating point at the fast corner.
With the idle TDC as its load the typical corner gave 75.6 fs, against 75.3 fs without.

The divider's jitter is cml2cmos's, between sources that repeat div4's differential swing and
slope as the kick run measures them: the voltage noise of its first amplifying node that is still
linear at the balanced point (its inputs are AC coupled; slew at every corner), over that node's
slope and edge bandwidth. div4's two latches and div678's retiming flop are not simulated for
noise; four stages at the TDC ring's stage jitter stand in for them, an assumption.

The reference is a crystal-grade 100 MHz oscillator of 0.3 ps rms from 12 kHz to 20 MHz, taken
as white: 0.47 ps an edge. The figure is typed in; Microchip's note "How Low is Low Jitter?"
puts low-jitter clock oscillators between 23 fs and 1 ps in that band.

### Command and cross-check

Run as a command under signoff's SIGNOFF_* variables (a command bench with every cell, as the
model bench is), `python3 model/noise_budget.py [--deterministic-ps X]` prints the figures by
source, each marked as an estimate, with each one's share of the integrated jitter at 3.2 GHz
from 10 kHz to 50 MHz through the loop taken linear at its 2 MHz setting (α 0.085, ρ 8.0e-4,
latency two periods; the DCO's noise high-passed, every edge source low-passed). The loop
model's noiseless jitter, where given, is printed apart; it is never added to the estimate.

### Figures

Every figure here is an estimate on the schematics (no extracted layout), from
`python3 model/noise_budget.py` run as a command bench with every cell by `signoff sim`, at each
corner of the locked limits, on 2026-12-21 (a configuration outside the project that holds only
that bench; inside the project the model bench calls `estimate`). The in-band shares are the
linear loop's cross-check, not the jitter row, which the loop model's run makes.

| figure | tt | slow | fast |
|---|---|---|---|
| DCO code (band, fine); frequency in the kick run | 5, 175; 3.174 GHz | 9, 147; 3.212 GHz | 3, 92; 3.202 GHz |
| DCO white FM, L(1 MHz) (dco_white_dbc) | −78.7 dBc/Hz | −80.2 dBc/Hz | −78.1 dBc/Hz |
| DCO 1/f³ corner (dco_flicker_corner_hz) | 1.96 MHz | 1.36 MHz | 2.26 MHz |
| DCO period jitter | 643 fs | 542 fs | 685 fs |
| TDC step from the free-running rings | 14.64 ps | 15.67 ps | 13.53 ps |
| TDC ring stage, slow and fast ring | 31.8, 24.3 fs | 51.8, 42.2 fs | 20.1, 14.4 fs |
| TDC a conversion (tdc_jitter_ps) | 0.237 ps | 0.384 ps | 0.152 ps |
| receiver a REF edge (receiver_jitter_ps) | 75.3 fs | 125.1 fs | 47.5 fs |
| cml2cmos; divider a DIV edge (divider_jitter_ps) | 272; 279 fs | 313; 330 fs | 224; 228 fs |
| reference an edge, stated (reference_jitter_ps) | 474 fs | 474 fs | 474 fs |
| in band through the linear loop: DCO white FM | 9.89 ps | 8.38 ps | 10.57 ps |
| DCO flicker FM | 14.29 ps | 10.09 ps | 16.43 ps |
| TDC, receiver, divider, reference | 0.06, 0.02, 0.07, 0.12 ps | 0.09, 0.03, 0.08, 0.12 ps | 0.04, 0.01, 0.06, 0.12 ps |
| random total (rss) | 17.4 ps | 13.1 ps | 19.5 ps |

At every corner the estimate is over the specification's 10 ps, and the DCO's own noise is all of
it: a period jitter of 540 to 690 fs accumulates over the loop's 80 ns time constant, and the
1/f³ corner lies near the loop's bandwidth. The tail nodes carry most of it. At the typical
corner their sensitivity averages −380 to −510 s/C over a cycle on the latch tails (the
collectors' ±160 to 310 s/C), so a slow change of a tail current moves the frequency as the
tuning does. ngspice's per-device shares of y and z at one bias point (typical corner, bias point
2, the same decks run by hand with a noise summary) name the devices:

| share of | xm67 (nl diode) | xm66 (nin diode) | xm65, xm61, xm62 (PMOS mirrors) | xq6 (ring pair) | all others |
|---|---|---|---|---|---|
| y at 10 MHz (white) | 18% | 6% | 25% | 16% | 35% |
| z at 1 kHz (flicker) | 54% | 31% | 9% | under 1% | 7% |

The tail mirrors' 3 µm by 0.3 µm diodes, copied 6.7 times into the tails, set the flicker corner.
The mirror gate nodes' noise has a bandwidth of a few GHz, yet y weights it as if white to every
harmonic of the DCO; were all of it slow against a cycle, D would be about a quarter (1.2 dB)
lower.
The TDC, receiver, divider and reference together stay under 0.2 ps in band.

A run takes four to six minutes of one core a corner on this machine, the kick run about half.
