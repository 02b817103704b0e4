#!/usr/bin/env python3
"""The logic's self-checking bench: firmlock_logic in Icarus, closed around the loop model's DCO,
divider and TDC (model/) with representative typical parameters of its own, case by case.

signoff runs it as the command bench `logic` (no corners). It prints a line for each case and the
figures failures (failed cases that are not listed misses), cases_passed and reset_unknown (output
bits neither 0 nor 1 in any half period of any run, reset included). It exits non-zero when a
simulation cannot be built or run, or its log cannot be read.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "logic_case_"
SOURCES = ["tb/logic_bench.sv", "model/dco_model.sv", "model/divider_model.sv", "model/tdc_model.sv"]
RUN_MINUTES = 10
# simulations at once; band_move, a quarter of the whole, starts first
WORKERS = 3

# the model's parameters, typical corner: the DCO's span at 27 C is the dco bench's (1.823 to
# 4.352 GHz), bent as a ring's curve is, moving -460 ppm/C so that the 165 C ramp crosses about
# one band; the TDC step 12.96 ps at -40 C and 13.37 ps at 125 C, 13.10 ps at 27 C, as the rings
# give them at tt; the divider's delay 0.9 to 1.1 ns
F_BOTTOM = 1.823e9
F_TOP = 4.352e9
BOW = 0.15
TEMPCO = -460e-6
CELLS = 10
CELL_LSB = 128.0
N_TOP = CELLS * CELL_LSB + 127.0
COLD_C, HOT_C, ROOM_C = -40.0, 125.0, 27.0
STEP_COLD_PS, STEP_HOT_PS, STEP_ROOM_PS = 12.96, 13.37, 13.10
FAST_RING_NS = 0.672
F_REF = 100e6
MODULUS = {0: 24, 1: 28, 2: 32}

# limits the cases hold, the specification's where it has one
LOCK_US = 50.0
GAIN_PCT = 3.0
NEEDED_LSB = 0.3
STEP_PCT = 1.0
RAMP_PS = 50.0


class Failed(Exception):
    pass


# model parameters

def dco_frequency(n, celsius, shift_hz=0.0):
    """DCO frequency at a current of n sub-DAC LSBs."""
    slope = (F_TOP - F_BOTTOM) / (N_TOP * (1.0 - BOW))
    room = F_BOTTOM + slope * n * (1.0 - BOW * n / N_TOP) + shift_hz
    return room * (1.0 + TEMPCO * (celsius - ROOM_C))


def dco_slope(n, celsius, shift_hz=0.0):
    return dco_frequency(n + 0.5, celsius, shift_hz) - dco_frequency(n - 0.5, celsius, shift_hz)


def needed_current(f_out, celsius, shift_hz=0.0):
    """The current (LSB) at which the DCO gives f_out, by bisection."""
    low, high = 0.0, N_TOP
    if not dco_frequency(low, celsius, shift_hz) <= f_out <= dco_frequency(high, celsius, shift_hz):
        return None
    for _ in range(60):
        middle = (low + high) / 2.0
        if dco_frequency(middle, celsius, shift_hz) < f_out:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def needed_code(current, band, weights):
    """The fine code that gives a current in a band: cells below it, then the band's own cell
    as the code's MSB."""
    rest = current - sum(weights[:band])
    return 128.0 + rest - weights[band] if rest >= weights[band] else rest


def step_ps(celsius):
    ring = STEP_COLD_PS + (STEP_HOT_PS - STEP_COLD_PS) * (celsius - COLD_C) / (HOT_C - COLD_C)
    room = STEP_COLD_PS + (STEP_HOT_PS - STEP_COLD_PS) * (ROOM_C - COLD_C) / (HOT_C - COLD_C)
    return STEP_ROOM_PS * ring / room


def loop_gain(current, f_out, celsius, shift_hz=0.0, step=None):
    """G = T_ref K_DCO / (f_out step), with K_DCO the curve's slope at the current."""
    return dco_slope(current, celsius, shift_hz) / F_REF / (f_out * (step or step_ps(celsius)) * 1e-12)


