# CI time

Minutes of each bench in the whole `signoff run signoff/firmlock.toml` of the CI run of
2026-12-22 from 00:07 UTC (.ci/run on a clean clone of commit e30d17e, HOME empty, this machine's
8 cores, one ngspice thread a run; a niced run of `make loop-whole` was on the machine at the same
time), taken from each run folder's first and last file times, against the budget of the
architecture (Benches, model and runs). The whole .ci/run took 57.5 minutes of wall time and 376
minutes of user time: about 1 for set-up, netlists and tests, 47.7 for the spec check and 8.9 for
the faults. The limit is 120 minutes; the aim is 30.

| bench | runs | budget, core-min a run | measured, min a run (longest) | measured in all | budget in all |
|---|---|---|---|---|---|
| loop | 3 | 25 | 26.2 (32.7, fast), two to four simulations at a time | 78.5 of wall time | 75 |
| tdc | 11 | 8 | 15.5 (22.2, tt) | 171 | 88 |
| model | 3 | 15 | 12.3 (12.4), two or three simulations at a time | 37 of wall time | 45 |
| divider | 9 | 2 | 2.1 (2.6) | 19 | 18 |
| powerup | 3 | not budgeted | 5.1 (7.0, slow) | 15 | |
| dco | 9 | 2 | 1.3 (1.5) | 12 | 18 |
| driver | 11 | 2 | 0.7 (0.7) | 7 | 22 |
| dco_dac | 17 | not budgeted | 0.1 | 2 | |
| logic | 1 | 5 | 3.1 | 3.1 | 5 |
| bias | 3 | 1 | under 0.1 | 0 | 3 |
| flow | | 10 | not built yet | | 10 |

In all about 344 minutes of runs in the spec check (the loop's and the model's counted as wall
time, though each runs more than one simulation at a time), against some 280 budgeted: on 8 cores
at least 43 minutes, and on the 2 cores of a smaller machine nearly 3 hours. The loop bench is
`python3 model/bench.py loop`: the transistor runs of benches/loop.py, the model's block
measurements beside them and the model's step. At slow it ended after 19.3 minutes, when its check
run stopped on a time step too small (lock_corners, pending). What made the run half as long as
the one of 2026-12-21 from 18:08 (108.0 minutes, 84 of them the spec check and 22.8 the faults):

- the loop's decks leave out the TDC calibration counters' toggle stages behind their gates (624
  of the converter's devices), which the loop never clocks (doc/loop.md, Form of the run), and run
  the simulations that need no other's results at once: the bench took 26.5 and 32.7 minutes at tt
  and fast, where its runs took 54.8 and 75 (cut off) before;
- the model bench runs the TDC sweep in two decks at once and its model runs two at a time
  (doc/model.md, Bench time): 12.0 to 12.4 minutes a corner beside everything else, and the fault
  dco_cell_short, whose three model runs took 11.1 to 11.8 minutes each, two at a time, now made
  the faults 8.9 minutes in all;
- the tdc bench is the same deck; its eleven runs took 13.8 to 22.2 minutes each against 23.6 on
  average before, on a machine less crowded by the loop's runs.

The tdc bench is now the largest share (171 of 344 minutes): the converter's 2268 devices over 19
REF periods a run, eleven runs, eight of them the seeded samples of tdc_inl_mismatch. It is over
its budget for the same converter. The whole run is over the aim of 30 minutes and 62 minutes
inside the limit of 120; signoff/pending lists the aim as ci_time_aim.

The next CI run, 2026-12-22 from 01:29 (clean clone of c6649a5, the loop's decks at a 6 ps
largest step in place of 8), took 59.9 minutes of wall time and 386 of user time: 49.1 for the
spec check and 10.0 for the faults, SIGNOFF OPEN with exit 0; its loop runs reached their check
runs' ends at about 31 minutes (tt and slow) and 38 (fast) from the start of the spec check.

The CI run of 2026-12-22 from 05:33 (clean clone of 05d5df0: the model's TDC swept over the
loop's codes, the model stepped from its own settled state, the loop's transfer run after the
start probe) took 76.0 minutes of wall time and 502 of user time: 61.1 for the spec check and
14.1 for the faults, SIGNOFF OPEN. Per bench, from the run folders' file times:

| bench | runs | min a run (longest) | in all |
|---|---|---|---|
| loop | 3 | 41.8 (46.9, fast) | 125.4 of wall time |
| tdc | 11 | 18.3 (27.8, tt) | 201 |
| model | 3 | 17.5 (18.0, slow) | 52.4 of wall time |
| divider | 9 | 2.5 (3.3) | 22 |
| powerup | 3 | 6.1 (8.3, slow) | 18 |
| dco | 9 | 1.5 (1.7) | 13 |
| logic | 1 | 3.4 | 3.4 |

The loop bench is the run's longest chain and grew by 13 to 19 minutes a corner: its transfer
run now waits for the start probe (the divider's own DIV edge, doc/loop.md), which puts about
four minutes on its chain, and its blocks' measurements (the model's wider sweep, sixteen points
in place of ten, one deck at a time in this mode) load the machine beside it, as the model bench's
own sweep does (17 to 18 minutes a corner against 12). The faults grew from 10.0 to 14.1 minutes
for the same reason (dco_cell_short runs the model bench). The run is 46 minutes over the aim
and 44 inside the limit of 120; on 2 cores its 502 core-minutes would take over four hours.
ci_time_aim stays in signoff/pending.

The CI run of 2026-12-23 from 01:56 (clean clone of 99cc03a: the TDC core extracted in every
bench that holds it, signoff/tdc_core.toml run before signoff/firmlock.toml, the layout drawn by
Magic first) took 57.1 minutes of wall time and 367 of user time, exit 0: signoff/tdc_core.toml
SIGNOFF PASS, signoff/firmlock.toml SIGNOFF OPEN (spec check 2639 s, faults 680 s). Per bench,
from the run folders' file times:

| bench | runs | min a run (longest) | in all |
|---|---|---|---|
| loop | 3 | 30.8 (34.8) | 92.4 of wall time |
| tdc | 11 | 12.6 (19.3) | 138.5 |
| model | 3 | 12.9 | 38.7 of wall time |
| divider | 9 | 1.7 | 15 |
| powerup | 3 | 4.5 | 13.5 |
| dco | 9 | 1.2 | 11 |
| driver | 11 | 0.5 | 5.5 |
| logic | 1 | 2.6 | 2.6 |
| dco_dac | 17 | 0.1 | 1.7 |

Every bench ran faster than in the run from 05:33, whose decks differ only by the core (1732
extracted capacitors in place of the estimated wire loads); the cause was not measured, and the
machine's load from other work is not recorded. The run of 2026-12-23 from 00:09 (clean clone of 90dc82d) failed (62.1 minutes, 391 user
minutes) on two rows, fixed before 99cc03a (doc/failures.md). The run is 27 minutes over the aim
of 30; on 2 cores its 367 core-minutes would take about three hours. ci_time_aim stays in
signoff/pending.

