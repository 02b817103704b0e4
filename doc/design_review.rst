Design review
=============

The plan was reviewed twice before the circuits were designed, by reviewers who saw only the
specification and the plan. Each row is a failing case they worked through, its severity, the
fix taken into the design (or the reason for none), and the test or run that covers it. The
state of each test is kept in the review table (doc/review.md).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the result of REF edge k sampled at k + 1 and the fine code registered at k + 2, the
       filter gains of the plan give 2.85 MHz at the 2 MHz setting and 13.8 dB of peaking in
       acquisition.
     - high
     - The two-edge latency is an interface fact; α and ρ come from the z-domain loop with it.
     - tb/test_latency; model rows bw and peaking
   * - R2
     - A 5-bit lap counter sampled by REF aliases at the fast corner, the step reads negative
       and calibration fails.
     - high
     - Ring periods are counted by ≥ 13-bit counters in the TDC inside a REF window.
     - row tdc_cal; logic bench with rings at 2.5 GHz
   * - R3
     - The rings run only while REF and DIV are high, so range is 0.9 ns at 45% duty and a late
       DIV leaves a stale code.
     - high
     - Matched edge-capture flops hold the start inputs until the self-reset.
     - tdc bench at 45% and 55% REF duty
   * - R4
     - A lap limit sized at the fast corner overruns the REF period at the slow corner.
     - high
     - The lap limit is a register set from the measured step; sat_hi and sat_lo are apart.
     - row tdc_conversion (1 ns, late and missing STOP); logic bench with DIV missing
   * - R5
     - An integer fine code limit-cycles with 4 to 10 ps rms of deterministic jitter.
     - high
     - A first-order delta-sigma on the fine code's fraction bits drives the DAC's LSB.
     - tb/test_deltasigma; model rows jitter and jitter_target
   * - R6
     - One LSB of band-move compensation error costs 26 to 55 ps of phase.
     - high
     - Current-neutral handover: the fine DAC's MSB is the next band cell.
     - dco cell; model rows ramp_phase and ramp_bands; logic bench band move
   * - R7
     - The frozen code biases open-loop slopes by up to 19%.
     - medium
     - Slopes are measured differentially, with the frozen offset from the integrator.
     - logic bench, G at whole and half codes
   * - R8
     - Fifteen band units leave 3.04% overlap at the top band, under 3% once f(I) compresses.
     - medium
     - Ten larger units with a fine full scale of two units.
     - row dco_overlap
   * - R9
     - A DCO that follows the absolute bias current misses 3.2 GHz cold or 2.4 GHz at fast.
     - high
     - Frequency set by current ratios and R·C; range budgeted for the spread.
     - rows dco_bottom, dco_top, dco_overlap at -40, 27 and 125 C
   * - R10
     - The transistor loop sits 1.5 to 2 LSB off its preset and locks after the run ends.
     - medium
     - The loop settles from its preset, then the reference steps by 250 ps.
     - loop bench; rows lock_tt, lock_corners, model_agreement
   * - R11
     - The benches as planned take about 12 core-hours against 4 for a 30-minute CI run.
     - medium
     - A core-minute budget per bench; the loop's form is chosen from a recorded timing.
     - CI log against the budget (doc/ci_time.md)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band move changes no current, yet the drift logic adds a residual there, while the real
       step at the sub-DAC's wrap (fine 127 to 128) is left uncorrected. With the sub-DAC 3%
       large the frequency drops by about 2.8 LSB there, and temperature drift through mid-code
       gives about 120 ps of phase error against the 50 ps limit.
     - high
     - The sub-DAC spans 104% of a unit cell, so the wrap always folds back and never leaves a
       gap. The drift logic moves the band by exactly 128 codes, measures the fold and applies it
       with hysteresis whenever the MSB cell switches; the model and the logic bench place the
       residual at the wrap.
     - dco bench figure fold_lsb; drift logic, model ramp and logic bench (not built yet)
   * - S2
     - Holding the TDC step constant over the temperature ramp hides a shift: calibrated at
       -40 C with a 12 ps step, a 14 ps step at 125 C moves the locked interval from 504 to
       588 ps, and G falls by 14%. Measured on this TDC (ring periods, typical corner,
       schematic): 12.96 ps at -40 C, 13.10 ps at 27 C, 13.37 ps at 125 C, a 3.1% rise that
       moves the interval at a cold-calibrated target of 39 codes by 16 ps; the case holds in
       kind, at a third of the size worked through.
     - high
     - The step is measured at both temperature ends and ramped in the model, which reports
       phase error in ps from the locked interval; in lock the logic re-measures the step in short,
       averaged frozen-code windows and rescales the target and the gain.
     - model ramp rows; step re-measurement in the logic (not built yet)
