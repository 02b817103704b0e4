# CI time

Core-minutes of each bench in one whole `signoff run signoff/firmlock.toml` on this machine
(8 cores), against the budget of the architecture (Benches, model and runs), from the run
folders' times in the CI runs of 2026-12-20 on a clean clone (the block benches from the run
started at 21:43, the loop from the one started at 23:41). One ngspice thread a run.

| bench | runs | budget, core-min a run | measured, core-min a run (longest) | measured in all | budget in all |
|---|---|---|---|---|---|
| dco | 9 | 2 | 1.6 (1.7) | 14 | 18 |
| tdc | 11 | 8 | 8.2 (9.8) | 91 | 88 |
| divider | 9 | 2 | 3.5 (4.5) | 31 | 18 |
| driver | 11 | 2 | 1.2 (1.3) | 13 | 22 |
| bias | 3 | 1 | under 0.1 | 0 | 3 |
| loop | 3 | 25 | 32 (39, fast) | 95 | 75 |
| model, logic, flow | | 15 × 3, 5, 10 | not built yet | | 60 |

The block benches finish in about 18 minutes of wall time. The loop's three runs, one a
corner, take 30, 26 and 39 minutes; signoff started them after the block benches, so the whole
run (.ci/run, make check included) took 60 minutes, over the 30 minutes that CI aims at and inside its 120. The loop is over its budget
because its check run, ten transistor periods after a 4-period probe and 4 periods to close,
costs 401 to 847 s for every ten periods at trtol 1 (benches/loop_timing.csv and doc/loop.md),
and the settling run 60 to 135 s for ten periods with the TDC on transistors. The divider is over
its budget because the DCO's npn13G2 devices need a step of 12 ps or less at the fast corner.
