# firmlock datasheet

All-digital integer-N PLL on IHP SG13G2: a 100 MHz CMOS reference in, a 2.4, 2.8 or 3.2 GHz
forwarded clock out for a die-to-die link.

Every figure below names the run that made it and says whether it comes from the schematics
(transistors), the extracted layout of the TDC core (the one drawn block) or the loop model,
whose blocks are measured on the same benches at the same corner. Corners are tt, slow and fast
of process, supply (±5%) and temperature as the sign-off configuration defines them. Unless a
row says otherwise, the figures are from the CI run of 2026-12-23 from 01:56 on a clean clone of
99cc03a ("the CI run" below). Figures that miss a limit are marked **open**; they are listed,
with their attempts, in signoff/pending.

## Features

- Output at 2.4, 2.8 or 3.2 GHz (divide by 24, 28 or 32), selected by register; re-lock on a
  rate change within 31 µs at every corner (model).
- Lock from reset release within 34 µs at every corner and rate (model), with no trim: the
  logic measures the TDC step, the DCO's band and fine gains and the loop gain against the
  reference.
- Vernier ring time-to-digital converter, 12.0 to 13.5 ps a code over 1.04 ns (extracted core), its
  core drawn.
- Three-stage npn13G2 CML ring DCO, ten band cells and an 8-bit fine DAC with a first-order
  delta-sigma on the fine code.
- Proportional-integral digital filter with an 8 MHz acquisition gear and a tracking gear of 1, 2
  (default), 3 or 4 MHz.
- Temperature tracking across bands from -40 to 125 C with no loss of lock (model).
- Lock and sticky loss-of-lock flags, a calibration failure flag, an APB3 register block.
- Either supply may come up first (schematics, powerup bench).

## Block diagram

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

## Pins and supplies

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.2 V ± 5%: receiver, TDC, divide-by-6/7/8, bias, CMOS side of the CML-to-CMOS converter, logic |
| vcc | supply | 1.5 V ± 5%: DCO, divide-by-4, CML side of the converter, output driver |
| vss | ground | |
| ref_in | in | 100 MHz reference, 1.2 V CMOS, 45 to 55% duty |
| clk_outp, clk_outn | out | forwarded clock, CML into 100 ohm differential |
| rst_n | in | reset, low active, asserted asynchronously, released on a REF edge |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 slave, REF domain |
| prdata[31:0], pready, pslverr | out | APB3; pready is always 1 |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failure (the loop stays open) |

Power-up: vdd and vcc may come up in either order; no device of the IP sees more than the
1.32 V rule allows in either order (stress_powerup 1.257 / 1.215 / 1.314 V at tt / slow / fast;
schematic, powerup bench). The bias cell starts within 0.060 / 0.360 / 0.036 µs of the later
supply (the same bench). Hold rst_n low until both supplies are within their range; after its
release the logic waits 2 µs (200 REF periods) for the bias before it calibrates. The output
clock is not valid until lock rises.

## Operation at each rate

| rate | lock from reset release (tt / slow / fast) | jitter, 10 kHz to 50 MHz | loop power (tt / slow / fast) |
|---|---|---|---|
| 2.4 GHz | 27.90 / 25.22 / 33.28 µs | not simulated | not simulated |
| 2.8 GHz | 29.67 / 25.36 / 28.24 µs | not simulated | not simulated |
| 3.2 GHz | 25.62 / 26.65 / 29.02 µs | **11.06** / 7.71 / **15.49 ps rms, open** (limit 10) | 20.10 / 18.41 / 22.75 mW |

