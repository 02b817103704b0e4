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

where Δ0 and τ0 are the step and offset of the sweep at the corner's temperature T0, δ(T) the
step from the free-running ring periods, linear between −40 and 125 C, and INL[c] the measured
code's difference from the line at one point per code. A STOP before START (after the TDC
re-armed) ends as sat_lo; no STOP within 7 L steps, with L the lap limit from the logic, ends as
sat_hi at the lap limit's time (or with no done, where the transistor TDC gives none for a missing
STOP). done follows START by a + b c, or a + 7 b L at the limit, both fitted to the sweep. The raw
bits of a code are a pattern that `tdc_decode` reads as that code: at time zero the model sweeps
circular runs of arbiter hits and every lap count through the decoder and keeps the first
pattern of each code. In calibration (cal high) both rings free-run with the periods T_slow(T)
and T_fast(T), and the counters take the ring edges while win is high.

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
| DCO | `dco_cold`, `dco_hot` | frequency at band 0 to 9 fine 0, band 9 fine 128 and 255, band 5 fine 127, at −40 and 125 C, each code from its operating point, six cycles after 1.5 ns; loaded by div4, cml2cmos, div678 and the driver into 100 ohm as in the loop |
| divider | the same decks, band 5 fine 127, 14 ns | delay from the DCO's edge to DIV's, the sum of each stage's delay from the latest edge of its input, at −40 and 125 C |
| TDC rings | `tdc_rings_cold`, `tdc_rings_hot` | ring periods from the counters' first bits with cal and win high |
| TDC sweep | `tdc_sweep` | one conversion a period through refrx: one point a code over the target's neighbourhood, one near each end of the range, a STOP before START, within and beyond the lap limit, a missing STOP |

The cell weight is W = 127 (F(band 6) − F(band 5)) / (F(band 5, fine 127) − F(band 5)), the
mean of the two ends. The raw TDC bits at each done are read as one number through a probe that
loads nothing and decoded by rtl/tdc_decode.sv (model/decode_codes.sv, Icarus).

## Runs and rows

Every run starts from reset with the sequencer on (no register access), as the chip does, except
the loop comparison, which starts from the transistor run's preset codes with the sequencer off.

| row | run |
|---|---|
| lock_us_n24, n28, n32 | cold start at each rate (the rate written in the bias wait), 80 µs; time from reset release to the lock that holds to the end, or 80 where it does not lock |
| relock_us | cold start at 3.2 GHz, then 24, 28, 32, 28, 24 and 32 written every 70 µs: each ordered pair of rates once; the worst time from a write to the lock that holds until the next, or 70 where it does not lock |
| bw_1mhz, 2mhz, 4mhz; peaking_* | cold start at 3.2 GHz, the setting written with STEP_TRACK off, then the reference edges modulated by 100 ps sine tones from 1% to 5 times the setting (whole cycles, 2000 periods or more each, 1000 periods to settle); the DCO's phase against the tone gives the jitter transfer; −3 dB by log-linear interpolation, peak the largest gain |
| ramp_lol, ramp_phase_ps, ramp_band_moves | cold start at −40 C, then 2 ms to 125 C in steps of 8 mC, at the rate whose locked fine code lies nearest the rail that the ramp drives it to; loss-of-lock events, the largest DIV less REF from its mean over the 1000 periods before the ramp, changes of the BAND register read every 64 periods |
| jitter_ps | cold start at 3.2 GHz with every noise sequence from reset; 65536 periods in lock; the DCO's time error at each mid-period, Welch's average of 16384-point segments, integrated from 10 kHz to 50 MHz |
| jitter_det_ps | the same run with no noise |

A run that needs lock (bandwidth, ramp, jitter) and does not lock within 60 µs makes no figure,
and the bench says so; its rows fail as not measured. A simulation that fails (ngspice, the noise
budget, a model's assertion) fails the bench after the figures that were made.

The time error of the DCO is (N f_ref t − φ(t)) / (N f_ref), sampled at the REF rate, so noise
above 50 MHz folds into the band, which makes the figure an upper estimate.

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

As the command bench `loop`, `python3 model/bench.py loop` measures the model's parameters at
the corner, then calls `benches/loop.py`'s `measure(context)` (the context of the loop bench:
`header`, `netlist`, `dir`, `corner`, `vdd`, `vcc`, `folder`, `minutes`). It returns a pair:
the loop bench's own figures (a dict, printed as they are) and the state of the run in which
every block is transistors, as a dict:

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

The model starts from the same band, integrator, gains, target and gear, with DIV placed at
`interval_ps` after the received REF on the edge where the loop closes (the divider's count is
brought forward by the DCO cycles that a probe with the same writes shows are needed), and takes
the same step. With e_settled the mean of `before` in each run, model_err_pct is the largest
|(e − e_settled)_transistor − (e − e_settled)_model| over the periods of `after`, as a share of
the step in codes (`ref_step_ps` over `tdc_step_ps`).
