#!/usr/bin/env python3
"""Device-noise estimates of the firmlock loop at one corner, from transistor simulations.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
is an estimate from simulated sensitivities and device noise (doc/model.md, Noise budget).
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_REF = 100e6
F_OUT = 3.2e9                 # the jitter row's rate
MODULUS = 32
BAND_LOW, BAND_HIGH = 10e3, 50e6   # the jitter row's integration band
UNIT_CELLS = 10
SUB_BITS = 7

# loop filter at the 2 MHz tracking setting, latency two REF periods (the architecture's table)
ALPHA, RHO = 0.085, 8.0e-4

# reference: a crystal-grade 100 MHz oscillator, 0.3 ps rms from 12 kHz to 20 MHz, inside the
# 23 fs to 1 ps that Microchip's note "How Low is Low Jitter?" gives for low-jitter clock
# oscillators in that band; taken as white phase noise
REFERENCE_BAND_JITTER_S = 0.3e-12
REFERENCE_BAND = (12e3, 20e6)

# dco kicks
STEP = 2e-12                  # largest time step of the kick run
START_NS = 3.0                # start-up before the clean cycle: the bias network settles
KICK_Q = 1e-15                # charge of a kick, about 3% of a ring node's swing charge
KICK_WIDTH = 4e-12            # base of the triangular kick current
SETTLE_CYCLES = 1             # cycles left out after a kick: the period is back after one
KICK_SPACING = 3              # cycles from one kick to the next
ROUNDS = 4                    # phases per node: p at even eighths, n at odd, emitters at 0 to 3
BIAS_POINTS = 8               # bias points over one cycle for .noise
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
FLICKER_AT, WHITE_AT = 1e3, 1e7

# tdc, receiver and divider
REF_EDGE_S = 100e-12          # the reference source's edges, 0 to 100%, as in the loop bench
REF_SOURCE_OHM = 50
TARGET_INTERVAL_S = 500e-12   # the divider edge at mid-range: conversions run this many steps
UNSIMULATED_STAGES = 4        # div4's two latches and div678's retiming flop, taken as four stages
                              # at the TDC ring's stage jitter: their noise is not simulated


class Failed(Exception):
    pass


# ngspice

def ngspice(deck, folder, name, minutes=10, allowed=None):
    """Run a deck in the folder and return its log; a failed or timed-out run raises. Error lines
    that match `allowed` are expected (measures asked past the end of a run)."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice {name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"out of interval|no such vector|not found", line)
           and not (allowed and re.search(allowed, line))]
    if done.returncode != 0 or bad:
        raise Failed(f"ngspice {name} failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}; "
                     f"see {folder / name}.log")
    return text


def values(text):
    """Every 'name = number' line of a log (a measure's trig=, targ= or at= may follow), names in
    lower case; a repeated name keeps its last."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s+(?:targ|trig|at)=.*)?\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def need(found, names, run):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise Failed(f"{run}: no value for {', '.join(missing[:5])}")
    return [found[name] for name in names]


def subcircuit(netlist_text, name):
    """Ports and element lines (continuations joined) of a subcircuit in a netlist."""
    lines, body, ports = [], None, None
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif body is not None and words[0].lower().startswith(".ends"):
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise Failed(f"no subcircuit {name} in the netlist")


def includes(context, extra=()):
    return "\n".join([f".include {context['header']}", f".include {context['netlist']}",
                      *[f".include {path}" for path in extra]])


# dco: deck, code and ring nodes

def ring_nodes(netlist_text):
    """The DCO's stages from its npn13G2 devices: each stage's two collectors and two emitters.

    A stage is a collector pair; its input pair's bases are another stage's collectors and its
    latch pair's bases its own. Stages come in ring order from the one driven by outp/outn."""
    ports, body = subcircuit(netlist_text, "dco")
    devices = []
    for line in body:
        words = line.split()
        if len(words) >= 5 and any(word.lower() == "npn13g2" for word in words[5:6]):
            devices.append(words[1:4])
    by_emitter = {}
    for collector, base, emitter in devices:
        by_emitter.setdefault(emitter, []).append((collector, base))
    stages = {}
    for emitter, pair in by_emitter.items():
        if len(pair) != 2:
            raise Failed(f"dco: emitter node {emitter} holds {len(pair)} npn devices, not a pair")
        collectors = tuple(sorted(c for c, _ in pair))
        bases = set(b for _, b in pair)
        stage = stages.setdefault(collectors, {"collectors": collectors, "emitters": {}})
        stage["emitters"]["latch" if bases == set(collectors) else "input"] = (emitter, bases)
    for stage in stages.values():
        if set(stage["emitters"]) != {"input", "latch"}:
            raise Failed(f"dco: stage {stage['collectors']} lacks an input or a latch pair")
    if len(stages) < 2 or "outp" not in ports:
        raise Failed("dco: no ring of CML stages found")
    order = []
    driver = {tuple(sorted(s["emitters"]["input"][1])): key for key, s in stages.items()}
    current = next(key for key in stages if "outp" in key)
    for _ in stages:
        following = driver.get(current)
        if following is None or following in order:
            break
        order.append(following)
        current = following
    if len(order) != len(stages):
        raise Failed("dco: the stages do not form one ring")
    result = []
    for key in order:
        stage = stages[key]
        # either collector can be p: the other is its complement, half a cycle on
        p, n = key if "outp" not in key else ("outp", "outn")
        result.append({"p": p, "n": n, "input": stage["emitters"]["input"][0],
                       "latch": stage["emitters"]["latch"][0]})
    return result


def code_lines(band, fine):
    """DC code sources through the logic's 2 kohm outputs: band cells below band on, the band's
    own cell from fine[7], the sub-DAC from fine[6:0]."""
    lines = []
    for index in range(UNIT_CELLS):
        level = 1 if index < band else (fine >> SUB_BITS) & 1 if index == band else 0
        lines += [f"vu{index} lu{index} 0 {{vdd*{level}}}", f"ru{index} lu{index} u{index} 2k"]
    for index in range(SUB_BITS):
        lines += [f"vs{index} ls{index} 0 {{vdd*{(fine >> index) & 1}}}", f"rs{index} ls{index} s{index} 2k"]
    return lines


