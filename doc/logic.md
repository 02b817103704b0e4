# Logic

The logic closes the loop between the Vernier ring TDC and the DCO. It runs on one clock, REF at
100 MHz, and consists of the TDC capture, a proportional-integral filter with two gears and a
first-order delta-sigma modulator on the fine code, the computation of the filter gains from the
loop gain G, lock and loss-of-lock detection, and an APB3 register block. The top module is
`firmlock_logic` (rtl/). Reset is asserted asynchronously by `rst_n` and released on a REF edge
through a two-stage synchroniser.

The start-up sequencer, the band search, the gain calibration (TDC step, K_DCO and G) and drift
tracking are not part of this release. Their ports and register fields exist and read zero. With
no override set, the loop stays open at the start codes and `lock` stays low.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | REF, 100 MHz |
| rst_n | in | 1 | reset, low active, asynchronous assertion |
| arb | in | 14 | TDC arbiter outputs |
| lap | in | 5 | TDC lap count |
| sat_hi, sat_lo | in | 1 each | TDC saturated high (no catch-up within the lap limit) or low (STOP before START) |
| done | in | 1 | TDC conversion done; clocks the capture register |
| tdc_lim | out | 5 | lap limit |
| tdc_cal | out | 1 | TDC ring calibration mode, 0 in this release |
| div | in | 1 | divided clock for the band search, not used in this release |
| dco_u | out | 10 | DCO unit cells u0 to u9 |
| dco_s | out | 7 | DCO binary sub-DAC s0 to s6 |
| div_m | out | 2 | divider modulus: 00 for 6, 01 for 7, 10 for 8 (2.4, 2.8 and 3.2 GHz) |
| lock | out | 1 | lock |
| lol | out | 1 | sticky loss-of-lock flag |
| cal_fail | out | 1 | calibration failure, 0 in this release |
| psel, penable, pwrite | in | 1 each | APB3 |
| paddr | in | 8 | APB3 byte address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data, zero while psel is low |
| pready | out | 1 | always 1 (no wait states) |
| pslverr | out | 1 | error on an unmapped address or a write to a read-only register |

The start codes are parameters of `firmlock_logic`. They are the codes in use from reset until the
sequencer and the calibration measure them, and the reset values of the override fields.

| parameter | default | meaning |
|---|---|---|
| BAND_START | 4 | band |
| FINE_START | 0x800000 | fine code in Q8.16 (128.0) |
| GAIN_START | 4915 | G in Q2.14 (0.300) |
| TARGET_START | 42 | target code, round(500 ps / 12 ps) |
| LAP_START | 14 | lap limit, ceil(1.1 ns / (7 × 12 ps)) |

## TDC capture

The raw TDC bits are captured with a toggle bit in a register clocked by the rising edge of
`done`. The TDC holds its bits for 300 ps after `done`, which covers the hold time of this
register. The decoder (`tdc_decode`) and the saturation substitution act on this register, and one
REF register stage samples their result on the REF edge that follows the conversion. Because every
conversion ends within 8 ns of its START (the tdc_conversion limit; the tdc bench's worst is
7.13 ns, slow corner, schematic), `done` rises at least 2 ns before that edge. The crossing
therefore has a fixed phase and is timed, not synchronised: every path from `done` to `clk` must
meet 2 ns, decoder included. The flow that times it is not built yet (signoff/pending).

A REF period without a new toggle (no `done`) counts as saturated high.

## Phase error

The phase error is e = code − target in TDC codes. A saturated-high or missing result reads as
e = +target, a saturated-low result as e = −target, so saturation sends the error to the ends of the
±500 ps range. In lock the code sits at the target, with the divider edge at mid-range.

The filter multiplies a 7-bit code. Codes above 127 read as 127, and a saturated-high result reads
as the code 2 × target, limited to 127. Both limits lie beyond the ±500 ps range for every target up
to 63 (a TDC step of 8 ps or more), so they change nothing within the range.

## Loop filter

The result of REF edge k is sampled on edge k + 1 and the fine code is registered on edge k + 2,
with no other register in between. The loop therefore obeys e(k+1) = e(k) − G·u(k−2) with

u(k) = (α·e(k) + ρ·Σ e(j), j ≤ k) / G,

where u is in fine LSB. The filter keeps an integrator I(k) = I(k−1) + (ρ/G)·e(k) and drives the
fine code I(k−1) + ((α + ρ)/G)·e(k), which equals u(k) up to the constant code that the DCO needs.
The products with the target, (α + ρ)·target/G and ρ·target/G, are computed with the gains, so the
error path multiplies the code alone.

