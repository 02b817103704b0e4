#!/usr/bin/env python3
"""The firmlock loop at one corner, started from preset codes that it measures itself there.

signoff runs it as the command bench `loop`, with the corner's model header and the cells'
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR. The form of the run
at each corner (the whole transistor loop, or the two-run form) comes from the recorded timing
of ten transistor periods in benches/loop_timing.csv.
"""
import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_measure  # noqa: E402

F_REF = 100e6
PERIOD_NS = 10.0
MODULUS = 32                  # 3.2 GHz: rate 2
RATE = 2
BANDWIDTH = 1                 # 2 MHz tracking
CELL_UNITS = 122              # a unit cell in sub-DAC LSBs
TARGET_INTERVAL_PS = 500.0    # the divider edge at mid-range
STEP_PS = 250.0               # the reference step of the settling run
CHECK_STEP_PS = 100.0         # the reference step of the ten transistor periods
STEP = "16p"                  # the largest time step of every deck with the DCO on transistors
SETTLE_STEP = "100p"          # the same, for the settling run, whose fastest nets are the TDC's
REF_START_NS = 8.0            # first REF edge; the registers are written before it
CLOSE_EDGE = 1                # REF edges before the write that closes the loop
CLOSING_EDGE = 4              # REF edge at which the loop has closed (the write takes 3)
PHASE_START_PS = 60.0         # phase error at the close, ahead of the target
SETTLE_PERIODS = 72           # REF periods from the close to the reference step
AFTER_PERIODS = 38            # REF periods after the step
CHECK_PERIODS = 10
CHECK_STEP_PERIOD = 4         # the ten-period run steps REF before this period
COSIM_DELAY_NS = 0.1          # d_cosim's output delay: shorter ones fail after a rejected time step


class Failed(Exception):
    pass


# ngspice

def ngspice(deck, folder, name, minutes):
    """Run a deck in the folder and return its log. A run that fails or times out raises."""
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice {name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    # the edge lists ask for more edges than a run has; those measures end the lists
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|LOOP_LOGIC_ERROR", line)
           and not re.search(r"measure\s+(ref|div)_\d+\s+when\(WHEN\) : out of interval", line)]
    if done.returncode != 0 or bad:
        raise Failed(f"ngspice {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {folder / name}.log")
    return text