def write_dco(path, weights, shift_hz=0.0):
    """The DCO model's parameter file: the cells' weights (the same at both temperature ends)
    and the curve at each end."""
    rows, spacing = 129, 11.0
    lines = [f"temperatures {COLD_C:g} {HOT_C:g}", "weights_cold " + " ".join(f"{w:.4f}" for w in weights),
             "weights_hot " + " ".join(f"{w:.4f}" for w in weights),
             f"points {rows} 0 {spacing:g}"]
    for index in range(rows):
        n = index * spacing
        lines.append(f"{dco_frequency(n, COLD_C, shift_hz):.2f} {dco_frequency(n, HOT_C, shift_hz):.2f}")
    path.write_text("\n".join(lines) + "\n")


def write_tdc(path, fast_ns=FAST_RING_NS, room_step_ps=STEP_ROOM_PS, inl=None):
    cold = STEP_COLD_PS * room_step_ps / STEP_ROOM_PS
    hot = STEP_HOT_PS * room_step_ps / STEP_ROOM_PS
    codes = inl or [0] * 4
    lines = [f"temperatures {COLD_C:g} {HOT_C:g}",
             f"rings {fast_ns + 14 * cold / 1000:.6f} {fast_ns:.6f} {fast_ns + 14 * hot / 1000:.6f} {fast_ns:.6f}",
             f"sweep {ROOM_C:g} {room_step_ps:.4f} 0", "done 0.6 0.07 0.6 1", f"inl {len(codes)}",
             " ".join(str(c) for c in codes)]
    path.write_text("\n".join(lines) + "\n")


def write_divider(path):
    path.write_text(f"delay {COLD_C:g} {HOT_C:g} 0.9 1.1\n")


# a mild INL of the TDC, a code up or down at two places of each 14-event lap
TDC_INL = [1 if code % 14 in (4, 5) else -1 if code % 14 in (11, 12) else 0 for code in range(128)]


# logs

