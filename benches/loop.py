#!/usr/bin/env python3
"""The firmlock loop at one corner, started from preset codes that it measures itself there.

signoff runs it as the command bench `loop`, with the corner's model header and the cells'
netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR. The form of the run
at each corner (the whole transistor loop, or the two-run form) comes from the recorded timing
of ten transistor periods in benches/loop_timing.csv.
"""
import argparse
import concurrent.futures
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
ALPHA, RHO = 0.085, 8.0e-4    # its gains, from the architecture's z-domain loop
FINE_POINTS = (32, 96, 127, 128, 160, 224)
LOCAL_LSB = 8                 # the points either side of the lock code that give its fine gain
MODEL_KNOTS = len(FINE_POINTS) + 2
DELAY_STOP_NS = 24.0          # the preset run that measures the divider chain's delay
TARGET_INTERVAL_PS = 500.0    # the divider edge at mid-range
STEP_PS = 250.0               # the reference step of the whole form
CHECK_STEP_PS = 100.0         # the reference step of the ten transistor periods
STEP = "6p"                   # the largest time step of every deck with the DCO on transistors:
                              # under the error control's own choice (7.85 to 16 ps at 16 ps), so
                              # the steps stay uniform and the DCO's numerical frequency error is
                              # the same in every period (at 16 ps it moved 2 LSB from period to
                              # period at slow); at 8 ps the slow check run stopped on a time step
                              # too small, at 10 ps a preset deck at tt (doc/failures.md)
SETTLE_STEP = "100p"          # the same, for the runs with the DCO model, whose fastest nets are the TDC's
REF_START_NS = 8.0            # first REF edge; the registers are written before it
CLOSING_EDGE = 3              # REF edge at which the loop has closed (its write ends on the one before)
PHASE_START_PS = 60.0         # phase error at the close, ahead of the target
FREQUENCY_START_LSB = 0.5     # the settling run closes this far above the fitted lock code
SETTLE_PERIODS = 100          # REF periods of the settling run from the close
WHOLE_SETTLE_PERIODS = 72     # REF periods of the whole form from the close to its reference step
WHOLE_AFTER_PERIODS = 38      # and after it
CHECK_PERIODS = 10
CHECK_STEP_PERIOD = 3         # the ten-period run steps REF before this period
CHECK_TAIL_NS = 2.0           # the check run ends this long after its last REF edge, past its DIV edge
TRANSFER_EDGES = 4            # the TDC transfer run: three conversions, each logged on the next edge
TRANSFER_WINDOW_PS = 150.0    # a reading further from the ideal transfer is a misconversion
TRANSFER_START_NS = 4.0       # its first REF edge, after the logic's programming and the TDC's clear
SHIFT_GUESS_PS = 45.0         # the receiver's delay less the DCO model's DIV path to the analog net
                              # (108 less 62 ps at tt), which places the transfer run's DIV near
                              # the target; the run measures both
DCO_RUN_NS = 48.0             # the DCO alone at the check's code: DIV periods from its start (three
                              # edges after DCO_SETTLED_NS at any start phase; 43 ns gave two at slow)
DCO_SETTLED_NS = 15.0         # and its settled period from here on, past its first period
START_PROBE_NS = 14.0         # the whole deck up to past DIV's second edge
CHECK_START_NS = 4.0          # the check run's first REF edge comes after this, past the TDC's clear
COSIM_DELAY_NS = 0.1          # d_cosim's output delay: shorter ones fail after a rejected time step
MINUTES_A_PERIOD = {"pll": 4.0, "tdc": 2.0, "settle": 0.5}   # time-out of a loop run a REF period, by kind
FORM_VARIABLE = "FIRMLOCK_LOOP_FORM"


class Failed(Exception):
    pass


# ngspice

SECONDS = {}                  # wall time of each ngspice run of the bench, by name