| setting | α | ρ | use |
|---|---|---|---|
| 1 MHz | 0.049 | 2.6e-4 | tracking, BANDWIDTH = 0 |
| 2 MHz | 0.085 | 8.0e-4 | tracking, BANDWIDTH = 1 (reset) |
| 3 MHz | 0.114 | 1.44e-3 | tracking, BANDWIDTH = 2 |
| 4 MHz | 0.135 | 2.0e-3 | tracking, BANDWIDTH = 3 |
| 8 MHz | 0.206 | 4.7e-3 | acquisition |

The coefficients come from the z-domain loop with two periods of latency at a damping of about 1.5
(−3 dB within 2% of each setting, peaking 0.7 to 1.0 dB).

The fine code carries 16 fraction bits at the output of the filter. A first-order delta-sigma
modulator at the REF rate takes the upper 8 of them and dithers the DAC's LSB. Its accumulator is
added in the same sum as the proportional term, and the integer part of that sum is the fine code.
The mean of the fine code equals the filter's value to 1/256 LSB. For a fraction p/256 neither of
the two codes repeats for more than ceil(256/p) or ceil(256/(256 − p)) periods, so an integer code
cannot limit-cycle.

Both the integrator and the fine code are clamped to 0 to 255 (with fraction) until drift tracking
moves the band. The integrator register holds its unclamped sum and is clamped where it is read.

The fine code maps onto the DCO as follows, with the band clamped to 9.

| DCO input | level |
|---|---|
| u(i), i < band | 1 |
| u(band) | fine[7] |
| u(i), i > band | 0 |
| s6 … s0 | fine[6:0] |

### Loop state and gears

The loop closes on the first REF edge where LOOP_ENABLE is set, the fine override is off and the
gains are current. It opens at once when LOOP_ENABLE is cleared or the fine override is enabled.
While it is open the integrator holds, or follows the fine override, and the delta-sigma keeps
running on it. The proportional and integral terms are zero while the loop is open.

The loop closes in acquisition unless the gear override selects tracking. A gear change is
bumpless: the integrator is left untouched, and the gear changes only on a period whose result lies
within ±2 codes and is not saturated, so the proportional term steps by at most 2 × |Δ(α + ρ)/G|.
The gear moves to the one that the gear override names, once the override is enabled. Without the
override, and with GEAR_AUTO set, the loop moves from acquisition to tracking after 32 consecutive
periods within ±4 codes.

## Gains

The four gains, (α + ρ)/G and ρ/G for each gear, are quotients of exact integer division. A
restoring divider takes two quotient bits a clock and computes each quotient in Q4.24; a shift-add
step then multiplies it by the target, two bits a clock. The terms are replaced one after another,
each gain on the same edge as its product with the target. After a write of G, BANDWIDTH or the
target, all four are current 78 periods later and STATUS.GAINS_BUSY reads 1 meanwhile. A write
during the sequence restarts it. The target in use changes with the last term. The gains of the
start codes are constants, so the gains are current from reset. A gain too large for its format
saturates, a G of zero among them.

## Fixed-point formats

| quantity | format |
|---|---|
| TDC code, target | unsigned 8 bits, TDC codes |
| code into the filter | unsigned 7 bits, TDC codes |
| phase error e | signed 9 bits, TDC codes |
| G | unsigned Q2.14 (0 to 3.99994) |
| α + ρ and ρ constants | unsigned Q0.24 |
| (α + ρ)/G | unsigned Q4.16, fine LSB per code |
| ρ/G | unsigned Q0.24, fine LSB per code and period |
| products with the target | Q12.16 (28 bits) and Q8.24 (32 bits) |
| integrator | Q8.24, held as a 35-bit signed sum |
| fine code before the modulator | signed Q15.16 (31 bits) |
| delta-sigma accumulator | 8 bits, 1/256 LSB |
| fine code at the DCO | unsigned 8 bits |

## Lock detection

| event | condition |
|---|---|
| lock | 64 consecutive results within ±4 codes, none saturated or missing |
| loss of lock | in lock, 4 consecutive saturated or missing results, or 16 consecutive results beyond ±24 codes (saturated ones included) |

Loss of lock clears `lock`, restarts the count toward lock and sets the sticky flag `lol`, which a
write of 1 to STATUS bit 1 clears. With the loop open, `lock` is low and loss of lock is not
detected. Lock and loss of lock follow a result with the same two-edge latency as the fine code.

## Registers