def dco_lines(suffix="", loads=True):
    """The DCO loaded as in the loop: div4 (into cml2cmos) and the driver into 100 ohm, with the
    loop's wire estimates. div678 is left out: it sits two stages past the DCO."""
    x = suffix
    lines = [f"xbias{x} vdd 0 ibdco{x} ibdiv{x} ibc2c{x} ibdrv{x} bias",
             f"xdco{x} vcc 0 ibdco{x} u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 outp{x} outn{x} dco"]
    if not loads:
        return lines
    return lines + [
            f"xwdp{x} outp{x} 0 cparasitic C=12f", f"xwdn{x} outn{x} 0 cparasitic C=12f",
            f"xdiv{x} vcc 0 ibdiv{x} outp{x} outn{x} qp{x} qn{x} div4",
            f"xw4p{x} qp{x} 0 cparasitic C=8f", f"xw4n{x} qn{x} 0 cparasitic C=8f",
            f"xc2c{x} vcc vdd 0 ibc2c{x} qp{x} qn{x} clk{x} cml2cmos",
            f"xw4c{x} clk{x} 0 cparasitic C=8f",
            f"xdrv{x} vcc 0 ibdrv{x} outp{x} outn{x} dop{x} don{x} driver",
            f"xpadp{x} dop{x} 0 cparasitic C=180f", f"xpadn{x} don{x} 0 cparasitic C=180f",
            f"rterm{x} dop{x} don{x} 100"]


def frequency_deck(context, band, fine):
    return "\n".join([
        f"* noise budget: dco frequency at band {band} fine {fine}", includes(context),
        "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", *code_lines(band, fine), *dco_lines(),
        # within 0.1% of the settled frequency after 1.5 ns, enough to choose a code
        ".control", f"tran {STEP:.3g} 4.5n 0 {STEP:.3g}",
        "meas tran t1 when v(outp)=v(outn) rise=1 td=1.5n",
        "meas tran t2 when v(outp)=v(outn) rise=3 td=1.5n",
        "let f = 2/(t2-t1)", "echo \"dco_f = $&f\"", ".endc", ".end", ""])


def dco_frequency(context, band, fine, name):
    found = values(ngspice(frequency_deck(context, band, fine), context["folder"], name))
    (frequency,) = need(found, ["dco_f"], name)
    if not 0.5e9 < frequency < 10e9:
        raise Failed(f"{name}: a DCO frequency of {frequency:.4g} Hz")
    return frequency


def total_code(band, fine):
    return band * 2 ** SUB_BITS + fine


