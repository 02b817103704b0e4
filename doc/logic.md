# Logic

The logic closes the loop between the Vernier ring TDC and the DCO and calibrates it against the
reference. It runs on one clock, REF at 100 MHz; only the band search's counter of divided-clock
edges runs on DIV. It consists of the TDC capture, a proportional-integral filter with two gears
and a first-order delta-sigma modulator on the fine code, a start-up sequencer with the band
search, the TDC step calibration and the differential gain calibration, drift tracking across
bands, lock and loss-of-lock detection, and an APB3 register block. The top module is
`firmlock_logic` (rtl/). Reset is asserted asynchronously by `rst_n` and released on a REF edge
through a two-stage synchroniser; the DIV domain releases its own copy on DIV edges, so a divider
that never runs keeps it in reset.

From reset the sequencer calibrates the loop and locks it with no register access. Clearing
CONTROL.SEQUENCE hands the loop to LOOP_ENABLE and the register overrides, as the transistor loop
bench does when it starts from preset codes.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | REF, 100 MHz |
| rst_n | in | 1 | reset, low active, asynchronous assertion |
| arb | in | 14 | TDC arbiter outputs |
| lap | in | 5 | TDC lap count |
| sat_hi, sat_lo | in | 1 each | TDC saturated high (no hit within the lap limit) or low (STOP before START) |
| done | in | 1 | TDC conversion done; clocks the capture register |
| tdc_lim | out | 5 | lap limit, whole laps of the slow ring, binary |
| tdc_cal | out | 1 | TDC rings free-running for calibration |
| tdc_win | out | 1 | count window of the ring counters, a REF-domain register |
| cnt_s, cnt_f | in | 13 each | slow-ring and fast-ring period counts of the last window |
| div | in | 1 | divided clock, counted by the band search |
| dco_u | out | 10 | DCO unit cells u0 to u9 |
| dco_s | out | 7 | DCO binary sub-DAC s0 to s6 |
| div_m | out | 2 | divider modulus: 00 for 6, 01 for 7, 10 for 8 (2.4, 2.8 and 3.2 GHz) |
| lock | out | 1 | lock |
| lol | out | 1 | sticky loss-of-lock flag |
| cal_fail | out | 1 | a calibration step could not succeed; the loop stays open |
| psel, penable, pwrite | in | 1 each | APB3 |
| paddr | in | 8 | APB3 byte address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data, zero while psel is low |
| pready | out | 1 | always 1 (no wait states) |
| pslverr | out | 1 | error on an unmapped address or a write to a read-only register |

The start codes are parameters of `firmlock_logic`. They are in use from reset until the
sequencer measures their values, and they are the reset values of the override fields.

| parameter | default | meaning |
|---|---|---|
| BAND_START | 4 | band |
| FINE_START | 0x800000 | fine code in Q8.16 (128.0) |
| GAIN_START | 4915 | G in Q2.14 (0.300) |
| TARGET_START | 42 | target code, round(500 ps / 12 ps) |
| LAP_START | 14 | lap limit, ceil(1.1 ns / (7 × 12 ps)) |

## Start-up sequence

| state | code | action | leaves when |
|---|---|---|---|
| MANUAL | 0 | sequencer off; the loop follows LOOP_ENABLE | SEQUENCE is set |
| BIAS | 1 | waits for the bias to settle | 200 periods (2 µs) have passed |
| SEARCH | 2 | band search and TDC step measurement, side by side | both are done |
| ESTIMATE | 3 | loads the start band and code; G from K_DCO and the step | G is computed |
| ACQUIRE | 4 | loop closed in acquisition | 32 results in a row within the lock window |
| GAIN | 5 | G measured, the loop open for each pattern | G is computed |
| SETTLE | 6 | loop closed in acquisition with the measured G | gains current and 32 results within the window |
| RESIDUAL | 7 | residual at the fine code's MSB switch measured | the measurement ends |
| TRACK | 8 | tracking gear, lock detection | lock |
| LOCKED | 9 | band moves and step re-measurement | loss of lock |
| RECOVER | 10 | after a loss of lock: acquisition gear | 32 results within the window, then TRACK |
| RESCALE | 11 | in lock, G rescaled to a new step | G is computed, then LOCKED |
| RETRACK | 12 | in lock, the residual of the band's MSB cell measured near its switch | the measurement ends, then LOCKED; a loss of lock, then RECOVER |
| FAILED | 15 | cal_fail; the loop is open and the TDC out of calibration | a new RATE or reset |

A write of a new RATE reruns the sequence from SEARCH; a write during BIAS keeps the bias wait.
The lock detector is enabled in TRACK, LOCKED, RESCALE and RETRACK only, so `lock` never rises before the
loop is calibrated, and a rerun drops `lock` without setting `lol`. RECOVER that does not settle
within 2000 periods reruns the sequence.

