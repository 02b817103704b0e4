# firmlock

firmlock is an all-digital integer-N PLL on IHP SG13G2. It multiplies a 100 MHz CMOS reference by
24, 28 or 32 into the 2.4, 2.8 or 3.2 GHz forwarded clock of a die-to-die link. A Vernier ring
time-to-digital converter compares the reference with the divided clock; a proportional-integral
digital filter with acquisition and tracking gears and a first-order delta-sigma on the fine code
drives a three-stage npn13G2 CML ring oscillator (ten band cells and an 8-bit fine DAC); a CML
divide-by-4 and a TSPC divide-by-6/7/8 close the loop. The converter's core (its two rings, start
stages and arbiters) is drawn in Magic, and every bench that holds it simulates its extraction.
The logic calibrates the converter's step
and the loop's gain against the reference from reset, searches the band, tracks temperature across
bands and detects lock and loss of lock. The supplies are 1.2 V CMOS (vdd) and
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

Each figure names its source: the schematics (transistors), the extracted TDC core (the one
drawn block; every bench that holds it simulates its extraction, with the blocks around it on
their schematics), or the loop model, whose blocks are measured at the corner the same way. The
block benches' runs are `signoff sim` of one bench at one corner on 2026-12-21 (doc/blocks.md,
doc/model.md and doc/loop.md give each run); the TDC's, the core's, the model's and the loop's
are CI runs named in each row. Limits are the specification's (signoff/firmlock.limits.toml and
signoff/tdc_core.limits.toml) or, for the rows the project adds, its own (signoff/firmlock.toml).
Rows not yet met, and every part not yet built, are listed in signoff/pending, which CI prints;
they are marked **open** here.

