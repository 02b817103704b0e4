# Review table

One line for each finding of the design review (doc/design_review.rst: R1 to R11, and the second
review's S1 and S2), of its section Review of the first loop (L1 to L10) and of its section
Review of the model and the drawn core (M1 to M5): the test or run that covers it and its state. "Met" means the named run was made and its figure holds; figures are
from the schematics unless the line says model.

| finding | covered by | state |
|---|---|---|
| R1 two-edge latency | tb/test_latency (make test-rtl): one TDC code step moves the fine code exactly two REF edges later, and not one or three | met: the test passes |
| R2 lap counter aliasing in calibration | row tdc_cal (the step from 13-bit counts of each free-running ring over a window of REF periods, spice/tdc.sp); the logic bench's case rings_2g5 | met: tdc_cal 0.99 / 1.83 / 1.13% at tt / slow / fast (tdc bench, 2026-12-21, schematic); rings_2g5 passes (tb/logic_bench.py, 2026-12-21) |
| R3 rings gated by REF and DIV | tdc bench: REF duty alternating 45 and 55% over consecutive periods, edge-capture flops holding START and STOP | met: the sweep at both duties gives the step and INL rows at tt, slow and fast |
| R4 lap limit at the slow corner | row tdc_conversion: a 1 ns interval, a late STOP and a missing STOP; the lap limit register set from the measured step | open: 6.32 and 5.18 ns at tt and fast, but at slow the cutoff misses the lim-th lap and a late stop's conversion does not end (tdc bench, 2026-12-21, schematic; signoff/pending, tdc_conversion) |
| R5 limit cycles of an integer fine code | tb/test_deltasigma: the first-order delta-sigma on the fine code's fraction bits; the model's jitter run | the RTL test passes; jitter is an estimate over the limit (11.47 and 15.74 ps at tt and fast, model with the noise budget's sources, 2026-12-21; noiseless part 2.68 and 2.73 ps; signoff/pending) |
| R6 band-move compensation error | dco cell: the handover cell of 128 units against the 127-unit sub-DAC, so a band move changes no current; the residual at the MSB switch measured and applied there (S1 below) | cell built, dco and dco_dac rows met (L5 below); the ramp rows open (S1 below) |
| R7 frozen code biases open-loop slopes | rtl/gain_calibration.sv: G measured with the loop closed on its proportional term; the logic bench's cases gain_whole and gain_half | met: G within 1.08% at whole and half codes (tb/logic_bench.py, 2026-12-21, model) |
| R8 band overlap at the top band | row dco_overlap: ten unit cells and a fine full scale of two cells | met: least overlap 6.00% (slow, -40 C) over the three corners at -40, 27 and 125 C |
| R9 DCO following the absolute bias | rows dco_bottom, dco_top, dco_overlap at -40, 27 and 125 C at every corner | met: highest f_bottom 2.224 GHz (fast, -40 C), lowest f_top 3.423 GHz (slow, 125 C) |
| R10 transistor loop off its preset | loop bench: the settling run closes 0.5 LSB above the lock code fitted to the DCO points measured at the corner and 60 ps off in phase | the settling run locks at tt and slow (loop bench, CI run of 2026-12-21 from 12:43; its TDC behavioural, doc/loop.md); the check run on transistors holds lock at tt, slow and fast (L3 below; CI run of 2026-12-22 from 01:29); model_agreement compares e − e_settled with the model stepped from its own settled state (model/bench.py step_response): 14.36 / 15.35 / 26.56% at tt / slow / fast against 20 (loop bench runs of 2026-12-22 from 04:59), open at fast (signoff/pending, four attempts) |
| R11 CI time | doc/ci_time.md: core-minutes of each bench against the budget of the architecture | over the aim of 30 minutes: 57.5 minutes in the CI run of 2026-12-22 from 00:07, from 108.0 the day before (doc/ci_time.md; signoff/pending, ci_time_aim) |
| L1 TDC arbiters on floating nodes | spice/tdc.sp and cells/tdc_core (written by cells/tdc_core.py): fourteen static arbiters of one topology for both edges (a mutex whose fast side is granted only while the window is open, then a hit latch held until the self-reset), rings stopped by their start NANDs with every node driven; rows stress_tdc and the tdc rows at tt, slow and fast | built; every arbiter, counter and flag is driven at all times, but the 1.32 V rule still fails at the joints of stacks whose top input toggles above an off device (stress_tdc 1.597 / 1.489 / 1.712 V at tt / slow / fast, pending); tdc_step, tdc_cal and tdc_count are met at every corner, tdc_inl at tt and slow, tdc_range at tt and fast; tdc_inl at fast (1.60 LSB) and tdc_conversion at slow (a late stop's conversion that never ends) are not (tdc bench, `signoff sim`, 2026-12-21, schematic, three attempts; signoff/pending, doc/failures.md) |
| L2 TDC stage balance on ideal capacitors | cells/tdc_core: two rows of seven identical stage cells, every ring node loaded by two tap inverters, a dummy gate and the same 2 fF wire estimate, the step set by an rppd after each slow-ring stage; no trim capacitor; rows tdc_step, tdc_inl, tdc_inl_mismatch | built; step 14.50 / 15.61 / 13.43 ps at tt / slow / fast (tdc bench, 2026-12-21, schematic), the spread over corners 1.16 : 1 against 2 : 1 before; tdc_inl_mismatch 12.36 LSB, the worst of 8 seeded samples at tt, two of which misread a conversion by about 12 codes while the other six read 0.62 to 0.97 LSB (CI run of 2026-12-21 from 12:43; pending) |
| L3 the check run's lock not earned | benches/loop_measure.py check_figures: the code step against the interval step measured on the analog nets (tolerance 4 codes from the INL), the fine correction against the filter's answer to the logged codes, the interval's recovery against G·Δ per fine LSB; tests/test_loop_measure.py, whose dithering open loop, filter gain twice, half and inverted, DCO gain twice and half and TDC gain twice fail (doc/loop.md, The check run's magnitudes) | met at tt: on transistors the check's magnitudes held (code step −7 against −6.97, correction −2.25 against −2.12 ± 0.55 LSB, recovery 23.05 against 26.54 ps) and loop.locked is 1; at slow the recovery read 4.03 ps against 25.04 and locked is 0, at fast locked is 1 (loop bench, CI run of 2026-12-21 from 12:43, schematic; lock_corners pending); the tests pass. The slow shortfall was the simulator's: at a 16 ps largest step the DCO's frequency moved up to 3.3 fine LSB from period to period at a held code (doc/failures.md); at 8 ps the slow check run stopped on a time step too small; at 6 ps every corner locks with its magnitudes held (recovery 20.54 / 18.48 / 25.95 against 26.25 / 27.10 / 27.18 ps at tt / slow / fast; CI run of 2026-12-22 from 01:29 on a clean clone of c6649a5). That check run started 1 and 3 codes over its target at tt and slow (the transfer run's DIV edge, doc/failures.md); started where the divider's own edge reads the target it holds the target before the step and recovers 31.63 / 30.24 / 31.95 ps against 39.00 / 31.79 / 35.66 due (loop bench runs of 2026-12-22 from 04:59, commit df84c63, schematic) |
| L4 the 100 ps step read −6 codes at tt | doc/loop.md, The 100 ps step at tt in the first loop: the old figure took the DIV edge's wander in and crossed the old TDC's most uneven codes (code 38 about 24 ps wide, codes 29 and 30 missing); the check now bounds the code step against the measured interval step by the INL | explained; bounded in the check; the last figure on transistors: −8 codes against −7.33 from the interval step (tt, 2026-12-21 05:57, the previous TDC, schematic) |
| L5 fine DAC not monotonic at 127 → 128 | cells/dco: ten unit cells of 128 units and a 127-unit binary sub-DAC, one unit device repeated; dco_dac bench (DNL over every sub-DAC code of bands 0 and 9, MSB switch included) and the dco bench's msb_freq_lsb; rows dco_dnl, dco_msb_step, dco_msb_frequency, dco_dnl_mismatch, dco_msb_mismatch; the fault dco_bit5_copied | met at tt, slow and fast at -40, 27 and 125 C: DNL at most 0.0167 LSB, MSB step 0.9997 to 1.0005 LSB, in frequency 0.991 to 1.011 LSB; under mismatch (8 samples, tt) DNL 0.46 to 1.34 LSB, MSB step −0.28 to 2.34 LSB (dco and dco_dac benches, `signoff sim`, 2026-12-21, schematic; doc/blocks.md) |
| L6 settling run's DCO set to the target | benches/loop.py: the settling run's behavioural DCO (benches/loop_dco_model.sv) reads f(code) from the points measured on transistors at the corner with their fold, the divider delay from the preset run, and the run closes 0.5 LSB above the fitted lock code and 60 ps off in phase | built (benches/loop.py, doc/loop.md); to fit CI the settling run's TDC is now behavioural too, fitted at the corner, with refrx on transistors, and a three-conversion transfer run of the transistor TDC gives the target interval; the settling run locked at tt (lock flag 670 ns after the close) and slow (loop bench, 2026-12-21); the transfer run's DIV now rises as the divider's own edge, measured on the whole deck by the start probe (180 / 265 / 118 ps from 20 to 80% at tt / slow / fast), and the settling run locks at every corner with it (loop bench runs of 2026-12-22 from 04:59) |
| L7 the whole transistor loop never closed from a phase error | `make loop-whole`: the whole form (every block on transistors, from a phase error to settled) at tt, outside CI | open: a run to its end at tt (from 22:14 on 2026-12-21, commit a91ee58, schematic) closed from 100.5 ps, rode out three misconversions and answered the 250 ps step, but sat one to three codes under the target, so its lock flag never rose and it printed locked 0 (doc/loop.md, The whole form); signoff/pending, loop_whole. The standing error is the integral path taking up the preset's 0.7 LSB offset (time constant about 50 periods in acquisition, 100 in tracking, read from the run's period log) within the form's 72 periods; the DCO at a held code showed no drift over 1.2 µs (hand-run deck, 2026-12-22) |
| L8 lock windows in codes | rtl/lock_det.sv: the lock window 0.08 of the target (40 ps) and the loss window 0.5 of it (250 ps), in codes of Q.4 from the target that the measured step sets; tb/test_lockdet, the logic bench | met: the tests and the logic bench pass (make test, tb/logic_bench.py, 2026-12-21) |
| L9 div678 static, over-stressed | cells/div678: the TSPC counter; divider bench at every corner and temperature; rows divider_count, stress_divider | met: no miscount at tt, slow and fast at -40, 27 and 125 C; largest lv voltage 1.3143 V (fast, -40 C), 6 mV inside the rule (divider bench, `signoff sim`, 2026-12-21, schematic; doc/blocks.md, Divider delay) |
| L10 voltage stress checked by hand | benches/stress.py in every transistor bench (doc/stress.md), rows stress_bias, stress_driver, stress_dco, stress_divider, stress_tdc at every corner; benches/powerup.sp with both supply orders (stress_powerup, powerup_bias_start); the DCO's clamp with vcc before vdd | met for bias, driver, dco, divider and power-up (power-up 1.257, 1.215, 1.314 V at tt, slow, fast; `signoff sim`, 2026-12-21, schematic); built; every arbiter, counter and flag is driven at all times, but the 1.32 V rule still fails at the joints of stacks whose top input toggles above an off device (stress_tdc 1.597 / 1.489 / 1.712 V at tt / slow / fast, pending); tdc_step, tdc_cal and tdc_count are met at every corner, tdc_inl at tt and slow, tdc_range at tt and fast; tdc_inl at fast (1.60 LSB) and tdc_conversion at slow (a late stop's conversion that never ends) are not (tdc bench, `signoff sim`, 2026-12-21, schematic, three attempts; signoff/pending, doc/failures.md)0; the joined loop does not print the figure (rule_lv_1v32_loop, pending) |
| S1 band-move residual | rtl/gain_calibration.sv, rtl/loop_filter.sv and rtl/sequencer.sv: a residual for each band's MSB cell, the start band's measured at start-up, each other band's measured in lock (RETRACK) the first time the loop comes within 1.75 LSB of its switch, the switch a wall until then; tb/test_gain_calibration, tb/test_drift (cells that differ by band, the new band's switch crossed after a move); the logic bench's band move with a planted residual of −1 LSB and the fault logic_band_move; the model's ramp | met: ramp_phase 37.96 / 39.86 / 43.49 ps at tt / slow / fast, no loss of lock, one band move (model bench, `signoff sim`, 2026-12-21 from 17:20 and 17:38, schematic, model figures; doc/model.md), against 575.4 / 497.7 / 153.1 ps with the residual measured once; the tests and the logic bench pass (make test, `signoff sim` logic, 2026-12-21) |
| S2 TDC step over temperature | rtl/tdc_calibration.sv: the step re-measured in lock every 1024 periods (about 48 coasting periods), the target and G rescaled; tb/test_step_track; the model's ramp with the step's temperature coefficient | logic built (tb/test_step_track passes); the model carries the step's temperature coefficient from ring periods at both temperature ends, and the ramp with equal cells holds within 34.0 ps at every corner (model, 2026-12-21; doc/model.md), and within 39.5 ps with each band's residual measured in lock (model, 2026-12-21 from 17:20) |
| M1 lap count frozen late, no margin in the decoder | the tdc bench's sweep (rows tdc_inl, tdc_inl_mismatch) | open: on the extracted core a conversion reads one lap high at slow, and one between the sweep's stops reads one lap low at tt; the freeze is still timed by the long-channel chain; signoff/pending, tdc_inl |
| M2 cutoff missed at slow, conversion never ends | the tdc bench's late, missing and out-of-range stops; benches/tdc_post.py now counts a period without done at any stop as no conversion time (tests/test_tdc_post.py) | open: on the extracted core at slow the stop before the start and the stop at 1.256 ns never end (conv_ns none; the same run); signoff/pending, tdc_conversion |
| M3 drawn ring wires five to ten times their estimate | layout/tdc_core.py redrawn: each ring node one Metal3 run of 28.06 um over its own row, a vss shield between right- and left-running nodes, every column routed alike (doc/blocks.md, Layout of the core); signoff/tdc_core.toml (drc, lvs, pex, core_step at every corner) and the layout key in signoff/firmlock.toml, so every TDC row and the loop run on the extraction | built: ring nodes 5.73 to 5.83 fF (slow) and 6.97 to 8.20 fF (fast) of wiring, consecutive nodes at most 0.52 fF apart, taps 7.1 to 9.7 fF equal within 0.3 fF from column to column (`signoff extract`, 2026-12-22); stage delay extracted over schematic 1.014 to 1.067, core step 12.55 / 13.20 / 11.69 ps at tt / slow / fast (rings bench, `signoff sim`, 2026-12-22 about 23:35, extracted); converter on the extraction: step 12.77 / 13.45 / 11.97 ps, a 1 ns conversion 6.00 / 7.93 / 4.76 ns (tdc bench, the runs of M1) |
| M4 DCO tails carry the bias chain's noise | model/noise_budget.py by source; row jitter | open: no change to the DCO yet (signoff/pending, jitter and dco_noise) |
| M5 INL and the model's TDC on too few points | the tdc bench's sweep; model_agreement | open: the sweep is still 12 stops 80 ps apart and the comparison is on codes (signoff/pending, tdc_inl and model_agreement) |