| cause (STATUS.FAIL_CAUSE) | condition |
|---|---|
| 1 | TDC step outside 7.94 to 25 ps, a ring count under 256, or the slow ring not slower |
| 2 | the divided clock missing: the counts at fine 64 and 192 differ by fewer than 4 |
| 3 | the rate outside every band: the start code falls outside 0 to 255 in band 0 or 9 |
| 4 | G outside 0.05 to 2.0 or outside half to twice its estimate, or no valid G measurement |
| 5 | the loop does not settle in acquisition within 1000 periods |
| 6 | no lock within 2000 periods of TRACK |

The lower step limit keeps the target within 63 codes, where the filter's seven-bit code
covers the ±500 ps range.

In the behavioural loop of tb/test_sequencer (Icarus, 2026-12-21; a DCO of ten 128-LSB cells at
1.4 MHz an LSB, a 12 ps TDC), lock comes 26.5 µs after reset release at 3.2 GHz, and 28.1 µs and
25.2 µs after a rate written in the bias wait at 2.4 and 2.8 GHz; a rate change from 3.2 to
2.4 GHz in lock re-locks in 25.7 µs. The search takes 10.7 µs of it. Around the loop model the
logic bench finds 27.6 to 29.4 µs (Logic bench).

## Band search

A ten-bit counter in the DIV domain counts DIV edges in Gray code; each edge changes one bit,
so the two-flop synchroniser into REF reads an old or a new count and never a mixture. The
search runs with the DCO driven directly (no delta-sigma). It counts DIV edges over 128 REF
periods at fine 128 and finds, by a binary search, the highest band whose count is within the
target of 128 edges; of that band and the next it takes the one whose count lies nearer the
target, so the target sits within about half a band of mid-code. Each setting is held for 8
periods before its window. In that band it then counts 256 periods at fine 64 and at fine 192:

start code = 64 + 128 (256 − n64) / (n192 − n64),

K_DCO = (n192 − n64) N f_ref / 32768 (reported in kHz per LSB),

and the start code leaves the DCO within 0.5% of the rate (within 0.36% in tb/test_band_search,
behavioural, on straight and bent tuning curves). Four binary steps and the two fine counts take
1072 periods.

## TDC step, target and lap limit

The logic raises `tdc_cal`, waits 6 periods, holds `tdc_win` high for W periods, lowers it,
reads `cnt_s` and `cnt_f` 2 periods later and lowers `tdc_cal`; the TDC re-arms in the 4
periods that follow, and no result of those periods is used. At start-up W is 256; in lock (see
Step re-measurement) eight windows of 32 periods add up to the same 256. With the counts summed
over 256 periods:

| quantity | value | format |
|---|---|---|
| T_slow, T_fast | 256 × 10 ns / count | ps, Q.8 |
| step Δ | (T_slow − T_fast) / 14 | ps, Q8.8 (STEP) |
| target | 500 ps / Δ, rounded | codes, Q8.4 |
| lap limit L | ceil(1.1 ns / (7 Δ)), 5 to 31 | laps |
| lock window | 0.08 × target (40 ps) | codes, Q.4 |
| loss window | 0.5 × target (250 ps) | codes, Q.4 |

The windows follow the target in use, so a target override sets them too. The target keeps four
fraction bits so that it can follow the step in small steps; the loop then holds the mean code at
the fractional target.

## Gain

The start G comes from the band search and the step:

G = T_ref K_DCO / (f_out Δ) = (n192 − n64) × 10 ns / (32768 Δ),

which sets the acquisition gear. Before the tracking gear G is measured [R7]. With the loop open
and the code held at the integrator (its fraction dithered by the delta-sigma), the code is
stepped by −s for 9 periods and by +s for 9, four times over. The divider edge that a conversion
times comes up to a period before or after its REF edge (the divider's own delay against the
interval), so each segment's slope is a least-squares fit over the 8 conversions that have the
segment's code on both sides of their edge (weights 2k − 7). Between pairs the loop closes on its
proportional term alone for 25 periods: the phase comes back, while the integrator, and with it
the held code and its offset, stays. With S1 and S2 the weighted sums of a pair,

S1 − S2 = 168 G s,  S1 + S2 = −168 G d,

where d is the held code's offset from the code that the DCO needs; the offset cancels from G,
and the integrator less d gives the needed code. The step s is the largest that keeps the phase
inside the TDC range, s = (min(7L − 1, 127) − target) / (10 G) from the start G, 1 to 63 LSB;
the code rises first because the range has more room above the target than below it. The step
is computed while the loop is still closed. A pair with a saturated conversion is dropped. The
measured G replaces the start G and the gains are recomputed from it.