def split_code(total):
    total = max(0, min(UNIT_CELLS * 2 ** SUB_BITS + 2 ** SUB_BITS - 1, int(round(total))))
    band = min(UNIT_CELLS - 1, max(0, (total - 64) // 2 ** SUB_BITS))
    return band, total - band * 2 ** SUB_BITS


def dco_code(context, target=F_OUT):
    """Band and fine code near the target: the current is monotonic in band*128 + fine, so a
    secant on that total, from the range's ends, with three runs at most after them."""
    low, high = 64, (UNIT_CELLS - 1) * 2 ** SUB_BITS + 192
    points = [(low, dco_frequency(context, *split_code(low), "code_low")),
              (high, dco_frequency(context, *split_code(high), "code_high"))]
    if not points[0][1] < target < points[1][1]:
        raise Failed(f"{target / 1e9:.2f} GHz lies outside the DCO's range "
                     f"({points[0][1] / 1e9:.3f} to {points[1][1] / 1e9:.3f} GHz at the codes tried)")
    for attempt in range(3):
        (c0, f0), (c1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        code = c0 + (target - f0) * (c1 - c0) / (f1 - f0)
        band, fine = split_code(code)
        frequency = dco_frequency(context, band, fine, f"code_{attempt}")
        points.append((total_code(band, fine), frequency))
        if abs(frequency / target - 1) < 0.01:
            return band, fine, frequency
    raise Failed(f"no code within 1% of {target / 1e9:.2f} GHz after three runs: {points}")


# dco: impulse sensitivity from charge kicks

def node_path(node, suffix=""):
    """A DCO node as the top level sees it: its ports are the loop's nets."""
    return f"{node}{suffix}" if node in ("outp", "outn") else f"xdco{suffix}.{node}"


def kick_plan(stages):
    """(node, nominal phase in cycles) of each kick: per stage p at even eighths, n at odd
    eighths, both emitter nodes at 0 to 3 eighths (their waveforms repeat every half cycle)."""
    plan = []
    for round_ in range(ROUNDS):
        for stage in stages:
            plan += [(stage["p"], 2 * round_ / 8), (stage["n"], (2 * round_ + 1) / 8),
                     (stage["input"], round_ / 8), (stage["latch"], round_ / 8)]
    return plan


def kick_times(plan, period, first):
    return [first + (index * KICK_SPACING + phase) * period for index, (_, phase) in enumerate(plan)]


def triangle_pwl(times):
    peak = 2 * KICK_Q / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_deck(context, band, fine, stages, period):
    plan = kick_plan(stages)
    first = (START_NS * 1e-9) + 3 * period
    times = kick_times(plan, period, first)
    stop = times[-1] + (KICK_SPACING + 3) * period
    # more periods are asked for than the run holds; those past its end fail, as expected
    crossings = int(stop / period) + 3
    held = sorted({node for stage in stages for node in stage.values()})
    lines = [f"* noise budget: dco impulse sensitivity, band {band} fine {fine}", includes(context),
             "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", *code_lines(band, fine), *dco_lines()]
    for node in held:
        kicks = [time for (target, _), time in zip(plan, times) if target == node]
        if kicks:
            lines.append(f"ik_{node} 0 {node_path(node)} {triangle_pwl(kicks)}")
    lines += [".control", "save v(outp) v(outn) v(qp) v(qn) " + " ".join(f"v({node_path(node)})" for node in held),
              f"tran {STEP:.3g} {stop * 1e9:.4f}n 0 {STEP:.3g}"]
    # a measure keeps 7 digits, 10 fs of an absolute time: the crossings are read as the first
    # one and then period by period, each to 0.1 fs
    lines += ["let out_diff = v(outp) - v(outn)", "meas tran c_1 when out_diff=0 rise=1"]
    lines += [f"meas tran p_{k} trig out_diff val=0 rise={k} targ out_diff val=0 rise={k + 1}"
              for k in range(1, crossings)]
    # the clean cycle before the first kick gives the bias points
    lines += [f"meas tran clean_0 when v(outp)=v(outn) rise=1 td={START_NS:.3f}n",
              f"meas tran clean_1 when v(outp)=v(outn) rise=2 td={START_NS:.3f}n",
              "let clean_period = clean_1 - clean_0"]
    for k in range(BIAS_POINTS):
        lines.append(f"let at_{k} = clean_0 + {k / BIAS_POINTS}*clean_period")
        for node in held:
            lines.append(f"meas tran bias_{k}_{node} find v({node_path(node)}) at=$&at_{k}")
    # the divider's differential slope at a rising crossing, for its jitter
    lines += ["let q_diff = v(qp) - v(qn)",
              f"meas tran q_t1 when q_diff=0 rise=1 td={START_NS:.3f}n",
              "let q_from = q_t1 - 5p", "let q_to = q_t1 + 5p",
              "meas tran q_v1 find q_diff at=$&q_from", "meas tran q_v2 find q_diff at=$&q_to",
              "let div4_slope = (q_v2-q_v1)/10p", "print div4_slope",
              "let q_end = q_t1 + 2n", "meas tran q_max max q_diff from=$&q_t1 to=$&q_end",
              "meas tran q_min min q_diff from=$&q_t1 to=$&q_end", "let div4_swing = q_max - q_min",
              "print div4_swing", ".endc", ".end", ""]
    return "\n".join(lines), plan, times


def fit_windows(crossings, kicks, period, settle=SETTLE_CYCLES, drift_order=3):
    """Timing shift of each kick from the rising crossings (s) of one run.

    The crossings are split into windows between kicks, less `settle` cycles after each. One
    model holds them all: t_i = a_j + sum_m b_m i^m, an intercept a_j for each window and a
    polynomial in the crossing's index for the period and its slow drift (start-up of the
    bias network). A kick's shift is the next window's intercept less its own (positive: later
    edges). Returns (period at the first kick, shifts, phases), phases in cycles after the
    crossing before the kick."""
    crossings = numpy.asarray(crossings, dtype=float)
    if len(crossings) < 4 or numpy.any(numpy.diff(crossings) <= 0):
        raise Failed("the kick run's crossings are too few or out of order")
    index = numpy.arange(len(crossings))
    bounds = [-math.inf] + list(kicks) + [math.inf]
    rows, window_of = [], []
    for j in range(len(bounds) - 1):
        start = bounds[j] + settle * period if j > 0 else -math.inf
        chosen = index[(crossings > start) & (crossings < bounds[j + 1] - 0.02 * period)]
        if j == 0:
            chosen = chosen[-3:]
        if len(chosen) < 1:
            raise Failed(f"no settled crossing between kicks {j - 1} and {j}")
        rows += list(chosen)
        window_of += [j] * len(chosen)
    rows, window_of = numpy.array(rows), numpy.array(window_of)
    windows = len(kicks) + 1
    scale = max(1, rows.max())
    matrix = numpy.zeros((len(rows), windows + drift_order))
    matrix[numpy.arange(len(rows)), window_of] = 1
    for m in range(1, drift_order + 1):
        matrix[:, windows + m - 1] = (rows / scale) ** m
    if len(rows) <= windows + drift_order:
        raise Failed("too few crossings to fit the kicks' shifts and the period")
    solution, *_ = numpy.linalg.lstsq(matrix, crossings[rows], rcond=None)
    intercepts, drift = solution[:windows], solution[windows:]

    def local_period(i):
        return sum(m * drift[m - 1] * (i / scale) ** (m - 1) / scale for m in range(1, drift_order + 1))

    def base(i):
        return sum(drift[m - 1] * (i / scale) ** m for m in range(1, drift_order + 1))

    shifts = numpy.diff(intercepts)
    phases = []
    for j, kick in enumerate(kicks):
        before = index[crossings < kick][-1]
        edge = intercepts[j] + base(before)
        phases.append(((kick - edge) / local_period(before)) % 1.0)
    first = index[crossings < kicks[0]][-1] if len(kicks) else 0
    return local_period(first), shifts, numpy.array(phases)


def read_crossings(found):
    """Rising crossings (s) from c_1 and the periods p_1, p_2, ... that follow it, in order."""
    if "c_1" not in found:
        raise Failed("dco_kicks: no first crossing")
    periods = []
    while f"p_{len(periods) + 1}" in found:
        periods.append(found[f"p_{len(periods) + 1}"])
    if any(not period > 0 for period in periods):
        raise Failed("dco_kicks: a period that is not positive")
    return list(found["c_1"] + numpy.concatenate([[0.0], numpy.cumsum(periods)]))


def periodic_interpolate(phases, samples, at, period=1.0):
    """Linear interpolation on a circle of the given period (cycles)."""
    phases = numpy.asarray(phases, dtype=float) % period
    order = numpy.argsort(phases)
    x, y = phases[order], numpy.asarray(samples, dtype=float)[order]
    x = numpy.concatenate([x - period, x, x + period])
    y = numpy.concatenate([y, y, y])
    return numpy.interp(numpy.asarray(at, dtype=float) % period, x, y)


def isf_by_node(stages, plan, shifts, phases, at):
    """ISF (s of edge shift per C, into the node) of every ring node at the phases `at` (cycles).
    n is p half a cycle on, by the ring's differential symmetry; emitter nodes repeat every half
    cycle."""
    samples = {}
    for (node, _), shift, phase in zip(plan, shifts, phases):
        samples.setdefault(node, []).append((phase, shift / KICK_Q))
    result = {}
    for stage in stages:
        p = samples.get(stage["p"], []) + [((phase - 0.5) % 1.0, h) for phase, h in samples.get(stage["n"], [])]
        if len(p) < 4:
            raise Failed(f"too few kicks on {stage['p']} and {stage['n']}")
        x, y = zip(*p)
        at = numpy.asarray(at, dtype=float)
        result[stage["p"]] = periodic_interpolate(x, y, at)
        result[stage["n"]] = periodic_interpolate(x, y, at - 0.5)
        for role in ("input", "latch"):
            node = stage[role]
            if len(samples.get(node, [])) < 2:
                raise Failed(f"too few kicks on {node}")
            x, y = zip(*samples[node])
            result[node] = periodic_interpolate(x, y, at, period=0.5)
    return result


# dco: device noise at the cycle's bias points

def noise_deck(context, band, fine, k, bias, weights, mean_weights):
    """The DCO with its ring nodes held at bias point k. The hold sources' currents are what its
    devices push into the nodes; y sums them weighted by the ISF at that point, z by the ISF's
    means over the cycle (for flicker, which changes slowly against a cycle). The loads are left
    out: the holds cut them off from the ring, and with div4, cml2cmos and the driver all on
    held inputs the operating point was not found at every bias point (doc/failures.md); the
    driver's base current noise into outp and outn is the part this leaves out."""
    lines = [f"* noise budget: dco device noise at bias point {k}, band {band} fine {fine}",
             includes(context), "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", *code_lines(band, fine),
             # .noise wants an input source; this one drives nothing
             "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k", *dco_lines(loads=False)]
    previous_y = previous_z = "0"
    for index, node in enumerate(sorted(bias)):
        lines.append(f"vh_{node} {node_path(node)} 0 dc {bias[node]:.6f}")
        lines.append(f"hy_{index} y_{index} {previous_y} vh_{node} {weights[node]:.6e}")
        lines.append(f"hz_{index} z_{index} {previous_z} vh_{node} {mean_weights[node]:.6e}")
        previous_y, previous_z = f"y_{index}", f"z_{index}"
    # with both ring nodes of a pair held, a device between held nodes has internal nodes that
    # float at some bias points (singular matrix, slow corner, band 9); 1 Tohm to ground ties
    # them and moves the noise of a solvable point by under 1 ppm. More Newton iterations and
    # finer gmin steps: a DCO with one band cell short (slow corner, band 9, point 6) found no
    # operating point without them; on points that solved before, the noise moves by under 1e-8
    lines += [".option rshunt=1e12 itl1=2000 gminsteps=50", ".control"]
    for name, node in (("y", previous_y), ("z", previous_z)):
        lines += [f"noise v({node}) vnoise_in dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}",
                  f"wrdata dco_noise_{name}{k}.txt noise1.onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_points(path):
    """Single-sided PSDs (unit^2/Hz) at NOISE_FREQUENCIES from a wrdata file of a noise run."""
    table = read_columns(path)
    if len(table) != len(NOISE_FREQUENCIES) or not numpy.allclose(table[:, 0], NOISE_FREQUENCIES, rtol=1e-6):
        raise Failed(f"{path}: not the frequencies {NOISE_FREQUENCIES}")
    return list(table[:, 1] ** 2)


def fit_flicker(frequencies, densities):
    """White level and flicker coefficient of a PSD, W + K/f, from its points at FLICKER_AT and
    WHITE_AT (two-sided or single-sided as given)."""
    lookup = dict(zip(frequencies, densities))
    if FLICKER_AT not in lookup or WHITE_AT not in lookup:
        raise Failed("the noise run lacks its flicker or white frequency")
    s_low, s_high = lookup[FLICKER_AT], lookup[WHITE_AT]
    k = max(0.0, (s_low - s_high) / (1 / FLICKER_AT - 1 / WHITE_AT))
    return s_high - k / WHITE_AT, k


# phase noise arithmetic (time error x of the DCO's edges, two-sided PSDs unless said)

def white_diffusion(rate_densities):
    """Diffusion D (s^2 of edge-time variance per s) from the single-sided PSDs of the ISF-weighted
    noise (s/s)^2/Hz at evenly spaced bias points over a cycle: D = mean(S)/2."""
    densities = numpy.asarray(rate_densities, dtype=float)
    if densities.size == 0 or numpy.any(densities < 0) or not numpy.all(numpy.isfinite(densities)):
        raise Failed("white noise densities missing or negative")
    return float(numpy.mean(densities) / 2)


def phase_noise_dbc(diffusion, carrier, offset):
    """L(offset) of white FM: S_x = D/(2 pi f)^2, L = (2 pi f0)^2 S_x."""
    return 10 * math.log10((2 * math.pi * carrier) ** 2 * diffusion / (2 * math.pi * offset) ** 2)


def period_jitter(diffusion, carrier):
    return math.sqrt(diffusion / carrier)


def flicker_corner(diffusion, flicker_coefficient):
    """Offset where flicker FM, S_rate = K/f single-sided, equals white FM: K/(2 f) = D."""
    return flicker_coefficient / (2 * diffusion)


# the loop, linear, at REF rate (latency two periods, PI filter with the tracking gains)

def loop_transfers(frequencies, alpha=ALPHA, rho=RHO, f_ref=F_REF):
    """Transfers to the output's edge time: from the DCO's own accumulated time error a period
    (w, high-pass) and from a time error at the TDC's input (reference, receiver, divider, TDC:
    low-pass)."""
    z = numpy.exp(2j * numpy.pi * numpy.asarray(frequencies, dtype=float) / f_ref)
    control = alpha + rho / (1 - 1 / z)
    denominator = z - 1 + control / z ** 2
    return 1 / denominator, -(control / z ** 2) / denominator


def band_integral(frequencies, density):
    """Trapezoid integral over log-spaced frequencies."""
    frequencies, density = numpy.asarray(frequencies, dtype=float), numpy.asarray(density, dtype=float)
    return float(numpy.sum((density[1:] + density[:-1]) / 2 * numpy.diff(frequencies)))


def band_frequencies(low=BAND_LOW, high=BAND_HIGH, points=2000):
    return numpy.logspace(math.log10(low), math.log10(high), points)


def loop_jitter(figures, alpha=ALPHA, rho=RHO, f_ref=F_REF):
    """Closed-loop rms jitter of the output (s) in the jitter row's band, by source.

    Every source is a sequence at REF rate: the DCO's time error grows by w a period, with
    single-sided PSD 2 D T^2 (white FM) times corner/f (flicker FM); each edge source is white with
    sigma per edge, single-sided PSD 2 sigma^2 T."""
    f = band_frequencies()
    dco, tdc_input = loop_transfers(f, alpha, rho, f_ref)
    period = 1 / f_ref
    s_white = 2 * figures["dco_diffusion"] * period ** 2 * numpy.ones_like(f)
    s_flicker = s_white * figures["dco_flicker_corner_hz"] / f
    result = {"dco_white": math.sqrt(band_integral(f, numpy.abs(dco) ** 2 * s_white)),
              "dco_flicker": math.sqrt(band_integral(f, numpy.abs(dco) ** 2 * s_flicker))}
    for name in ("tdc", "receiver", "divider", "reference"):
        sigma = figures[f"{name}_jitter_ps"] * 1e-12
        result[name] = math.sqrt(band_integral(f, numpy.abs(tdc_input) ** 2 * 2 * sigma ** 2 * period))
    return result


def reference_per_edge(band_jitter=REFERENCE_BAND_JITTER_S, band=REFERENCE_BAND, f_ref=F_REF):
    """White jitter per edge that gives the stated jitter in its band: sigma^2 2 (f2-f1)/f_ref."""
    return band_jitter / math.sqrt(2 * (band[1] - band[0]) / f_ref)


def dco_noise(context, log=print):
    """White-FM diffusion, flicker corner, period jitter and L(1 MHz) of the loaded DCO at a code
    near F_OUT, with the figures the divider estimate takes from the same run."""
    netlist_text = pathlib.Path(context["netlist"]).read_text()
    stages = ring_nodes(netlist_text)
    band, fine, frequency = dco_code(context)
    log(f"dco code: band {band}, fine {fine}, {frequency / 1e9:.4f} GHz")
    deck, plan, times = kick_deck(context, band, fine, stages, 1 / frequency)
    found = values(ngspice(deck, context["folder"], "dco_kicks", 20, allowed=r"measure\s+p_\d+\s"))
    crossings = read_crossings(found)
    if len(crossings) < len(plan) * KICK_SPACING:
        raise Failed(f"dco_kicks: {len(crossings)} crossings for {len(plan)} kicks")
    period, shifts, phases = fit_windows(crossings, times, 1 / frequency)
    at = numpy.arange(BIAS_POINTS) / BIAS_POINTS
    isf = isf_by_node(stages, plan, shifts, phases, at)
    nodes = sorted(isf)
    bias = []
    for k in range(BIAS_POINTS):
        bias.append(dict(zip(nodes, need(found, [f"bias_{k}_{node}".lower() for node in nodes], "dco_kicks"))))
    weights = [{node: float(isf[node][k]) for node in nodes} for k in range(BIAS_POINTS)]
    cycle = isf_by_node(stages, plan, shifts, phases, numpy.arange(256) / 256)
    mean_weights = {node: float(numpy.mean(cycle[node])) for node in nodes}
    folder = pathlib.Path(context["folder"])
    for old in folder.glob("dco_noise_*.txt"):
        old.unlink()
    white, flicker = [], []
    for k in range(BIAS_POINTS):
        ngspice(noise_deck(context, band, fine, k, bias[k], weights[k], mean_weights), folder, f"dco_noise_{k}")
        white.append(fit_flicker(NOISE_FREQUENCIES, noise_points(folder / f"dco_noise_y{k}.txt"))[0])
        flicker.append(fit_flicker(NOISE_FREQUENCIES, noise_points(folder / f"dco_noise_z{k}.txt"))[1])
    diffusion = white_diffusion(white)
    corner = flicker_corner(diffusion, float(numpy.mean(flicker)))
    for node in nodes:
        log(f"dco isf at {node}: rms {math.sqrt(float(numpy.mean(cycle[node] ** 2))):.0f} s/C, "
            f"mean {mean_weights[node]:.0f} s/C")
    log(f"dco: {len(plan)} kicks, period {period * 1e12:.3f} ps")
    return {"band": band, "fine": fine, "frequency": 1 / period, "diffusion": diffusion,
            "flicker_corner_hz": corner, "period_jitter_s": period_jitter(diffusion, 1 / period),
            "white_dbc_1mhz": phase_noise_dbc(diffusion, F_OUT, 1e6),
            "div4_slope": found.get("div4_slope"), "div4_swing": found.get("div4_swing")}


# tdc rings and receiver: input-referred noise at the switching point, over the input's slope

CORE_INPUTS = {"vdd": "vdd", "vss": "0", "sst": "run", "fst": "run", "g": "0", "rb": "vdd"}


def core_ports(netlist_text):
    """tdc_core's ports: the inputs it knows (CORE_INPUTS: both start stages on `run`, arbiter
    window shut) and its outputs (a*, sc*, fc*); any other port fails."""
    ports, body = subcircuit(netlist_text, "tdc_core")
    unknown = [port for port in ports if port not in CORE_INPUTS and not re.fullmatch(r"a\d+|sc\d+|fc\d+", port)]
    if unknown:
        raise Failed(f"tdc_core has ports the noise budget does not know: {unknown}")
    nodes = {word for line in body for word in line.split()[1:] if "=" not in word}
    slow = sorted((node for node in nodes if re.fullmatch(r"s\d+", node)), key=lambda node: int(node[1:]))
    fast = sorted((node for node in nodes if re.fullmatch(r"f\d+", node)), key=lambda node: int(node[1:]))
    if len(slow) < 5 or len(fast) < 5:
        raise Failed("tdc_core: no slow (s0..) and fast (f0..) ring nodes")
    return ports, slow, fast


def ring_deck(context, ports, slow, fast):
    """tdc_core with both rings stopped (start stages off), each held at node 2 through 1 ohm:
    swept until node 3 equals it (stage 3's switching point), .noise at node 3 referred to the
    hold gives stage 3's input-referred noise. Then the holds are opened (1 Tohm), the rings
    started, and a transient gives the ring periods and node 2's edges."""
    vdd = context["vdd"]
    nodes = [CORE_INPUTS.get(port, f"o_{port}") for port in ports]
    path = lambda node: f"xcore.{node}"
    lines = ["* noise budget: tdc ring stages at their switching points", includes(context), "vdd vdd 0 {vdd}",
             "vrun run 0 dc 0", f"xcore {' '.join(nodes)} tdc_core"]
    for ring, chain in (("slow", slow), ("fast", fast)):
        lines += [f"vhold_{ring} hold_{ring} 0 dc {vdd / 2:.4f} ac 1", f"rhold_{ring} hold_{ring} {path(chain[2])} 1"]
    lines.append(".control")
    for ring, chain in (("slow", slow), ("fast", fast)):
        lines += [f"dc vhold_{ring} {0.35 * vdd:.4f} {0.65 * vdd:.4f} 0.01",
                  f"meas dc {ring}_switch when v({path(chain[3])})=v({path(chain[2])})",
                  f"alter vhold_{ring} dc = $&{ring}_switch", "destroy all",
                  f"noise v({path(chain[3])}) vhold_{ring} dec 4 {BAND_LOW:g} 1t",
                  f"wrdata ring_noise_{ring}.txt noise1.inoise_spectrum", "destroy all"]
    lines += ["alter rhold_slow = 1e12", "alter rhold_fast = 1e12", f"alter vrun dc = {vdd:.4f}",
              "tran 4p 6.5n 0 4p uic"]
    low, high = 0.2 * vdd, 0.8 * vdd
    for ring, chain in (("slow", slow), ("fast", fast)):
        tap = path(chain[2])
        # the start from zero leaves short first periods: everything is read after 1.5 ns, and
        # each 80% point after its own 20% point, so both belong to one edge
        lines += [f"meas tran {ring}_r20 when v({tap})={low:.4f} rise=1 td=1.5n",
                  f"meas tran {ring}_r80 when v({tap})={high:.4f} rise=1 td=$&{ring}_r20",
                  f"meas tran {ring}_f80 when v({tap})={high:.4f} fall=1 td=1.5n",
                  f"meas tran {ring}_f20 when v({tap})={low:.4f} fall=1 td=$&{ring}_f80",
                  f"meas tran {ring}_a when v({tap})={vdd / 2:.4f} rise=1 td=1.5n",
                  f"meas tran {ring}_b when v({tap})={vdd / 2:.4f} rise=3 td=1.5n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def switch_deck(context):
    """A bare refrx swept to find its switching point (its loads are capacitive)."""
    vdd = context["vdd"]
    return "\n".join([
        "* noise budget: receiver switching point", includes(context), "vdd vdd 0 {vdd}",
        "vsweep sweep_in 0 dc 0", "xsweep vdd 0 sweep_in sweep_out refrx",
        ".control", f"dc vsweep {0.3 * vdd:.4f} {0.7 * vdd:.4f} 0.002",
        f"meas dc ref_switch when v(sweep_out)={vdd / 2:.4f}", "print ref_switch", ".endc", ".end", ""])


def receiver_deck(context, switch):
    """refrx driven through 50 ohm at its switching point; .noise gives its input-referred noise
    at the source. The TDC's START capture is left off its output: at the receiver's switching
    point that latch's clock sits at mid-supply, and ngspice found no operating point for it at
    the fast corner in 10 minutes (doc/failures.md). The noise is referred to the input, where
    the first stage sets it; the load only narrows the second stage's bandwidth."""
    return "\n".join([
        "* noise budget: receiver at its switching point", includes(context),
        "vdd vdd 0 {vdd}", f"vref refsrc 0 dc {switch:.6f} ac 1", f"rref refsrc ref_in {REF_SOURCE_OHM}",
        "xrefrx vdd 0 ref_in ref_clk refrx", "xwref ref_clk 0 cparasitic C=8f",
        ".control", f"noise v(ref_clk) vref dec 4 {BAND_LOW:g} 100g",
        "wrdata receiver_noise.txt noise1.inoise_spectrum", ".endc", ".end", ""])


def edge(found, name, swing):
    """Slope (V/s) and 10-90% time of an edge from its 20% and 80% times."""
    t20, t80 = found.get(f"{name}20"), found.get(f"{name}80")
    if t20 is None or t80 is None:
        raise Failed(f"no edge {name}")
    if not abs(t80 - t20) > 0:
        raise Failed(f"edge {name} has no duration")
    slope = 0.6 * swing / abs(t80 - t20)
    return slope, 0.8 * swing / slope


def read_columns(path, columns=2):
    """Numbers of an ngspice wrdata file: one row a line; anything else fails."""
    rows = []
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else None
    if text is None:
        raise Failed(f"{path} is missing")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise Failed(f"{path}, line {number}: not numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise Failed(f"{path}, line {number}: {len(row)} columns, not {columns} finite ones")
        rows.append(row)
    if len(rows) < 2:
        raise Failed(f"{path} holds fewer than two rows")
    return numpy.array(rows)


def input_jitter(frequencies, densities, slope, transition):
    """Input-referred noise (V/sqrt(Hz), single-sided) integrated over the edge's own noise
    bandwidth, 0.55/t(10-90%), from BAND_LOW, over the input slope."""
    frequencies, densities = numpy.asarray(frequencies, dtype=float), numpy.asarray(densities, dtype=float)
    top = 0.55 / transition
    if frequencies.min() > BAND_LOW or frequencies.max() < top or not slope > 0:
        raise Failed("the input noise does not span the edge's bandwidth, or the edge has no slope")
    inside = (frequencies > BAND_LOW) & (frequencies < top)
    grid = numpy.concatenate([[BAND_LOW], frequencies[inside], [top]])
    power = numpy.interp(numpy.log(grid), numpy.log(frequencies), densities ** 2)
    return math.sqrt(band_integral(grid, power)) / slope


def worst(*sigmas):
    return max(sigmas)


def tdc_and_receiver(context, log=print):
    folder = pathlib.Path(context["folder"])
    vdd = context["vdd"]
    ports, slow, fast = core_ports(pathlib.Path(context["netlist"]).read_text())
    for old in list(folder.glob("ring_noise_*.txt")) + list(folder.glob("receiver_noise.txt")):
        old.unlink()
    found = values(ngspice(ring_deck(context, ports, slow, fast), folder, "ring_noise", 10))
    slow_a, slow_b, fast_a, fast_b = need(found, ["slow_a", "slow_b", "fast_a", "fast_b"], "ring_noise")
    # a ring's period is two laps: one rising and one falling edge at each stage
    t_slow, t_fast = (slow_b - slow_a) / 2, (fast_b - fast_a) / 2
    step = (t_slow / len(slow) - t_fast / len(fast)) / 2
    if not 2e-12 < step < 50e-12:
        raise Failed(f"ring_noise: a step of {step * 1e12:.2f} ps from the free-running rings")
    sigmas = {}
    for ring in ("slow", "fast"):
        noise = read_columns(folder / f"ring_noise_{ring}.txt")
        variances = []
        for direction in ("r", "f"):
            slope, transition = edge(found, f"{ring}_{direction}", vdd)
            variances.append(input_jitter(noise[:, 0], noise[:, 1], slope, transition) ** 2)
        sigmas[ring] = math.sqrt(sum(variances) / len(variances))
    # a conversion at the target runs both edges through this many stages, the start stage too
    count = round(TARGET_INTERVAL_S / step) + 1
    tdc = math.sqrt(count * (sigmas["slow"] ** 2 + sigmas["fast"] ** 2))
    (switch,) = need(values(ngspice(switch_deck(context), folder, "receiver_switch")), ["ref_switch"], "receiver_switch")
    ngspice(receiver_deck(context, switch), folder, "receiver_noise")
    noise = read_columns(folder / "receiver_noise.txt")
    receiver = input_jitter(noise[:, 0], noise[:, 1], vdd / REF_EDGE_S, 0.8 * REF_EDGE_S)
    log(f"tdc: step {step * 1e12:.2f} ps, stage jitter {sigmas['slow'] * 1e15:.1f} fs (slow), "
        f"{sigmas['fast'] * 1e15:.1f} fs (fast), {count} stages a conversion")
    return {"tdc_jitter_s": tdc, "receiver_jitter_s": receiver, "stage_jitter_s": worst(sigmas["slow"], sigmas["fast"]),
            "step_s": step}


# divider: cml2cmos at its balanced point

def cml2cmos_deck(context, nodes, slope, swing):
    """cml2cmos between sources that repeat div4's edges (its differential swing and slope, at the
    divide-by-32 rate); its inputs are AC coupled, so its DC point is the balanced one. .ac at
    1 GHz (inside its coupling's pass band) gives each internal node's gain, .noise each node's
    voltage noise, and a transient each node's slope where it crosses its balanced level."""
    ramp = swing / slope
    period = 4 / F_OUT
    half = period / 2
    lines = ["* noise budget: cml2cmos at its balanced point", includes(context),
             "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", "xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias", "vcm cm 0 {vcc-0.2}",
             f"vinp inp cm dc 0 ac 1 pulse({-swing / 2:.4f} {swing / 2:.4f} 0.3n {ramp:.4e} {ramp:.4e} "
             f"{half - ramp:.4e} {period:.4e})",
             f"vinn inn cm dc 0 pulse({swing / 2:.4f} {-swing / 2:.4f} 0.3n {ramp:.4e} {ramp:.4e} "
             f"{half - ramp:.4e} {period:.4e})",
             "xc2c vcc vdd 0 ibc2c inp inn out cml2cmos", "xwout out 0 cparasitic C=8f",
             ".control", "op"]
    path = {node: ("out" if node == "out" else f"xc2c.{node}") for node in nodes}
    # control variables outlive the plots that destroy all removes
    for node in nodes:
        lines += [f"let level = v({path[node]})", f"set level_{node} = $&level", f"echo \"level_{node} = $level_{node}\""]
    lines += ["destroy all", "ac lin 1 1g 1g"]
    lines += [f"print vm({path[node]})" for node in nodes]
    lines += ["destroy all"]
    for node in nodes:
        lines += [f"noise v({path[node]}) vinp dec 4 {BAND_LOW:g} 100g",
                  f"wrdata c2c_noise_{node}.txt noise1.onoise_spectrum", "destroy all"]
    lines += [f"tran 2p {0.3e-9 + 4 * period:.4e} 0 2p"]
    for node in nodes:
        # the first crossing after the first input edges, so it is an edge and not the start
        lines += [f"meas tran cross_{node} when v({path[node]})=$level_{node} cross=1 td=1n",
                  f"let before_{node} = cross_{node} - 2p", f"let after_{node} = cross_{node} + 2p",
                  f"meas tran va_{node} find v({path[node]}) at=$&before_{node}",
                  f"meas tran vb_{node} find v({path[node]}) at=$&after_{node}",
                  f"meas tran top_{node} max v({path[node]}) from=1n",
                  f"meas tran bottom_{node} min v({path[node]}) from=1n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def first_gain(gains, levels, vdd):
    """The first node that amplifies: of the nodes whose balanced level lies in the middle third of
    vdd (still linear there) and whose gain is 2 or more, the one of least gain. A later node's
    noise is amplified by its small-signal gain while its edge is limited by slewing, which
    would overstate the jitter (a factor of 5 at the fast corner)."""
    linear = {node: gain for node, gain in gains.items()
              if vdd / 3 <= levels.get(node, -1.0) <= 2 * vdd / 3 and gain >= 2}
    if not linear:
        raise Failed(f"c2c_noise: no node of cml2cmos amplifies in its linear range ({gains}, {levels})")
    return min(sorted(linear), key=lambda name: linear[name])


def cml2cmos_jitter(context, slope, swing):
    """Edge jitter of cml2cmos: the voltage noise of its first amplifying node that is still linear
    at the balanced point, over the edge's own bandwidth, divided by that node's slope where it
    crosses its balanced level."""
    if not slope or not swing or slope <= 0 or swing <= 0:
        raise Failed("the divider's input edge (div4's differential output) was not measured")
    ports, body = subcircuit(pathlib.Path(context["netlist"]).read_text(), "cml2cmos")
    drains = sorted({line.split()[1] for line in body if "sg13_lv" in line and line.split()[1] not in ports} | {"out"})
    folder = pathlib.Path(context["folder"])
    found = values(ngspice(cml2cmos_deck(context, drains, slope, swing), folder, "c2c_noise"))
    text = (folder / "c2c_noise.log").read_text()
    gains, levels = {}, {}
    for node in drains:
        match = re.search(rf"(?m)^vm\((?:xc2c\.)?{re.escape(node)}\)\s*=\s*(\S+)", text)
        if match:
            gains[node] = float(match.group(1))
        if f"level_{node}" in found:
            levels[node] = found[f"level_{node}"]
    node = first_gain(gains, levels, context["vdd"])
    before, after, top, bottom = need(found, [f"va_{node}", f"vb_{node}", f"top_{node}", f"bottom_{node}"], "c2c_noise")
    node_slope = abs(after - before) / 4e-12
    if not node_slope > 0 or not top > bottom:
        raise Failed(f"c2c_noise: node {node} does not switch")
    noise = read_columns(folder / f"c2c_noise_{node}.txt")
    return input_jitter(noise[:, 0], noise[:, 1], node_slope, 0.8 * (top - bottom) / node_slope), node, gains[node]


# the estimate and its table

KEYS = ("dco_white_dbc", "dco_flicker_corner_hz", "tdc_jitter_ps", "receiver_jitter_ps", "divider_jitter_ps",
        "reference_jitter_ps")


def measure(context, log=print):
    """Every figure of the budget at the context's corner, with the details behind them."""
    folder = pathlib.Path(context["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    dco = dco_noise(context, log)
    rings = tdc_and_receiver(context, log)
    c2c, node, gain = cml2cmos_jitter(context, dco["div4_slope"], dco["div4_swing"])
    log(f"divider: cml2cmos {c2c * 1e15:.1f} fs at node {node} (gain {gain:.1f}); div4 and div678 as "
        f"{UNSIMULATED_STAGES} ring stages of {rings['stage_jitter_s'] * 1e15:.1f} fs")
    divider = math.sqrt(c2c ** 2 + UNSIMULATED_STAGES * rings["stage_jitter_s"] ** 2)
    figures = {"dco_white_dbc": dco["white_dbc_1mhz"], "dco_flicker_corner_hz": dco["flicker_corner_hz"],
               "tdc_jitter_ps": rings["tdc_jitter_s"] * 1e12, "receiver_jitter_ps": rings["receiver_jitter_s"] * 1e12,
               "divider_jitter_ps": divider * 1e12, "reference_jitter_ps": reference_per_edge() * 1e12}
    details = {"dco_period_jitter_fs": dco["period_jitter_s"] * 1e15, "dco_frequency_ghz": dco["frequency"] / 1e9,
               "dco_band": dco["band"], "dco_fine": dco["fine"], "tdc_step_ps": rings["step_s"] * 1e12,
               "tdc_stage_jitter_fs": rings["stage_jitter_s"] * 1e15, "cml2cmos_jitter_fs": c2c * 1e15}
    return figures, details


def estimate(context):
    """The six device-noise estimates of doc/model.md (Noise budget) at the context's corner."""
    figures, _ = measure(context, log=lambda text: None)
    bad = [key for key in KEYS if not math.isfinite(figures.get(key, math.nan))]
    if bad:
        raise Failed(f"no finite estimate for {', '.join(bad)}")
    return {key: float(figures[key]) for key in KEYS}


def diffusion_of(white_dbc, carrier=F_OUT, offset=1e6):
    """D from L(offset) of white FM (inverse of phase_noise_dbc)."""
    return 10 ** (white_dbc / 10) * (2 * math.pi * offset) ** 2 / (2 * math.pi * carrier) ** 2


def table(figures, details=None, deterministic_ps=None):
    """The budget by source, each line marked as an estimate; the deterministic part apart."""
    details = details or {}
    diffusion = diffusion_of(figures["dco_white_dbc"])
    closed = loop_jitter({"dco_diffusion": diffusion, **figures})
    rows = [
        ("DCO thermal (white FM)",
         f"L(1 MHz) {figures['dco_white_dbc']:.1f} dBc/Hz, period jitter {period_jitter(diffusion, F_OUT) * 1e15:.1f} fs",
         closed["dco_white"]),
        ("DCO flicker (flicker FM)", f"1/f^3 corner {figures['dco_flicker_corner_hz'] / 1e3:.1f} kHz", closed["dco_flicker"]),
        ("TDC thermal", f"{figures['tdc_jitter_ps'] * 1e3:.1f} fs a conversion", closed["tdc"]),
        ("receiver thermal", f"{figures['receiver_jitter_ps'] * 1e3:.1f} fs a REF edge", closed["receiver"]),
        ("divider thermal", f"{figures['divider_jitter_ps'] * 1e3:.1f} fs a DIV edge", closed["divider"]),
        ("reference (stated, crystal-grade)", f"{figures['reference_jitter_ps'] * 1e3:.1f} fs an edge", closed["reference"]),
    ]
    lines = [f"{'source':36s} {'device figure':52s} {'10 kHz-50 MHz at 3.2 GHz':>26s}"]
    for name, figure, jitter in rows:
        lines.append(f"{name:36s} {figure:52s} {jitter * 1e12:10.3f} ps rms  estimate")
    total = math.sqrt(sum(jitter ** 2 for _, _, jitter in rows))
    lines.append(f"{'random total (rss)':36s} {'':52s} {total * 1e12:10.3f} ps rms  estimate")
    if deterministic_ps is None:
        lines.append("deterministic part: not given (the loop model's noiseless run gives it)")
    else:
        lines.append(f"deterministic part (the loop model's noiseless run, not an estimate): {deterministic_ps:.3f} ps rms")
    lines.append("every random figure is an estimate from simulated sensitivities and device noise; "
                 f"the loop is taken linear at its 2 MHz setting (alpha {ALPHA}, rho {RHO})")
    return "\n".join(lines), total


def context_from_environment():
    context = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "dir", "corner")}
    for name in ("vdd", "vcc", "temp"):
        context[name] = os.environ.get(f"SIGNOFF_{name.upper()}")
    missing = [name for name, value in context.items() if not value]
    if missing:
        raise Failed("run by signoff: SIGNOFF_" + ", SIGNOFF_".join(name.upper() for name in missing) + " unset")
    for name in ("vdd", "vcc", "temp"):
        context[name] = float(context[name])
    context["folder"] = pathlib.Path(context["dir"]) / "noise_budget"
    return context


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--deterministic-ps", type=float, help="the loop model's noiseless jitter, printed apart")
    args = parser.parse_args(argv)
    try:
        context = context_from_environment()
        figures, details = measure(context)
        text, total = table(figures, details, args.deterministic_ps)
        print(text)
        for key in KEYS:
            print(f"{key} = {figures[key]:.6g}")
        for key, value in details.items():
            print(f"{key} = {value:.6g}")
        print(f"random_total_ps = {total * 1e12:.6g}")
    except (Failed, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
