#!/usr/bin/env python3
"""The firmlock loop model at one corner.

As the command bench `model` it measures the DCO, the TDC and the divider at the corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the real-number models' parameters into
$SIGNOFF_DIR, runs the logic RTL with the models in Verilator and prints the model rows. As the
command bench `loop` it runs the transistor runs of benches/loop.py beside its block measurements
and prints how far the model's phase-step response lies from theirs. doc/model.md describes the
models and each figure.
"""
import argparse
import concurrent.futures
import fcntl
import hashlib
import itertools
import json
import math
import os
import pathlib
import pickle
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import area  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

F_REF = 100e6
COLD_C, HOT_C = -40.0, 125.0          # the specification's temperature range
RATES = {24: 0, 28: 1, 32: 2}          # divide ratio: RATE field
BANDWIDTHS = {1: 0, 2: 1, 4: 3}        # tracking bandwidth, MHz: BANDWIDTH field
TARGET_INTERVAL_PS = 500.0
CELL_SIGMA_LSB = 1.6                   # unit-cell mismatch against the sub-DAC (design review of the plan, finding 6)
SEED = 1
DCO_POINTS = 30                        # largest step of a DCO run: a cycle of the last code over this
TDC_STEP = "20p"


class Failed(Exception):
    pass


class NoLock(Exception):
    """The model did not lock, or lost lock, where a figure needs it: a result, not a failed run."""


# ngspice

def ngspice(deck, folder, name, minutes=20, may_fail=None):
    """Run a deck in the folder and return its log; a run that fails or times out raises, and so
    does a failed measure unless its name matches may_fail."""
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice {name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", line)
           and not (may_fail and re.search(rf"measure\s+({may_fail})\s|meas\s+tran\s+({may_fail})\s.*failed!", line))]
    if done.returncode != 0 or bad:
        raise Failed(f"ngspice {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {folder / name}.log")
    return text


def header_at(context, celsius):
    """The corner's model header with its temperature set to celsius."""
    text = pathlib.Path(context["header"]).read_text()
    if len(re.findall(r"(?mi)^\.temp\s", text)) != 1:
        raise Failed("the corner's header has no single .temp line")
    path = context["folder"] / f"header_{celsius:+.0f}.spice"
    # the DCO's and the TDC's runs ask for the same header at once: written aside, then renamed,
    # so that no run reads it half written
    aside = path.with_name(f"{path.name}.{threading.get_ident()}")
    aside.write_text(re.sub(r"(?mi)^\.temp\s.*$", f".temp {celsius:g}", text))
    aside.replace(path)
    return path


def code_sources(prefix=""):
    """The DCO's codes from the 1.2 V logic through 2 kohm, set by the parameters band and fine."""
    lines = []
    for index in range(10):
        lines += [f"vu{index} lu{index} 0 {{vdd*((band>{index})+(band=={index})*floor(fine/128))}}",
                  f"ru{index} lu{index} u{index} 2k"]
    for index in range(7):
        lines += [f"vs{index} ls{index} 0 {{vdd*(floor(fine/{2 ** index})-2*floor(fine/{2 ** (index + 1)}))}}",
                  f"rs{index} ls{index} s{index} 2k"]
    return lines


def dco_circuit(header, context, modulus_ones):
    """The DCO loaded as in the loop: div4, cml2cmos and div678, the driver into 100 ohm."""
    m1, m0 = modulus_ones
    return [f".include {header}", f".include {context['netlist']}",
            ".param band=0 fine=0", "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
            "xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias", *code_sources(),
            "xdco vcc 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 outp outn dco",
            "xwdp outp 0 cparasitic C=12f", "xwdn outn 0 cparasitic C=12f",
            "xdiv vcc 0 ibdiv outp outn qp qn div4",
            "xwqp qp 0 cparasitic C=10f", "xwqn qn 0 cparasitic C=10f",
            "xc2c vcc vdd 0 ibc2c qp qn clk cml2cmos",
            f"vm0 lm0 0 {{vdd*{m0}}}", "rm0 lm0 m0 2k", f"vm1 lm1 0 {{vdd*{m1}}}", "rm1 lm1 m1 2k",
            "xd678 vdd 0 clk m0 m1 div div678",
            # div drives the tdc's stop capture and its route
            "xwdiv div 0 cparasitic C=40f",
            "xdrv vcc 0 ibdrv outp outn dop don driver",
            "xpadp dop 0 cparasitic C=180f", "xpadn don 0 cparasitic C=180f", "rterm dop don 100"]


# DCO

def dco_codes():
    """(band, fine) of the measured points, in rising frequency: every band's bottom, the top of
    the fine range, and band 5's sub-DAC full scale for the ratio of a cell to the sub-DAC."""
    codes = []
    for band in range(10):
        codes.append((band, 0))
        if band == 5:
            codes.append((5, 127))
    return codes + [(9, 128), (9, 255)]


DELAY_CODE = (5, 127)                  # the divider's delay is timed on this code's run


def dco_deck(context, header, codes, name):
    lines = ["* model: dco frequency at a list of codes, divider delay at one", *dco_circuit(header, context, (1, 0)),
             ".control", "let tmax = 12p", "let tstop = 8n", "let tdelay = 20n"]
    for index, (band, fine) in enumerate(codes):
        # each code from its operating point; six cycles after the ring has started. The delay
        # code runs past the divider's first edge after its start-up (before 4.5 ns), 36 cycles
        # of the code before it later.
        stop = "$&tdelay" if (band, fine) == DELAY_CODE else "$&tstop"
        lines += [f"alterparam band = {band}", f"alterparam fine = {fine}", "reset",
                  f"tran $&tmax {stop} 0 $&tmax",
                  f"meas tran dco_a_{index} when v(outp)=v(outn) rise=1 td=1.5n",
                  f"meas tran dco_b_{index} when v(outp)=v(outn) rise=7 td=1.5n",
                  f"let freq = 6/(dco_b_{index}-dco_a_{index})"]
        if (band, fine) == DELAY_CODE:
            lines.append(f"wrdata {name}_delay.txt v(outp)-v(outn) v(qp)-v(qn) v(clk) v(div)")
        lines += [f"let tmax = 1/freq/{DCO_POINTS}", "let tstop = 1.5n+7.5/freq", "let tdelay = 4.5n+36/freq"]
    return "\n".join(lines + [".endc", ".end", ""])


def measure_dco(context):
    """Frequencies of the measured codes and the divider's delay, at both ends."""
    codes = dco_codes()
    result = {"codes": codes}
    for label, celsius in (("cold", COLD_C), ("hot", HOT_C)):
        header = header_at(context, celsius)
        name = f"dco_{label}"
        found = measure.values(ngspice(dco_deck(context, header, codes, name), context["folder"], name))
        frequencies = []
        for index, code in enumerate(codes):
            first, last = found.get(f"dco_a_{index}"), found.get(f"dco_b_{index}")
            value = 6 / (last - first) if first is not None and last is not None and last > first else 0.0
            if not 0.5e9 < value < 10e9:
                raise Failed(f"{name}: no frequency at band {code[0]} fine {code[1]}")
            frequencies.append(value)
        time_s, (dco, divided, clock, div) = measure.read_table((context["folder"] / f"{name}_delay.txt").read_text(), 4)
        div_edges = measure.crossings(time_s, div, context["vdd"] / 2, 1)
        # the counter's first edge comes from its start-up
        div_edges = div_edges[div_edges > 5e-9]
        delay = measure.chain_delay(measure.crossings(time_s, dco, 0.0, 0), measure.crossings(time_s, divided, 0.0, 0),
                                    measure.crossings(time_s, clock, context["vdd"] / 2, 1), div_edges)
        result[label] = {"celsius": celsius, "f_hz": frequencies, "divider_delay_ns": delay * 1e9}
    return result