In tb/test_gain_calibration (behavioural, Icarus, 2026-12-21) G comes within 1.0% of the loop's
own at needed codes of 160.0, 160.25, 160.5 and 160.75, and at steps of 9.5, 12 and 19 ps; the
held code less d comes within 0.19 LSB of the needed code. Around the loop model, with the TDC's
INL, the logic bench finds G within 1.6% and the needed code within 0.25 LSB.

## Residual at the MSB switch

A band's handover cell is nominally one LSB above the sub-DAC's full scale, but under mismatch
code 128 gives I(127) + 1 + r; r is the residual. It is measured after G, around the switch,
differentially [S1]. Blocks drive the DAC directly: a code y, then n pairs of a test code beside
the switch (128 in A blocks, 127 in B) and y, then the test code once more, so that every pair
end's conversion has y before its edge and the test code after it. y is placed by current: its
current is twice the needed code's current less the test codes' mean, 127.5 + r/2, and its code
takes r back off above the switch; y comes from the band below or above when it falls outside 0
to 255, and a current in the gap of a positive residual takes the nearer of 127 and 128. Each
block's slope is fitted over its n + 1 pair ends; between blocks the loop closes on its
proportional term for 30 periods, with a step of 0 to 3 LSB held in that changes from group to
group, so each group starts at another fraction of a code and the codes' rounding does not
repeat. A B B A blocks cancel a linear drift. Over a group,

Σ = −n (n + 1) (n + 2) / 6 × G (1 + r).

A first group of two pairs a block finds r roughly, and y allows for it in the groups that follow.
Their n is the largest power of two, up to 32, for which a block's phase moves less than 20 codes
(n G (1 + |r|) / 2), and y's rounding to a whole code moves it less than about 7 more; 2, 4, 8
or 16 groups are taken as n falls from 16 to 2, so the residual keeps its precision. r is kept with 8 fraction bits within ±32 LSB.
The measurement is skipped (r stays 0) when y cannot be placed, at band 0 or 9.
tb/test_gain_calibration finds planted residuals of −3 to +2.5 LSB within 0.06 LSB, and of −24
and +20 LSB within 0.42 LSB: a residual of that size is timed at the test code's own frequency,
up to 3% off the rate, and (1 + r) carries that error.

Each band's MSB cell has a residual of its own (ten, one a band). The start band's, measured
in RESIDUAL, stands for every other band's until that band's is measured; a rerun of the sequence
clears them all to zero. Cells differ by mismatch (about 1.6 LSB σ), and a residual of the wrong
size at a band's switch makes the dither hunt across it: the levels on each side of the switch
are then not where the quantiser puts them, and the loop's phase swings by hundreds of ps while
the code crosses. A band's own residual can only be measured where the loop's current lies near
that band's switch, so it is measured in lock (RETRACK), the first time the loop's value comes
within 1.75 LSB of the switch in that band: at or above 126.25 below the switch, under 129.75 (in
codes) above it. The measurement is the one above with two pairs a block and eight groups after
the coarse one, the needed code taken from the integrator at the start of each group, no step
held in between blocks and 14 periods of the closed loop (tracking gear, integral term on)
between them, so that it lasts 720 periods (7.2 µs) and moves the locked phase by about
G (1 + r) codes a block. Its result replaces the band's residual; a measurement that finds no
valid group leaves it and still counts the band as measured. Until a band's residual is
measured, in LOCKED, RESCALE and RETRACK the switch is a wall: the side in use is kept and its
last code (127 or 128) holds as a rail, so the loop cannot cross on a level of the wrong size.
At the specification's ramp (at most 97 LSB in 2 ms in the loop model's runs) the code moves
under 0.4 LSB during a measurement, against the 0.75 LSB left to the wall.

## Loop filter

The result of REF edge k is sampled on edge k + 1 and the fine code is registered on edge k + 2,
with no other register in between. The loop therefore obeys e(k+1) = e(k) − G·u(k−2) with

u(k) = (α·e(k) + ρ·Σ e(j), j ≤ k) / G,

where u is in fine LSB. The filter keeps an integrator I(k) = I(k−1) + (ρ/G)·e(k) and drives the
fine code I(k−1) + ((α + ρ)/G)·e(k), which equals u(k) up to the constant code that the DCO needs.
The products with the target, (α + ρ)·target/G and ρ·target/G, are computed with the gains, so
the error path multiplies the code alone.

| setting | α | ρ | use |
|---|---|---|---|
| 1 MHz | 0.049 | 2.6e-4 | tracking, BANDWIDTH = 0 |
| 2 MHz | 0.085 | 8.0e-4 | tracking, BANDWIDTH = 1 (reset) |
| 3 MHz | 0.114 | 1.44e-3 | tracking, BANDWIDTH = 2 |
| 4 MHz | 0.135 | 2.0e-3 | tracking, BANDWIDTH = 3 |
| 8 MHz | 0.206 | 4.7e-3 | acquisition |