def parse_log(text):
    """P lines (a dict a REF edge), reads and writes (edge, address, data, error), and the
    unknown output bits. A line that does not parse is an error."""
    periods, reads, writes, unknown = [], [], [], 0
    names = ["edge", "lock", "lol", "cal_fail", "state", "band", "integrator", "fine", "code",
             "saturated", "closed", "gear", "hold", "u", "s"]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "P" and len(fields) == 20:
                record = {name: int(value) for name, value in zip(names, fields[1:16])}
                record["current"] = float(fields[16])
                record["interval"] = float(fields[17])
                record["tdc"] = int(fields[18])
                record["temperature"] = float(fields[19])
                periods.append(record)
            elif fields[0] in ("A", "W") and len(fields) == 5:
                entry = (int(fields[1]), int(fields[2], 16), int(fields[3], 16), int(fields[4]))
                (reads if fields[0] == "A" else writes).append(entry)
            elif fields[0] == "X" and len(fields) == 3:
                unknown += int(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise Failed(f"log line {number} does not parse: {line!r}") from None
    if not periods:
        raise Failed("log has no periods")
    return {"periods": periods, "reads": reads, "writes": writes, "unknown": unknown}


def first(periods, key, value=1, start=0):
    """Edge of the first period from `start` whose field equals value, or None."""
    for record in periods:
        if record["edge"] >= start and record[key] == value:
            return record["edge"]
    return None


def read_value(log, address, after=0):
    """The last read of an address at or after an edge."""
    found = [data for edge, where, data, _ in log["reads"] if where == address and edge >= after]
    if not found:
        raise Failed(f"no read of {address:02x} after edge {after}")
    return found[-1]


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def lock_time_us(log, from_edge):
    edge = first(log["periods"], "lock", 1, from_edge)
    return None if edge is None else (edge - from_edge) * 10.0 / 1000.0


def largest_deviation_ps(periods, start, stop, reference):
    deviations = [abs(record["interval"] - reference) for record in periods
                  if start <= record["edge"] < stop and record["interval"] < 99999.0]
    return max(deviations) if deviations else None


def mean_interval_ps(periods, start, stop):
    values = [record["interval"] for record in periods
              if start <= record["edge"] < stop and record["interval"] < 99999.0]
    if not values:
        raise Failed(f"no divider edge between edges {start} and {stop}")
    return sum(values) / len(values)


def first_difference(one, other, start):
    """The first edge from `start` at which two runs drive different DCO codes, or None."""
    codes = {record["edge"]: (record["u"], record["s"]) for record in other["periods"]}
    for record in one["periods"]:
        if record["edge"] >= start and codes.get(record["edge"]) != (record["u"], record["s"]):
            return record["edge"]
    return None


def held_code(log):
    """The integrator (fine LSB) when the loop opens to measure G: the first open period of
    state 5."""
    for record in log["periods"]:
        if record["state"] == 5 and not record["closed"]:
            return record["integrator"] / 65536.0, record["band"]
    return None, None


# cases: a schedule (with model files), and a judgement of its log

REGISTERS = {0x00: 0x0000012E, 0x04: 0x00000100, 0x08: 0x00000004, 0x0C: 0x00800000, 0x10: 0x00001333,
             0x14: 0x0000002A, 0x18: 0x0000000E, 0x1C: 0x00000000, 0x20: 0x00000004, 0x24: 0x80800000,
             0x28: 0x00001333, 0x2C: 0x00000000, 0x30: 0x00000000, 0x34: 0x00FF0E2A, 0x38: 0x01500035,
             0x3C: 0x00000000, 0x40: 0x00000000}
WRITABLE = {0x08: 0x8000000F, 0x0C: 0x80FFFFFF, 0x10: 0x8000FFFF, 0x14: 0x800000FF, 0x18: 0x8000001F,
            0x1C: 0x80000001}
MANUAL = 0x00000122


def reads_of(edge, addresses):
    return [f"read {edge + 3 * index} {address:02x}" for index, address in enumerate(addresses)]


def calibration_reads(edge):
    return reads_of(edge, [0x04, 0x20, 0x28, 0x2C, 0x30, 0x34, 0x3C, 0x40])


def judge_lock(log, rate, from_edge, weights=None, shift_hz=0.0):
    f_out = MODULUS[rate] * F_REF
    problems = []
    lock_us = lock_time_us(log, from_edge)
    if lock_us is None or lock_us > LOCK_US:
        problems.append(f"lock {lock_us} us")
    if any(record["lol"] for record in log["periods"]):
        problems.append("lol set")
    last = log["periods"][-1]["edge"] - 400
    gain = read_value(log, 0x28, last) / 16384.0
    step = (read_value(log, 0x2C, last) & 0xFFFF) / 256.0
    offset = signed16(read_value(log, 0x3C, last) >> 16) / 256.0
    held, band = held_code(log)
    weights = weights or [CELL_LSB] * CELLS
    current = needed_current(f_out, ROOM_C, shift_hz)
    true_gain = loop_gain(current, f_out, ROOM_C, shift_hz)
    if abs(gain / true_gain - 1.0) * 100.0 > GAIN_PCT:
        problems.append(f"G {gain:.4f} against {true_gain:.4f}")
    if abs(step / step_ps(ROOM_C) - 1.0) * 100.0 > STEP_PCT:
        problems.append(f"step {step:.3f} ps")
    needed = needed_code(current, band, weights) if held is not None else None
    if needed is None or abs(held - offset - needed) > NEEDED_LSB:
        problems.append(f"held code less its offset {held} - {offset} against {needed}")
    detail = (f"lock {lock_us} us, G {gain:.4f} ({100 * (gain / true_gain - 1):+.2f}%), step {step:.3f} ps, "
              f"needed code {needed:.3f} found {held - offset:.3f}" if needed is not None and held is not None
              else f"lock {lock_us} us")
    return not problems, detail + ("; " + ", ".join(problems) if problems else "")


def judge_relock(log, write_edge):
    relock = lock_time_us(log, write_edge + 3)
    lost = any(record["lol"] for record in log["periods"])
    dropped = first(log["periods"], "lock", 0, write_edge + 1)
    ok = relock is not None and relock <= LOCK_US and not lost and dropped is not None and dropped < write_edge + 8
    return ok, f"re-lock {relock} us after the rate write, lock dropped at {dropped}, lol {int(lost)}"


def judge_failure(log, cause):
    status = read_value(log, 0x04, log["periods"][-1]["edge"] - 100)
    locked = any(record["lock"] for record in log["periods"])
    last = log["periods"][-1]
    ok = (status >> 12) & 0xF == cause and status & 4 and last["cal_fail"] and not locked and not last["closed"]
    return ok, f"cause {(status >> 12) & 0xF} (expected {cause}), cal_fail {last['cal_fail']}, ever locked {int(locked)}"


def judge_latency(plain, stepped, step_edge):
    moved = first_difference(stepped, plain, step_edge - 20)
    codes = {record["edge"]: record["code"] for record in plain["periods"]}
    sampled = next((record["edge"] for record in stepped["periods"]
                    if record["edge"] >= step_edge - 20 and codes.get(record["edge"]) != record["code"]), None)
    ok = sampled == step_edge + 1 and moved == step_edge + 2
    return ok, f"REF stepped at edge {step_edge}: result sampled at {sampled}, DCO code moved at {moved}"


def judge_band_move(log, start, stop, residual):
    periods = log["periods"]
    reference = mean_interval_ps(periods, start - 1000, start)
    largest = largest_deviation_ps(periods, start, stop, reference)
    bands = [record["band"] for record in periods if start <= record["edge"] < stop]
    moves = sum(1 for one, two in zip(bands, bands[1:]) if one != two)
    fines = [record["fine"] for record in periods if start <= record["edge"] < stop]
    switched = any(one < 128 <= two or two < 128 <= one for one, two in zip(fines, fines[1:]))
    lost = any(record["lol"] for record in periods if record["edge"] >= start)
    measured = signed16(read_value(log, 0x3C, start - 300) & 0xFFFF) / 256.0
    ok = (largest is not None and largest < RAMP_PS and moves >= 1 and switched and not lost
          and abs(measured - residual) < NEEDED_LSB)
    error = "none measured" if largest is None else f"{largest:.1f} ps"
    return ok, (f"{moves} band moves, MSB switch crossed {int(switched)}, largest phase error {error}, "
                f"residual measured {measured:.3f} LSB (planted {residual:g}), lol {int(lost)}")


def judge_loss(log, event_edge, within, relock_us):
    periods = log["periods"]
    lol_edge = first(periods, "lol", 1, event_edge)
    relock = first(periods, "lock", 1, lol_edge or event_edge)
    ok = (lol_edge is not None and lol_edge - event_edge <= within and relock is not None
          and (relock - event_edge) * 0.01 <= relock_us and not periods[-1]["cal_fail"])
    again = "never" if relock is None else f"{(relock - event_edge) * 0.01:.2f} us after it"
    return ok, f"lol {None if lol_edge is None else lol_edge - event_edge} periods after the event, lock again {again}"


def judge_gear(log):
    periods = log["periods"]
    changes = [index for index in range(1, len(periods))
               if periods[index]["gear"] != periods[index - 1]["gear"] and periods[index]["closed"]]
    if not changes:
        return False, "no gear change"
    index = changes[0]
    before = periods[index - 1]
    window = [record["interval"] for record in periods[index:index + 16] if record["interval"] < 99999.0]
    spread = max(window) - min(window) if window else 99999.0
    target = (read_value(log, 0x34) & 0xFF)
    ok = (len(changes) == 1 and periods[index]["gear"] == 1 and abs(before["code"] - target) <= 2
          and not before["saturated"] and spread < 2 * 2 * STEP_ROOM_PS)
    return ok, (f"{len(changes)} gear change, to tracking at edge {periods[index]['edge']}, result there "
                f"{before['code']} against target {target}, interval spread {spread:.1f} ps in the 16 periods after it")


def judge_registers(log):
    problems = []
    resets = {address: data for edge, address, data, _ in log["reads"] if edge < 150}
    for address, value in REGISTERS.items():
        if resets.get(address) != value:
            problems.append(f"{address:02x} reads {resets.get(address)} at reset, not {value:08x}")
    patterns = {}
    for edge, address, data, error in log["reads"]:
        if edge >= 150:
            patterns.setdefault(address, []).append((data, error))
    for address, mask in WRITABLE.items():
        expected = [(0xFFFFFFFF & mask, 0), (0, 0), (0x5A5A5A5A & mask, 0)]
        if patterns.get(address) != expected:
            problems.append(f"{address:02x} reads {patterns.get(address)} after writes, not {expected}")
    if patterns.get(0x44) != [(0, 1)]:
        problems.append(f"read of the unmapped 44 gives {patterns.get(0x44)}, not an error")
    errors = {address: error for _, address, _, error in log["writes"]}
    if errors.pop(0x20, None) != 1:
        problems.append("write to the read-only BAND not refused")
    if any(errors.values()):
        problems.append(f"writes refused: {sorted(address for address, error in errors.items() if error)}")
    return not problems, "; ".join(problems) or f"{len(REGISTERS)} reset values, {len(WRITABLE)} writable registers, errors"


def judge_overrides(log, close_edge, preset):
    lock_us = lock_time_us(log, close_edge)
    states = {record["state"] for record in log["periods"] if record["edge"] > 60}
    band = read_value(log, 0x20, close_edge)
    gain = read_value(log, 0x28, close_edge)
    tdc = read_value(log, 0x34, close_edge)
    ok = (lock_us is not None and lock_us < 20.0 and states == {0} and band == preset["band"]
          and gain == preset["gain"] and tdc & 0xFF == preset["target"] and (tdc >> 8) & 0x1F == preset["lap"])
    return ok, f"lock {lock_us} us after the close, states {sorted(states)}, band {band}, G {gain}, tdc {tdc:08x}"


def judge_reset(log, reset_edge):
    after = [record for record in log["periods"] if reset_edge < record["edge"] <= reset_edge + 3]
    codes = all(record["u"] == 0b11111 and record["s"] == 0 and not record["lock"] for record in after)
    relock = first(log["periods"], "lock", 1, reset_edge + 3)
    ok = log["unknown"] == 0 and codes and relock is not None
    return ok, f"{log['unknown']} unknown output bits, reset codes after the reset {int(codes)}, lock again at {relock}"


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.program = folder / "logic_bench.vvp"
        self.logs = {}

    def build(self):
        sources = [str(ROOT / name) for name in SOURCES] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        for name in sources:
            if not pathlib.Path(name).is_file():
                raise Failed(f"missing source {name}")
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), "-s", "logic_bench"] + sources,
                              capture_output=True, text=True)
        (self.folder / "build.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise Failed(f"iverilog failed: {done.stdout + done.stderr}")

    def run(self, name, lines, weights=None, shift_hz=0.0, tdc=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        write_dco(folder / "dco.txt", weights or [CELL_LSB] * CELLS, shift_hz)
        write_tdc(folder / "tdc.txt", **(tdc or {"inl": TDC_INL}))
        write_divider(folder / "divider.txt")
        # accesses run in turn, so they go in the order of their edges
        accesses = sorted((line for line in lines if line.split()[0] in ("read", "write")),
                          key=lambda line: int(line.split()[1]))
        others = [line for line in lines if line.split()[0] not in ("read", "write")]
        (folder / "schedule.txt").write_text("\n".join(others + accesses) + "\n")
        arguments = ["vvp", "-n", str(self.program), f"+dco={folder / 'dco.txt'}", f"+tdc={folder / 'tdc.txt'}",
                     f"+divider={folder / 'divider.txt'}", f"+schedule={folder / 'schedule.txt'}",
                     f"+log={folder / 'log.txt'}"]
        try:
            done = subprocess.run(arguments, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise Failed(f"{name}: vvp ran past {RUN_MINUTES} minutes") from None
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "$finish called" not in done.stdout:
            raise Failed(f"{name}: the simulation failed, see {folder / 'run.log'}")
        log = parse_log((folder / "log.txt").read_text())
        self.logs[name] = log
        return log


def shift_to(current, f_out, celsius):
    """The frequency shift of the DCO curve that makes f_out need a given current at a
    temperature."""
    return f_out / (1.0 + TEMPCO * (celsius - ROOM_C)) - dco_frequency(current, ROOM_C)


def placed_current(f_out, celsius, code, cell=CELL_LSB):
    """A current near the one that f_out needs, placed at a given fine code of its band."""
    current = needed_current(f_out, celsius)
    return cell * math.floor((current - code) / cell + 0.5) + code


RATE_WRITES = {0: 0x010E, 1: 0x011E, 2: 0x012E}


def case_lock(bench, rate):
    """Lock from reset, the rate written in the bias wait; at 3.2 GHz also the gear change."""
    lines = ["periods 6000", "release 2", f"env 0 0 {ROOM_C:g}", f"write 10 00 {RATE_WRITES[rate]:08x}"]
    log = bench.run(f"lock_{MODULUS[rate]}", lines + calibration_reads(5800))
    results = [(f"lock_{MODULUS[rate]}",) + judge_lock(log, rate, 2)]
    if rate == 2:
        results.append(("gear",) + judge_gear(log))
    return results


def case_relock(bench):
    lines = ["periods 9000", "release 2", f"env 0 0 {ROOM_C:g}", "write 3500 00 0000010e"]
    return [("relock",) + judge_relock(bench.run("relock", lines + calibration_reads(8700)), 3500)]


def case_cal_fail(bench):
    """Calibration that cannot succeed: 2.4 GHz under every band; no divided clock."""
    lines = ["periods 4000", "release 2", f"env 0 0 {ROOM_C:g}", "write 10 00 0000010e"] + calibration_reads(3900)
    results = [("cal_fail_range",) + judge_failure(bench.run("cal_fail_range", lines, shift_hz=1.0e9), 3)]
    lines = ["periods 4000", "release 2", f"env 0 0 {ROOM_C:g}", "div 0 0"] + calibration_reads(3900)
    results.append(("cal_fail_div",) + judge_failure(bench.run("cal_fail_div", lines), 2))
    return results


def case_latency(bench):
    """The same run with and without a 100 ps REF step in lock, the step re-measurement off so
    no window falls on it."""
    common = ["periods 4100", "release 2", f"env 0 0 {ROOM_C:g}", "write 3500 00 00000126"]
    plain = bench.run("latency_plain", common)
    stepped = bench.run("latency_stepped", common + ["env 4000 100 27"])
    return [("latency",) + judge_latency(plain, stepped, 4000)]


def case_gain(bench):
    """G at a needed code that is whole, and one that is half."""
    results = []
    f_out = MODULUS[2] * F_REF
    for name, fraction in (("gain_whole", 0.0), ("gain_half", 0.5)):
        shift = shift_to(placed_current(f_out, ROOM_C, 150.0 + fraction), f_out, ROOM_C)
        lines = ["periods 6000", "release 2", f"env 0 0 {ROOM_C:g}"] + calibration_reads(5800)
        results.append((name,) + judge_lock(bench.run(name, lines, shift_hz=shift), 2, 2, shift_hz=shift))
    return results


def case_band_move(bench):
    """A residual of -1 LSB planted at the MSB switch: the cells are one LSB short, and the
    temperature climbs from -40 C at four times the specification's ramp, so the needed code
    rises through 128 and past 223."""
    weights = [CELL_LSB - 1.0] * CELLS
    f_out = MODULUS[2] * F_REF
    shift = shift_to(placed_current(f_out, COLD_C, 110.0, CELL_LSB - 1.0), f_out, COLD_C)
    lines = ["periods 58000", "release 2", f"env 0 0 {COLD_C:g}", "ramp 6000 56000 -40 125"] + calibration_reads(5700)
    log = bench.run("band_move", lines, weights=weights, shift_hz=shift)
    return [("band_move",) + judge_band_move(log, 6000, 56000, -1.0)]


def case_div_lost(bench):
    """The divided clock lost for 60 periods in lock."""
    lines = ["periods 14000", "release 2", f"env 0 0 {ROOM_C:g}", "div 4000 0", "div 4060 1"]
    return [("div_lost",) + judge_loss(bench.run("div_lost", lines), 4000, 20, 80.0)]


def case_rings(bench):
    """The rings at 2.5 GHz in calibration: the fast one counted whole, the step right."""
    tdc = {"fast_ns": 0.400, "room_step_ps": 9.5, "inl": TDC_INL}
    lines = ["periods 6000", "release 2", f"env 0 0 {ROOM_C:g}"] + calibration_reads(5800)
    lines += [f"read {edge} 40" for edge in range(400, 1400, 20)]
    log = bench.run("rings_2g5", lines, tdc=tdc)
    counts = max((data >> 16) & 0x1FFF for edge, address, data, _ in log["reads"] if address == 0x40 and edge < 1400)
    step = (read_value(log, 0x2C, 5700) & 0xFFFF) / 256.0
    lock_us = lock_time_us(log, 2)
    ok = 6399 <= counts <= 6401 and abs(step / 9.5 - 1.0) * 100 <= STEP_PCT and lock_us is not None and lock_us <= LOCK_US
    return [("rings_2g5", ok, f"fast ring counted {counts} in 256 periods, step {step:.3f} ps, lock {lock_us} us")]


def case_phase_jump(bench):
    """Loss of lock and recovery after the reference jumps by 3 ns."""
    lines = ["periods 9000", "release 2", f"env 0 0 {ROOM_C:g}", f"env 4000 3000 {ROOM_C:g}"]
    return [("phase_jump",) + judge_loss(bench.run("phase_jump", lines), 4000, 20, 30.0)]


def case_registers(bench):
    """Reset values of every register, then ones, zeros and a pattern in each writable one with
    the sequencer off, an unmapped read and a write to a read-only register."""
    lines = ["periods 400", "release 2", f"env 0 0 {ROOM_C:g}"] + reads_of(20, sorted(REGISTERS))
    lines += [f"write 90 00 {MANUAL:08x}"]
    edge = 150
    for address, mask in WRITABLE.items():
        for pattern in (0xFFFFFFFF, 0, 0x5A5A5A5A):
            lines += [f"write {edge} {address:02x} {pattern & mask:08x}", f"read {edge + 3} {address:02x}"]
            edge += 6
    lines += [f"read {edge} 44", f"write {edge + 3} 20 ffffffff"]
    return [("registers",) + judge_registers(bench.run("registers", lines))]


def case_overrides(bench):
    """Presets written as the transistor loop bench writes them, with the sequencer off."""
    f_out = MODULUS[2] * F_REF
    current = needed_current(f_out, ROOM_C)
    band = int(current // CELL_LSB) - 1
    fine = current - band * CELL_LSB
    preset = {"band": band, "gain": round(loop_gain(current, f_out, ROOM_C) * 16384),
              "target": round(500.0 / STEP_ROOM_PS), "lap": math.ceil(1100.0 / (7 * STEP_ROOM_PS))}
    start = round((fine - 2.0) * 65536)
    lines = ["periods 3000", "release 2", f"env 0 0 {ROOM_C:g}", f"write 5 00 {MANUAL:08x}",
             f"write 8 08 {0x80000000 | preset['band']:08x}", f"write 11 0c {0x80000000 | start:08x}",
             f"write 14 10 {0x80000000 | preset['gain']:08x}", f"write 17 14 {0x80000000 | preset['target']:08x}",
             f"write 20 18 {0x80000000 | preset['lap']:08x}", "write 23 1c 80000000", "write 26 00 00000123",
             f"write 200 0c {start:08x}"] + reads_of(2800, [0x20, 0x28, 0x34])
    return [("overrides",) + judge_overrides(bench.run("overrides", lines), 203, preset)]


def case_reset(bench):
    """An asynchronous reset in lock, mid-period."""
    lines = ["periods 6500", "release 2", f"env 0 0 {ROOM_C:g}", "reset 3000 3003"]
    return [("reset",) + judge_reset(bench.run("reset", lines), 3000)]


CASES = [
    (("lock_24",), lambda bench: case_lock(bench, 0)),
    (("lock_28",), lambda bench: case_lock(bench, 1)),
    (("lock_32", "gear"), lambda bench: case_lock(bench, 2)),
    (("relock",), case_relock),
    (("cal_fail_range", "cal_fail_div"), case_cal_fail),
    (("latency",), case_latency),
    (("gain_whole", "gain_half"), case_gain),
    (("band_move",), case_band_move),
    (("div_lost",), case_div_lost),
    (("rings_2g5",), case_rings),
    (("phase_jump",), case_phase_jump),
    (("registers",), case_registers),
    (("overrides",), case_overrides),
    (("reset",), case_reset),
]


def cases(bench, only=None):
    """Each case runs and is judged on its own log; yields (name, passed, detail) in the order
    of CASES, whatever order the runs end in."""
    chosen = [(names, run) for names, run in CASES if not only or set(names) & set(only)]
    longest_first = sorted(range(len(chosen)), key=lambda index: "band_move" not in chosen[index][0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {index: pool.submit(chosen[index][1], bench) for index in longest_first}
        try:
            for index in range(len(chosen)):
                yield from futures[index].result()
        finally:
            for future in futures.values():
                future.cancel()


def known_misses(path):
    """Listed misses: the rows of the pending list named logic_case_NAME, with their reasons."""
    misses = {}
    if not path.is_file():
        raise Failed(f"missing {path}")
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith(MISS_PREFIX):
            misses[key[len(MISS_PREFIX):]] = reason.strip()
    return misses


def case_line(name, ok, detail, misses):
    if ok:
        return f"case {name}: pass ({detail})" + (" - listed as a miss, passes now" if name in misses else "")
    if name in misses:
        return f"case {name}: FAIL, listed miss: {misses[name]} ({detail})"
    return f"case {name}: FAIL ({detail})"


def verdict(results, misses, unknown, everything=True):
    """Lines to print, and the figures. A listed miss that names no case counts as a failure
    when every case ran."""
    lines, failures, passed = [], 0, 0
    for name, ok, detail in results:
        passed += bool(ok)
        failures += not ok and name not in misses
        lines.append(case_line(name, ok, detail, misses))
    names = {name for name, _, _ in results}
    for name in sorted(set(misses) - names if everything else ()):
        lines.append(f"listed miss {name} names no case")
        failures += 1
    lines += [f"failures = {failures}", f"cases_passed = {passed}", f"reset_unknown = {unknown}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--only", nargs="*", help="run these cases alone (while designing)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        misses = known_misses(PENDING)
        bench = Bench(folder)
        bench.build()
        results = []
        for result in cases(bench, arguments.only):
            results.append(result)
            print(case_line(*result, misses), flush=True)
        unknown = sum(log["unknown"] for log in bench.logs.values())
    except Failed as problem:
        print(f"logic bench failed: {problem}")
        return 1
    lines = verdict(results, misses, unknown, not arguments.only)
    print("\n".join(line for line in lines if not line.startswith("case ")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