| row | limit | figure (tt / slow / fast unless said) | source, run |
|---|---|---|---|
| dco_bottom | ≤ 2.4 GHz | 1.822 / 1.531 / 2.224 GHz at 27 C; 2.255 GHz the highest (fast, -40 C) | schematic; dco bench at -40, 27 and 125 C |
| dco_top | ≥ 3.2 GHz | 4.232 / 3.443 / 5.281 GHz at 27 C; 3.373 GHz the lowest (slow, 125 C) | schematic; dco bench |
| dco_overlap | ≥ 3% | 5.01%, the least (slow, -40 C) | schematic; dco bench |
| dco_dnl, dco_msb_step, dco_msb_frequency (project) | ≤ 0.5 LSB; 0.5 to 1.5 LSB | DNL ≤ 0.0167 LSB; MSB step 0.9997 to 1.0005 LSB, in frequency 0.991 to 1.011 LSB | schematic; dco_dac and dco benches at -40, 27 and 125 C |
| dco_dnl_mismatch, dco_msb_mismatch (project) | ≤ 1 LSB; -31 to 33 LSB | sub-DAC DNL 0.34 to 0.63 LSB; MSB step -0.28 to 2.34 LSB | schematic; dco_dac bench, 8 seeded samples at tt |
| core_step (tdc_core) | 8 to 20 ps | 12.55 / 13.20 / 11.69 ps | extracted core; rings bench, CI run of 2026-12-23 from 00:09 (the same figures in the run from 01:56) |
| core drc, lvs (tdc_core) | none; match | no violation; 471 devices and 34 ports match; 527.1 fF of wiring | extracted core; the same CI run |
| core_area (tdc_core, stretch) | ≤ 2500 um2 | **4988.8 um2, open** (gates nothing) | drawn core; the same CI run |
| tdc_step | 8 to 20 ps | 12.77 / 13.45 / 11.97 ps | extracted core, the receiver and the converter's periphery schematic; tdc bench, the same CI run |
| tdc_range | ≥ 1.0 ns | 1.046 / 1.046 / 1.043 ns | the same |
| tdc_inl | ≤ 1.5 LSB | **fails / 11.67 / 1.801 LSB, open**: at tt a conversion between the sweep's stops (80 ps apart) reads one lap low, at slow a conversion at 596 ps reads one lap high, at fast the stop 113 ps after the start reads 1.8 codes high | the same |
| tdc_inl_mismatch | ≤ 1.5 LSB | **open**: 13.82 LSB, the worst of 8 seeded samples (samples 1 and 8 misread a conversion by a lap; the other six 1.015 to 1.907) | the same, 8 samples at tt |
| tdc_conversion | ≤ 8 ns | 6.797 / **none, open** / 5.482 ns (at slow a stop before the start and one at 1.256 ns never end) | the same |
| tdc_cal | ≤ 3% | 1.289 / 1.403 / 2.131% | the same |
| tdc_count (project) | ≤ 1 count | 0.663 / 0.238 / 0.612 | the same |
| stress_tdc (project) | ≤ 1.32 V | **1.548 / 1.475 / 1.632 V, open** | the same |
| divider_count | 0 periods | 0 in every run (divide by 24, 28, 32; DCO from 1.49 to 5.47 GHz) | schematic; divider bench at -40, 27 and 125 C |
| duty | 47 to 53% | 49.996 to 50.001 / 50.002 to 50.005 / 49.996 to 49.997% | schematic; driver bench at 2.4, 2.8 and 3.2 GHz |
| duty_mismatch | 47 to 53% | 49.184 to 51.790% | schematic; driver bench, 8 seeded samples at tt, 3 rates (2026-12-21 from 22:26, the V_BE/R tail) |
| swing | ≥ 300 mVppd | 413.2 / 361.0 / 470.9 mVppd; 401.0 the least of 8 samples at tt; 354.0 the least of the four crossing corners (slow_cold) | schematic; driver bench, 2026-12-21 from 22:26, the V_BE/R tail (doc/corners.md) |
| bias_start | ≤ 2 us | 0.059 / 0.367 / 0.034 us | schematic; bias bench |
| stress_bias, stress_driver (project) | ≤ 1.32 V | 1.2566 / 1.1919 / 1.3099 V; 1.20 / 1.14 / 1.26 V | schematic; bias and driver benches |
| stress_powerup, powerup_bias_start (project) | ≤ 1.32 V; ≤ 2 us | 1.257 / 1.215 / 1.314 V; 0.060 / 0.364 / 0.036 us, both supply orders | schematic; powerup bench |
| stress_dco, stress_divider (project) | ≤ 1.32 V | 1.20 / 1.14 / 1.26 V; 1.2505 / 1.1962 / 1.3143 V (fast, -40 C, the worst) | schematic; dco and divider benches |
| lock_tt | locked | 1: the settling run locks after the close; the check run, every block on transistors, 32 DCO periods in each DIV period, starts in lock where the divider's own DIV edge reads the target, and its 100 ps step gives code step −8 (−7.94 due), correction −1.75 LSB (−1.64 due), recovery 32.06 ps (36.93 due) | schematic with the TDC core extracted (settling run: refrx on transistors, the rest behavioural); loop bench, CI run of 2026-12-23 from 01:56 on a clean clone of 99cc03a |
| lock_corners | locked | 1 / 1 / 1: at slow code step −6 against −7.51, correction −1.75 against −1.81 LSB, recovery 24.36 against 27.78 ps; at fast −8 against −8.55, −1.25 against −1.17 LSB, 29.36 against 35.48 ps (the loop's decks at a 6 ps largest step) | schematic with the TDC core extracted; loop bench, the same CI run |
| power | ≤ 40 mW | 20.10 mW (18.41 at slow, 22.75 at fast) | schematic with the TDC core extracted; the loop bench's check run, all supplies, the same CI run |
| lock_24, lock_28, lock_32 | ≤ 50 µs | 27.90 / 25.22 / 33.28; 29.67 / 25.36 / 28.24; 25.62 / 26.65 / 29.02 µs | model; model bench, the same CI run |
| relock | ≤ 50 µs | 27.60 / 25.88 / 30.54 µs | model; the same CI run |
| bw_1mhz, bw_2mhz, bw_4mhz | 0.75-1.25, 1.5-2.5, 3-5 MHz | 0.985 / 0.992 / 0.996; 1.972 / 1.965 / 1.966; 3.843 / 3.885 / 3.910 MHz, with STEP_TRACK clear; with the step re-measurement of the reset state (STEP_TRACK set) the measured bandwidth lies lower | model; the same CI run |
| peaking_2mhz (1 and 4 MHz stretch) | ≤ 1.5 dB | 0.64 / 0.62 / 0.70 dB (0.54 to 0.77 at the others), with STEP_TRACK clear; with the step re-measurement of the reset state (STEP_TRACK set) the measured bandwidth lies lower | model; the same CI run |
| ramp_lol, ramp_phase, ramp_bands | 0; ≤ 50 ps; ≥ 1 | 0 flags; 45.81 / 23.51 / 41.55 ps, each band's residual measured in lock as the loop first nears its switch; 1 band move at each | model; the same CI run |
| jitter | ≤ 10 ps | **11.06 / 7.71 / 15.49 ps, open** at tt and fast; an estimate from the device-noise estimates | model with model/noise_budget.py; the same CI run |
| model_agreement | ≤ 20% | 12.60 / **23.29%, open** / 11.70% at slow: the comparison is on codes, and the extracted core's codes near the target at slow are 0.7 to 1.3 steps wide; five recorded attempts (doc/loop.md, The model's comparison) | model against schematic with the TDC core extracted; loop bench, the same CI run |
| logic_bench, logic_cases, logic_reset | | 17 of 17 cases pass; 0 unknown output bits after reset | model; tb/logic_bench.py |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns; ≥ 0 ns; 0 | **−6.33 ns, −0.11 ns, 69 violations, open**: 38,271 cells, 432,332 um² (three setup attempts, signoff/pending) | the routed logic; flow bench, CI run of 2026-12-24 from 06:17 on a clean clone of 5c6aa47 |