The coefficients come from the z-domain loop with two periods of latency at a damping of about 1.5
(−3 dB within 2% of each setting, peaking 0.7 to 1.0 dB).

The integrator holds the linear fine value: sub-DAC LSBs above the band's cells, with the MSB cell
counted at its measured size 128 + r. The filter's output carries 16 fraction bits, and a
first-order delta-sigma modulator at the REF rate on the upper 8 of them drives the DAC. Its
quantiser knows the DAC's levels: code c gives c below the MSB switch and c + r above it, and the
error of each level is carried to the next period, so the mean current equals the filter's value
to 1/256 LSB whatever r is. Where both sides of the switch can give the value (a negative r) the
quantiser keeps the side in use, so the dither about the switch does not toggle the MSB cell; a
positive r leaves a gap between the levels 127 and 128 + r, which the dither spans. The carry holds
up to 64 LSB, enough for a residual of 32. At a rail
(code 0 below the range, 255 above it) the carried error is cleared, not loaded from the
unclamped sum. For a fraction p/256 with r = 0 neither of the two codes repeats for more than
ceil(256/p) or ceil(256/(256 − p)) periods, so an integer code cannot limit-cycle.

The integrator register holds its unclamped sum and is clamped to 0 to 255.99 where it is read.
The fine code maps onto the DCO as follows, with the band clamped to 9.

| DCO input | level |
|---|---|
| u(i), i < band | 1 |
| u(band) | fine[7] |
| u(i), i > band | 0 |
| s6 … s0 | fine[6:0] |

### Loop state and gears

With the sequencer off, the loop closes on the first REF edge where LOOP_ENABLE is set, the fine
override is off and the gains are current, and opens at once when LOOP_ENABLE is cleared or the
fine override is enabled. With the sequencer on, the sequencer asks for the loop and its gear in
the same way, and for the integral term to stop while G and the residual are measured (the loop
then closes on its proportional term alone). While the loop is open the integrator holds, or
follows the fine override, and the delta-sigma keeps running on it; the proportional and integral
terms are zero.

A gear change is bumpless: the integrator is left untouched, and the gear changes only on a
period whose result lies within ±2 codes and is not saturated. The gear override, once enabled,
names the gear in which the loop closes and to which it moves. With the sequencer off, no
override and GEAR_AUTO set, the loop moves from acquisition to tracking after 32 consecutive
periods within ±4 codes.

### Band moves

In the tracking gear, with the band override off, a fine value past 223 moves the band up by one
and the integrator down by 128 + r of the old band's MSB cell, and a value under 32 moves it down
and the integrator up by 128 + r of the new band's MSB cell (the cell that changes role either
way). The DAC code moves by exactly 128: the MSB cell of the old band becomes a band cell of the
new one, so the current does not change [R6]. The quantiser's levels above the switch then use
the new band's residual, measured or, until then, the start band's.

In tb/test_drift (behavioural, Icarus, 2026-12-21) a frequency ramp of 0.004 LSB a period carries
the needed code from 100 through the MSB switch and past 223 with every cell at −3, −1, 0 and +1
LSB residual; the TDC phase error stays within 37.9 ps of its locked value. (In an earlier run the
remap forced off gave 64 and 158 ps for the cells of −1 and −3 LSB.) Two more runs give band 6's
and band 7's cells residuals of −2.3 and +1.3 LSB, then +1.5 and −2.0 LSB, and a ramp of 0.0006
LSB a period (one band in about 2 ms) that moves the band up and carries the code through band
7's switch: band 7's residual is measured at 1.234 and −1.945 LSB, and the phase error stays
within 29.5 and 25.9 ps.

### Step re-measurement in lock

The TDC step drifts with temperature (+3.1% from −40 to 125 C at tt) [S2]. In lock, every 1024
periods, the TDC leaves the loop for one short window (about 48 periods from cal to the first
result used again); after eight windows the step, target, lap limit and windows are recomputed,
and G is rescaled to G × Δ_old / Δ_new. While the TDC is away the loop coasts: the filter uses
the code averaged over about 16 periods in place of the missing results, so a ramp that the loop
tracks with a standing error keeps its proportional share and the integrator its slope, and the
lock detector holds its counts. CONTROL.STEP_TRACK turns this off. In tb/test_step_track
(behavioural, Icarus, 2026-12-21) a 3.1% step rise over 48000 periods, four times as fast as the
specification's ramp, moves the target from 41.625 to 40.375 and G by −3.05%, the locked interval
ends within 1.4 ps of where it started, and the largest change of its 1000-period mean is 6.1 ps.

## Gains