Registers are 32 bits wide at word-aligned byte addresses. Reserved bits read 0 and ignore writes.
An access to any other address, including an unaligned one, and a write to a read-only register
return PSLVERR and change nothing.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000_0122 | [0] LOOP_ENABLE, [1] GEAR_AUTO, [5:4] RATE, [9:8] BANDWIDTH |
| 0x04 | STATUS | RO, bit 1 W1C | 0x0000_0000 | [0] LOCK, [1] LOL, [2] CAL_FAIL, [3] CLOSED, [4] GEAR, [5] GAINS_BUSY |
| 0x08 | BAND_OVERRIDE | RW | 0x0000_0004 | [3:0] BAND, [31] ENABLE |
| 0x0C | FINE_OVERRIDE | RW | 0x0080_0000 | [23:0] FINE (Q8.16), [31] ENABLE |
| 0x10 | GAIN_OVERRIDE | RW | 0x0000_1333 | [15:0] G (Q2.14), [31] ENABLE |
| 0x14 | TARGET_OVERRIDE | RW | 0x0000_002A | [7:0] TARGET, [31] ENABLE |
| 0x18 | LAP_OVERRIDE | RW | 0x0000_000E | [4:0] LAP_LIMIT, [31] ENABLE |
| 0x1C | GEAR_OVERRIDE | RW | 0x0000_0000 | [0] GEAR, [31] ENABLE |
| 0x20 | BAND | RO | 0x0000_0004 | [3:0] band in use |
| 0x24 | FINE | RO | 0x8080_0000 | [23:0] integrator (Q8.16), [31:24] fine code at the DCO |
| 0x28 | GAIN | RO | 0x0000_1333 | [15:0] G in use (Q2.14) |
| 0x2C | STEP | RO | 0x0000_0000 | [15:0] TDC step in ps (Q8.8), from the calibration |
| 0x30 | KDCO | RO | 0x0000_0000 | [15:0] K_DCO in kHz per fine LSB, from the calibration |
| 0x34 | TDC | RO | 0x0000_0E2A | [7:0] target in use, [12:8] lap limit in use, [23:16] last decoded code (255, no hit, from the first REF edge until a conversion ends) |

The reset values above are those of the default start codes.

| field | values |
|---|---|
| LOOP_ENABLE | 1 closes the loop (see Loop state and gears) |
| GEAR_AUTO | 1 moves the loop from acquisition to tracking on its own |
| RATE | 0: 2.4 GHz (divide by 24), 1: 2.8 GHz (28), 2: 3.2 GHz (32); a write of 3 leaves the field unchanged |
| BANDWIDTH | tracking bandwidth: 0: 1 MHz, 1: 2 MHz, 2: 3 MHz, 3: 4 MHz |
| CLOSED | the loop is closed |
| GEAR | gear in use: 0 acquisition, 1 tracking |
| GAINS_BUSY | the gains are being recomputed after a change of G, BANDWIDTH or target |
| BAND_OVERRIDE | band in use when enabled, clamped to 9; otherwise BAND_START |
| FINE_OVERRIDE | when enabled, holds the loop open with the integrator at this value |
| GAIN_OVERRIDE | G in use when enabled; otherwise GAIN_START |
| TARGET_OVERRIDE | target in use when enabled; otherwise TARGET_START |
| LAP_OVERRIDE | lap limit on `tdc_lim` when enabled; otherwise LAP_START |
| GEAR_OVERRIDE | when enabled, the gear in which the loop closes and to which it moves |

To start the loop from preset codes, write BAND_OVERRIDE, GAIN_OVERRIDE, TARGET_OVERRIDE and
LAP_OVERRIDE with their enable bits, GEAR_OVERRIDE, FINE_OVERRIDE with its enable bit, and
CONTROL with LOOP_ENABLE, then clear the enable bit of FINE_OVERRIDE. The loop closes on the next
edge if the gains are current, or when they become current.

## Verification

Each testbench in tb/ is self-checking and prints PASS or FAIL lines (`make test-rtl`).

| testbench | checks |
|---|---|
| test_latency | a one-period step of the TDC code moves the fine code exactly two REF edges later, by (α + ρ)/G times the step |
| test_reset | every output bit is 0 or 1 after reset, with the TDC idle and running, and after an asynchronous reset mid-period |
| test_deltasigma | mean and longest run of the fine code for fractions from 1/256 to 255/256, and the band and fine code map |
| test_lockdet | lock after exactly 64 results, loss of lock after 4 saturated, saturated-low or missing results and after 16 results beyond 24 codes, the sticky flag |
| test_regs | reset value and access of every register, PSLVERR, the gains for each bandwidth and at G = 0.08 and 0 |
| test_gear | the integrator moves by exactly (ρ/G)·e on every period across gear changes, which wait for a small error |
| test_loop | a behavioural DCO, divider and TDC closed around the logic: settling from preset codes, lock, a 250 ps reference step with no loss of lock, and a cold start in acquisition |
