# CI time

Core-minutes of each bench in the whole `signoff run signoff/firmlock.toml` of the CI run of
2026-12-21 from 12:43 UTC (.ci/run on a clean clone, this machine's 8 cores, one ngspice thread a
run), taken from each run folder's first and last file times, against the budget of the
architecture (Benches, model and runs). The spec check took 76 minutes of wall time; the tests
before it about 7; the faults after it are not in the table.

| bench | runs | budget, core-min a run | measured, core-min a run (longest) | measured in all | budget in all |
|---|---|---|---|---|---|
| loop | 3 | 25 | 54 (70.6, fast) | 162 | 75 |
| tdc | 11 | 8 | 20.4 (25.9, tt) | 225 | 88 |
| model | 3 | 15 | 17.3 (17.6, slow) | 52 | 45 |
| divider | 9 | 2 | 4.1 (5.5) | 37 | 18 |
| powerup | 3 | not budgeted | 10.2 (13.9, slow) | 31 | |
| dco | 9 | 2 | 2.1 (2.6) | 19 | 18 |
| driver | 11 | 2 | 1.3 (1.5) | 14 | 22 |
| dco_dac | 17 | not budgeted | 0.2 | 3 | |
| logic | 1 | 5 | 2.5 | 2.5 | 5 |
| bias | 3 | 1 | under 0.1 | 0 | 3 |
| flow | | 10 | not built yet | | 10 |

In all about 545 core-minutes in the spec check, against some 280 budgeted: on 8 cores at least
68 minutes, and on the 2 cores of a smaller machine about 4.5 hours. The wall time is set by the
loop: signoff starts its three runs first, and the fast corner's ends after 70.6 minutes (its
time-out is 75). Its check run, 13 REF periods with every block on transistors, costs 1187 to
1297 s of ngspice for every ten periods (loop bench's check_seconds_10_periods at slow and tt), as
the static TDC's 2090 devices are evaluated at each of the DCO's time points (doc/loop.md). The
tdc bench is over its budget for the same converter (2268 devices, 19 REF periods a run), and CI
runs it eleven times, eight of them the seeded samples of tdc_inl_mismatch. The whole run is over
the aim of 30 minutes and inside the limit of 120; signoff/pending lists the aim as ci_time_aim.