def values(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    return found


def includes(context, cells=True):
    lines = [f".include {context['header']}"]
    if cells:
        lines += [f".include {context['netlist']}", f".include {ROOT / 'spice' / 'tdc.sp'}",
                  f".include {ROOT / 'spice' / 'pll.sp'}"]
    return "\n".join(lines)


# preset codes, measured on the transistors at this corner

def dco_deck(context, codes):
    """The DCO loaded as in the loop (divider chain at /32, driver into 100 ohm), once a code."""
    lines = ["* loop preset: dco frequency at a list of codes", includes(context),
             # the loop decks hold XSPICE devices, with which ngspice runs at trtol 1; at the same
             # step and trtol 7 the DCO reads up to 1.2% fast (fast corner)
             ".option trtol=1",
             ".param band=0 fine=0", "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
             "xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias"]
    for index in range(10):
        lines += [f"vu{index} lu{index} 0 {{vdd*((band>{index})+(band=={index})*floor(fine/128))}}",
                  f"ru{index} lu{index} u{index} 2k"]
    for index in range(7):
        lines += [f"vs{index} ls{index} 0 {{vdd*(floor(fine/{2 ** index})-2*floor(fine/{2 ** (index + 1)}))}}",
                  f"rs{index} ls{index} s{index} 2k"]
    lines += ["xdco vcc 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 outp outn dco",
              "xwdp outp 0 cparasitic C=12f", "xwdn outn 0 cparasitic C=12f",
              "xdiv vcc 0 ibdiv outp outn qp qn div4",
              "xc2c vcc vdd 0 ibc2c qp qn clk cml2cmos",
              "vm0 m0 0 0", "vm1 m1 0 {vdd}",
              "xd678 vdd 0 clk m0 m1 div div678",
              "xwdiv div 0 cparasitic C=40f",
              "xdrv vcc 0 ibdrv outp outn dop don driver",
              "xpadp dop 0 cparasitic C=180f", "xpadn don 0 cparasitic C=180f", "rterm dop don 100",
              ".control"]
    for index, (band, fine) in enumerate(codes):
        lines += [f"alterparam band = {band}", f"alterparam fine = {fine}", "reset",
                  f"tran {STEP} 8n 0 {STEP}",
                  "meas tran t1 when v(outp)=v(outn) rise=1 td=2n",
                  "meas tran t2 when v(outp)=v(outn) rise=9 td=2n",
                  "let f = 8/(t2-t1)",
                  f"echo \"dco_f_{index} = $&f\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dco_frequencies(context, codes, name):
    found = values(ngspice(dco_deck(context, codes), context["folder"], name, 20))
    result = []
    for index, code in enumerate(codes):
        value = found.get(f"dco_f_{index}")
        if value is None or not 1e9 < value < 8e9:
            raise Failed(f"{name}: no DCO frequency at band {code[0]} fine {code[1]}")
        result.append(value)
    return result


def choose_code(band, points, target):
    """Fine code (with fraction) and Hz per sub-DAC LSB, from frequencies at fine 32, 96, 160, 224.

    The sub-DAC wraps at 128 with a fold, so each half of the band is fitted on its own."""
    (f32, f96, f160, f224) = points
    low_gain, high_gain = (f96 - f32) / 64, (f224 - f160) / 64
    if low_gain <= 0 or high_gain <= 0:
        raise Failed(f"band {band}: the DCO's frequency does not rise with the fine code")
    if target <= f96 + low_gain * 16:
        return 32 + (target - f32) / low_gain, low_gain
    return 160 + (target - f160) / high_gain, high_gain


def dco_preset(context, target):
    """Band, fine code and fine gain for the target frequency, within fine 24 to 231."""
    ends = dco_frequencies(context, [(0, 128), (9, 128)], "preset_ends")
    band = min(9, max(0, round((target - ends[0]) / ((ends[1] - ends[0]) / 9))))
    tried = set()
    while band not in tried:
        tried.add(band)
        points = dco_frequencies(context, [(band, 32), (band, 96), (band, 160), (band, 224)], f"preset_band{band}")
        fine, gain = choose_code(band, points, target)
        if fine < 24 and band > 0:
            band -= 1
        elif fine > 231 and band < 9:
            band += 1
        else:
            if not 0 <= fine <= 255:
                raise Failed(f"{target / 1e9:.3f} GHz lies outside the DCO's range")
            return band, fine, gain
    raise Failed(f"no band holds {target / 1e9:.3f} GHz away from the rails")


def tdc_deck(context):
    """Both rings free-running (cal high); their periods give the step, (T_slow - T_fast) / 14."""
    return "\n".join([
        "* loop preset: tdc step from the free-running rings", includes(context),
        ".option klu trtol=1", "vdd vdd 0 {vdd}", "vh h 0 {vdd}", "vl l 0 0",
        "xtdc vdd 0 l l h h l h a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 p0 p1 p2 p3 p4 done shi slo tdc",
        ".ic v(xtdc.r)=0 v(xtdc.rb)={vdd} v(xtdc.kill)=0 v(xtdc.killb)={vdd} v(xtdc.h1)={vdd}",
        ".control", "tran 20p 16n 0 20p uic",
        "meas tran ts_a when v(xtdc.xcore.s3)=0.6 rise=3",
        "meas tran ts_b when v(xtdc.xcore.s3)=0.6 rise=9",
        "meas tran tf_a when v(xtdc.xcore.f3)=0.6 rise=3",
        "meas tran tf_b when v(xtdc.xcore.f3)=0.6 rise=9",
        "let t_slow = (ts_b-ts_a)/6", "let t_fast = (tf_b-tf_a)/6",
        "echo \"t_slow = $&t_slow\"", "echo \"t_fast = $&t_fast\"",
        ".endc", ".end", ""])


def tdc_preset(context):
    found = values(ngspice(tdc_deck(context), context["folder"], "preset_tdc", 10))
    if "t_slow" not in found or "t_fast" not in found:
        raise Failed("preset_tdc: no ring periods")
    step_ps = (found["t_slow"] - found["t_fast"]) / 14 * 1e12
    if not 4 < step_ps < 40:
        raise Failed(f"preset_tdc: a step of {step_ps:.2f} ps")
    tau_slow_ps = found["t_slow"] / 14 * 1e12
    # the lap limit in half laps, gray coded on lim2..lim0: 2 (011), or 3 (010) with fast rings
    lim = 0b010 if tau_slow_ps < 56 else 0b011
    return step_ps, lim


def presets(context):
    target = MODULUS * F_REF
    band, fine, gain = dco_preset(context, target)
    step_ps, lim = tdc_preset(context)
    # one fine LSB moves the DIV edge by G codes a REF period
    g = (1 / F_REF) * gain / (target * step_ps * 1e-12)
    if not 0.05 < g < 3.9:
        raise Failed(f"G = {g:.3f} is outside the register's range")
    return {"band": band, "fine": fine, "gain_hz": gain, "step_ps": step_ps, "lim": lim, "g": g,
            "target": round(TARGET_INTERVAL_PS / step_ps), "f_target": target}


# the logic, through d_cosim

def write_preset(folder, preset, gear, log_name, model=None):
    fine_q = round(preset["fine"] * 65536)
    lines = [f"localparam logic [31:0] PRESET_BAND = {preset['band']};",
             f"localparam logic [31:0] PRESET_FINE = {fine_q};",
             f"localparam logic [31:0] PRESET_GAIN = {round(preset['g'] * 16384)};",
             f"localparam logic [31:0] PRESET_TARGET = {preset['target']};",
             f"localparam logic [31:0] PRESET_LAP = {preset['lim']};",
             f"localparam logic [31:0] PRESET_GEAR = {gear};",
             f"localparam logic [31:0] PRESET_RATE = {RATE};",
             f"localparam logic [31:0] PRESET_BANDWIDTH = {BANDWIDTH};",
             f"localparam real REF_START_NS = {REF_START_NS};",
             f"localparam int CLOSE_EDGE = {CLOSE_EDGE};",
             f"localparam int PRESET_CLOSE = {int(preset.get('close', True))};",
             f"localparam string LOG_FILE = \"{log_name}\";"]
    if model:
        lines += [f"localparam real MODEL_{key.upper()} = {value!r};" for key, value in model.items()]
    (folder / "preset.svh").write_text("\n".join(lines) + "\n")


def compile_logic(folder, name, model):
    sources = [ROOT / "benches" / "loop_logic.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    if model:
        sources.insert(1, ROOT / "benches" / "loop_dco_model.sv")
    arguments = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / f"{name}.vvp")]
    arguments += ["-DDCO_MODEL"] if model else []
    done = subprocess.run(arguments + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise Failed(f"iverilog: {done.stdout + done.stderr}")
    return f"{name}.vvp"


COSIM_IN = ["ref_clk", "done", *[f"arb{index}" for index in range(13, -1, -1)],
            *[f"lap{index}" for index in range(4, -1, -1)], "sat_hi", "sat_lo", "div", "dco_edge"]
COSIM_OUT = [*[f"u{index}" for index in range(9, -1, -1)], *[f"s{index}" for index in range(6, -1, -1)],
             "m1", "m0", "lim4", "lim3", "lim2", "lim1", "lim0", "cal", "lock", "lol", "div_model"]


def cosim_lines(vvp):
    """The logic between the analog nets: one threshold at vdd/2, so an edge never passes x."""
    digital_in = " ".join(f"d_{name}" for name in COSIM_IN)
    digital_out = " ".join(f"d_{name}" for name in COSIM_OUT)
    cmos = [name for name in COSIM_IN if name != "dco_edge"]
    return [
        f"abridge [{' '.join(cmos)}] [{' '.join(f'd_{name}' for name in cmos)}] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        # the DCO's count: a probe of its differential output, which loads nothing, against zero;
        # a level on one output missed the small swing of the slow corner
        "edco_sense dco_sense 0 dco_p dco_n 1",
        "abridge_dco [dco_sense] [d_dco_edge] to_logic_cml",
        ".model to_logic_cml adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
        f"alogic [{digital_in}] [{digital_out}] logic",
        # d_cosim delays every output by this; the settling run's divider model allows for it
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={COSIM_DELAY_NS}n",
        f"adrive [{digital_out}] [{' '.join(f'l_{name}' for name in COSIM_OUT)}] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        # the logic's output drivers, about 2 kohm
        *[f"r_{name} l_{name} {name} 2k" for name in COSIM_OUT],
        *[f"x_{name} {name} 0 cparasitic C=2f" for name in COSIM_OUT],
    ]


def reference_pwl(edges_ns, high_ns=5.0, edge_ps=100.0):
    """A 1.2 V CMOS clock with 100 ps edges: rising edges at the given times."""
    half = edge_ps / 2000.0
    points = ["0 0"]
    for time in edges_ns:
        points += [f"{time - half:.6f}n 0", f"{time + half:.6f}n {{vdd}}",
                   f"{time + high_ns - half:.6f}n {{vdd}}", f"{time + high_ns + half:.6f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def edge_measures(name, node, count, threshold):
    return [f"meas tran {name}_{k} when v({node})={threshold:.4f} rise={k}" for k in range(1, count + 1)]


def analog_lines(reference, behavioural):
    """The loop's analog part: REF source, supplies and, for the settling run, TDC alone."""
    lines = ["vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
             f"vref refsrc 0 {reference}", "rref refsrc ref_in 50"]
    if behavioural:
        # refrx and tdc on transistors; DIV from the model, through a divider's output resistance
        lines += ["xrefrx vdd 0 ref_in ref_clk refrx", "xwref ref_clk 0 cparasitic C=8f",
                  "rdiv div_model div 500", "xwdiv div 0 cparasitic C=12f",
                  "xtdc vdd 0 ref_clk div lim0 lim1 lim2 cal arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9"
                  " arb10 arb11 arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo tdc",
                  "vdcop dco_p 0 0", "vdcon dco_n 0 0",
                  ".ic v(xtdc.r)=0 v(xtdc.rb)={vdd} v(xtdc.kill)=0 v(xtdc.killb)={vdd} v(xtdc.h1)={vdd}"]
        for name in ("u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 m0 m1 lim3 lim4 lock lol").split():
            lines.append(f"x_load_{name} {name} 0 cparasitic C=2f")
    else:
        lines += ["xpll vdd vcc 0 ref_in ref_clk div u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6"
                  " m0 m1 lim0 lim1 lim2 cal arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11"
                  " arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo dco_p dco_n clk_outp clk_outn pll",
                  "rterm clk_outp clk_outn 100",
                  "xpadp clk_outp 0 cparasitic C=180f", "xpadn clk_outn 0 cparasitic C=180f",
                  "rdiv_model div_model 0 1meg",
                  ".ic v(div)=0 v(xpll.xtdc.r)=0 v(xpll.xtdc.rb)={vdd} v(xpll.xtdc.kill)=0"
                  " v(xpll.xtdc.killb)={vdd} v(xpll.xtdc.h1)={vdd}"]
    return lines


def loop_deck(context, vvp, reference, stop_ns, behavioural, edges, power_from_ns):
    lines = [f"* firmlock loop, {'settling run: behavioural dco and dividers' if behavioural else 'transistors'}",
             includes(context), ".option klu", *analog_lines(reference, behavioural), *cosim_lines(vvp),
             ".control", f"tran {SETTLE_STEP if behavioural else STEP} {stop_ns:.3f}n 0 {SETTLE_STEP if behavioural else STEP}",
             *edge_measures("ref", "ref_clk", edges, context["vdd"] / 2),
             *edge_measures("div", "div", edges + 4, context["vdd"] / 2)]
    lines += [f"meas tran i_vdd avg i(vdd) from={power_from_ns:.3f}n to={stop_ns:.3f}n",
              f"meas tran i_vcc avg i(vcc) from={power_from_ns:.3f}n to={stop_ns:.3f}n",
              f"let power_mw = -(i_vdd*{context['vdd']}+i_vcc*{context['vcc']})*1000",
              "echo \"run_power_mw = $&power_mw\"",
              "rusage totiter traniter tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(context, preset, name, reference_edges, stop_ns, behavioural, gear, model=None):
    """One loop run; returns the logic's period log, REF and DIV edge times (s) and the log's values."""
    folder = context["folder"]
    write_preset(folder, preset, gear, f"{name}.periods", model)
    vvp = compile_logic(folder, name, model is not None)
    power_from = max(reference_edges[0] + 2 * PERIOD_NS, stop_ns - 20 * PERIOD_NS)
    deck = loop_deck(context, vvp, reference_pwl(reference_edges), stop_ns, behavioural, len(reference_edges),
                     power_from)
    start = time.monotonic()
    text = ngspice(deck, folder, name, context["minutes"])
    found = values(text)
    # wall time of ten REF periods of this run
    found["seconds_10_periods"] = (time.monotonic() - start) * 10 * PERIOD_NS / stop_ns
    periods = loop_measure.read_periods((folder / f"{name}.periods").read_text())
    return periods, loop_measure.read_edges(text, "ref"), loop_measure.read_edges(text, "div"), found


def settling_edges(first_ns, periods, step_period, step_ps):
    return [first_ns + k * PERIOD_NS + (step_ps / 1000.0 if k >= step_period else 0.0) for k in range(periods)]


def whole_form(context, preset):
    """The whole transistor loop: an open-loop start that finds the DIV phase, then the run."""
    folder = context["folder"]
    probe_stop = REF_START_NS + 4 * PERIOD_NS
    edges = settling_edges(REF_START_NS, 4, 99, 0.0)
    _, probe_ref, div, _ = run_loop(context, dict(preset, close=False), "whole_probe", edges, probe_stop, False, 0)
    # the TDC sees the received REF: the source leads it by the receiver's delay
    first = align(div, preset, None, preset["target"] * preset["step_ps"] + receiver_delay(edges, probe_ref))
    total = CLOSING_EDGE + SETTLE_PERIODS + AFTER_PERIODS
    step_period = CLOSING_EDGE + SETTLE_PERIODS
    edges = settling_edges(first, total, step_period, STEP_PS)
    periods, ref, div, found = run_loop(context, preset, "whole", edges, edges[-1] + PERIOD_NS, False, 0)
    result = loop_measure.figures(periods, preset["step_ps"], preset["target"], MODULUS,
                                  edges[step_period] - 1.0, preset["fine"])
    result["power_mw"] = found["run_power_mw"]
    return result


def probe_period(div_edges):
    """Mean DIV period (ns) of an open-loop probe, over every period after the first two edges,
    which the counter's start leaves short; one period alone moves by the delta-sigma's dither."""
    if len(div_edges) < 5:
        raise Failed(f"the open-loop probe gave {len(div_edges)} DIV edges, fewer than five")
    return (div_edges[-1] - div_edges[2]) / (len(div_edges) - 3) * 1e9


def locked_interval(ref_edges, div_edges):
    """Mean DIV less REF (ps) over the given REF edges (s), each paired with its nearest DIV edge."""
    pairs = loop_measure.intervals_ps(ref_edges, div_edges)
    if len(pairs) < 10 or len(pairs) != len(ref_edges):
        raise Failed(f"the settling run gave {len(pairs)} REF and DIV pairs before the step, not 10")
    return sum(interval for _, interval in pairs) / len(pairs)


def receiver_delay(source_ns, received):
    """Mean delay (ps) from the REF source's edges (ns) to the received REF edges (s)."""
    if len(received) != len(source_ns):
        raise Failed(f"{len(received)} received REF edges for {len(source_ns)} source edges")
    delays = [(edge * 1e9 - source) * 1000.0 for source, edge in zip(source_ns, received)]
    if not all(0 < delay < 1000 for delay in delays):
        raise Failed(f"received REF edges {delays} ps after the source's")
    return sum(delays) / len(delays)


def align(div_edges, preset, period_ns=None, interval_ps=None):
    """First REF edge so that, at the close, DIV follows REF by the interval (by default the target
    code's) plus the start phase error; from the DIV edges of an open-loop run of the same deck,
    carried on at their own period or at period_ns."""
    if len(div_edges) < 3:
        raise Failed("the open-loop run gave fewer than three DIV edges")
    if interval_ps is None:
        interval_ps = preset["target"] * preset["step_ps"]
    period = period_ns or (div_edges[-1] - div_edges[-2]) * 1e9
    close = REF_START_NS + CLOSING_EDGE * PERIOD_NS
    # the DIV edge at the close, from the last one seen, at the open-loop period
    last = div_edges[-1] * 1e9
    later = last + period * max(0, math.ceil((close - last) / period))
    wanted = later - (interval_ps + PHASE_START_PS) / 1000.0
    return wanted - CLOSING_EDGE * PERIOD_NS


def two_run_form(context, preset):
    folder = context["folder"]
    # settling run: refrx and tdc on transistors, DCO and dividers from their fit at this corner
    units = CELL_UNITS * (preset["band"] + (1 if preset["fine"] >= 128 else 0)) + (preset["fine"] % 128)
    first_div = REF_START_NS + CLOSING_EDGE * PERIOD_NS + (preset["target"] * preset["step_ps"] + PHASE_START_PS) / 1000
    first_div -= CLOSING_EDGE * PERIOD_NS + COSIM_DELAY_NS
    model = {"f_preset": preset["f_target"], "units_preset": units, "hz_per_unit": preset["gain_hz"],
             "modulus": MODULUS, "delay_ns": 0.9, "first_ns": first_div}
    total = CLOSING_EDGE + SETTLE_PERIODS + AFTER_PERIODS
    step_period = CLOSING_EDGE + SETTLE_PERIODS
    edges = settling_edges(REF_START_NS, total, step_period, STEP_PS)
    periods, settle_ref, settle_div, settle_found = run_loop(context, preset, "settle", edges, edges[-1] + PERIOD_NS,
                                                             True, 0, model)
    settling = loop_measure.figures(periods, preset["step_ps"], preset["target"], MODULUS,
                                    edges[step_period] - 1.0, preset["fine"], count=False)
    before = [p for p in periods if p["closed"] >= 1 and p["t_ns"] < edges[step_period] - 1.0][-10:]
    settled_fine = sum(p["integrator"] for p in before) / len(before)
    # the locked interval, DIV less the received REF, over the same ten periods
    locked_interval_ps = locked_interval(settle_ref[step_period - 10:step_period], settle_div)

    # ten transistor periods started in lock, with a reference step of 100 ps: an open-loop probe
    # at the settled code gives the transistors' own offset from it and the DIV phase
    probe_stop = REF_START_NS + 4 * PERIOD_NS
    probe_edges = settling_edges(REF_START_NS, 4, 99, 0.0)
    _, probe_ref, div, _ = run_loop(context, dict(preset, fine=settled_fine, close=False), "check_probe",
                                    probe_edges, probe_stop, False, 1)
    receiver_ps = receiver_delay(probe_edges, probe_ref)
    period_ns = probe_period(div)
    offset_lsb = (MODULUS / (period_ns * 1e-9) - preset["f_target"]) / preset["gain_hz"]
    locked = dict(preset, fine=settled_fine - offset_lsb)
    # at the corrected code the DIV edges come earlier or later in proportion to their time
    div = [edge * PERIOD_NS / period_ns for edge in div]
    # the check starts in lock: DIV follows the REF source by the locked interval and the receiver
    first = align(div, locked, PERIOD_NS, locked_interval_ps + receiver_ps) + PHASE_START_PS / 1000.0
    edges = settling_edges(first, CLOSING_EDGE + CHECK_PERIODS, CLOSING_EDGE + CHECK_STEP_PERIOD, CHECK_STEP_PS)
    periods, ref, div, found = run_loop(context, locked, "check", edges, edges[-1] + PERIOD_NS, False, 1)
    check = loop_measure.check_figures(periods, MODULUS, edges[CLOSING_EDGE + CHECK_STEP_PERIOD],
                                       preset["target"], preset["step_ps"])
    result = {"locked": int(settling["locked"] == 1 and check["counts_right"] == 1 and check["in_lock"] == 1
                            and check["sign_right"] == 1),
              "power_mw": found["run_power_mw"], "preset_offset_lsb": offset_lsb,
              "settle_locked_interval_ps": locked_interval_ps, "check_receiver_delay_ps": receiver_ps,
              "settle_seconds_10_periods": settle_found["seconds_10_periods"],
              "check_seconds_10_periods": found["seconds_10_periods"],
              # the whole form on transistors: its open-loop probe and its run
              "whole_minutes_estimate": found["seconds_10_periods"] * (4 + total) / 10 / 60}
    result.update({f"settle_{key}": value for key, value in settling.items()})
    result.update({f"check_{key}": value for key, value in check.items()})
    return result


def form_of(corner):
    with open(ROOT / "benches" / "loop_timing.csv") as stream:
        for row in csv.DictReader(line for line in stream if not line.startswith("#")):
            if row["corner"] == corner:
                if row["form"] not in ("whole", "two-run"):
                    raise Failed(f"benches/loop_timing.csv: form {row['form']!r} at {corner}")
                return row["form"]
    raise Failed(f"benches/loop_timing.csv has no timing for the corner {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("whole", "two-run"), help="in place of the recorded form")
    parser.add_argument("--minutes", type=float, default=55, help="time-out of each ngspice run")
    args = parser.parse_args(argv)
    try:
        context = {name: os.environ.get(f"SIGNOFF_{name.upper()}")
                   for name in ("header", "netlist", "dir", "corner", "vdd", "vcc")}
        if not all(context.values()):
            raise Failed("run by signoff: SIGNOFF_HEADER, _NETLIST, _DIR, _CORNER, _VDD and _VCC are needed")
        context["vdd"], context["vcc"] = float(context["vdd"]), float(context["vcc"])
        context["folder"] = pathlib.Path(context["dir"])
        context["minutes"] = args.minutes
        form = args.form or form_of(context["corner"])
        preset = presets(context)
        for key in ("band", "fine", "gain_hz", "step_ps", "target", "g"):
            print(f"preset_{key} = {preset[key]:.6g}")
        result = whole_form(context, preset) if form == "whole" else two_run_form(context, preset)
        print(f"two_run_form = {int(form == 'two-run')}")
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    except (Failed, loop_measure.Garbled, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
