# Review table

One line for each finding of the design review (doc/design_review.rst): the test or run that
covers it and its state. "Met" means the named run was made and its figure holds; figures are
from the schematics unless the line says otherwise.

| finding | covered by | state |
|---|---|---|
| R1 two-edge latency | tb/test_latency (make test-rtl): one TDC code step moves the fine code exactly two REF edges later, and not one or three | met: the test passes |
| R2 lap counter aliasing in calibration | row tdc_cal (tdc bench: step from the free-running ring periods); the 13-bit ring-period counters and the logic bench case with rings at 2.5 GHz | tdc_cal met at tt, slow and fast (1.28, 1.29, 1.60%); the counters and the logic bench are not built yet (signoff/pending) |
| R3 rings gated by REF and DIV | tdc bench: REF duty alternating 45 and 55% over consecutive periods, edge-capture flops holding START and STOP | met: the sweep at both duties gives the step and INL rows at tt, slow and fast |
| R4 lap limit at the slow corner | row tdc_conversion: a 1 ns interval, a late STOP and a missing STOP; the lap limit register set from the measured step | met: conv_ns 6.43, 7.13, 6.03 ns at tt, slow, fast against 8; the logic bench case with DIV missing comes with the logic bench |
| R5 limit cycles of an integer fine code | tb/test_deltasigma: the first-order delta-sigma on the fine code's fraction bits | the RTL test passes; the jitter proof comes with the model (rows jitter, jitter_target pending) |
| R6 band-move compensation error | dco cell: the fine DAC's MSB is the next band cell (current-neutral handover), sub-DAC 104% of a cell; dco bench | cell built, dco rows met; the drift logic and the model rows ramp_phase and ramp_bands are not built yet (signoff/pending) |
| R7 frozen code biases open-loop slopes | logic bench, G measured at whole and half codes | comes with the gain calibration and the logic bench (signoff/pending) |
| R8 band overlap at the top band | row dco_overlap: ten unit cells and a fine full scale of two cells | met: least overlap 6.00% (slow, -40 C) over the three corners at -40, 27 and 125 C |
| R9 DCO following the absolute bias | rows dco_bottom, dco_top, dco_overlap at -40, 27 and 125 C at every corner | met: highest f_bottom 2.224 GHz (fast, -40 C), lowest f_top 3.423 GHz (slow, 125 C) |
| R10 transistor loop off its preset | loop bench: settles from its own preset, then the reference steps by 250 ps | met at tt, slow and fast in the CI run of 2026-12-20 started at 23:41 (two-run form: the settling run settles from its preset, locks 640 to 670 ns after the close, and settles from the 250 ps step in 161, 131 and 181 ns; the check run starts in lock on transistors at the settled code less the offset it measures, 2.08, 2.37 and -0.12 LSB); the model's part (model_agreement) comes with the model |
| R11 CI time | doc/ci_time.md: core-minutes of each bench against the budget of the architecture | over the aim: the block benches take about 18 minutes of wall time and the loop's three runs up to 39 more, 60 minutes in all (the check run costs 434 to 509 s for ten transistor periods at trtol 1); details in doc/ci_time.md |