def dco_parameters(dco, seed=SEED, sigma=CELL_SIGMA_LSB):
    """Cell weights at each end (with seeded mismatch) and F(n) at both ends, tabled every 2 LSB."""
    codes = dco["codes"]
    place = {code: index for index, code in enumerate(codes)}
    ends, tables, nodes = {}, {}, {}
    for label in ("cold", "hot"):
        f = np.array(dco[label]["f_hz"])
        weight = measure.cell_weight(f[place[(5, 0)]], f[place[(5, 127)]], f[place[(6, 0)]])
        points = np.array([band * weight + fine if fine < 128 else (band + 1) * weight + fine - 128
                           for band, fine in codes])
        order = np.argsort(points)
        if np.any(np.diff(points[order]) <= 0) or np.any(np.diff(f[order]) <= 0):
            raise Failed(f"the DCO's frequency does not rise with its current ({label} end)")
        ends[label], nodes[label] = weight, (points[order], f[order])
    top = min(nodes[label][0][-1] for label in nodes)
    grid = np.arange(0.0, math.floor(top / 2) * 2 + 0.5, 2.0)
    for label, (points, f) in nodes.items():
        tables[label] = measure.pchip(points, f, grid)
    mismatch = np.random.default_rng(seed).normal(0.0, sigma, 10)
    return {"weight": float(np.mean(list(ends.values()))), "weights_cold_hot": [ends["cold"], ends["hot"]],
            "cell_weights": {label: [ends[label] + m for m in mismatch] for label in ends},
            "nodes": {label: nodes[label][0] for label in nodes}, "grid": grid, "table": tables}


def write_dco(folder, parameters, name="dco.txt", equal=False):
    """The DCO model's file; equal: every cell at the measured weight, with no mismatch."""
    weights = {label: [parameters["weights_cold_hot"][index]] * 10 if equal else parameters["cell_weights"][label]
               for index, label in enumerate(("cold", "hot"))}
    lines = [f"temperatures {COLD_C:g} {HOT_C:g}",
             "weights_cold " + " ".join(f"{w:.6f}" for w in weights["cold"]),
             "weights_hot " + " ".join(f"{w:.6f}" for w in weights["hot"]),
             f"points {len(parameters['grid'])} {parameters['grid'][0]:.6f} {parameters['grid'][1] - parameters['grid'][0]:.6f}"]
    lines += [f"{cold:.3f} {hot:.3f}" for cold, hot in zip(parameters["table"]["cold"], parameters["table"]["hot"])]
    (folder / name).write_text("\n".join(lines) + "\n")


def dco_frequency(parameters, n, celsius):
    grid = parameters["grid"]
    cold = np.interp(n, grid, parameters["table"]["cold"])
    hot = np.interp(n, grid, parameters["table"]["hot"])
    return cold + (celsius - COLD_C) / (HOT_C - COLD_C) * (hot - cold)


def dco_current_for(parameters, frequency, celsius):
    """n (sub-DAC LSBs of current) at which the model's curve gives the frequency at the
    temperature; a frequency off the curve fails."""
    grid = np.asarray(parameters["grid"], dtype=float)
    f = np.asarray(dco_frequency(parameters, grid, celsius))
    if not (np.all(np.diff(f) > 0) and f[0] <= frequency <= f[-1]):
        raise Failed(f"the model's DCO does not give {frequency / 1e9:.4f} GHz at {celsius:.0f} C")
    return float(np.interp(frequency, f, grid))


def write_divider(folder, dco):
    (folder / "divider.txt").write_text(
        f"delay {COLD_C:g} {HOT_C:g} {dco['cold']['divider_delay_ns']:.6f} {dco['hot']['divider_delay_ns']:.6f}\n")


# TDC

TDC_PORTS = ("vdd vss start stop lim0 lim1 lim2 lim3 lim4 cal win "
             + " ".join(f"arb{i}" for i in range(14)) + " " + " ".join(f"lap{i}" for i in range(5))
             + " done sat_hi sat_lo " + " ".join(f"cs{i}" for i in range(13)) + " "
             + " ".join(f"cf{i}" for i in range(13)))
# the raw bits at done as one number: arb0..13, lap0..4, sat_hi, sat_lo
RAW_BITS = [f"arb{i}" for i in range(14)] + [f"lap{i}" for i in range(5)] + ["sat_hi", "sat_lo"]


def tdc_instance():
    nets = TDC_PORTS.replace("vss", "0", 1)
    return [f"xtdc {nets} tdc"]


def logic_source(name, level):
    """A 1.2 V logic level through the logic's 2 kohm output."""
    return [f"v{name} l{name} 0 {{vdd*{int(level)}}}", f"r{name} l{name} {name} 2k"]


def limit_sources(laps):
    lines = []
    for bit in range(5):
        lines += logic_source(f"lim{bit}", (laps >> bit) & 1)
    return lines


RING_DECK_NS = 18                      # the 5th rise of the slow counter's first bit at 12.8 ns (slow, -40 C)
RING_REF_NS = 3.0                      # the reference edge whose received delay the ring deck measures


def tdc_ring_deck(context, header):
    """Both rings free-running with the window open: the counters' first bits toggle once a ring
    period. Beside them a receiver from 50 ohm with 100 ps edges, loaded as the sweep loads its
    START (a capture flop's clock and the logic's clock tree), whose delay places the sweep's
    points."""
    half = context["vdd"] / 2
    lines = ["* model: tdc ring periods", f".include {header}", f".include {context['netlist']}",
             f".include {ROOT / 'spice' / 'tdc.sp'}", "vdd vdd 0 {vdd}", "vstart start 0 0", "vstop stop 0 0",
             *limit_sources(14), *logic_source("cal", 1), *logic_source("win", 1), *tdc_instance(),
             f"vref refsrc 0 {pulse_train([RING_REF_NS], 2.5, 100.0)}", "rref refsrc ref_in 50",
             "xref vdd 0 ref_in refout refrx",
             # the logic's clock tree as in the sweep, and about a capture flop's clock input
             "xrefload refout 0 cparasitic C=20f", "xrefstart refout 0 cparasitic C=3f",
             ".option klu", ".control", f"tran {TDC_STEP} {RING_DECK_NS}n 0 {TDC_STEP}",
             f"meas tran receiver trig v(refsrc) val={half:.4f} rise=1 targ v(refout) val={half:.4f} rise=1"]
    # three periods of each counter's first bit, six ring periods; the slow counter's first rise
    # comes 4.5 ns after cal at the slow corner and -40 C
    for ring, bit in (("slow", "cs0"), ("fast", "cf0")):
        lines += [f"meas tran {ring}_a when v({bit})={half:.4f} rise=2",
                  f"meas tran {ring}_b when v({bit})={half:.4f} rise=5"]
    return "\n".join(lines + [".endc", ".end", ""])


