# Voltage stress

No sg13_lv device may see more than 1.32 V across any two of its terminals, in transient, at any
corner and in either supply order. Every transistor bench measures this over its own runs. After
each analysis the deck writes its node voltages to a raw file, and benches/stress.py reduces that
file against the deck's expanded listing to the largest |v(a) − v(b)| over the six terminal pairs
(d-g, d-s, d-b, g-s, g-b, s-b) of every sg13_lv device. At the end the deck prints `lv_peak_v`, the
worst over all its analyses, and a row `stress_BENCH` of signoff/firmlock.toml holds it at
1.32 V at every corner.

## Usage in a bench

Once, in the `.control` block before the first `tran`:

    listing e > stress.lst

After every `tran`, inside loops too (and after a `dc` or `op` that a bench judges the same way):

    write stress.raw
    shell python3 $ROOT/benches/stress.py add

Once, after the last analysis:

    shell python3 $ROOT/benches/stress.py report

Then add the bench's row to signoff/firmlock.toml, beside the other stress rows:

    [[spec]]
    name = "stress_BENCH"
    figure = "BENCH.lv_peak_v"
    max = 1.32
    unit = "V"
    about = "largest voltage across any two terminals of any sg13_lv device over the bench's runs (transistors)"

The rows carry no `samples`, so the figure is judged at the corners. Mismatch runs print it too.

Every node voltage must be saved. A deck that restricts what is saved must keep `all` in its
`save` line (for example `save all i(vccdiv)`), or `add` fails and names the missing node. The
listing is written once, since `alterparam` and `reset` change no node name.

For a hand run, copy the kit's .spiceinit beside the deck and write the project's path in place
of `$ROOT`, which signoff substitutes.

## What it prints and records

`add` appends the analysis's five worst devices, and its count of devices over 1.32 V, to
stress.txt in the run folder, prints one line with the worst device, and deletes the raw file.
`report` prints the figure, then the five worst devices over every analysis with the terminal
pair, the sign of v(a) − v(b), the time (or the swept source's value) and the analysis:

    lv_peak_v = 1.3099
    lv peak 1.3099 V: xbias.xm9 d-s -1.3099 V at 10.000 ns, analysis 1
    lv analysis 1: 139 points, 0 of 15 devices over 1.32 V

An analysis whose raw file or listing is missing or unreadable, whose listing holds no sg13_lv
device, or whose raw file lacks a terminal node is recorded as an error. `report` then prints no
figure and exits non-zero, so the row fails. A record made against an older listing belongs to an
earlier run of the deck and is started afresh. An analysis that ngspice aborts (timestep too small)
still leaves a partial raw file, which is measured; signoff voids such a run for its error.

`listing e` prints the warning "output of command 'listing' will be truncated" once for each model
card. The cards are cut, the device lines are whole, and only the device lines are read.

## Power-up in both supply orders

benches/powerup.sp holds the blocks that meet vcc (bias, dco, div4, cml2cmos, div678 and driver),
joined as in spice/pll.sp with the loop's wire estimates. The driver drives its pads and 100 ohm,
DIV drives the TDC's stop input, and every code from the logic sits at 0 behind 2 kohm, as the
logic's outputs are in reset. Each supply follows a control input of its own, so the bench can
sweep either supply, ramp it, or hold it up from the operating point:

| analysis | vdd | vcc | stands for |
|---|---|---|---|
| dc | 0 | swept from 0 | vcc first: a slow ramp, then a long wait |
| dc | up | swept from 0 | vcc second, a slow ramp |
| tran, 60 ns | 0 | 10 ns ramp | vcc first, fast |
| tran, to the bias start and 60 ns on | 10 ns ramp | 0 | vdd first, fast: the bias starts alone |
| tran, 105 ns | up | 10 ns ramp at 35 ns | vcc second, fast |
| tran, to the bias start and 60 ns on | 10 ns ramp at 35 ns | up | vdd second, fast: the bias and then the ring start |

A 100 us ramp of vcc is taken as quasi-static, by the dc sweeps. In a transient the ring would run
for tens of microseconds of such a ramp at 10 ps steps, and the sweeps also give the states that a
long wait between the supplies leaves, which leakage charges too slowly for a transient to reach.
vdd is not swept. The beta multiplier's start is a fold, and a dc sweep of vdd finds no solution
near it (0.6 to 0.7 V at the slow corner, rising or falling). The bias bench ramps vdd over 100 us,
and the transients here ramp it in 10 ns, with vcc at 0 and with vcc up from the operating point.
A transient whose vdd ramps stops 60 ns after the DCO's bias output passes 80% of its final
current (`stop when`, then `resume` to a time stop), so it covers the bias start at every corner
without a fixed window sized for the slow one. The final currents are those of the last dc sweep,
where both supplies are up. Every transient steps at 10 ps at most: at 100 ps the divider's nodes
overshoot 0.14 V further as the converter's bias arrives, and at 16 ps, or at 12 ps with the
default solver, ngspice stops in the npn13G2 model as vcc rises or the ring starts
(doc/failures.md).

The bench prints `lv_peak_v` over all six analyses, held by the row
stress_powerup, and `bias_start_us`, the latest first rise of a bias output through 90% of its
final current after the vdd ramp in either order, held to the specification's 2 us by the row
powerup_bias_start. The first rise is taken because the converter's and the driver's bias outputs
carry more than 10% of ripple once the ring runs.

## Crossing corners

benches/crossings.toml includes signoff/firmlock.toml, so it has every bench, cell and row of the
project, and adds the specification's crossing corners (doc/corners.md). Any bench runs there with

    signoff sim benches/crossings.toml BENCH --corner slow_cold --samples 0

and its rows are judged as at the main corners. The corners are slow_cold, fast_hot_low,
slow_rc_fast and fast_rc_slow. `make crossings` runs the bias, driver, divider, dco and tdc
benches at all four, one run at a time, and keeps each log in build/crossings/. Each block's
figures go in its own section of doc/corners.md, with the run that gave them.

## Cost

The raw file holds every node voltage and three internal nodes of each PSP device. The largest
so far is the tdc bench's sweep at the typical corner (521 ns, 1890 vectors, 13442 points): 203 MB,
written in 5 s and reduced in 1.7 s, against about 9 minutes of simulation. The file lives only
until `add` deletes it, so a run folder keeps the record and the listing (13 MB for the tdc bench).

## Results

Schematic figures from `signoff sim` on 2026-12-21, at the corners of signoff/firmlock.limits.toml.
The other block benches' figures are in their own documents and in doc/corners.md.

| bench | tt | slow | fast | worst device |
|---|---|---|---|---|
| bias | 1.2566 V | 1.1919 V | 1.3099 V | start-up PMOS xm9, d-s, as the 10 ns supply ramp ends |
| driver | 1.2000 V | 1.1400 V | 1.2600 V | DCO DAC switches, g-b, a code at vdd |
| powerup | 1.2571 V | 1.2152 V | 1.3143 V | tt: the bias start-up PMOS, d-s, as vdd's ramp ends; slow: a converter device, g-s, as vcc rises with vdd up; fast: div678 xm74, d-s, once the counter runs |

The power-up bench's bias start (`bias_start_us`, either order) is 0.060, 0.364 and 0.036 us at
tt, slow and fast, against the specification's 2 us. Its runs took 6.9, 16.9 and 10.5 minutes
(the slow corner's bias start is the longest wait at 10 ps steps), so its time-out is 40 minutes.
