# Loop model

The loop model runs the logic RTL (rtl/, `firmlock_logic`) in Verilator with real-number
models of the DCO, the TDC and the divider (model/). The models take their parameters from
block simulations that `model/bench.py` makes at the corner, through the corner's model header
and the cells' netlist, and the bench turns the model's runs into the model rows. Jitter figures
are estimates from the device-noise estimates of `model/noise_budget.py`, injected as seeded
sequences; they are never taken from a noiseless run.

## Interface of the noise budget

`model/noise_budget.py` provides `estimate(context)`. `context` is a dict with the keys
`header` and `netlist` (the corner's model header and the cells' netlist), `folder` (a
`pathlib.Path` in which it may write and run its own decks), `corner`, `vdd`, `vcc` and `temp`
(floats). It returns a dict of floats with exactly these keys:

| key | unit | meaning |
|---|---|---|
| dco_white_dbc | dBc/Hz | phase noise of the free-running DCO at 1 MHz offset from its white-FM (thermal) part, at 3.2 GHz |
| dco_flicker_corner_hz | Hz | offset at which the flicker-FM part (−30 dB/decade) equals the white-FM part (−20 dB/decade) |
| tdc_jitter_ps | ps rms | the TDC's own random error per conversion, referred to the interval |
| receiver_jitter_ps | ps rms | jitter that refrx adds to each REF edge |
| divider_jitter_ps | ps rms | jitter that div4, cml2cmos and div678 add to each DIV edge |
| reference_jitter_ps | ps rms | white jitter of the 100 MHz reference per edge, a stated crystal-grade figure |

A missing key, or a value that is not finite, fails the jitter run.

## Interface of the loop comparison

As the command bench `loop`, `python3 model/bench.py loop` measures the model's parameters at
the corner, then calls `benches/loop.py`'s `measure(context)` (the context of the loop bench:
`header`, `netlist`, `dir`, `corner`, `vdd`, `vcc`, `folder`, `minutes`). It returns a pair:
the loop bench's own figures (a dict, printed as they are) and the state of the run in which
every block is transistors, as a dict:

| key | meaning |
|---|---|
| band | band in use |
| fine | integrator at the step, fine LSB with its fraction |
| gain | G written to the register (float) |
| target | target code |
| lap | lap limit written to the register |
| bandwidth | BANDWIDTH setting |
| gear | gear in use (1 tracking) |
| modulus | divide ratio |
| interval_ps | DIV less the received REF at the last period before the step |
| ref_step_ps | reference step, ps (+100) |
| tdc_step_ps | TDC step Δ that the run's preset measured, ps |
| before | phase errors e = code − target (codes) of the closed periods before the step |
| after | e of each period after the step, the first being the conversion of the first stepped REF edge |

The model starts from the same band, integrator, gains, target and gear, with DIV placed at
`interval_ps` after the received REF, and takes the same step. With e_settled the mean of
`before` in each run, model_err_pct is the largest |(e − e_settled)_transistor −
(e − e_settled)_model| over the periods of `after`, as a share of the step in codes
(`ref_step_ps` over `tdc_step_ps`).