def pulse_train(edges_ns, high_ns, edge_ps):
    """A 1.2 V clock with rising edges at the given times (None: no edge that period)."""
    half = edge_ps / 2000.0
    points = ["0 0"]
    for time in edges_ns:
        if time is None:
            continue
        points += [f"{time - half:.6f}n 0", f"{time + half:.6f}n {{vdd}}",
                   f"{time + high_ns - half:.6f}n {{vdd}}", f"{time + high_ns + half:.6f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def tdc_sweep_deck(context, header, points, laps):
    """Conversions back to back: START through refrx from 50 ohm with 100 ps edges, STOP a
    divider-like edge from 500 ohm at each point's delay after the reference source's edge (None:
    no STOP), the next START one point's period later. A first conversion at 3 ns arms the TDC."""
    starts, stops, gap = [3.0], [3.5], 6.0
    for delay, _, period in points:
        starts.append(starts[-1] + gap)
        stops.append(None if delay is None else starts[-1] + delay / 1000.0)
        gap = period
    end = starts[-1] + gap
    half = context["vdd"] / 2
    word = " + ".join(f"{2 ** index}*u(v({bit})-{half:.4f})" for index, bit in enumerate(RAW_BITS))
    lines = ["* model: tdc conversions", f".include {header}", f".include {context['netlist']}",
             f".include {ROOT / 'spice' / 'tdc.sp'}", ".option klu", "vdd vdd 0 {vdd}",
             f"vref refsrc 0 {pulse_train(starts, 2.5, 100.0)}", "rref refsrc ref_in 50",
             "xref vdd 0 ref_in start refrx",
             # the logic's clock tree on the received reference
             "xrefload start 0 cparasitic C=20f",
             f"vdiv divsrc 0 {pulse_train(stops, 2.0, 60.0)}", "rdiv divsrc stop 500",
             # cal high for the first 1.5 ns clears the tdc, whose operating point is not unique
             *limit_sources(laps), "vcal lcal 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)", "rcal lcal cal 2k",
             *logic_source("win", 0), *tdc_instance(),
             # a probe of the raw bits, which loads nothing
             f"bword word 0 v = {word}",
             ".control", f"tran {TDC_STEP} {end:.3f}n 0 {TDC_STEP}"]
    for k in range(1, len(starts)):
        after = f"td={starts[k] - 0.5:.3f}n"
        lines += [f"meas tran conv_{k} trig v(start) val={half:.4f} rise=1 {after} targ v(done) val={half:.4f} rise=1 {after}",
                  f"meas tran word_{k} find v(word) when v(done)={half:.4f} rise=1 {after}"]
        if stops[k] is not None:
            lines.append(f"meas tran tau_{k} trig v(start) val={half:.4f} rise=1 {after} "
                         f"targ v(stop) val={half:.4f} rise=1 {after}")
    return "\n".join(lines + [".endc", ".end", ""])


def decode(folder, words):
    """The codes that rtl/tdc_decode.sv reads from raw words."""
    (folder / "tdc_words.txt").write_text("".join(f"{word}\n" for word in words))
    program = folder / "decode_codes.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "decode_codes.sv"),
                            str(ROOT / "rtl" / "tdc_decode.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise Failed(f"iverilog decode_codes: {built.stdout + built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+words={folder / 'tdc_words.txt'}",
                          f"+codes={folder / 'tdc_codes.txt'}"], capture_output=True, text=True)
    codes = (folder / "tdc_codes.txt").read_text().split() if ran.returncode == 0 else []
    if ran.returncode != 0 or len(codes) != len(words):
        raise Failed(f"decode_codes: {ran.stdout + ran.stderr}")
    return [int(code) for code in codes]


def ring_periods(context, label, celsius):
    """The slow and fast rings' periods (ns) and the receiver's delay (ps) at a temperature."""
    found = measure.values(ngspice(tdc_ring_deck(context, header_at(context, celsius)), context["folder"],
                                   f"tdc_rings_{label}"))
    if not all(name in found for name in ("slow_a", "slow_b", "fast_a", "fast_b", "receiver")):
        raise Failed(f"tdc_rings_{label}: no ring periods or receiver delay")
    slow, fast = (found["slow_b"] - found["slow_a"]) / 6 * 1e9, (found["fast_b"] - found["fast_a"]) / 6 * 1e9
    if not 0 < fast < slow < 5:
        raise Failed(f"tdc_rings_{label}: ring periods {slow:.4f} and {fast:.4f} ns")
    receiver = found["receiver"] * 1e12
    if not 0 < receiver < 1000:
        raise Failed(f"tdc_rings_{label}: receiver delay {receiver:.1f} ps")
    return slow, fast, receiver


RECEIVER_GUESS_PS = 100.0              # refrx delay where none was measured (the tests' points)
OFFSET_GUESS_PS = 30.0                 # the sweep's offset at the pins, 27 to 32 ps at the three corners
LOOP_STEP_PS = 100.0                   # the loop bench's reference step: its codes are swept too
SPAN_ABOVE = 2                         # codes swept above the target
BIN_PLACES = (0.5, 5 / 6, 1 / 6)       # where the swept points lie in their codes' bins, in turn


def sweep_points(step_ps, laps, slow_ns, receiver_ps=RECEIVER_GUESS_PS):
    """(STOP delay after the reference source's edge in ps, what it checks, period in ns): one
    point a code, in turn in the middle, the upper and the lower third of its bin, from a reference
    step and a code below the target to SPAN_ABOVE codes above it
    (the codes of the loop's lock, its step and the ramp, where the model takes the INL of each),
    one near each end of the range, a STOP before START, beyond the lap limit and missing, each
    check followed by an ordinary point. The target is the logic's, 500 ps in steps; STOP comes
    the receiver's delay later than the interval at the TDC's pins. A period holds the conversion
    (2.5 ns and a slow-ring stage a step of the interval, or the lap limit's 7 L stages) and
    3.5 ns for done and the self-reset, and is 8 ns at least."""
    stage_ns = slow_ns / 14

    def point(delay, kind):
        steps = 7 * laps if delay is None or kind == "beyond" else max(0.0, delay - receiver_ps) / step_ps
        return delay, kind, max(8.0, round(2.5 + steps * stage_ns + 3.5, 1))

    base = receiver_ps
    target = round(TARGET_INTERVAL_PS / step_ps)
    below = math.ceil(LOOP_STEP_PS / step_ps) + 1
    # the places in the bins spread over a third of a step each way, so that the offset, a median
    # over the points of interval - step (code + 1/2), is not the common place's
    codes = [point(base + OFFSET_GUESS_PS + (target + j + BIN_PLACES[j % 3]) * step_ps, "code")
             for j in range(-below, SPAN_ABOVE + 1)]
    return [point(base + 150.0, "code"), point(-300.0, "sat_lo"), codes[0], codes[1],
            point(base + (7 * laps + 12) * step_ps, "beyond"), codes[2], point(None, "missing"), *codes[3:],
            point(base + 950.0, "code")]


# the sweep's conversions in this many decks, run at once beside the DCO's runs, the build and the
# noise budget one at a time: three simulations at a time, as the ring periods run beside the DCO
SWEEP_DECKS = 2


def sweep_decks(points, decks=SWEEP_DECKS):
    """The sweep's points cut into decks of consecutive points, none ending on a check, so that each
    check keeps the ordinary point that follows it. Every deck after the first leads in with the
    sweep's point before its first (see lead_ins). The cuts make the longest deck, lead-in
    included, shortest (in simulated time), the first such in the sweep's order; every deck adds
    the same clear and arming conversion."""
    cuts = [index for index in range(1, len(points)) if points[index - 1][1] == "code"]
    best = None
    for chosen in itertools.combinations(cuts, decks - 1):
        bounds = (0, *chosen, len(points))
        longest = max(sum(period for _, _, period in points[max(0, first - 1):last])
                      for first, last in zip(bounds, bounds[1:]))
        if best is None or longest < best[0]:
            best = (longest, [points[first:last] for first, last in zip(bounds, bounds[1:])])
    if best is None:
        raise Failed(f"tdc_sweep: {len(points)} points can't be cut into {decks} decks")
    return best[1]


def lead_ins(decks):
    """The point that each deck runs before its own, or None. The arming conversion, the first
    after the clear, holds done high until after the next START (5.5 ns and 1.1 ns more at tt, where
    the next START comes 6 ns after it): the conversion after it gives no done. In the whole sweep
    that is its first point, a code; a later deck leads in with the point before its first, whose
    rows are dropped, so that each of its points follows the conversion that it follows in the
    sweep."""
    return [None] + [deck[-1] for deck in decks[:-1]]


def measure_tdc(context, at_once=SWEEP_DECKS):
    """The TDC's parameters: the ring periods at both ends, then the sweep at the corner's
    temperature in its decks; at_once simulations at a time."""
    folder = context["folder"]
    # both ends at once: the sweep, which needs them, is the bench's longest run
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, at_once)) as pool:
        jobs = {label: pool.submit(ring_periods, context, label, celsius)
                for label, celsius in (("cold", COLD_C), ("hot", HOT_C))}
        found = {label: job.result() for label, job in jobs.items()}
    rings = {label: periods[:2] for label, periods in found.items()}
    corner_c = context["temp"]
    share = (corner_c - COLD_C) / (HOT_C - COLD_C)
    slow, fast, receiver = (found["cold"][n] + share * (found["hot"][n] - found["cold"][n]) for n in range(3))
    ring_step_ps = (slow - fast) / 14 * 1000.0
    laps = min(31, max(5, math.ceil(1100.0 / (7 * ring_step_ps))))
    points = sweep_points(ring_step_ps, laps, slow, receiver)
    decks = sweep_decks(points, SWEEP_DECKS)
    leads = lead_ins(decks)
    header = header_at(context, corner_c)

    def sweep(index):
        name = f"tdc_sweep_{index + 1}"
        deck = ([leads[index]] if leads[index] else []) + decks[index]
        # a conversion without done leaves its time and bits unmeasured, or measures the next one's
        text = ngspice(tdc_sweep_deck(context, header, deck, laps), folder, name, 40,
                       may_fail=r"conv_\d+|word_\d+")
        return measure.values(text)

    with concurrent.futures.ThreadPoolExecutor(max_workers=at_once) as pool:
        found = list(pool.map(sweep, range(len(decks))))
    rows = merge_sweeps(found, decks, leads, context["vdd"])
    read = [row for row in rows if row["word"] is not None]
    for row, code in zip(read, decode(folder, [row["word"] for row in read])):
        row["code"] = code
    return tdc_parameters(rows, rings, corner_c, laps, ring_step_ps)