The four gains, (α + ρ)/G and ρ/G for each gear, are quotients of exact integer division. A
restoring divider takes two quotient bits a clock and computes each quotient in Q4.24; a shift-add
step then multiplies it by the target (Q8.4), two bits a clock. The terms are replaced one after
another, each gain on the same edge as its product with the target. After a change of G,
BANDWIDTH or the target, all four are current 86 periods later and STATUS.GAINS_BUSY reads 1
meanwhile. A change during the sequence restarts it. The target in use changes with the last
term. The gains of the start codes are constants, so the gains are current from reset. A gain
too large for its format saturates, a G of zero among them.

## Phase error and TDC capture

The raw TDC bits are captured with a toggle bit in a register clocked by the rising edge of
`done`. The TDC holds its bits for 300 ps after `done`, which covers the hold time of this
register. One REF register stage samples this register as it is, with the target in use, on the
REF edge that follows the conversion. Because every conversion ends within 8 ns of its START (the
tdc_conversion limit), `done` rises at least 2 ns before that edge. The crossing therefore has a
fixed phase and is timed, not synchronised: every path from `done` to `clk` must meet 2 ns, and
it holds no logic. The decoder (`tdc_decode`) and the saturation substitution act on the sampled
bits within REF's own period, so their outputs equal, edge for edge, those of a decoder in front
of the sample registers (a proof of the two forms' equality is recorded with the change). A REF
period without a new toggle (no `done`) counts as saturated high.

The phase error is e = code − target, in sixteenths of a code. A saturated-high or missing result
reads as twice the target (rounded to a whole code), a saturated-low result as 0, so saturation
sends the error to the ends of the ±500 ps range. The filter multiplies a 7-bit code; codes above
127 read as 127, which lies beyond the range for every target up to 63.

## Fixed-point formats

| quantity | format |
|---|---|
| TDC code | unsigned 8 bits, TDC codes |
| target | unsigned Q8.4, TDC codes |
| code into the filter | unsigned 7 bits, or Q7.4 while coasting |
| phase error e, windows | signed Q9.4, TDC codes |
| G | unsigned Q2.14 (0 to 3.99994) |
| step | unsigned Q8.8, ps |
| α + ρ and ρ constants | unsigned Q0.24 |
| (α + ρ)/G | unsigned Q4.16, fine LSB per code |
| ρ/G | unsigned Q0.24, fine LSB per code and period |
| products with the target | Q12.16 (28 bits) and Q8.24 (32 bits) |
| integrator | Q8.24, held as a 35-bit signed sum |
| fine value before the modulator | signed Q15.16 (31 bits) |
| residual r, one a band | signed Q5.8, fine LSB (±32) |
| delta-sigma carry | unsigned Q6.8, fine LSB |
| fine code at the DCO | unsigned 8 bits |

## Lock detection

| event | condition |
|---|---|
| lock | 64 consecutive results within the lock window (40 ps), none saturated or missing |
| loss of lock | in lock, 4 consecutive saturated or missing results, or 16 consecutive results beyond the loss window (250 ps), saturated ones included |

Loss of lock clears `lock`, restarts the count toward lock and sets the sticky flag `lol`, which a
write of 1 to STATUS bit 1 clears. With the detector disabled (the loop open with the sequencer
off; any state before TRACK with it on) `lock` is low and loss of lock is not detected. While the
TDC is away for the step re-measurement the detector holds. Lock and loss of lock follow a result
with the same two-edge latency as the fine code.

## Registers

Registers are 32 bits wide at word-aligned byte addresses. Reserved bits read 0 and ignore writes.
An access to any other address, including an unaligned one, and a write to a read-only register
return PSLVERR and change nothing. PRDATA and PSLVERR are registered at the setup phase and driven
in the access phase alone, so a read returns each field as it stood at the setup phase's REF edge,
one period before the access phase's edge.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000_012E | [0] LOOP_ENABLE, [1] GEAR_AUTO, [2] SEQUENCE, [3] STEP_TRACK, [5:4] RATE, [9:8] BANDWIDTH |
| 0x04 | STATUS | RO, bit 1 W1C | 0x0000_0100 | [0] LOCK, [1] LOL, [2] CAL_FAIL, [3] CLOSED, [4] GEAR, [5] GAINS_BUSY, [11:8] STATE, [15:12] FAIL_CAUSE |
| 0x08 | BAND_OVERRIDE | RW | 0x0000_0004 | [3:0] BAND, [31] ENABLE |
| 0x0C | FINE_OVERRIDE | RW | 0x0080_0000 | [23:0] FINE (Q8.16), [31] ENABLE |
| 0x10 | GAIN_OVERRIDE | RW | 0x0000_1333 | [15:0] G (Q2.14), [31] ENABLE |
| 0x14 | TARGET_OVERRIDE | RW | 0x0000_002A | [7:0] TARGET, whole codes, [31] ENABLE |
| 0x18 | LAP_OVERRIDE | RW | 0x0000_000E | [4:0] LAP_LIMIT, [31] ENABLE |
| 0x1C | GEAR_OVERRIDE | RW | 0x0000_0000 | [0] GEAR, [31] ENABLE |
| 0x20 | BAND | RO | 0x0000_0004 | [3:0] band in use |
| 0x24 | FINE | RO | 0x8080_0000 | [23:0] integrator (Q8.16), [31:24] fine code at the DCO |
| 0x28 | GAIN | RO | 0x0000_1333 | [15:0] G in use (Q2.14) |
| 0x2C | STEP | RO | 0x0000_0000 | [15:0] TDC step in ps (Q8.8) |
| 0x30 | KDCO | RO | 0x0000_0000 | [15:0] K_DCO in kHz per fine LSB |
| 0x34 | TDC | RO | 0x00FF_0E2A | [7:0] target in use, whole codes, [12:8] lap limit in use, [23:16] last decoded code (255, no hit, until a conversion ends), [27:24] target fraction in sixteenths |
| 0x38 | WINDOWS | RO | 0x0150_0035 | [12:0] lock window, [28:16] loss window, sixteenths of a code |
| 0x3C | RESIDUAL | RO | 0x0000_0000 | [15:0] residual r at the MSB switch of the band in use, [31:16] held code's offset d of the last G measurement, signed, 1/256 LSB |
| 0x40 | COUNTS | RO | 0x0000_0000 | [12:0] slow-ring count, [28:16] fast-ring count of the last window |

The reset values above are those of the default start codes; STATUS reads the sequencer in its
bias wait.

| field | values |
|---|---|
| LOOP_ENABLE | with SEQUENCE clear, 1 closes the loop |
| GEAR_AUTO | with SEQUENCE clear, 1 moves the loop from acquisition to tracking on its own |
| SEQUENCE | 1 (reset): the sequencer calibrates and locks the loop; 0 hands it to LOOP_ENABLE and the overrides |
| STEP_TRACK | 1 (reset): the step is re-measured in lock and the target and G follow it |
| RATE | 0: 2.4 GHz (divide by 24), 1: 2.8 GHz (28), 2: 3.2 GHz (32); a write of 3 leaves the field unchanged; a new rate reruns the sequence |
| BANDWIDTH | tracking bandwidth: 0: 1 MHz, 1: 2 MHz, 2: 3 MHz, 3: 4 MHz |
| CLOSED | the loop is closed |
| GEAR | gear in use: 0 acquisition, 1 tracking |
| GAINS_BUSY | the gains are being recomputed after a change of G, BANDWIDTH or target |
| STATE, FAIL_CAUSE | see Start-up sequence |
| BAND_OVERRIDE | band in use when enabled, clamped to 9; otherwise the band that the sequencer and drift tracking set |
| FINE_OVERRIDE | when enabled, holds the loop open with the integrator at this value |
| GAIN_OVERRIDE | G in use when enabled; otherwise the calibrated G (GAIN_START until measured) |
| TARGET_OVERRIDE | target in use when enabled, whole codes; otherwise the calibrated one |
| LAP_OVERRIDE | lap limit on `tdc_lim` when enabled; otherwise the calibrated one |
| GEAR_OVERRIDE | when enabled, the gear in which the loop closes and to which it moves |

To start the loop from preset codes, write CONTROL with SEQUENCE clear first (the sequencer
leaves its bias wait 200 periods after reset), then BAND_OVERRIDE, GAIN_OVERRIDE,
TARGET_OVERRIDE and LAP_OVERRIDE with their enable bits, GEAR_OVERRIDE, FINE_OVERRIDE with its
enable bit, and CONTROL with LOOP_ENABLE; then clear the enable bit of FINE_OVERRIDE. The loop
closes on the next edge if the gains are current, or when they become current. The overrides
take precedence in either mode, so with SEQUENCE set they should be off.

## Verification

Each testbench in tb/ is self-checking and prints PASS or FAIL lines (`make test-rtl`, Icarus).
The sequence-level tests close the loop around tb/plant.svh, a behavioural DCO (cells and sub-DAC
bits summed, a planted residual per cell, a frequency drift), divider chain, TDC (step, offset,
lap limit, an INL table) and ring counters; it is a stand-in for the unit tests, not the loop
model.

| testbench | checks |
|---|---|
| test_latency | a one-period step of the TDC code moves the fine code exactly two REF edges later, by (α + ρ)/G times the step |
| test_reset | every output bit is 0 or 1 on both clock phases from time zero through a whole start-up to lock, after an asynchronous reset during the band search, and with a divider that never runs; every register reads known bits |
| test_deltasigma | mean and longest run of the fine code for fractions from 1/256 to 255/256, and the band and fine code map |
| test_lockdet | lock after exactly 64 results within 40 ps, loss of lock after 4 saturated, saturated-low or missing results and after 16 results beyond 250 ps, the sticky flag, windows that follow the target |
| test_regs | reset value and access of every register, PSLVERR, the gains for each bandwidth and at G = 0.08 and 0 |
| test_gear | the integrator moves by exactly (ρ/G)·e on every period across gear changes, which wait for a small error |
| test_loop | a behavioural DCO, divider and TDC closed around the logic from preset codes with the sequencer off: settling, lock, a 250 ps reference step with no loss of lock, a cold start in acquisition |
| test_divider | the serial divider at three widths against exact division, division by zero |
| test_band_search | the DIV count follows the divider's edges to 227 MHz, band and start code within 0.5% at each rate on straight and bent curves, K_DCO, a rate outside the bands, no divided clock, cancel |
| test_tdc_calibration | cal and win timing, step within 1%, target and lap limit, at steps of 9.5 to 24.5 ps and rings at 2.5 GHz, long and short windows, steps out of range refused |
| test_sequencer | lock within 50 µs at each rate, re-lock after a rate change, rings at 2.5 GHz, each calibration that cannot succeed (no divided clock, a rate below and above every band, a step under 8 and over 25 ps) raising cal_fail with its cause and never lock |
| test_gain_calibration | G within 3% and the needed code within 0.3 LSB at whole, half and quarter codes and at three steps; planted MSB residuals of −3 to +2.5 LSB within 0.3 LSB, of −24 and +20 LSB within 0.3 LSB and 3% of 1 + r |
| test_drift | a ramp through the MSB switch and a band move with residuals of −3 to +1 LSB: one band move, no loss of lock, phase error under 50 ps; cells that differ by band, the new band's switch crossed after the move: its residual within 0.3 LSB, phase error under 50 ps |
| test_step_track | a 3.1% step rise in lock: step, target and G follow, the locked interval holds, no loss of lock; nothing moves with STEP_TRACK clear |

`make lint` runs Verilator's lint (-Wall) on the top, and Yosys synthesises it
(`yosys -p "read_slang rtl/*.sv --top firmlock_logic; synth -top firmlock_logic"`).

## Logic bench

`tb/logic_bench.py` is the command bench `logic` (no corners; rows logic_bench, logic_cases and
logic_reset). It runs `firmlock_logic` in Icarus, closed by tb/logic_bench.sv around the loop
model's DCO, divider and TDC (model/), case by case from a schedule of register accesses,
reference shifts, temperatures and divider gating, and judges each case from the run's log. The
models take the bench's own representative typical parameters, not the model bench's
measurements: the DCO from 1.823 to 4.352 GHz over its current at 27 C (the dco bench's tt span)
on a bent curve moving −460 ppm/C, so a 165 C ramp crosses about one band; the TDC step 12.96 ps
at −40 C, 13.10 ps at 27 C and 13.37 ps at 125 C, with a code up or down at two places of each
lap as INL; the divider's delay 0.9 to 1.1 ns. It prints a line for each case and the figures
failures (failed cases that signoff/pending does not list as `logic_case_NAME`), cases_passed and
reset_unknown (output bits neither 0 nor 1 in any half period of any run).

The runs go three at a time, band_move first, since it takes about a quarter of the bench's
time; the cases are printed in the table's order. The whole bench took 91 s of wall time and
256 s of user time with two flow runs of four threads each beside it on the machine
(`tb/logic_bench.py`, 2026-12-24), where one run at a time on the idle machine took 260 s
(2026-12-23). Under CI's full load the one-at-a-time bench had taken about 14.5 minutes, close
to its 15-minute time-out.

| case | run | holds |
|---|---|---|
| lock_24, lock_28, lock_32 | from reset, the rate written in the bias wait | lock within 50 µs, no lol, G within 3% of the model's, the step within 1%, the held code less its offset within 0.3 LSB of the needed code |
| gear | the lock_32 run | one change, to tracking, at a result within 2 codes of the target, the interval within 52 ps for 16 periods after it |
| relock | 2.4 GHz written in lock at 3.2 GHz | lock drops at once without lol and returns within 50 µs |
| cal_fail_range, cal_fail_div | 2.4 GHz under band 0; no divided clock | cal_fail with cause 3 and 2, never lock, the loop open |
| latency | the same run with and without a 100 ps REF step in lock | the result moves on the next edge and the DCO code on the one after |
| gain_whole, gain_half | the DCO needing fine 150.0 and 150.5 | as the lock cases |
| band_move | cells 1 LSB short (a residual of −1 LSB at the MSB switch), −40 to 125 C in 500 µs | a band move and the MSB switch crossed, DIV within 50 ps of its locked interval, no lol, the residual within 0.3 LSB |
| div_lost | the divided clock gone for 60 periods in lock | lol within 20 periods, lock again within 80 µs |
| rings_2g5 | the fast ring at 2.5 GHz, a 9.5 ps step | 6400 ± 1 counts in the 256-period window, the step within 1%, lock within 50 µs |
| phase_jump | the reference 3 ns late in lock | lol within 20 periods, lock again within 30 µs |
| registers | reads and writes with the sequencer off | every reset value, ones, zeros and a pattern in each writable register, PSLVERR |
| overrides | presets written as the transistor loop bench writes them | lock within 20 µs of the close, the sequencer idle, the overrides in use |
| reset | an asynchronous reset in lock, mid-period | no unknown output bit, the reset codes, lock again |

The band move's ramp is four times as fast as the specification's 2 ms ramp, so the loop's
standing error on it is four times as large. In the run of 2026-12-21 (`signoff sim
signoff/firmlock.toml logic`, Icarus, the loop model with the parameters above) all 17 cases
pass: lock in 27.6, 29.4 and 28.0 µs at 2.4, 2.8 and 3.2 GHz and re-lock in 26.3 µs, G within
1.6% of the model's, the band move's largest phase error 40.7 ps with the residual measured at
−1.07 LSB, recovery 2.0 µs after the phase jump and 2.7 µs after the lost divided clock, and no
unknown output bit. The bench's measurement code has its tests in tests/test_logic_bench.py.

With each band's residual measured in lock (`signoff sim signoff/firmlock.toml logic`, 2026-12-21
from 17:48, commit 354af17) all 17 cases pass again with the same figures: lock in 27.59, 29.42
and 28.04 µs, re-lock in 26.25 µs, the band move's largest phase error 40.7 ps. That ramp ends at
fine 120 in the band it moved to, short of that band's switch, so it does not run the in-lock
measurement; tb/test_drift and the model's ramp do.

The fault `logic_band_move` (tests/faults/logic_band_move.patch) plants band moves that take
exactly 128 LSB off the integrator, or add it back, and forget the residual of the cell that
changes role: on a patched copy the whole bench (2026-12-21 from 17:48) fails the band move case
alone, at 82.3 ps.

## Physical design
flow/ takes the logic (rtl/*.sv, firmlock_logic and every module under it) through the stock
OpenROAD-flow-scripts flow on ihp-sg13g2 into build/flow: `make flow` (NUM_CORES=2 by default),
or the command bench `flow` (flow/bench.py, 4 threads), which runs it afresh in its run folder and
reads the flow's own reports: 6_finish.rpt for slack and power, 6_report.log for cells and area,
and the detailed route's 5_route_drc.rpt, checked against the route log's count. Synthesis reads
the RTL with read_slang; both the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) libraries are
timed and repaired, with a 5% derate early and late. flow/constraint.sdc holds REF (clk) at 10 ns,
div at 4.0 ns (the DCO's top frequency over 24), and done as a 10 ns clock 8 ns after REF, so that
the TDC result crosses into REF as a 2 ns path; the ports' drivers and loads there are estimates
from the blocks' netlists, stated beside each. The repair after the clock tree stops at 200
iterations (at the placement of a run of 2026-12-24, −6.33 ns in place of −6.23 ns after about
1000, with the same hold result), the repair after global routing is skipped, and the detailed
route ends after iteration 3 (four passes) with no antenna repair after it, so that the flow ends within CI; its first pass leaves about 9500 violations, mostly Metal2 shorts and spacing, at 35%
as at 45% utilisation (runs of 2026-12-23 from 05:55 and 06:35).

The first run (2026-12-23 from 04:31, commit e3f082e with TNS_END_PERCENT 100, NUM_CORES 4)
synthesized 33,598 cells of 370,976 um² and missed setup at slow by up to 15.78 ns after
placement, on the TDC decoder inside the 2 ns crossing, the loop filter (−6.86 ns), the
calibration's divider (−6.57 ns) and the APB read path (−2.43 ns). The RTL was then changed so
that every register keeps its function, each change proven equal in yosys (or equal under the
divider's stated contract, and the APB read data a period older for the read-backs that move;
the commits record each proof): the decoder parallel and behind the REF sample, the dividers one
radix-4 step a clock, the step's range from a registered difference, the read data registered
at the APB setup phase. A run of 2026-12-23 from 05:55 (commit ed64a8f with the settings of
209f680, NUM_CORES 2) synthesized 37,205 cells of 419,737 um² and, after the clock tree and its
repair, missed setup at slow by 6.59 ns (report cts final, worst filter.carry) and hold by
0.148 ns (the TDC result's inputs into the done-clocked holding registers); its power report
there, at the flow's default activity with REF at 100 MHz, gives 25.8 mW at slow and 40.5 mW at
fast. The code is decoded about 5 ns into the REF period and the filter then multiplies it by
the gains within the same period, about 8 ns more; signoff/pending keeps the attempts.
