# CI time

Core-minutes of each bench in one whole `signoff run signoff/firmlock.toml` on this machine
(8 cores), against the budget of the architecture (Benches, model and runs), from the run
folders' times in the CI run of 2026-12-20 on a clean clone. One ngspice thread a run.

| bench | runs | budget, core-min a run | measured, core-min a run (longest) | measured in all | budget in all |
|---|---|---|---|---|---|
| dco | 9 | 2 | 1.6 (1.7) | 14 | 18 |
| tdc | 11 | 8 | 8.2 (9.8) | 91 | 88 |
| divider | 9 | 2 | 3.5 (4.5) | 31 | 18 |
| driver | 11 | 2 | 1.2 (1.3) | 13 | 22 |
| bias | 3 | 1 | under 0.1 | 0 | 3 |
| loop | 3 | 25 | LOOP_RUN (LOOP_LONGEST) | LOOP_ALL | 75 |
| model, logic, flow | | 15 × 3, 5, 10 | not built yet | | 60 |

The block benches finish in about 16 minutes of wall time. The loop's three runs, one a
corner, take LOOP_WALL; signoff started them after the block benches, so the whole run took
CI_WALL, over the 30 minutes that CI aims at and inside its 120. The loop is over its budget
because its check run, ten transistor periods after a 4-period probe and 4 periods to close,
costs 516 to 847 s for every ten periods at trtol 1 (benches/loop_timing.csv), and the
settling run costs 89 to 135 s for ten periods with the TDC on transistors. The divider is over
its budget because the DCO's npn13G2 devices need a step of 12 ps or less at the fast corner.