def merge_sweeps(found, decks, leads, vdd):
    """The rows of every deck of the sweep in the sweep's order, each deck's lead-in dropped; each
    deck's measures must be of its own points, and a deck without its measures fails."""
    if not len(found) == len(decks) == len(leads):
        raise Failed(f"tdc_sweep: measures of {len(found)} decks, {len(decks)} were run")
    rows = []
    for index, (values, points, lead) in enumerate(zip(found, decks, leads), 1):
        name = f"tdc_sweep_{index}"
        run = ([lead] if lead else []) + points
        if not values:
            raise Failed(f"{name}: no measures")
        beyond = [key for key in values
                  if re.fullmatch(r"(conv|word|tau)_(\d+)", key) and int(key.split("_")[1]) > len(run)]
        if beyond:
            raise Failed(f"{name}: a measure {beyond[0]} beyond its {len(run)} conversions")
        rows += sweep_rows(values, run, vdd, name)[1 if lead else 0:]
    return rows


def sweep_rows(found, points, vdd, name="tdc_sweep"):
    """One row a conversion of the sweep from its measures: whether done rose within its period,
    the interval at the TDC's pins, done's delay after START, the raw bits as one number and the
    kind of the deck's conversion before it (None after the arming conversion)."""
    rows = []
    for k, (delay, kind, period) in enumerate(points, 1):
        conv = found.get(f"conv_{k}")
        fired = conv is not None and 0 < conv * 1e9 < period - 0.5
        if fired and f"word_{k}" not in found:
            raise Failed(f"{name}: period {k} has done but no bits")
        if delay is not None and f"tau_{k}" not in found:
            raise Failed(f"{name}: period {k} has no STOP edge")
        word = found[f"word_{k}"] if fired else None
        # bits still moving as done rises read at mid level: the conversion gives no code
        settled = fired and 0 <= word < 2 ** len(RAW_BITS) and abs(word - round(word)) < 0.01
        rows.append({"kind": kind, "after": points[k - 2][1] if k > 1 else None, "fired": fired,
                     "tau_ps": found[f"tau_{k}"] * 1e12 if delay is not None else None,
                     "done_ns": conv * 1e9 if fired else None,
                     "word": int(round(word)) if settled else None, "mid_level": fired and not settled})
    return rows


SAT_LO_BIT = 20                        # the raw word's STOP-before-START flag (rtl/tdc_decode.sv)
MIN_SWEEP_CODES = 4                    # conversions with a code that the line is fitted to, at least


def tdc_parameters(rows, rings, corner_c, laps, ring_step_ps):
    """The step from the ring periods, offset and INL from the conversions that gave a code; done's
    timing; the saturation checks. The TDC at the corner may miss some of them (its own bench's rows judge that): a
    conversion without a code is left out of the line and named, a saturation check that fails is
    named and the model keeps its own rule there; too few codes left fail."""
    notes = []
    for index, row in enumerate(rows):
        row.setdefault("code", None)
        # a STOP well after START flagged as one before it (sat_lo) is a misconversion, not a
        # code of the line: the static core gives some at the slow corner
        misread = row["fired"] and row["word"] is not None and bool(row["word"] >> SAT_LO_BIT & 1)
        row["used"] = (row["kind"] == "code" and row["fired"] and not misread and row["code"] is not None
                       and 0 <= row["code"] < 255)
        if row["kind"] == "code" and not row["used"]:
            after = f", after a conversion with {row['after'].replace('_', ' ')}" if row["after"] else ""
            what = ("no done" if not row["fired"] else "its bits at mid level at done" if row["mid_level"]
                    else "STOP before START (sat_lo)" if misread else "no code")
            notes.append(f"tdc_sweep: conversion {index + 1} ({row['tau_ps']:.0f} ps) gave {what}{after}; "
                         "left out of the line")
    codes = [row for row in rows if row["used"]]
    if len(codes) < MIN_SWEEP_CODES or len({row["code"] for row in codes}) < 2:
        raise Failed(f"tdc_sweep: {len(codes)} conversions gave a code, fewer than {MIN_SWEEP_CODES}: "
                     + "; ".join(notes))
    # the step is the Vernier's, from the ring periods at the corner, as the logic measures it; the
    # sweep's own line, which a miscounted lap at a long interval can tilt, is kept as a check
    step = ring_step_ps
    offset, inl = measure.fit_tdc_at_step([row["tau_ps"] for row in codes], [row["code"] for row in codes], step)
    try:
        sweep_step = measure.fit_tdc([row["tau_ps"] for row in codes], [row["code"] for row in codes])[0]
    except measure.Garbled:
        sweep_step = math.nan
    kinds = {row["kind"]: row for row in rows}
    low, beyond, missing = kinds["sat_lo"], kinds["beyond"], kinds["missing"]
    # done's line through the conversions on the step's line and the lap limit's, whose time
    # bounds the period
    timed = [(math.floor((row["tau_ps"] - offset) / step), row["done_ns"]) for row in codes]
    timed = [(k, done) for k, done in timed if abs(inl.get(k, 0)) <= 2]
    if beyond["code"] == 255:
        timed.append((7 * laps, beyond["done_ns"]))
    if len({k for k, _ in timed}) < 2:
        raise Failed("tdc_sweep: fewer than two conversions on the line to time done by")
    done_b, done_a = np.polyfit([k for k, _ in timed], [done for _, done in timed], 1)
    sat_lo_done = low["done_ns"]
    if not (low["code"] == 0 and low["word"] >> SAT_LO_BIT & 1):
        notes.append("tdc_sweep: a STOP before START did not end as sat_lo; the model gives sat_lo there, "
                     "done at the fitted time of code 0")
        sat_lo_done = float(done_a)
    if beyond["code"] != 255:
        notes.append(f"tdc_sweep: an interval beyond {laps} laps did not saturate; the model saturates it")
    if missing["fired"] and missing["code"] != 255:
        notes.append(f"tdc_sweep: a missing STOP gave {'code %d' % missing['code'] if missing['code'] is not None else 'bits at mid level'}"
                     "; the model gives sat_hi with done")
    return {"rings_ns": rings, "corner_c": corner_c, "step_ps": step, "offset_ps": offset, "inl": inl,
            "ring_step_ps": ring_step_ps, "laps": laps, "done_a_ns": float(done_a), "done_b_ns": float(done_b),
            "sat_lo_done_ns": sat_lo_done, "missing_done": int(missing["fired"]),
            "sweep_step_ps": sweep_step, "codes_used": len(codes), "codes_left_out": sum(1 for row in rows if row["kind"] == "code") - len(codes),
            "notes": notes, "sweep": rows}


def write_tdc(folder, tdc):
    rings = tdc["rings_ns"]
    inl = tdc["inl"]
    count = max(inl) + 1 if inl else 1
    lines = [f"temperatures {COLD_C:g} {HOT_C:g}",
             f"rings {rings['cold'][0]:.6f} {rings['cold'][1]:.6f} {rings['hot'][0]:.6f} {rings['hot'][1]:.6f}",
             f"sweep {tdc['corner_c']:g} {tdc['step_ps']:.6f} {tdc['offset_ps']:.6f}",
             f"done {tdc['done_a_ns']:.6f} {tdc['done_b_ns']:.6f} {tdc['sat_lo_done_ns']:.6f} {tdc['missing_done']}",
             f"inl {count}", " ".join(str(inl.get(code, 0)) for code in range(count))]
    (folder / "tdc.txt").write_text("\n".join(lines) + "\n")


# the model in Verilator

MODEL_SOURCES = ["dco_model.sv", "divider_model.sv", "tdc_model.sv", "harness.sv"]