The CI run of 2026-12-23 from 06:58 on a clean clone of f85768c (the logic's flow bench added, on 4 cores) took 80.8 minutes of wall time and 547 of
user time, exit 0: signoff/tdc_core.toml SIGNOFF PASS, signoff/firmlock.toml SIGNOFF OPEN (spec
check 3953 s, faults 593 s). The flow bench ran from about 07:03 to 08:19, 76 minutes, most of it
in the clock tree's repair and three detailed-route passes of 8 to 11 minutes each on a loaded
machine; the spec check grew by 22 minutes. ci_time_aim stays in signoff/pending.

The CI run of 2026-12-24 from 06:17 on a clean clone of 5c6aa47 took 110.7 minutes of wall time
and 752 of user time, exit 0: signoff/tdc_core.toml SIGNOFF PASS, signoff/firmlock.toml SIGNOFF
OPEN (spec check 5842 s, faults 433 s, about 6 minutes of set-up before them). Two runs of
2026-12-23 of the code before it (from 21:15 and 23:29) had taken 125.6 and 126.5 minutes, the
second failing its logic rows on the logic bench's time-out (doc/failures.md). What changed:

- the logic bench runs three simulations at a time, band_move first: 6.0 minutes inside the spec
  check, against about 14.5;
- the DCO's and the TDC's block runs are made once a corner for the loop and the model bench, and
  the TDC's kept for the fault dco_cell_short (doc/model.md, Block measurements): the model bench
  made them in 10 to 11 minutes a corner while the loop's transistor runs went on, and the faults
  took 433 s against 1219 s;
- the flow's repair after the clock tree stops at 200 iterations: its stage took 4:07 against
  20:51;
- patience 2 doubles every time-out.

Per bench, from the run folders' file times (wall time summed over runs, on a machine with a
load of about 11 for most of the spec check):

| bench | runs | min a run (longest) | in all |
|---|---|---|---|
| tdc | 11 | 25.7 (27.4) | 283 |
| loop | 3 | 56.4 (64.6, fast) | 169 |
| flow | 1 | 87.0 | 87 |
| model | 3 | 18.3 | 55 |
| divider | 9 | 5.0 (6.0) | 45 |
| dco | 9 | 3.5 (3.9) | 32 |
| powerup | 3 | 6.1 | 18 |
| driver | 11 | 1.3 (1.9) | 14 |
| logic | 1 | 6.0 | 6 |
| dco_dac | 17 | 0.2 | 3 |

The flow was the spec check's longest chain (87 minutes: synthesis 4:17, placement about 10.5,
the clock tree 4:07, global route 6:34, and four detailed-route passes of 16.5, 13.9, about 13
and about 4 minutes), and powerup at slow, whose rows start last, ran alone at its end. The run
is 9 minutes inside the limit of 120 at that day's load and 81 over the aim. ci_time_aim stays
in signoff/pending. The loop bench alone at tt (`signoff sim signoff/firmlock.toml loop --corner
tt`, 2026-12-24 from 04:20, two flow runs beside it) took 60.6 minutes of user time, the blocks'
runs included.