The model's and the loop's figures are from the CI run of 2026-12-23 from 01:56 on a clean clone
of 99cc03a, the first with the TDC core extracted in every bench that holds it (doc/loop.md
describes its runs). The model's blocks are measured on the same benches, so its TDC now carries
the extracted core's step; its TDC also takes no INL from a sweep point that lies near its bin's
edge and reads the neighbouring code (doc/model.md). Open beyond the rows (signoff/pending): the
TDC breaks the 1.32 V rule at the joints of stacked devices, the DCO's noise sets the jitter
estimate over its limit after three attempts, and the routed logic misses REF's period at slow
(the TDC's code is decoded and then multiplied by the loop filter within one period) and draws
25.8 mW at slow at the flow's default activity (doc/logic.md, Physical design).

doc/datasheet.md gives what an integrator needs at each rate (lock, re-lock, jitter, power),
temperature tracking, the jitter budget by source, the bandwidth settings, the register map and
the area, with plots in doc/plots/ made by `make plots` from the same CI run.

## Commands

    make loop     # the main job: the loop bench at the typical corner (doc/loop.md)
    make check    # the tests: netlists, layout, measurement-code and RTL tests, then signoff run,
                  # whole, of the drawn core (signoff/tdc_core.toml) and of the design

`make loop` runs, at the typical corner, the DCO and TDC presets on transistors, a settling run
(refrx on transistors; the DCO, dividers and TDC behavioural, fitted to what the transistors gave
at the corner) that closes the loop off in frequency and phase, a three-conversion transfer run
of the transistor TDC, and a check run of 13 REF periods with every block on transistors and a
100 ps reference step; beside them it measures the blocks for the loop model, which then answers
the same step from the check run's state (model_agreement). `make loop-whole` runs the whole form (every block on transistors from a
phase error to settled) outside CI; it takes about three hours, and its run to its end on the
current blocks closes from a 100 ps phase error and answers a 250 ps step but sits one to three
codes under its target, its lock flag low (locked 0; doc/loop.md, The whole form). `make check` is what CI (.ci/run) calls. Other targets: `make sim-BENCH CORNER=slow` runs
one bench at one corner, `make test` the measurement-code and RTL tests alone, `make crossings`
the crossing corners (doc/corners.md), `make lint` Verilator's lint of the logic, `make layout`
the TDC core's GDS (build/gds/tdc_core.gds, by Magic), `make layout-png` its picture,
doc/tdc_core_layout.png, `make plots PLOTS_RUN=... PLOTS_TITLE=...` the datasheet's plots from a
run's folders (signoff's build/signoff/firmlock/spec; CI makes them from its own run into
build/plots), and `make area` the estimate of the blocks' area around the drawn core, and `make flow` the logic
through the stock OpenROAD flow into build/flow (also the command bench `flow`).

The project needs ngspice with its ivlng co-simulation library, xschem, Magic, Icarus Verilog,
OpenROAD-flow-scripts with OpenROAD (under FLOW_HOME),
Verilator, Yosys, Python 3 with numpy, matplotlib and KLayout's Python module (klayout), the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the sign-off tool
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
| tb/ | RTL tests in Icarus, and the logic bench around the loop model |
| layout/ | the TDC core's layout script (Magic) and the script that renders its picture |
| flow/ | the logic's OpenROAD flow: its settings, constraints, script and the flow bench |
| model/ | the real-number loop model (DCO, TDC, divider), its bench, the noise budget, the plots and the area estimate |
| tests/ | tests of the measurement scripts; tests/cases holds their inputs |
| signoff/ | sign-off configuration, the specification's limits, the pending list |
| doc/ | the datasheet and its plots, blocks and ports, the logic and its registers, design review, review table, failures, CI time, loop timing |