def build(folder):
    """The logic RTL and the models, built once a run."""
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    sources += [str(ROOT / "model" / name) for name in MODEL_SOURCES]
    objects = folder / "verilated"
    arguments = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "--top-module", "model_harness",
                 # lint is the logic's own check (make lint); its warnings stay in the log here
                 "-Wno-fatal", "-Wno-ZERODLY", "--build-jobs", "1",
                 "-Mdir", str(objects), "-o", "model", *sources]
    done = subprocess.run(arguments, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (objects / "model").exists():
        raise Failed(f"verilator failed; see {folder / 'verilator.log'}")
    return objects / "model"


def run(context, name, environment, release=2, writes=(), polls=(), grid=False, div_phase=0.0, dco="dco.txt"):
    """One model run; returns its log as arrays (measure.read_log). div_phase (DCO cycles) brings
    the divider's count forward."""
    folder = context["folder"]
    stimulus.write_schedule(folder / f"{name}.schedule", environment, release, writes, polls, grid)
    arguments = [str(context["model"]), f"+schedule={folder / name}.schedule", f"+log={folder / name}.log",
                 f"+dco={folder / dco}", f"+tdc={folder / 'tdc.txt'}", f"+divider={folder / 'divider.txt'}",
                 f"+div_phase={div_phase:.9f}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"%(Error|Fatal)", done.stdout + done.stderr):
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "%" in line]
        raise Failed(f"model run {name} failed: {(lines or ['exit code %d' % done.returncode])[0]}")
    return measure.read_log((folder / f"{name}.log").read_text())


# runs from a cold start: the sequencer calibrates and locks the loop with no register access

RELEASE = 2
LOCK_WAIT = 6000                       # 60 us: lock comes within it or the figures that need it are not made
LOCK_RUN = 8000                        # a lock row's run, 80 us
SETTLE = 1000


def rate_writes(modulus, period=RELEASE + 3):
    """The rate written in the sequencer's bias wait (the reset rate is 3.2 GHz)."""
    return [] if modulus == 32 else [(period, stimulus.CONTROL, stimulus.control(RATES[modulus], 1))]


def require_lock(rows, name, start_k=RELEASE, by_k=RELEASE + LOCK_WAIT):
    """The period of lock within the wait, which must hold from there to by_k."""
    window = (rows["k"] >= start_k) & (rows["k"] < by_k)
    lock = rows["lock"][window]
    if len(lock) == 0 or lock[-1] != 1:
        raise NoLock(f"{name}: no lock within {(by_k - start_k) / 100:.0f} us")
    low = np.nonzero(lock == 0)[0]
    return int(rows["k"][window][low[-1] + 1 if len(low) else 0])


def lock_rows(context, moduli=tuple(RATES)):
    """Lock time from reset release at each rate, at the corner's temperature; where the model
    does not lock, the run's length, a bound that the row fails."""
    figures, notes = {}, []
    for modulus in moduli:
        name = f"lock_n{modulus}"
        periods = RELEASE + LOCK_RUN
        rows = measure.periods(run(context, name, stimulus.Environment(periods, context["temp"]), RELEASE,
                                   rate_writes(modulus)))
        lock_us = measure.lock_time_us(rows, RELEASE)
        if lock_us is None:
            lock_us = LOCK_RUN / 100.0
            notes.append(f"{name}: no lock within the run's {lock_us:.0f} us, printed as {lock_us:.0f}")
        figures[f"lock_us_n{modulus}"] = lock_us
    return figures, notes


RELOCK_SLOT = 7000                     # 70 us a rate change
RELOCK_CYCLE = (24, 28, 32, 28, 24, 32)  # from 32: every ordered pair of rates once


def relock_row(context):
    """Worst re-lock time over rate changes: each from its write to the lock that holds to the
    next change; where the model does not lock, the slot's length, a bound that the row fails."""
    first = RELEASE + LOCK_WAIT
    writes = [(first + index * RELOCK_SLOT, stimulus.CONTROL, stimulus.control(RATES[modulus], 1))
              for index, modulus in enumerate(RELOCK_CYCLE)]
    periods = first + len(RELOCK_CYCLE) * RELOCK_SLOT
    log = run(context, "relock", stimulus.Environment(periods, context["temp"]), RELEASE, writes)
    rows = measure.periods(log)
    written = [k for k, address, _ in log["writes"] if address == stimulus.CONTROL]
    if len(written) != len(RELOCK_CYCLE):
        raise Failed(f"relock: {len(written)} rate writes made, not {len(RELOCK_CYCLE)}")
    times, notes = [], []
    for index, k in enumerate(written):
        end = written[index + 1] if index + 1 < len(written) else periods
        window = {key: value[(rows["k"] >= k) & (rows["k"] < end)] for key, value in rows.items()}
        relock_us = measure.lock_time_us(window, k)
        if relock_us is None:
            relock_us = (end - k) / 100.0
            notes.append(f"relock: no lock within {relock_us:.0f} us of the change to "
                         f"{RELOCK_CYCLE[index] * 100} MHz, printed as {relock_us:.0f}")
        times.append(relock_us)
    return max(times), times, notes


# bandwidth and peaking: reference phase modulation swept, after a cold start at 3.2 GHz

TONE_PERIODS = 2000                    # a tone's window: whole cycles, 2000 periods or more
TONE_SETTLE = 1000
TONE_PS = 100.0
TONES = (0.01, 0.02, 0.035, 0.05, 0.08, 0.12, 0.18, 0.25, 0.35, 0.5, 0.7, 0.85, 1.0, 1.15, 1.35, 1.6, 2.0, 2.6,
         3.5, 5.0)


def tones(bandwidth_mhz):
    """(cycles, window) of each tone, at about the given shares of the setting: two cycles in a
    longer window below 100 kHz."""
    found = set()
    for share in TONES:
        frequency = share * bandwidth_mhz * 1e6
        if frequency >= 2 * F_REF / TONE_PERIODS:
            found.add((max(2, round(frequency * TONE_PERIODS / F_REF)), TONE_PERIODS))
        else:
            found.add((2, int(math.ceil(2 * F_REF / frequency / 1000.0) * 1000)))
    return sorted(found, key=lambda tone: tone[0] / tone[1])


def transfer_rows(context, bandwidth_mhz):
    """-3 dB frequency and peak of the jitter transfer at a bandwidth setting. The step
    re-measurement is off for the sweep, so that the loop stays linear through it."""
    sweep = tones(bandwidth_mhz)
    first = RELEASE + LOCK_WAIT + 2 * SETTLE
    starts, start = [], first
    for _, window in sweep:
        starts.append(start)
        start += TONE_SETTLE + window
    environment = stimulus.Environment(start, context["temp"])
    for (cycles, window), begin in zip(sweep, starts):
        n = np.arange(TONE_SETTLE + window)
        environment.offset_ps[begin:begin + len(n)] = TONE_PS * np.sin(2 * math.pi * cycles / window * n)
    writes = [(RELEASE + LOCK_WAIT, stimulus.CONTROL,
               stimulus.control(RATES[32], BANDWIDTHS[bandwidth_mhz], step_track=False))]
    name = f"transfer_{bandwidth_mhz}mhz"
    log = run(context, name, environment, RELEASE, writes, grid=True)
    rows = measure.periods(log)
    require_lock(rows, name)
    grid = log["grid"]
    delay = measure.output_delay_ps(grid[grid[:, 0] >= first])
    if len(delay) != start - first or not np.all(rows["lock"][rows["k"] >= first] == 1):
        raise NoLock(f"{name}: the loop was not locked through the tones")
    frequencies, gains = [], []
    for (cycles, window), begin in zip(sweep, starts):
        place = begin - first + TONE_SETTLE
        stimulus_ps = environment.offset_ps[begin + TONE_SETTLE:begin + TONE_SETTLE + window]
        gain = measure.tone_gain(delay[place:place + window], stimulus_ps, cycles / window)
        frequencies.append(cycles * F_REF / window)
        gains.append(20 * math.log10(abs(gain)))
    corner, peak = measure.bandwidth(frequencies, gains)
    return corner / 1e6, peak, list(zip(frequencies, gains))


# jitter

JITTER_PERIODS = 65536
JITTER_SEGMENT = 16384
NOISE_KEYS = ("dco_white_dbc", "dco_flicker_corner_hz", "tdc_jitter_ps", "receiver_jitter_ps",
              "divider_jitter_ps", "reference_jitter_ps")


def noise_estimate(context):
    """The device-noise estimates of model/noise_budget.py at this corner."""
    if not (ROOT / "model" / "noise_budget.py").exists():
        raise Failed("model/noise_budget.py is not there: no device-noise estimate, so no jitter")
    import noise_budget  # noqa: E402
    folder = context["folder"] / "noise"
    folder.mkdir(exist_ok=True)
    try:
        estimate = noise_budget.estimate(dict(context, folder=folder))
    except (noise_budget.Failed, OSError) as error:
        raise Failed(f"the noise budget failed: {error}") from None
    missing = [key for key in NOISE_KEYS if key not in estimate or not math.isfinite(float(estimate[key]))]
    if missing:
        raise Failed(f"the noise budget gave no finite {missing[0]}")
    return {key: float(estimate[key]) for key in NOISE_KEYS}


def jitter_run(context, noise, name):
    """Integrated jitter of the DCO's output at 3.2 GHz, 10 kHz to 50 MHz, after a cold start,
    with the noise sequences (or none) from the start."""
    first = RELEASE + LOCK_WAIT + SETTLE
    periods = first + JITTER_PERIODS
    environment = stimulus.Environment(periods, context["temp"])
    if noise:
        environment.noise_hz = stimulus.dco_frequency_noise(SEED, periods, noise["dco_white_dbc"],
                                                            noise["dco_flicker_corner_hz"])
        edge = math.hypot(noise["reference_jitter_ps"], noise["receiver_jitter_ps"])
        environment.offset_ps = stimulus.white_jitter(SEED + 1, periods, edge)
        environment.tdc_ps = stimulus.white_jitter(SEED + 2, periods, noise["tdc_jitter_ps"])
        environment.div_ps = stimulus.white_jitter(SEED + 3, periods, noise["divider_jitter_ps"])
    log = run(context, name, environment, RELEASE, grid=True)
    rows = measure.periods(log)
    require_lock(rows, name)
    if not np.all(rows["lock"][rows["k"] >= first] == 1):
        raise NoLock(f"{name}: the loop was not locked through the jitter run")
    grid = log["grid"]
    delay = measure.output_delay_ps(grid[grid[:, 0] >= first])
    return measure.integrated_jitter_ps(delay, F_REF, 10e3, 50e6, JITTER_SEGMENT)


# the temperature ramp

RAMP_PERIODS = 200000                  # 2 ms
RAMP_STEP = 10                         # periods a temperature step (8 mC)
BAND_POLL = 64


def ramp_drift_lsb(parameters, modulus):
    """Fine LSBs that the needed code moves from -40 to 125 C at a rate, from the model's curve."""
    dco = parameters["dco"]
    needed = [dco_current_for(dco, modulus * F_REF, celsius) for celsius in (COLD_C, HOT_C)]
    return needed[1] - needed[0]


def ramp_rate(context, parameters, dco="dco.txt", ramp="ramp"):
    """The rate whose locked fine code at -40 C lies nearest the rail that the ramp drives it to:
    the ramp crosses a band where the code passes 223 (rising) or 32 (falling)."""
    choices = []
    for modulus in RATES:
        name = f"{ramp}_start_n{modulus}"
        environment = stimulus.Environment(RELEASE + LOCK_WAIT + SETTLE, COLD_C)
        log = run(context, name, environment, RELEASE, rate_writes(modulus), polls=[(stimulus.FINE, 500)], dco=dco)
        try:
            require_lock(measure.periods(log), name)
        except NoLock:
            continue
        fine = [data & 0xFFFFFF for _, address, data in log["reads"] if address == stimulus.FINE][-1] / 65536
        drift = ramp_drift_lsb(parameters, modulus)
        margin = fine + drift - 223 if drift > 0 else 32 - (fine + drift)
        choices.append((margin, modulus, fine, drift))
    if not choices:
        raise NoLock("ramp: no rate locks at -40 C")
    return max(choices)


def ramp_rows(context, parameters, dco="dco.txt", name="ramp"):
    """LOL flags, band moves and the peak phase error from the locked interval over a 2 ms ramp
    from -40 to 125 C, at the rate that starts nearest a fine rail."""
    margin, modulus, fine, drift = ramp_rate(context, parameters, dco, name)
    start = RELEASE + LOCK_WAIT + 2 * SETTLE
    periods = start + RAMP_PERIODS + SETTLE
    environment = stimulus.Environment(periods, COLD_C)
    steps = np.arange(start, start + RAMP_PERIODS)
    environment.temperature[start:start + RAMP_PERIODS] = COLD_C + (HOT_C - COLD_C) * (
        (steps - start) // RAMP_STEP * RAMP_STEP) / RAMP_PERIODS
    environment.temperature[start + RAMP_PERIODS:] = HOT_C
    log = run(context, name, environment, RELEASE, rate_writes(modulus),
              polls=[(stimulus.BAND, BAND_POLL)], dco=dco)
    rows = measure.periods(log)
    require_lock(rows, name)
    before = (rows["k"] >= start - SETTLE) & (rows["k"] < start)
    during = (rows["k"] >= start) & (rows["k"] < start + RAMP_PERIODS)
    if not np.all(rows["lock"][before] == 1) or np.any(np.isnan(rows["interval_ps"][before])):
        raise NoLock(f"{name}: the loop was not locked through the periods before the ramp")
    locked = float(np.mean(rows["interval_ps"][before]))
    reads = [read for read in log["reads"] if start <= read[0] < start + RAMP_PERIODS]
    figures = {"ramp_lol": measure.lock_losses(rows, start, start + RAMP_PERIODS),
               "ramp_band_moves": measure.band_moves(reads),
               "ramp_rate_ghz": modulus / 10, "ramp_start_fine": fine, "ramp_drift_lsb": drift}
    notes = []
    figures["ramp_phase_ps"], bound = measure.peak_phase_error_ps(rows["interval_ps"][during], locked)
    # where lock falls, the error up to that period, and where and at what temperature it fell
    falls = np.nonzero(during & (rows["lock"] == 0))[0]
    if len(falls):
        first = falls[0]
        celsius = float(environment.temperature[rows["k"][first]])
        held = during & (rows["k"] < rows["k"][first])
        figures["ramp_phase_before_loss_ps"] = measure.peak_phase_error_ps(rows["interval_ps"][held], locked)[0]
        figures["ramp_first_loss_c"] = celsius
        moves = [(k, data & 0xF) for k, address, data in reads if address == stimulus.BAND and k < rows["k"][first]]
        notes.append(f"{name}: lock fell {(rows['k'][first] - start) / 100:.1f} us into the ramp, at {celsius:.1f} C, "
                     f"in band {moves[-1][1] if moves else 'unread'}")
    if bound:
        notes.append(f"{name}: a period had no DIV edge within half a period of REF, so the phase error is "
                     "printed as the half period, a bound")
    return figures, notes


def equal_cells_ramp(context, parameters):
    made, notes = ramp_rows(context, parameters, "dco_equal.txt", "ramp_equal_cells")
    return {f"ramp_equal_cells_{key[5:]}": value for key, value in made.items()}, notes


# the loop comparison: the model from the transistor run's state, the same reference step

STEP_TRIES = 3                         # runs of the model's step that may place DIV at the close
SETTLE_PERIODS = 40                    # the model's periods from its close to the step
SETTLED_PERIODS = 16                   # the last of them, whose mean error is the model's e_settled


def model_lock_code(dco, band, celsius, frequency):
    """The fine code (with fraction) at which the model's DCO gives the frequency in the band, at
    the temperature: n = sum of the cells' weights below the band (and the band's own from fine
    128 on) plus the sub-DAC's code, inverted through F(n, T)."""
    n = dco_current_for(dco, frequency, celsius)
    share = (celsius - COLD_C) / (HOT_C - COLD_C)
    weights = [cold + share * (hot - cold) for cold, hot in zip(dco["cell_weights"]["cold"], dco["cell_weights"]["hot"])]
    below = sum(weights[:band])
    if 0.0 <= n - below < 128.0:
        return n - below
    above = below + weights[band] - 128.0
    if 128.0 <= n - above < 256.0:
        return n - above
    raise Failed(f"the model's DCO gives {frequency / 1e9:.4f} GHz outside band {band}")


def model_target_interval(tdc, target, celsius):
    """The interval (ps, DIV less REF) at the middle of the model's TDC bin that reads the target:
    the linear bin L with L + INL(L) = target, at offset + (L + 1/2) step(T)."""
    inl = {int(code): int(shift) for code, shift in tdc["inl"].items()}
    bins = [linear for linear in range(256) if linear + inl.get(linear, 0) == target]
    if not bins:
        raise Failed(f"the model's TDC has no bin that reads code {target}")
    if abs(celsius - tdc["corner_c"]) > 0.5:
        raise Failed(f"the model's TDC was measured at {tdc['corner_c']:g} C, the step runs at {celsius:g} C")
    return tdc["offset_ps"] + (bins[len(bins) // 2] + 0.5) * tdc["step_ps"]


def step_response(context, parameters, state, name="step"):
    """e = code - target of the model's settled periods before the step and of each period after
    it (doc/model.md). The model takes the transistor run's band, gain, target, lap limit, gear and
    bandwidth, closes with its integrator at its own code for the run's frequency and DIV in the
    middle of its own TDC's target bin, settles for SETTLE_PERIODS and takes the same reference
    step: it steps from its own settled state, as the transistors do from theirs."""
    after = len(state["after"])
    # in lock at the same band and frequency: the model's own code for the transistor run's
    # frequency, which its DCO, measured on the same transistors at other simulator settings,
    # gives a few LSB from the transistors' code (doc/loop.md, The model's comparison)
    fine = model_lock_code(parameters["dco"], int(state["band"]), context["temp"],
                           int(state["modulus"]) * F_REF)
    target = int(round(state["target"]))
    writes = stimulus.preset_writes(0, int(state["band"]), fine, float(state["gain"]), target,
                                    int(state["lap"]), int(state["gear"]), RATES[int(state["modulus"])],
                                    int(state["bandwidth"]))
    # its own lock: DIV where its TDC reads the target, mid-bin (its TDC's offset differs from the
    # transistor TDC's in the loop deck by a few codes, so the transistors' interval would start
    # it off its target and moving)
    interval_ps = model_target_interval(parameters["tdc"], target, context["temp"])
    # a probe with the same writes finds the closing edge and DIV's phase there; DIV is then
    # brought forward by the DCO cycles that put it at the interval
    periods = 200
    log = run(context, f"{name}_probe", stimulus.Environment(periods, context["temp"]), writes=writes)
    probe = measure.periods(log)
    closed = np.nonzero(probe["closed"] == 1)[0]
    if len(closed) == 0 or closed[0] + SETTLE_PERIODS + after + 2 > periods:
        raise Failed(f"{name}_probe: the loop did not close in time")
    closing = int(probe["k"][closed[0]])
    ref_ns = float(probe["t_ns"][closed[0]])
    div = log["div"][log["div"] < ref_ns - 1.0]
    if len(div) < 10:
        raise Failed(f"{name}_probe: {len(div)} DIV edges before the close")
    period_ns = (div[-1] - div[-9]) / 8
    late_ns = (div[-1] - ref_ns - interval_ps / 1000.0) % period_ns
    cycles = late_ns / period_ns * int(state["modulus"])
    # the divider model takes its first modulus at time 0, before the logic's reset has set the
    # rate (24, the smallest, in the runs so far), and a shift must stay inside that first count:
    # one of a whole smallest modulus or more makes DIV later by the rest of a period instead
    if cycles >= min(RATES):
        cycles -= int(state["modulus"])
    environment = stimulus.Environment(periods, context["temp"])
    step_edge = closing + SETTLE_PERIODS
    environment.offset_ps[step_edge:] = float(state["ref_step_ps"])
    # the DCO's frequency moves a little over the probe's periods, so the shift that the probe
    # gives leaves DIV a few ps off at the close: the run is repeated with the shift corrected
    # by what it left, up to STEP_TRIES runs
    step_ps = float(parameters["tdc"]["step_ps"])
    for attempt in range(1, STEP_TRIES + 1):
        rows = measure.periods(run(context, f"{name}_{attempt}", environment, writes=writes, div_phase=cycles))
        if not (rows["closed"][closing] == 1 and rows["closed"][closing - 1] == 0):
            raise Failed(f"{name}: the loop closed on another edge than the probe's")
        left_ps = rows["interval_ps"][closing] - interval_ps
        if abs(left_ps) <= 0.1 * step_ps:
            break
        # each cycle of shift brings DIV a DCO period earlier: a long interval (DIV late) adds to
        # the shift, a short one takes from it
        cycles += left_ps / (period_ns * 1000.0) * int(state["modulus"])
        if not -int(state["modulus"]) < cycles < min(RATES):
            raise Failed(f"{name}: a shift of {cycles:.3f} DCO cycles, outside the divider model's first count")
    else:
        raise Failed(f"{name}: DIV at {rows['interval_ps'][closing]:.1f} ps at the close after {STEP_TRIES} runs, "
                     f"not {interval_ps:.1f}")
    errors = rows["code"] - float(target)
    before = errors[step_edge - SETTLED_PERIODS:step_edge]
    if np.isnan(before).any() or np.isnan(errors[step_edge:step_edge + after]).any():
        raise Failed(f"{name}: a conversion without a code around the step")
    return list(before), list(errors[step_edge:step_edge + after])


LOOP_FOLDER = "loop"                   # the transistor runs' own folder in the run folder


def loop_rows(context):
    """The loop bench's transistor runs (benches/loop.py) in a thread, in their own folder, while
    the blocks are measured (no noise budget) and their figures printed; then the model's step from
    the transistor run's state. The blocks' runs are shared with the model bench at the corner
    (SharedBlocks), which the loop bench, started first, usually makes, so they go at the model
    bench's pace. Returns the figures made and, where the blocks or the model's step failed, why;
    a transistor run that fails raises."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop  # noqa: E402
    folder = context["folder"] / LOOP_FOLDER
    folder.mkdir(exist_ok=True)
    aside = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    transistors = aside.submit(loop.measure, dict(context, dir=str(folder), folder=folder, minutes=55.0))
    aside.shutdown(wait=False)
    parameters, failure = None, None
    try:
        parameters, _ = parameters_at_corner(context, with_noise=False)
        print_block_figures(parameters)
    except (Failed, NoLock, measure.Garbled, OSError) as error:
        failure = f"the blocks: {error}"
    try:
        figures, state = transistors.result()
    except (loop.Failed, loop.loop_measure.Garbled) as error:
        raise Failed(f"loop: {error}" + (f"; {failure}" if failure else "")) from None
    # the state that the model's step starts from, kept with the run
    (folder / "loop_state.json").write_text(json.dumps(plain(state), indent=1))
    if failure:
        return figures, failure
    try:
        before, after = step_response(context, parameters, state)
        step_codes = float(state["ref_step_ps"]) / float(state["tdc_step_ps"])
        figures["model_err_pct"] = measure.step_error_pct(list(state["before"]), list(state["after"]), before,
                                                          after, step_codes)
    except (Failed, measure.Garbled, OSError) as error:
        return figures, f"the model's step: {error}"
    for index, (transistor, model) in enumerate(zip(state["after"], after)):
        print(f"step period {index}: e transistor {transistor:+.2f}, model {model:+.2f}", file=sys.stderr)
    return figures, None


# the bench

def context_from_environment():
    names = ("header", "netlist", "dir", "corner", "vdd", "vcc", "temp")
    context = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in names}
    missing = [name for name, value in context.items() if not value]
    if missing:
        raise Failed(f"run by signoff: SIGNOFF_{missing[0].upper()} is not set")
    for name in ("vdd", "vcc", "temp"):
        context[name] = float(context[name])
    context["folder"] = pathlib.Path(context["dir"])
    return context


def plain(value):
    """A value as JSON holds it."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


TDC_TOPS = ("tdc", "refrx")             # the subcircuits that the TDC's decks place


def blocks_key(context, block):
    """What a block's measurement at a corner depends on: the header, the subcircuits that its
    decks reach (for the DCO the whole netlist, less its comment lines), the corner's supplies and
    temperature, and the measuring code. A netlist changed in a block that the TDC's decks do not
    reach leaves the TDC's key as it was."""
    netlist = pathlib.Path(context["netlist"]).read_text()
    if block == "tdc":
        known = {**area.subcircuits(netlist), **area.subcircuits((ROOT / "spice" / "tdc.sp").read_text())}
        missing = [name for name in TDC_TOPS if name not in known]
        if missing:
            raise Failed(f"the netlist defines no subcircuit {missing[0]}")
        reached, waiting = set(), list(TDC_TOPS)
        while waiting:
            name = waiting.pop()
            if name in known and name not in reached:
                reached.add(name)
                # an instance line names its subcircuit last, before its parameters
                waiting += [[word for word in words if "=" not in word][-1]
                            for words in known[name][3] if words[0][:1].lower() == "x"]
        circuit = "\n".join(f"{name} {known[name][1:3]} " + "\n".join(" ".join(words) for words in known[name][3])
                             for name in sorted(reached))
    else:
        circuit = "\n".join(line for line in netlist.splitlines() if not line.startswith("*"))
    digest = hashlib.sha256()
    for text in (block, pathlib.Path(context["header"]).read_text(), circuit,
                 f"{context['corner']} {context['vdd']!r} {context['vcc']!r} {context['temp']!r}",
                 (ROOT / "model" / "bench.py").read_text(), (ROOT / "model" / "measure.py").read_text()):
        digest.update(text.encode())
        digest.update(b"\0")
    return f"{block}-{digest.hexdigest()[:24]}"


def shared_runs(folder):
    """The signoff run's own folder (build/signoff/NAME, whose spec and faults hold every run
    folder), or the run folder's grandparent outside signoff."""
    for ancestor in folder.parents:
        if ancestor.parent.name == "signoff":
            return ancestor
    return folder.parent.parent


class SharedBlocks:
    """A block measured once at a corner for every bench of a signoff run that simulates the same
    circuit there: the loop and the model bench, and the model bench again under a fault that
    leaves the block as it was. The first to come holds a lock while it measures in its own
    folder and keeps the result; the others wait on the lock and take it. Where the first failed
    it keeps nothing, and the next measures for itself."""

    def __init__(self, context, block):
        self.folder = shared_runs(context["folder"]) / "shared_blocks" / blocks_key(context, block)
        self.found = None
        self.lock = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.folder / "lock", "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        kept = self.folder / "block.pickle"
        if kept.is_file():
            self.found = pickle.loads(kept.read_bytes())
        return self

    def keep(self, value, made_in):
        partial = self.folder / "block.partial"
        partial.write_bytes(pickle.dumps(value))
        partial.replace(self.folder / "block.pickle")
        (self.folder / "made_in.txt").write_text(f"{made_in}\n")

    def made_in(self):
        return (self.folder / "made_in.txt").read_text().strip()

    def __exit__(self, *error):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()
        return False


def shared_block(context, block, measure_block, *arguments):
    """A block's measurement, made here or taken from the bench that made it (SharedBlocks)."""
    with SharedBlocks(context, block) as shared:
        if shared.found is not None:
            say(f"the {block}'s runs at {context['corner']} were made in {shared.made_in()}")
            return shared.found
        value = measure_block(context, *arguments)
        shared.keep(value, context["folder"])
        return value


def measured_blocks(context, at_once=SWEEP_DECKS):
    """The DCO's and the TDC's measurements at the corner (shared_block). The TDC's runs in a
    thread, at_once simulations at a time (its ring periods at both ends, then its sweep's decks),
    beside the DCO's runs one at a time."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        tdc_job = pool.submit(shared_block, context, "tdc", measure_tdc, at_once)
        dco = shared_block(context, "dco", measure_dco)
        tdc = tdc_job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return dco, tdc


def parameters_at_corner(context, with_noise, at_once=SWEEP_DECKS):
    """Every block measurement, the models' files and the parameters as JSON in the run folder; the
    model built. The build, and where asked the noise budget after it, run in a thread of their
    own beside the blocks' measurement (measured_blocks); the noise estimate (or the Failed that it
    raised) is the future returned beside the parameters, and it runs on beside the sweep and the
    model's runs."""
    aside = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    built = aside.submit(build, context["folder"])
    noise = aside.submit(noise_estimate, context) if with_noise else None
    aside.shutdown(wait=False)
    try:
        dco, tdc = measured_blocks(context, at_once)
    except BaseException:
        if noise:
            noise.cancel()
        raise
    context["model"] = built.result()
    parameters = {"dco": dco_parameters(dco), "tdc": tdc, "divider": dco}
    write_dco(context["folder"], parameters["dco"])
    write_dco(context["folder"], parameters["dco"], "dco_equal.txt", equal=True)
    write_tdc(context["folder"], tdc)
    write_divider(context["folder"], dco)
    (context["folder"] / "parameters.json").write_text(json.dumps(plain(parameters), indent=1))
    return parameters, noise


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say(note):
    print(f"model: {note}", file=sys.stderr, flush=True)


ROW_RUNS = 2                           # model runs at once; the noise budget may still run beside them


def model_rows(context, parameters, noise, at_once=ROW_RUNS):
    """Every model row that can be made, printed in the rows' order, with notes on figures that are
    bounds; the reasons for the figures that can't be made (no lock), and for those whose
    simulation failed. The model's runs are independent: at_once of them run at a time, the
    longest first. noise is a future of the noise budget's estimate (its Failed, where it failed);
    the jitter run that needs it waits for it."""
    figures, unmade, failed = {}, {}, {}

    def group(names, work):
        try:
            made, notes = work()
        except NoLock as error:
            unmade.update({name: str(error) for name in names})
        except (Failed, measure.Garbled) as error:
            failed.update({name: str(error) for name in names})
        else:
            for name, value in made.items():
                emit(name, value)
                figures[name] = value
            for note in notes:
                say(note)

    def noisy_jitter():
        return jitter_run(context, noise.result(), "jitter")

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=at_once)
    try:
        # the longest first: each ramp, the jitter runs and the tones are some 65000 to 200000 periods
        ramp = pool.submit(ramp_rows, context, parameters)
        # the same ramp with every cell at the measured weight: the TDC step's temperature
        # coefficient and the drift without the cells' mismatch at the MSB switch [S1, S2]
        equal = pool.submit(equal_cells_ramp, context, parameters)
        noiseless = pool.submit(jitter_run, context, None, "jitter_noiseless")
        transfers = {bandwidth_mhz: pool.submit(transfer_rows, context, bandwidth_mhz) for bandwidth_mhz in (1, 2, 4)}
        relocks = pool.submit(relock_row, context)
        locks = [pool.submit(lock_rows, context, (modulus,)) for modulus in RATES]
        noisy = pool.submit(noisy_jitter)

        def lock():
            made, notes = {}, []
            for job in locks:
                figures_one, notes_one = job.result()
                made.update(figures_one)
                notes += notes_one
            return made, notes

        def relock():
            worst, _, notes = relocks.result()
            return {"relock_us": worst}, notes

        def transfer(bandwidth_mhz):
            corner, peak, _ = transfers[bandwidth_mhz].result()
            return {f"bw_{bandwidth_mhz}mhz": corner, f"peaking_{bandwidth_mhz}mhz_db": peak}, []

        def jitter():
            emit("jitter_det_ps", noiseless.result())
            estimate = noise.result()
            made = {f"noise_{key}": value for key, value in estimate.items()}
            made["jitter_ps"] = noisy.result()
            return made, ["jitter_ps is an estimate from the device-noise estimates of model/noise_budget.py, "
                          "injected as seeded sequences; jitter_det_ps is the noiseless run's"]

        group(["lock_us_n24", "lock_us_n28", "lock_us_n32"], lock)
        group(["relock_us"], relock)
        for bandwidth_mhz in (1, 2, 4):
            group([f"bw_{bandwidth_mhz}mhz", f"peaking_{bandwidth_mhz}mhz_db"], lambda: transfer(bandwidth_mhz))
        group(["ramp_lol", "ramp_phase_ps", "ramp_band_moves"], ramp.result)
        group(["ramp_equal_cells"], equal.result)
        group(["jitter_ps"], jitter)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return figures, unmade, failed


def print_block_figures(parameters):
    dco, tdc = parameters["dco"], parameters["tdc"]
    emit("dco_cell_weight_lsb", dco["weight"])
    for label in ("cold", "hot"):
        divider = parameters["divider"][label]
        emit(f"dco_f_bottom_{label}_ghz", divider["f_hz"][0] / 1e9)
        emit(f"dco_f_top_{label}_ghz", divider["f_hz"][-1] / 1e9)
        emit(f"divider_delay_{label}_ns", divider["divider_delay_ns"])
    emit("tdc_step_ps", tdc["step_ps"])
    emit("tdc_offset_ps", tdc["offset_ps"])
    emit("tdc_inl_lsb", max(abs(value) for value in tdc["inl"].values()))
    emit("tdc_sweep_step_ps", tdc["sweep_step_ps"])
    emit("tdc_sweep_codes_used", tdc["codes_used"])
    emit("tdc_sweep_codes_left_out", tdc["codes_left_out"])
    for label in ("cold", "hot"):
        slow, fast = tdc["rings_ns"][label]
        emit(f"tdc_ring_step_{label}_ps", (slow - fast) / 14 * 1000)
    for note in tdc["notes"]:
        say(note)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "loop"))
    args = parser.parse_args(argv)
    start = time.monotonic()
    unmade, failed = {}, {}
    try:
        context = context_from_environment()
        if args.bench == "model":
            parameters, noise = parameters_at_corner(context, with_noise=True)
            print_block_figures(parameters)
            _, unmade, failed = model_rows(context, parameters, noise)
        else:
            figures, failure = loop_rows(context)
            for name, value in figures.items():
                emit(name, value)
            if failure:
                failed["model_err_pct"] = failure
    except (Failed, NoLock, measure.Garbled, OSError) as error:
        say(str(error))
        return 1
    emit("model_minutes", (time.monotonic() - start) / 60)
    for name, reason in unmade.items():
        say(f"{name} not made: {reason}")
    # a simulation that failed fails the bench, after the figures that were made
    for name, reason in failed.items():
        say(f"{name} not made, its simulation failed: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
