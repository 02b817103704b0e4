# CI time

Core-minutes of each bench in the whole `signoff run signoff/firmlock.toml` of the CI run of
2026-12-21 from 18:08 UTC (.ci/run on a clean clone of commit 434a282, this machine's 8 cores, one
ngspice thread a run; a niced run of `make loop-whole` was on the machine at the same time), taken
from each run folder's first and last file times, against the budget of the architecture
(Benches, model and runs). The whole .ci/run took 108.0 minutes of wall time: about 2 for set-up,
netlists and tests, 84 for the spec check and 22.8 for the faults. The limit is 120 minutes.

| bench | runs | budget, core-min a run | measured, min a run (longest) | measured in all | budget in all |
|---|---|---|---|---|---|
| loop | 3 | 25 | 59.2 (73.4, fast, cut off at the time-out) | 178 | 75 |
| tdc | 11 | 8 | 23.6 (26.7, tt) | 260 | 88 |
| model | 3 | 15 | 14.9 (15.1, slow), two or three threads | 45 of wall time | 45 |
| divider | 9 | 2 | 4.1 (5.4) | 37 | 18 |
| powerup | 3 | not budgeted | 11.0 (15.5, slow) | 33 | |
| dco | 9 | 2 | 2.3 (2.9) | 21 | 18 |
| driver | 11 | 2 | 1.3 (1.3) | 14 | 22 |
| dco_dac | 17 | not budgeted | 0.2 | 3 | |
| logic | 1 | 5 | 2.7 | 2.7 | 5 |
| bias | 3 | 1 | under 0.1 | 0 | 3 |
| flow | | 10 | not built yet | | 10 |

In all about 593 minutes of runs in the spec check (the model's counted once, though it runs two
or three simulations at a time), against some 280 budgeted: on 8 cores at least 74 minutes, and
on the 2 cores of a smaller machine about 5 hours. The loop's three runs start first; at tt and
slow they took 54.8 and 49.4 minutes (47.6 and 44.2 in the CI run from 12:43), their check runs
1633 and 1481 s of ngspice for every ten periods, as the static TDC's 2090 devices are evaluated
at each of the DCO's time points (doc/loop.md). The fast corner's run reached the check run's
twelfth period and was cut off at the bench's time-out of 75 minutes (70.6 minutes in the run from
12:43); lock_corners, pending, holds that corner. The tdc bench is over its budget for the same
converter (2268 devices, 19 REF periods a run), and CI runs it eleven times, eight of them the
seeded samples of tdc_inl_mismatch.

The faults took 22.8 minutes: signoff ran the model bench of dco_cell_short at tt and slow
together and at fast after them, 11.1, 11.8 and 11.6 minutes, each set by the TDC sweep of the
transistor converter (8.5 minutes). The whole run is over the aim of 30 minutes and 12 minutes
inside the limit of 120; signoff/pending lists the aim as ci_time_aim.
