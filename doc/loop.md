# The loop bench

`benches/loop.py` is the command bench `loop`: the whole firmlock loop at 3.2 GHz (divide by
32) at one corner, every analog block on transistors (bias, refrx, tdc, dco, div4, cml2cmos,
div678, driver, joined in spice/pll.sp) and the logic RTL in Icarus through ngspice's d_cosim
(benches/loop_logic.sv around rtl/). signoff runs it at tt, slow and fast.

## Presets, measured at the corner
- DCO: the DCO loaded as in the loop (divider chain at 32, driver into 100 ohm), at band 0 and 9
  (fine 128) to pick the band, then at fine 32, 96, 160 and 224 of that band; each half of the
  band is fitted on its own because the sub-DAC folds at 128. Gives band, fine code (with
  fraction) and K_DCO in Hz per LSB.
- TDC: both rings free-running (cal high); step = (T_slow - T_fast) / 14; lap limit 3 half laps,
  or 2 where a slow-ring stage is under 56 ps.
- G = T_ref·K_DCO / (f_out·Δ), target = round(500 ps / Δ). They are written through the register
  overrides before the first REF edge; the loop closes three REF edges after the first.

These decks run at trtol 1, as every deck with XSPICE devices does (doc/failures.md).

## Form of the run
Ten REF periods of the whole transistor loop were timed once at each corner (benches/
loop_timing.csv): 576, 516 and 847 s at tt, slow and fast. The whole run (a 4-period probe and
118 periods) would take 113, 101 and 167 minutes, past the 30 minutes of the specification, so
every corner uses the two-run form of the architecture:

1. Settling run: refrx and tdc on transistors; the DCO and the divider chain behavioural
   (benches/loop_dco_model.sv), fitted to the preset measurement at that corner. The loop closes
   in acquisition 60 ps off the target, settles for 72 periods, then the reference source's delay
   steps by 250 ps and 38 periods follow. Figures settle_*: locked (each of the last 10 periods
   holds its code within 50 ps of the target, unsaturated, with the lock flag high and no loss
   of lock), error_tail_ps (largest over those 10), step_peak_ps, settle_ns (from the step until
   the code stays within 4 codes of the target), lock_ns (from the close to the lock flag),
   preset_offset_lsb (the settled integrator, mean of the last 10 periods before the step, less
   the preset).
2. Check run: every block on transistors. An open-loop probe of 4 periods at the settled code
   gives the transistors' own offset from it (preset_offset_lsb, in fine LSB) and the DIV phase;
   then 14 periods start at the corrected code in lock, in the tracking gear, with the reference
   delayed by 100 ps before the 8th. The REF source is placed so that DIV follows the received
   REF by the settling run's locked interval (DIV less received REF, mean of its last 10 periods
   before the step: settle_locked_interval_ps), plus the receiver's delay that the probe measures
   (check_receiver_delay_ps). Figures check_*: counts_right (every DIV period after the
   first two holds 32 DCO periods, counted by the logic on the DCO's differential output),
   in_lock (every closed period before the step within 50 ps of the target, unsaturated),
   code_step and correction_lsb (the code falls on the step, and the fine code two edges
   later: sign_right).

locked = 1 when the settling run is locked and the check run counts right, starts in lock and
corrects with the right sign. power_mw is the check run's, all supplies (vdd and vcc, the 100 ohm load
included), from its third REF edge to its end. Each figure's name says its run.

## Results
From the CI run of 2026-12-20 started at 23:41 (`signoff run`, whole, on a clean clone), loop bench, schematics.
Settling-run figures come from behavioural DCO and dividers with refrx and TDC on transistors;
check-run figures and power from every block on transistors.

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| preset band, fine | 5, 195.81 | 9, 166.53 | 3, 86.99 |
| preset K_DCO, MHz/LSB | 1.827 | 1.472 | 2.268 |
| preset step, ps; target code; G | 13.10; 38; 0.436 | 18.68; 27; 0.246 | 9.25; 54; 0.766 |
| settle_lock_ns (close to lock flag) | 640 | 640 | 670 |
| settle_step_peak_ps (250 ps step) | 248.9 | 242.8 | 249.8 |
| settle_settle_ns | 161.1 | 131.2 | 181.1 |
| settle_error_tail_ps | 26.2 | 18.7 | 9.3 |
| settle_preset_offset_lsb | 0.06 | 0.02 | 0.05 |
| preset_offset_lsb (transistors at the settled code) | 2.08 | 2.37 | -0.12 |
| settle_locked_interval_ps; check_receiver_delay_ps | 470.0; 103.1 | 474.6; 140.5 | 486.1; 79.2 |
| check_counts_right; check_in_lock | 1; 1 | 1; 1 | 1; 1 |
| check_code_step (100 ps step); check_correction_lsb | -6.00; -1.00 | -6.00; -2.17 | -11.00; -1.33 |
| power_mw | 17.52 | 18.14 | 17.87 |
| seconds for ten periods: settling run; check run | 70; 469 | 60; 401 | 85; 606 |
