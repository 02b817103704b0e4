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
earlier run of the deck and is started afresh.

`listing e` prints the warning "output of command 'listing' will be truncated" once for each model
card. The cards are cut, the device lines are whole, and only the device lines are read.

## Cost

The raw file holds every node voltage and three internal nodes of each PSP device. The largest
so far is the tdc bench's sweep at the typical corner (521 ns, 1890 vectors, 13442 points): 203 MB,
written in 5 s and reduced in 1.7 s, against about 9 minutes of simulation. The file lives only
until `add` deletes it, so a run folder keeps the record and the listing (13 MB for the tdc bench).

## Results

Schematic figures from `signoff sim` on 2026-12-21, at the corners of signoff/firmlock.limits.toml.

| bench | tt | slow | fast | worst device |
|---|---|---|---|---|
| bias | 1.2566 V | 1.1919 V | 1.3099 V | start-up PMOS xm9, d-s, as the 10 ns supply ramp ends |
| driver | 1.2000 V | 1.1400 V | 1.2600 V | DCO DAC switches, g-b, a code at vdd |

For a hand run, copy the kit's .spiceinit beside the deck and write the project's path in place
of `$ROOT`, which signoff substitutes.
