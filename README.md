# firmlock

firmlock is an all-digital integer-N PLL on IHP SG13G2. It multiplies a 100 MHz CMOS reference by
24, 28 or 32 into the 2.4, 2.8 or 3.2 GHz forwarded clock of a die-to-die link. A Vernier ring
time-to-digital converter compares the reference with the divided clock; a proportional-integral
digital filter with acquisition and tracking gears and a first-order delta-sigma on the fine code
drives a three-stage npn13G2 CML ring oscillator (ten band cells and an 8-bit fine DAC); a CML
divide-by-4 and a CMOS divide-by-6/7/8 (static flops in this first cut; the TSPC counter of the
specification is pending) close the loop. The supplies are 1.2 V CMOS (vdd) and
1.5 V bipolar (vcc), each 5% either way, over -40 to 125 C.

```
 ref_in ──► refrx ──REF──► ┌──────────────┐ raw code ┌──────────── logic (REF domain) ──────────┐
  100 MHz                  │ Vernier ring │─────────►│ decode ─► PI filter + ΔΣ (two gears)     │
                ┌──DIV────►│  TDC         │ done,sat │   lock / loss of lock, registers  ──────►│ APB
                │          └──────────────┘          └───┬──────────────┬───────────────────────┘
                │   band cells u0..u9, fine s0..s6       │              │ modulus 6/7/8
                │                    ┌──────────────────┘              │
                │              ┌─────▼─────┐  2.4-3.2 GHz  ┌────────┐  │      ┌────────┐
  bias ─ibias─► │              │ CML ring  │──────────────►│ driver │──┼─────►│ 100 ohm│ clk_outp/n
 (beta mult.)   │              │ DCO       │──┐            └────────┘  │      └────────┘
                │              └───────────┘  │ CML ÷4 ─► CML→CMOS ─► CMOS ÷6/7/8
                └─────────────────────────────┴───────────── 600-800 MHz ─────────┘
```

## Results

Every figure below is from the schematics (transistors, no layout yet), or, where it says so,
from the loop bench's settling run with behavioural DCO and dividers; none is from an extracted
layout and none from the loop model, which is not built yet. The run is the whole
`signoff run signoff/firmlock.toml` of CI on 2026-12-20, on a clean clone (the block benches
gave the same figures in each CI run of that day; the loop's figures are from the run started at
23:41; a run leaves its figures in build/signoff/firmlock/spec/values.csv); the loop bench is
described in doc/loop.md. Limits are
the specification's (signoff/firmlock.limits.toml). Rows not yet met, and every part not yet
built, are listed in signoff/pending, which CI prints.

| row | limit | figure | where | source, run |
|---|---|---|---|---|
| dco_bottom | ≤ 2.4 GHz | 1.823 / 1.552 / 2.193 GHz at 27 C; 2.224 GHz the highest (fast, -40 C) | tt / slow / fast at -40, 27, 125 C | schematic; dco bench |
| dco_top | ≥ 3.2 GHz | 4.352 / 3.561 / 5.399 GHz at 27 C; 3.423 GHz the lowest (slow, 125 C) | tt / slow / fast at -40, 27, 125 C | schematic; dco bench |
| dco_overlap | ≥ 3% | 6.00%, the least (slow, -40 C) | tt, slow, fast at -40, 27, 125 C | schematic; dco bench |
| tdc_step | 8 to 20 ps | 13.31 / 18.97 / 9.48 ps | tt / slow / fast | schematic; tdc bench at each corner |
| tdc_range | ≥ 1.0 ns | 1.151 / 1.528 / 1.122 ns | tt / slow / fast | schematic; tdc bench |
| tdc_inl | ≤ 1.5 LSB | 0.976 / 1.354 / 0.913 LSB | tt / slow / fast | schematic; tdc bench |
| tdc_inl_mismatch | ≤ 1.5 LSB | **1.768 LSB, unmet** (8 samples 0.836 to 1.768, two over) | tt, 8 seeded samples | schematic; tdc bench with samples |
| tdc_conversion | ≤ 8 ns | 6.43 / 7.13 / 6.03 ns | tt / slow / fast | schematic; tdc bench |
| tdc_cal | ≤ 3% | 1.28 / 1.29 / 1.60% | tt / slow / fast | schematic; tdc bench |
| divider_count | 0 periods | 0 in every run (divide by 24, 28, 32; driven by the DCO from 1.50 to 5.45 GHz) | tt, slow, fast at -40, 27, 125 C | schematic; divider bench |
| duty | 47 to 53% | 49.995 to 50.005% | tt, slow, fast at 2.4, 2.8, 3.2 GHz | schematic; driver bench |
| duty_mismatch | 47 to 53% | 49.57 to 51.80% | tt, 8 seeded samples, 3 rates | schematic; driver bench |
| swing | ≥ 300 mVppd | 367.4 / 409.3 / 347.1 mVppd; 343.7 the least of 8 samples | tt / slow / fast | schematic; driver bench |
| bias_start | ≤ 2 us | 0.059 / 0.367 / 0.034 us | tt / slow / fast | schematic; bias bench |
| lock_tt | locked | 1: settling run locked 640 ns after the close, settled from a 250 ps REF step in 161 ns; ten transistor periods started in lock, 32 DCO periods each, a 100 ps step corrected with the right sign | tt | two-run form (doc/loop.md): settling run with behavioural DCO and dividers, check run with every block as transistors; loop bench |
| lock_corners | locked | 1 at slow and at fast (a 100 ps step gives codes -6 and -11, fine -2.17 and -1.33 LSB) | slow, fast | two-run form, as above |
| power | ≤ 40 mW | 17.52 mW (18.14 slow, 17.87 fast) | tt | schematic; the loop bench's check run, all supplies, from its third REF edge to its end |
| model rows, model_agreement | | not built yet | | signoff/pending |
| logic_bench, logic_cases, logic_reset, flow rows | | not built yet | | signoff/pending |

Open beyond the rows (signoff/pending): the 1.32 V rule for sg13_lv devices fails in transient
at the fast corner in tdc_core and tdc (floating arbiter and flop nodes, up to 1.693 V) and in
div678 (up to 1.366 V on clock edges), and in the DCO when vcc rises before vdd; div678 is a
static counter, not yet the TSPC counter of the specification.

## Commands

    make loop        # the loop bench at the typical corner, in its two-run form (doc/loop.md)
    make loop-whole  # the whole transistor loop at the typical corner, outside CI (hours)
    make check    # the tests: netlists, measurement-code and RTL tests, then signoff run, whole

`make check` is what CI (.ci/run) calls. Other targets: `make sim-BENCH CORNER=slow` runs one
bench at one corner, `make test` the measurement-code and RTL tests alone, `make lint` Verilator's
lint of the logic.

The project needs ngspice with its ivlng co-simulation library, xschem, Icarus Verilog, Verilator,
Yosys, Python 3 with numpy, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off tool
installed on the machine, which judges every row of the specification. `signoff run` ends in one
verdict line, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

## Where things are

| folder | what |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, one block a file |
| spice/ | hand-written SPICE above them: tdc (the converter around its core), pll (the whole loop) |
| rtl/ | the logic, synthesisable SystemVerilog |
| benches/ | ngspice decks of the block benches, their measurement scripts, and the loop bench |
| tb/ | RTL tests in Icarus |
| tests/ | tests of the measurement scripts; tests/cases holds their inputs |
| signoff/ | sign-off configuration, the specification's limits, the pending list |
| doc/ | blocks and ports, the logic and its registers, design review, review table, failures, CI time, loop timing |