def ngspice(deck, folder, name, minutes):
    """Run a deck in the folder and return its log. A run that fails or times out raises."""
    (folder / f"{name}.sp").write_text(deck)
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice {name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    SECONDS[name] = time.monotonic() - began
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
        tdc = context.get("tdc_netlist", ROOT / "spice" / "tdc.sp")
        lines += [f".include {context['netlist']}", f".include {tdc}", f".include {ROOT / 'spice' / 'pll.sp'}"]
    return "\n".join(lines)


HELD_STAGES = range(1, 13)    # the calibration counters' toggle stages behind their first


def loop_tdc_netlist(source, folder):
    """spice/tdc.sp for the loop's decks, with the calibration counters' toggle stages 1 to 12 left
    out. The loop's logic holds the count window low in every loop run (its sequencer is bypassed),
    so each counter's clock gate holds its output low and the counter's first stage, which stays in
    as the gate's load, never toggles: stages 1 to 12 hold their cleared state from the first
    nanosecond. Each of their outputs is tied low through 1 Mohm in their place, as they would
    read. The ring taps, the gates and every other device of the converter are as drawn; the tdc
    bench runs the whole netlist. Returns the path of the netlist written into the folder."""
    text = pathlib.Path(source).read_text()
    body = re.search(r"(?ms)^\.subckt tdc_count13 .*?^\.ends tdc_count13", text)
    if body is None:
        raise Failed(f"{source}: no subcircuit tdc_count13")
    kept, held = [], []
    for line in body.group(0).splitlines():
        stage = re.fullmatch(r"xt(\d+) b(\d+) rb q(\d+) b(\d+) vdd vss tdc_tff", line.strip())
        if stage and int(stage.group(1)) in HELD_STAGES:
            number = int(stage.group(1))
            if stage.groups()[1:] != (str(number - 1), str(number), str(number)):
                raise Failed(f"{source}: toggle stage {number} is not wired as a ripple counter's: {line.strip()}")
            kept.append(f"rheld{number} q{number} vss 1meg")
            held.append(number)
        else:
            kept.append(line)
    if held != list(HELD_STAGES):
        raise Failed(f"{source}: tdc_count13 has toggle stages {held}, where {list(HELD_STAGES)} are left out")
    reduced = text[:body.start()] + "\n".join(kept) + text[body.end():]
    path = pathlib.Path(folder) / "tdc_loop.sp"
    path.write_text("* written by benches/loop.py from spice/tdc.sp: the calibration counters' toggle stages 1 to 12\n"
                    "* left out for the loop's runs, whose count window stays low (loop_tdc_netlist)\n" + reduced)
    return path


# preset codes, measured on the transistors at this corner

def dco_deck(context, codes, wave=None, wave_ns=DELAY_STOP_NS, chain="chain.txt"):
    """The DCO loaded as in the loop (divider chain at /32, driver into 100 ohm), once a code.
    At the code numbered wave the run lasts wave_ns and writes the chain's nets into chain."""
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
    lines += ["xdco vcc 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 dco_p dco_n dco",
              "xwdp dco_p 0 cparasitic C=12f", "xwdn dco_n 0 cparasitic C=12f",
              "xdiv vcc 0 ibdiv dco_p dco_n div4_p div4_n div4",
              "xw4p div4_p 0 cparasitic C=8f", "xw4n div4_n 0 cparasitic C=8f",
              "xc2c vcc vdd 0 ibc2c div4_p div4_n div4_clk cml2cmos",
              "xw4c div4_clk 0 cparasitic C=8f",
              "vm0 m0 0 0", "vm1 m1 0 {vdd}",
              "xd678 vdd 0 div4_clk m0 m1 div div678",
              "xwdiv div 0 cparasitic C=40f",
              "xdrv vcc 0 ibdrv dco_p dco_n dop don driver",
              "xpadp dop 0 cparasitic C=180f", "xpadn don 0 cparasitic C=180f", "rterm dop don 100",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, fine) in enumerate(codes):
        lines += [f"alterparam band = {band}", f"alterparam fine = {fine}", "reset",
                  f"tran {STEP} {wave_ns if index == wave else 10}n 0 {STEP}",
                  # eight periods from 4.5 ns, past most of the ring's start-up drift
                  "meas tran t1 when v(dco_p)=v(dco_n) rise=1 td=4.5n",
                  "meas tran t2 when v(dco_p)=v(dco_n) rise=9 td=4.5n",
                  "let f = 8/(t2-t1)",
                  f"echo \"dco_f_{index} = $&f\""]
        if index == wave:
            lines.append(f"wrdata {chain} v(dco_p) v(dco_n) v(div4_p) v(div4_n) v(div4_clk) v(div)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DCO_DECKS_AT_ONCE = 3          # the codes' decks of one preset step that run at once


def dco_frequencies(context, codes, name, wave=None, wave_ns=DELAY_STOP_NS):
    """Frequencies at the codes, one deck a code, some at once (the longest, wave's, first) and,
    with wave, the divider chain's delay (s) at that code, whose deck writes {name}_chain.txt."""
    def one(index):
        deck = dco_deck(context, [codes[index]], 0 if index == wave else None, wave_ns, f"{name}_chain.txt")
        value = values(ngspice(deck, context["folder"], f"{name}_{index}", 20)).get("dco_f_0")
        if value is None or not 1e9 < value < 8e9:
            raise Failed(f"{name}: no DCO frequency at band {codes[index][0]} fine {codes[index][1]}")
        return value
    order = sorted(range(len(codes)), key=lambda index: index != wave)
    with concurrent.futures.ThreadPoolExecutor(max_workers=DCO_DECKS_AT_ONCE) as pool:
        jobs = {index: pool.submit(one, index) for index in order}
        result = [jobs[index].result() for index in range(len(codes))]
    if wave is None or wave_ns != DELAY_STOP_NS:
        return result, None
    table = loop_measure.read_table((context["folder"] / f"{name}_chain.txt").read_text(),
                                    ["v(dco_p)", "v(dco_n)", "v(div4_p)", "v(div4_n)", "v(div4_clk)", "v(div)"])
    return result, loop_measure.chain_delay(table, context["vdd"])


def knots_of(points, code):
    """The measured points on the same side of the sub-DAC's wrap as the fine code, by code: each
    half has its own lines, so the fold at 127 to 128 is the measured one."""
    knots = sorted((point, frequency) for point, frequency in points.items() if (point >= 128) == (code >= 128))
    if len(knots) < 2:
        raise Failed(f"fewer than two measured points on the side of fine {code:.1f}")
    return knots


def fine_frequency(points, code):
    """Frequency at a fine code, on the straight line between its neighbouring points."""
    knots = knots_of(points, code)
    index = max(1, min(len(knots) - 1, sum(1 for point, _ in knots if point <= code)))
    (low, f_low), (high, f_high) = knots[index - 1], knots[index]
    return f_low + (f_high - f_low) * (code - low) / (high - low)


def choose_code(band, points, target):
    """Fine code (with fraction) and Hz per sub-DAC LSB there, for the target frequency, from the
    frequencies measured at a dict of fine codes."""
    for side, (start, stop) in ((0, (-math.inf, 128)), (128, (128, math.inf))):
        knots = knots_of(points, side)
        for index in range(1, len(knots)):
            (low, f_low), (high, f_high) = knots[index - 1], knots[index]
            gain = (f_high - f_low) / (high - low)
            if gain <= 0:
                raise Failed(f"band {band}: the DCO's frequency does not rise from fine {low} to {high}")
            code = low + (target - f_low) / gain
            lower = start if index == 1 else low
            upper = stop if index == len(knots) - 1 else high
            if lower <= code < upper:
                return code, gain
    raise Failed(f"band {band}: no fine code gives {target / 1e9:.4f} GHz")


def fold(points):
    """The step from fine 127 to 128 in sub-DAC LSBs (1 when the handover cell is 128 units), and
    the cell's size in LSBs."""
    gain = ((points[127] - points[96]) / 31 + (points[160] - points[128]) / 32) / 2
    step = (points[128] - points[127]) / gain
    return step, 127 + step


def local_codes(fine):
    """Two codes about LOCAL_LSB either side of the chosen one, on its side of the wrap, inside
    the measured ends and off the other measured points, for the fine gain where the loop runs."""
    low_end, high_end = (33, 126) if fine < 128 else (129, 223)
    centre = min(high_end - LOCAL_LSB, max(low_end + LOCAL_LSB, round(fine)))
    low, high = centre - LOCAL_LSB, centre + LOCAL_LSB
    low += low in FINE_POINTS
    high -= high in FINE_POINTS
    return low, high


def dco_preset(context, target):
    """Band, fine code, fine gain and the measured points, within fine 24 to 231."""
    ends, _ = dco_frequencies(context, [(0, 128), (9, 128)], "preset_ends")
    band = min(9, max(0, round((target - ends[0]) / ((ends[1] - ends[0]) / 9))))
    tried = set()
    while band not in tried:
        tried.add(band)
        frequencies, delay = dco_frequencies(context, [(band, fine) for fine in FINE_POINTS], f"preset_band{band}",
                                             FINE_POINTS.index(128))
        points = dict(zip(FINE_POINTS, frequencies))
        fine, _ = choose_code(band, points, target)
        if fine < 24 and band > 0:
            band -= 1
        elif fine > 231 and band < 9:
            band += 1
        else:
            if not 0 <= fine <= 255:
                raise Failed(f"{target / 1e9:.3f} GHz lies outside the DCO's range")
            if not 0.1e-9 < delay < 5e-9:
                raise Failed(f"a divider chain delay of {delay * 1e9:.3f} ns")
            codes = local_codes(fine)
            frequencies, _ = dco_frequencies(context, [(band, code) for code in codes], f"preset_local{band}")
            points.update(zip(codes, frequencies))
            fine, gain = choose_code(band, points, target)
            return {"band": band, "fine": fine, "gain_hz": gain, "points": points, "delay_ns": delay * 1e9}
    raise Failed(f"no band holds {target / 1e9:.3f} GHz away from the rails")


TDC_PORTS = ("lim0 lim1 lim2 lim3 lim4 cal win arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11"
             " arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9"
             " cs10 cs11 cs12 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12")
TDC_OUTPUTS = TDC_PORTS.split()[7:]


def tdc_deck(context):
    """Both rings free-running (cal high); their periods give the step, (T_slow - T_fast) / 14."""
    ports = TDC_PORTS.replace("lim0 lim1 lim2 lim3 lim4 cal win", "l l l l l h l")
    return "\n".join([
        "* loop preset: tdc step from the free-running rings", includes(context),
        ".option klu trtol=1", "vdd vdd 0 {vdd}", "vh h 0 {vdd}", "vl l 0 0",
        f"xtdc vdd 0 l l {ports} tdc",
        # the ninth rise of the slow ring comes by about 10 ns at the slow corner
        ".control", "tran 20p 12n 0 20p",
        "meas tran ts_a when v(xtdc.xcore.s3)=0.6 rise=3",
        "meas tran ts_b when v(xtdc.xcore.s3)=0.6 rise=9",
        "meas tran tf_a when v(xtdc.xcore.f3)=0.6 rise=3",
        "meas tran tf_b when v(xtdc.xcore.f3)=0.6 rise=9",
        "let t_slow = (ts_b-ts_a)/6", "let t_fast = (tf_b-tf_a)/6",
        "echo \"t_slow = $&t_slow\"", "echo \"t_fast = $&t_fast\"",
        ".endc", ".end", ""])


def lap_limit(step_ps):
    """Whole laps of the slow ring, in which the Vernier gains seven steps, for 1.1 ns."""
    return min(31, max(5, math.ceil(1100.0 / (7 * step_ps))))


def tdc_preset(context):
    found = values(ngspice(tdc_deck(context), context["folder"], "preset_tdc", 10))
    if "t_slow" not in found or "t_fast" not in found:
        raise Failed("preset_tdc: no ring periods")
    step_ps = (found["t_slow"] - found["t_fast"]) / 14 * 1e12
    if not 4 < step_ps < 40:
        raise Failed(f"preset_tdc: a step of {step_ps:.2f} ps")
    return step_ps, lap_limit(step_ps)


def presets(context):
    target = MODULUS * F_REF
    # the TDC's rings beside the DCO's codes
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        tdc_job = pool.submit(tdc_preset, context)
        preset = dco_preset(context, target)
        step_ps, lim = tdc_job.result()
    # one fine LSB moves the DIV edge by G codes a REF period
    g = (1 / F_REF) * preset["gain_hz"] / (target * step_ps * 1e-12)
    if not 0.05 < g < 3.9:
        raise Failed(f"G = {g:.3f} is outside the register's range")
    step, cell = fold(preset["points"])
    return dict(preset, step_ps=step_ps, lim=lim, g=g, target=round(TARGET_INTERVAL_PS / step_ps), f_target=target,
                fold_lsb=step, cell_units=cell)


# the logic, through d_cosim

def write_preset(folder, preset, gear, log_name, model=None):
    """The preset for the logic of one run, in a folder of its own (runs go on at once)."""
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
             f"localparam int PRESET_CLOSE = {int(preset.get('close', True))};",
             f"localparam int CLOSE_WRITE_EDGE = {CLOSING_EDGE - 1};",
             f"localparam string LOG_FILE = \"{log_name}\";"]
    for key, value in (model or {}).items():
        kind = "int" if isinstance(value, int) else "real"
        lines.append(f"localparam {kind} MODEL_{key.upper()} = {value!r};")
    include = folder / f"{pathlib.Path(log_name).stem}_include"
    include.mkdir(exist_ok=True)
    (include / "preset.svh").write_text("\n".join(lines) + "\n")
    return include


def compile_logic(folder, name, kind, include):
    sources = [ROOT / "benches" / "loop_logic.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    arguments = ["iverilog", "-g2012", "-I", str(include), "-o", str(folder / f"{name}.vvp")]
    if kind != "pll":
        sources.insert(1, ROOT / "benches" / "loop_dco_model.sv")
        arguments.append("-DDCO_MODEL")
    if kind == "settle":
        sources.insert(1, ROOT / "benches" / "loop_tdc_model.sv")
        arguments.append("-DTDC_MODEL")
    done = subprocess.run(arguments + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise Failed(f"iverilog: {done.stdout + done.stderr}")
    return f"{name}.vvp"


COSIM_IN = ["ref_clk", "done", *[f"arb{index}" for index in range(13, -1, -1)],
            *[f"lap{index}" for index in range(4, -1, -1)], "sat_hi", "sat_lo", "div",
            *[f"cs{index}" for index in range(12, -1, -1)], *[f"cf{index}" for index in range(12, -1, -1)]]
COSIM_OUT = [*[f"u{index}" for index in range(9, -1, -1)], *[f"s{index}" for index in range(6, -1, -1)],
             "m1", "m0", "lim4", "lim3", "lim2", "lim1", "lim0", "cal", "win", "lock", "lol", "div_model"]


DIV_RAMP_SHARE = 0.6          # a bridge's linear ramp spends this share of its time from 20 to 80%
BRIDGE_RAMP_PS = 50.0         # the logic's output bridges' ramp


def div_ramp_ps(div_edge_ps=None):
    """The ramp (ps) of the DCO model's DIV bridge: the logic's own, or the linear ramp that rises
    from 20 to 80% in div_edge_ps."""
    return BRIDGE_RAMP_PS if div_edge_ps is None else div_edge_ps / DIV_RAMP_SHARE


def cosim_lines(vvp, div_edge_ps=None):
    """The logic between the analog nets: one threshold at vdd/2, so an edge never passes x. With
    div_edge_ps the DCO model's DIV leaves through a bridge of its own whose ramp takes that long
    from 20 to 80%, the divider's own edge measured at the corner."""
    digital_in = " ".join(f"d_{name}" for name in COSIM_IN)
    digital_out = " ".join(f"d_{name}" for name in COSIM_OUT)
    driven = COSIM_OUT if div_edge_ps is None else COSIM_OUT[:-1]
    bridges = [f"adrive [{' '.join(f'd_{name}' for name in driven)}] [{' '.join(f'l_{name}' for name in driven)}] from_logic",
               f".model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_RAMP_PS:g}p t_fall={BRIDGE_RAMP_PS:g}p"]
    if div_edge_ps is not None:
        ramp = div_ramp_ps(div_edge_ps)
        bridges += ["adiv [d_div_model] [l_div_model] div_from_logic",
                    f".model div_from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise={ramp:.1f}p t_fall={ramp:.1f}p"]
    return [
        f"abridge [{' '.join(COSIM_IN)}] [{digital_in}] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"alogic [{digital_in}] [{digital_out}] logic",
        # d_cosim delays every output by this; the settling run's divider model allows for it
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={COSIM_DELAY_NS}n",
        *bridges,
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


def analog_lines(reference, kind):
    """The loop's analog part: REF source, supplies and, by kind of run, every block (pll), refrx
    and the TDC with DIV from the DCO model (tdc), or refrx alone with the DCO and TDC models
    in the logic's simulation (settle)."""
    lines = ["vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
             f"vref refsrc 0 {reference}", "rref refsrc ref_in 50"]
    if kind in ("tdc", "settle"):
        # refrx on transistors; DIV from the model, through a divider's output resistance
        lines += ["xrefrx vdd 0 ref_in ref_clk refrx", "xwref ref_clk 0 cparasitic C=8f",
                  "rdiv div_model div 500", "xwdiv div 0 cparasitic C=12f", ".ic v(div)=0"]
        if kind == "tdc":
            lines.append(f"xtdc vdd 0 ref_clk div {TDC_PORTS} tdc")
        else:
            # the TDC's result nets, unused by the logic with its TDC model, held at 0
            lines += [f"r_tie_{name} {name} 0 100k" for name in TDC_OUTPUTS]
            lines.append("xwstart ref_clk 0 cparasitic C=4f")
        for name in ("u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 m0 m1 lock lol").split():
            lines.append(f"x_load_{name} {name} 0 cparasitic C=2f")
    else:
        lines += ["xpll vdd vcc 0 ref_in ref_clk div u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6"
                  f" m0 m1 {TDC_PORTS} dco_p dco_n clk_outp clk_outn pll",
                  "rterm clk_outp clk_outn 100",
                  "xpadp clk_outp 0 cparasitic C=180f", "xpadn clk_outn 0 cparasitic C=180f",
                  "rdiv_model div_model 0 1meg", ".ic v(div)=0"]
    return lines


def code_levels(preset):
    """The DCO's code inputs and the divider's modulus at the preset, as node voltages. The bridges
    of the logic's outputs sit at 0 V in the operating point; these hold it at the preset, so the
    DCO's DAC does not start from code 0 and settle for hundreds of nanoseconds."""
    fine = min(255, max(0, math.floor(preset["fine"])))
    band = preset["band"]
    levels = {f"u{index}": int(index < band or (index == band and fine >= 128)) for index in range(10)}
    levels.update({f"s{index}": (fine >> index) & 1 for index in range(7)})
    levels.update({"m1": RATE >> 1 & 1, "m0": RATE & 1})
    return levels


TITLES = {"pll": "transistors", "tdc": "refrx and tdc on transistors, dco and dividers behavioural",
          "settle": "settling run: refrx on transistors, dco, dividers and tdc behavioural"}


def loop_deck(context, vvp, reference, stop_ns, kind, edges, power_from_ns, preset=None, name="loop"):
    behavioural = kind != "pll"
    step = SETTLE_STEP if behavioural else STEP
    lines = [f"* firmlock loop, {TITLES[kind]}",
             includes(context), ".option klu", *analog_lines(reference, kind),
             # the divider's own edge into the transistor TDC only: the settling run's TDC model
             # reads the bridges' digital edges, which a slow ramp at its 100 ps step would jitter
             *cosim_lines(vvp, (preset or {}).get("div_edge_ps") if kind == "tdc" else None),
             ".control", f"tran {step} {stop_ns:.3f}n 0 {step}",
             *edge_measures("ref", "ref_clk", edges, context["vdd"] / 2),
             *edge_measures("div", "div", edges + 4, context["vdd"] / 2)]
    if not behavioural:
        # DIV's second rise from 20 to 80% on the whole deck's own net, past the divider's start
        lines += [f"meas tran div_rise_from when v(div)={0.2 * context['vdd']:.4f} rise=2",
                  f"meas tran div_rise_to when v(div)={0.8 * context['vdd']:.4f} rise=2"]
    if preset is not None and not behavioural:
        levels = code_levels(preset)
        lines.insert(lines.index(".control"), ".ic " + " ".join(f"v({name})={{vdd*{level}}}" for name, level in levels.items()))
    if not behavioural:
        # the DCO's outputs, for its count of periods in each DIV period
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}_dco.txt v(dco_p) v(dco_n)"]
    if kind != "settle":
        # the calibration counters' window: loop_tdc_netlist leaves out stages that it would clock
        lines += ["meas tran win_max max v(win)", "echo \"win_peak = $&win_max\""]
    lines += [f"meas tran i_vdd avg i(vdd) from={power_from_ns:.3f}n to={stop_ns:.3f}n",
              f"meas tran i_vcc avg i(vcc) from={power_from_ns:.3f}n to={stop_ns:.3f}n",
              f"let power_mw = -(i_vdd*{context['vdd']}+i_vcc*{context['vcc']})*1000",
              "echo \"run_power_mw = $&power_mw\"",
              "rusage totiter traniter tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(context, preset, name, reference_edges, stop_ns, kind, gear, model=None, count=True):
    """One loop run of a kind (pll, tdc or settle): the logic's period log, REF and DIV edge times
    (s), the log's values and, on transistors, the DCO periods counted in each DIV period."""
    folder = context["folder"]
    behavioural = kind != "pll"
    include = write_preset(folder, preset, gear, f"{name}.periods", model)
    vvp = compile_logic(folder, name, kind, include)
    power_from = min(stop_ns / 2, max(reference_edges[0] + 2 * PERIOD_NS, stop_ns - 20 * PERIOD_NS))
    deck = loop_deck(context, vvp, reference_pwl(reference_edges), stop_ns, kind, len(reference_edges),
                     power_from, preset, name)
    start = time.monotonic()
    limit = max(context["minutes"], MINUTES_A_PERIOD[kind] * len(reference_edges))
    text = ngspice(deck, folder, name, limit)
    found = values(text)
    if kind != "settle" and not found.get("win_peak", math.inf) < context["vdd"] / 2:
        raise Failed(f"{name}: the calibration window rose (or was not measured), and the loop's TDC netlist "
                     "leaves out the counter stages that it would clock")
    # wall time of ten REF periods of this run
    found["seconds_10_periods"] = (time.monotonic() - start) * 10 * PERIOD_NS / stop_ns
    text_periods = (folder / f"{name}.periods").read_text()
    periods = loop_measure.read_periods(text_periods) if text_periods.strip() else []
    ref, div = loop_measure.read_edges(text, "ref"), loop_measure.read_edges(text, "div")
    counts = None
    if not behavioural and count:
        table = loop_measure.read_table((folder / f"{name}_dco.txt").read_text(), ["v(dco_p)", "v(dco_n)"])
        counts = loop_measure.dco_counts(table, div)
    return {"periods": periods, "ref": ref, "div": div, "found": found, "counts": counts}


def settling_edges(first_ns, periods, step_period, step_ps):
    return [first_ns + k * PERIOD_NS + (step_ps / 1000.0 if k >= step_period else 0.0) for k in range(periods)]


def log_lines(name, periods, ref, div, target):
    """One printed line a period: the codes, and the interval on the analog nets."""
    pairs = dict(loop_measure.intervals_ps([edge for edge in loop_measure.line_edges(periods, ref) if edge], div))
    lines = []
    for p, edge in zip(periods, loop_measure.line_edges(periods, ref)):
        interval = pairs.get(edge)
        shown = f"{interval:.1f} ps" if interval is not None else "none"
        lines.append(f"{name} line {int(p['period'])}: code {int(p['code'])} (e {int(p['code'] - target)}), "
                     f"fine {int(p['fine'])}, integrator {p['integrator']:.3f}, gear {int(p['gear'])}, "
                     f"closed {int(p['closed'])}, interval {shown}")
    return lines


def whole_form(context, preset):
    """The whole transistor loop: an open-loop start that finds the DIV phase, then the run."""
    probe_stop = REF_START_NS + 4 * PERIOD_NS
    edges = settling_edges(REF_START_NS, 4, 99, 0.0)
    probe = run_loop(context, dict(preset, close=False), "whole_probe", edges, probe_stop, "pll", 0)
    # the TDC sees the received REF: the source leads it by the receiver's delay
    first = align(probe["div"], preset, None,
                  preset["target"] * preset["step_ps"] + receiver_delay(edges, probe["ref"]))
    total = CLOSING_EDGE + WHOLE_SETTLE_PERIODS + WHOLE_AFTER_PERIODS
    step_period = CLOSING_EDGE + WHOLE_SETTLE_PERIODS
    edges = settling_edges(first, total, step_period, STEP_PS)
    run = run_loop(context, preset, "whole", edges, edges[-1] + PERIOD_NS, "pll", 0)
    periods = run["periods"]
    # the counts that end in the last ten periods
    result = loop_measure.figures(periods, preset["step_ps"], preset["target"], MODULUS, edges[step_period] - 1.0,
                                  preset["fine"], counts=run["counts"][-10:])
    result["power_mw"] = run["found"]["run_power_mw"]
    result["seconds_10_periods"] = run["found"]["seconds_10_periods"]
    state = loop_measure.step_state(periods, run["ref"], run["div"], edges[step_period], preset["target"])
    state.update(ref_step_ps=STEP_PS)
    return result, state, log_lines("whole", periods, run["ref"], run["div"], preset["target"])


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


def dco_model(preset, fine, div_ns, div_index):
    """The DCO and divider chain model of the runs with behavioural DCO: the measured points of
    the preset band, the measured chain delay, and its DIV edge number div_index (from 0) at
    div_ns while it runs at the given fine code's frequency."""
    points = preset["points"]
    if len(points) != MODEL_KNOTS:
        raise Failed(f"{len(points)} measured DCO points, where the model takes {MODEL_KNOTS}")
    divider_ns = MODULUS / fine_frequency(points, fine) * 1e9
    first = div_ns - div_index * divider_ns
    if first < 1.0:
        raise Failed(f"the DCO model's first DIV edge would come at {first:.3f} ns")
    model = {"band": int(preset["band"]), "modulus": MODULUS, "delay_ns": preset["delay_ns"],
             "first_ns": first - COSIM_DELAY_NS, "step_ps": preset["step_ps"]}
    for index, (code, frequency) in enumerate(sorted(points.items())):
        model[f"code_{index}"] = int(code)
        model[f"f_{index}"] = frequency
    return model


def settling_model(preset, start_fine, shift_ps=0.0):
    """The settling run's model: the loop closes PHASE_START_PS behind the target interval while
    the DCO runs at the start code's frequency. shift_ps is the receiver's delay less the model's
    DIV path to the analog net, so that the interval holds between the analog nets."""
    close = REF_START_NS + CLOSING_EDGE * PERIOD_NS
    interval_ps = preset["target"] * preset["step_ps"] + PHASE_START_PS + shift_ps
    return dco_model(preset, start_fine, close + interval_ps / 1000, CLOSING_EDGE)


def tdc_transfer(context, preset):
    """The transistor TDC near the lock: refrx and tdc on transistors, DIV from the DCO model, the
    loop open. DIV comes about the target's interval after the received REF and moves a third of
    a step later each period, so three conversions spread over the target's code. Returns the
    interval (ps, DIV less the received REF) at which the TDC reads the target, the centre of that
    code, the receiver's delay (ps) with the TDC's START capture as its load, the model's DIV path
    from its edge time to the analog net (ps) as the logic's own bridge gives it, and the three
    readings. DIV rises as the divider's own (preset's div_edge_ps) where the preset gives one."""
    edges = settling_edges(TRANSFER_START_NS, TRANSFER_EDGES, TRANSFER_EDGES, 0.0)
    fine = preset["fine"] - 1 / (3 * preset["g"])
    target_ps = preset["target"] * preset["step_ps"]
    # a ramp longer than the logic's bridges' crosses vdd/2 later by half the difference
    ramp_ps = div_ramp_ps(preset.get("div_edge_ps"))
    div_ns = edges[0] + (target_ps + SHIFT_GUESS_PS - (ramp_ps - BRIDGE_RAMP_PS) / 2) / 1000
    model = dco_model(preset, fine, div_ns, 0)
    run = run_loop(context, dict(preset, fine=fine, close=False), "tdc_transfer", edges,
                   edges[-1] + 0.5, "tdc", 0, model)
    receiver_ps = receiver_delay(edges, run["ref"])
    if not run["div"]:
        raise Failed("the TDC transfer run gave no DIV edge")
    # the path as the settling run has it, with the logic's own bridge: shorter by half the
    # difference of the ramps
    path_ps = (run["div"][0] * 1e9 - div_ns) * 1000 - (ramp_ps - BRIDGE_RAMP_PS) / 2
    readings = target_readings(run["periods"], run["ref"], run["div"], preset["target"], preset["step_ps"],
                               TRANSFER_EDGES - 1)
    return target_interval(readings, target_ps), receiver_ps, path_ps, readings


def target_interval(readings, ideal_ps):
    """The interval (ps) at which the TDC reads the target: the mean of the readings within
    TRANSFER_WINDOW_PS of the ideal one (the target's code times the step), or the ideal one when
    none is, so that the check run still runs and shows the conversions."""
    near = [reading for reading in readings if abs(reading - ideal_ps) <= TRANSFER_WINDOW_PS]
    return sum(near) / len(near) if near else ideal_ps


def target_readings(periods, ref_edges, div_edges, target, step_ps, conversions):
    """For each of the first conversions of an open-loop run, its interval (ps, DIV less the
    received REF of the edge that started it) less its code's distance from the target in steps:
    line n logs the conversion of REF edge n - 1."""
    lines = {round(p["period"]): p for p in periods}
    pairs = loop_measure.intervals_ps(ref_edges[:conversions], div_edges)
    if len(pairs) != conversions:
        raise Failed(f"{len(pairs)} of the first {conversions} REF edges paired with a DIV edge")
    readings = []
    for index in range(1, conversions + 1):
        line = lines.get(index + 1)
        if line is None or line["saturated"]:
            raise Failed(f"conversion {index} of the TDC transfer run gave no code")
        readings.append(pairs[index - 1][1] - (line["code"] - target) * step_ps)
    return readings


def dco_run(context, preset, fine):
    """The DCO alone, loaded as in the loop, at an integer fine code from its start: its DIV
    edges (s) and its settled DIV period (ns)."""
    frequencies, _ = dco_frequencies(context, [(preset["band"], fine)], "dco_run", 0, DCO_RUN_NS)
    table = loop_measure.read_table((context["folder"] / "dco_run_chain.txt").read_text(), ["v(div)"])
    div = loop_measure.crossings(table["time"], table["v(div)"], context["vdd"] / 2)
    return div, settled_period(div)


def settled_period(div_edges):
    """Mean DIV period (ns) over the edges (s) from DCO_SETTLED_NS on, past the DCO's start."""
    settled = [edge for edge in div_edges if edge * 1e9 >= DCO_SETTLED_NS]
    if len(div_edges) < 5 or len(settled) < 3:
        raise Failed(f"the DCO run gave {len(div_edges)} DIV edges, {len(settled)} after {DCO_SETTLED_NS} ns")
    return (settled[-1] - settled[0]) / (len(settled) - 1) * 1e9


def check_start(whole_div, dco_div, period_ns, interval_ps):
    """First REF source edge of the check run. DIV's second edge in the whole deck (s) is carried
    on by the DCO run's DIV periods from its second edge, scaled to the REF period, to the DIV edge
    that the REF edge of the close meets; REF leads it by the interval (ps, DIV less the REF
    source). The first DIV edge is left out: the divider's state at the start differs between the
    two decks, and its first count may be short."""
    if len(whole_div) < 2 or len(dco_div) < 3:
        raise Failed(f"{len(whole_div)} DIV edges in the whole deck's start and {len(dco_div)} in the DCO run")
    scale = PERIOD_NS / period_ns
    later = [whole_div[1] * 1e9 + (edge - dco_div[1]) * 1e9 * scale for edge in dco_div[1:]]
    close = next((edge for edge in later
                  if edge - interval_ps / 1000.0 - CLOSING_EDGE * PERIOD_NS >= CHECK_START_NS), None)
    if close is None:
        raise Failed("the DCO run does not reach the check run's close")
    return close - interval_ps / 1000.0 - CLOSING_EDGE * PERIOD_NS


def transfer_and_settle(context, preset):
    """The TDC transfer run, then the settling run: refrx on transistors, DCO, dividers and TDC
    behavioural from their points, closed FREQUENCY_START_LSB above the lock code that the points
    give and PHASE_START_PS behind the target between the analog nets; no reference step. In the
    transfer run the model's DIV rises as the divider's own (preset's div_edge_ps): the TDC reads a
    slow STOP edge later than a sharp one that crosses vdd/2 at the same time (doc/loop.md)."""
    transfer = tdc_transfer(context, preset)
    _, receiver_ps, path_ps, _ = transfer
    start_fine = preset["fine"] + FREQUENCY_START_LSB
    total = CLOSING_EDGE + SETTLE_PERIODS
    edges = settling_edges(REF_START_NS, total, total, 0.0)
    end_ns = edges[-1] + PERIOD_NS
    settle = run_loop(context, dict(preset, fine=start_fine), "settle", edges, end_ns, "settle", 0,
                      settling_model(preset, start_fine, receiver_ps - path_ps))
    settling = loop_measure.figures(settle["periods"], preset["step_ps"], preset["target"], MODULUS, end_ns,
                                    preset["fine"])
    return transfer, start_fine, settle, settling


def dco_at_preset(context, preset):
    """The DCO alone at the integer code nearest the preset: the code, its DIV edges from its
    start, its DIV period and the lock code of the transistors."""
    code = min(255, max(0, round(preset["fine"])))
    dco_div, period_ns = dco_run(context, preset, code)
    frequency = MODULUS / (period_ns * 1e-9)
    lock_code = code - (frequency - preset["f_target"]) / preset["gain_hz"]
    return code, dco_div, period_ns, lock_code


def start_probe(context, preset, lock_code):
    """The whole deck at the lock code up to DIV's second edge (the check run is the same deck up
    to its first REF edge, so its start is the same): the run, and DIV's second rise from 20 to
    80% (ps) on the deck's own net, loaded as in the loop."""
    start = run_loop(context, dict(preset, fine=lock_code), "check_start", [START_PROBE_NS + 20.0], START_PROBE_NS,
                     "pll", 1, count=False)
    found = start["found"]
    if not ("div_rise_from" in found and "div_rise_to" in found and found["div_rise_to"] > found["div_rise_from"]):
        raise Failed("the start probe gave no rise of DIV's second edge")
    return start, (found["div_rise_to"] - found["div_rise_from"]) * 1e12


def two_run_form(context, preset):
    # the DCO run and the start probe (the lock code, DIV's phase and its edge in the whole deck);
    # then the transistor TDC at the target with DIV rising as the divider's own (its interval
    # there and the receiver's delay), then the settling run, which needs the receiver's delay
    code, dco_div, period_ns, lock_code = dco_at_preset(context, preset)
    start, rise_ps = start_probe(context, preset, lock_code)
    (transfer_ps, receiver_ps, path_ps, readings), start_fine, settle, settling = \
        transfer_and_settle(context, dict(preset, div_edge_ps=rise_ps))
    frequency = MODULUS / (period_ns * 1e-9)
    offset_lsb = (frequency - fine_frequency(preset["points"], code)) / preset["gain_hz"]
    locked = dict(preset, fine=lock_code)
    first = check_start(start["div"], dco_div, period_ns, transfer_ps + receiver_ps)

    # ten transistor periods started in lock, with a reference step of 100 ps
    step_line = CLOSING_EDGE + CHECK_STEP_PERIOD
    edges = settling_edges(first, CLOSING_EDGE + CHECK_PERIODS, step_line, CHECK_STEP_PS)
    check = run_loop(context, locked, "check", edges, edges[-1] + CHECK_TAIL_NS, "pll", 1)
    checked = loop_measure.check_figures(check["periods"], check["ref"], check["div"], check["counts"], MODULUS,
                                         edges[step_line], CHECK_STEP_PS, preset["target"], preset["step_ps"],
                                         preset["g"], ALPHA, RHO)
    result = {"locked": int(settling["locked"] == 1 and checked["counts_right"] == 1 and checked["in_lock"] == 1
                            and checked["magnitudes_right"] == 1),
              "power_mw": check["found"]["run_power_mw"], "preset_offset_lsb": offset_lsb,
              "check_lock_code": lock_code, "check_second_div_ns": start["div"][1] * 1e9,
              "div_rise_ps": rise_ps,
              "settle_start_offset_lsb": FREQUENCY_START_LSB,
              "settle_start_ppm": (fine_frequency(preset["points"], start_fine) / preset["f_target"] - 1) * 1e6,
              "tdc_target_interval_ps": transfer_ps, "tdc_transfer_spread_ps": max(readings) - min(readings),
              "tdc_transfer_misread": sum(abs(reading - preset["target"] * preset["step_ps"]) > TRANSFER_WINDOW_PS
                                          for reading in readings),
              "check_receiver_delay_ps": receiver_ps,
              "settle_seconds_10_periods": settle["found"]["seconds_10_periods"],
              "check_seconds_10_periods": check["found"]["seconds_10_periods"],
              # the whole form on transistors: its open-loop probe and its run
              "whole_minutes_estimate": check["found"]["seconds_10_periods"]
              * (4 + CLOSING_EDGE + WHOLE_SETTLE_PERIODS + WHOLE_AFTER_PERIODS) / 10 / 60}
    result.update({f"settle_{key}": value for key, value in settling.items()})
    result.update({f"check_{key}": value for key, value in checked.items()})
    state = loop_measure.step_state(check["periods"], check["ref"], check["div"], edges[step_line], preset["target"])
    state.update(ref_step_ps=CHECK_STEP_PS)
    lines = log_lines("check", check["periods"], check["ref"], check["div"], preset["target"])
    return result, state, lines


def form_of(corner):
    chosen = os.environ.get(FORM_VARIABLE)
    if chosen:
        if chosen not in ("whole", "two-run"):
            raise Failed(f"{FORM_VARIABLE}={chosen!r}: the forms are whole and two-run")
        return chosen
    with open(ROOT / "benches" / "loop_timing.csv") as stream:
        for row in csv.DictReader(line for line in stream if not line.startswith("#")):
            if row["corner"] == corner:
                if row["form"] not in ("whole", "two-run"):
                    raise Failed(f"benches/loop_timing.csv: form {row['form']!r} at {corner}")
                return row["form"]
    raise Failed(f"benches/loop_timing.csv has no timing for the corner {corner}")


def context_of(environment, minutes=55.0):
    """The loop bench's context from signoff's variables."""
    context = {name: environment.get(f"SIGNOFF_{name.upper()}")
               for name in ("header", "netlist", "dir", "corner", "vdd", "vcc")}
    if not all(context.values()):
        raise Failed("run by signoff: SIGNOFF_HEADER, _NETLIST, _DIR, _CORNER, _VDD and _VCC are needed")
    context["vdd"], context["vcc"] = float(context["vdd"]), float(context["vcc"])
    context["folder"] = pathlib.Path(context["dir"])
    context["minutes"] = minutes
    return context


def measure(context, form=None):
    """The loop bench at the context's corner: its figures, and the state of its run with every
    block on transistors at the reference step, for the model's comparison (doc/loop.md)."""
    form = form or form_of(context["corner"])
    context["tdc_netlist"] = loop_tdc_netlist(ROOT / "spice" / "tdc.sp", context["folder"])
    preset = presets(context)
    figures = {f"preset_{key}": preset[key]
               for key in ("band", "fine", "gain_hz", "step_ps", "target", "g", "fold_lsb", "cell_units", "delay_ns")}
    if form == "whole":
        result, state, lines = whole_form(context, preset)
    else:
        result, state, lines = two_run_form(context, preset)
    figures["two_run_form"] = int(form == "two-run")
    figures.update(result)
    figures.update({f"minutes_{name}": seconds / 60 for name, seconds in SECONDS.items()})
    figures["minutes_ngspice"] = sum(SECONDS.values()) / 60
    state.update(band=preset["band"], gain=round(preset["g"] * 16384) / 16384, target=preset["target"],
                 lap=preset["lim"], bandwidth=BANDWIDTH, modulus=MODULUS, tdc_step_ps=preset["step_ps"])
    (context["folder"] / "loop_lines.txt").write_text("\n".join(lines) + "\n")
    return figures, state


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("whole", "two-run"), help="in place of the recorded form")
    parser.add_argument("--minutes", type=float, default=55, help="time-out of each ngspice run")
    args = parser.parse_args(argv)
    try:
        figures, _ = measure(context_of(os.environ, args.minutes), args.form)
        print((pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop_lines.txt").read_text(), end="")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (Failed, loop_measure.Garbled, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