Lock times are the model's (model bench, at the corner's temperature: 27 C at tt, 125 C at
slow, -40 C at fast), from
reset release to the REF edge after which lock stays high. Jitter is the model's estimate with the
device-noise estimates of the noise budget injected as seeded sequences (see Jitter budget).
Power is the transistor loop's check run at 3.2 GHz, all supplies and the 100 ohm load, with the
TDC core extracted and the logic outside the run; the routed logic adds its own power (Area and
the logic's power). The limit is 40 mW at typical.

![Lock from reset at each rate, tt, model](plots/lock_transient.png)

## Re-lock on a rate change

A write of a new RATE reruns the sequence from the band search. Over every ordered pair of rates,
the longest time from the write to the lock that holds is 27.60 / 25.88 / 30.54 µs at tt / slow /
fast (model bench, relock; limit 50 µs).

## Temperature tracking

The model bench starts cold at -40 C and ramps to 125 C in 2 ms, at the rate whose locked fine
code lies nearest the rail that the ramp drives it to (2.8 / 2.8 / 3.2 GHz at tt / slow / fast,
from fine codes 184.0 / 168.4 / 190.4). Drift tracking moved the band once at each corner with
no loss-of-lock flag, and the largest phase error (DIV less REF from its mean before the ramp)
was 45.81 / 23.51 / 41.55 ps against a limit of 50 ps (model). The fine code drifted by 85.6 /
96.1 / 78.9 LSB over the ramp.

## Jitter budget

The budget is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so each source is a device-noise estimate from simulated sensitivities, taken through
the loop as linear at its 2 MHz setting (model/noise_budget.py; make plots prints it). At 3.2 GHz,
10 kHz to 50 MHz, from the model bench's noise figures of the CI run:

| source | tt | slow | fast |
|---|---|---|---|
| DCO thermal (white FM) | 7.892 | 5.749 | 9.332 ps rms |
| DCO flicker (flicker FM) | 5.372 | 3.079 | 9.529 ps rms |
| TDC thermal | 0.059 | 0.098 | 0.038 ps rms |
| receiver thermal | 0.018 | 0.030 | 0.012 ps rms |
| divider thermal | 0.068 | 0.079 | 0.056 ps rms |
| reference (stated: a crystal-grade source, 0.3 ps rms from 12 kHz to 20 MHz) | 0.115 | 0.115 | 0.115 ps rms |
| random total (rss), an estimate | 9.548 | 6.524 | 13.338 ps rms |

The loop model's time-domain figure for the same noise, which the jitter row judges, is 11.06 /
7.71 / 15.49 ps; its noiseless run alone gives 1.22 / 1.22 / 2.19 ps (the TDC's and the fine
DAC's quantisation, not random). The time-domain figure lies 16 to 18% above the linear budget
at every corner; the noiseless part explains under 2% of that in quadrature, and the rest is not
yet explained. The DCO's own noise is nearly all of the budget.

![Phase noise by source at 3.2 GHz, an estimate](plots/phase_noise.png)

## Bandwidth settings

| BANDWIDTH | setting | measured bandwidth (tt / slow / fast) | peaking (tt / slow / fast) |
|---|---|---|---|
| 0 | 1 MHz | 0.985 / 0.992 / 0.996 MHz | 0.60 / 0.54 / 0.64 dB |
| 1 (reset) | 2 MHz | 1.972 / 1.965 / 1.966 MHz | 0.64 / 0.62 / 0.70 dB |
| 2 | 3 MHz | not simulated | not simulated |
| 3 | 4 MHz | 3.843 / 3.885 / 3.910 MHz | 0.75 / 0.73 / 0.77 dB |

Bandwidth and peaking come from the model's phase transfer from a reference tone (model bench).
The limits are ±25% of the setting and 1.5 dB. Acquisition runs at 8 MHz. The figures are taken
with CONTROL.STEP_TRACK clear. In the reset state STEP_TRACK is set: every 1024 periods the loop
coasts for about 48 while the converter's step is measured again (Step re-measurement in lock,
in the logic's manual), and with it the measured bandwidth lies lower than the table gives.

## DCO and converter

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| DCO lowest frequency (band 0, fine 0, 27 C) | 1.822 | 1.531 | 2.224 GHz | schematic, dco bench |
| DCO highest frequency (band 9, fine 255, 27 C) | 4.232 | 3.443 | 5.281 GHz | schematic, dco bench |
| least overlap of adjacent bands, -40 to 125 C | 5.29% | 5.09% | 5.46% | schematic, dco bench |
| TDC step | 12.77 | 13.45 | 11.97 ps | extracted core, tdc bench |
| TDC range | 1.046 | 1.046 | 1.043 ns | extracted core, tdc bench |
| TDC INL over 0 to 1 ns | **fails, open**: a conversion between the sweep's stops reads one lap low | **11.67, open** | **1.801 LSB, open** | extracted core, tdc bench |
| output swing at 3.2 GHz | 413.2 | 361.0 | 470.9 mVppd | schematic, driver bench |
| output duty under mismatch, 8 seeded samples at tt | 49.184 to 51.790% | | | schematic, driver bench |
| output duty at 2.4 to 3.2 GHz | 49.996 to 50.001 | 50.002 to 50.005 | 49.996 to 49.997% | schematic, driver bench |

Every figure in this table is from the CI run. The converter's INL at every corner and under
seeded mismatch, its conversion time at slow and its voltage stress are open (README.md, Results).

![DCO tuning range by band, three corners, -40, 27 and 125 C](plots/dco_tuning.png)

## Register map

APB3 slave in the REF domain, 32-bit registers at word-aligned byte addresses, with no wait
states. A read returns each field as it stood at the REF edge of the transfer's setup phase. The
fields are described in the logic's manual (doc/logic.md, Registers).

| address | name | access | reset |
|---|---|---|---|
| 0x00 | CONTROL (loop enable, gear, sequence, step tracking, RATE, BANDWIDTH) | RW | 0x0000_012E |
| 0x04 | STATUS (lock, lol, cal_fail, closed, gear, state, failure cause) | RO, LOL W1C | 0x0000_0100 |
| 0x08 to 0x1C | BAND, FINE, GAIN, TARGET, LAP and GEAR overrides | RW | start codes |
| 0x20 to 0x30 | BAND, FINE, GAIN, STEP, KDCO read-back | RO | |
| 0x34 to 0x40 | TDC, WINDOWS, RESIDUAL, COUNTS read-back | RO | |

## Area and the logic's power

| part | area | source |
|---|---|---|
| TDC core (rings, start stages, arbiters) | 4988.8 µm² (bounding box) | drawn in Magic; signoff run of its configuration in the CI run |
| blocks around the core | 37,500 to 151,000 µm² | an estimate: the devices' footprints from the kit's PCells, times 2 (dense) or times the drawn core's ratio of 9.6 (make area at commit 6798152, 2026-12-23, schematics) |
| logic (synthesised, not yet timing-closed) | 419,737 µm² of cells, 37,205 cells | the flow's synthesis report (run of 2026-12-23 from 05:55, commit ed64a8f) |

The logic's power from the flow's report after the clock tree is 25.8 mW at slow and 40.5 mW at
fast (the same run), at the flow's default switching activity with REF at 100 MHz. It is that estimate, not a
measurement of the logic in operation: in lock the calibration and the dividers are idle, which
the default activity does not know; a figure from the logic's own activity is not made yet. The loop's power above holds no
logic. The logic misses REF's period at slow by 6.59 ns after the clock tree (the same run), so
its timing is open (signoff/pending).

