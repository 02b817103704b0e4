#!/usr/bin/env python3
"""Figures of the transistor loop run, from the logic's period log and the ngspice edge times.

The logic's bench wrapper writes one line a REF period:
    P period t_ns code saturated fine integrator band lock lol gear closed count
where integrator is the fine code with its fraction bits (LSB) and count is the number of DCO
periods in the last complete DIV period. The deck prints ref_k and div_k, the crossing times of
REF and DIV, and the supply currents.
"""
import argparse
import math
import re
import sys

FIELDS = ("period", "t_ns", "code", "saturated", "fine", "integrator", "band",
          "lock", "lol", "gear", "closed", "count")


class Garbled(Exception):
    pass


def read_periods(text):
    periods = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("P "):
            continue
        words = line.split()[1:]
        if len(words) != len(FIELDS):
            raise Garbled(f"line {number}: {len(words)} fields, not {len(FIELDS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Garbled(f"line {number}: a field is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise Garbled(f"line {number}: a field is not finite")
        periods.append(dict(zip(FIELDS, values)))
    if not periods:
        raise Garbled("no period lines")
    return periods


def read_edges(text, name):
    """Crossing times (s) printed as name_k = value, in order of k; failed measures end the list."""
    found = {}
    for key, value in re.findall(rf"(?m)^\s*{name}_(\d+)\s*=\s*(\S+)", text):
        try:
            found[int(key)] = float(value)
        except ValueError:
            continue
    edges = []
    for key in sorted(found):
        if key != len(edges) + 1:
            break
        edges.append(found[key])
    return edges


def intervals_ps(ref, div):
    """DIV minus REF for each REF edge, pairing each with the nearest DIV edge within half a period."""
    result = []
    for time in ref:
        nearest = min(div, key=lambda other: abs(other - time), default=None)
        if nearest is not None and abs(nearest - time) < 5e-9:
            result.append((time, (nearest - time) * 1e12))
    return result


def settle_index(errors, window, start):
    """First index at or after start from which |error| <= window holds to the end, or None."""
    index = None
    for position in range(start, len(errors)):
        if abs(errors[position]) <= window:
            if index is None:
                index = position
        else:
            index = None
    return index


def figures(periods, step_ps, target, modulus, step_time_ns, preset_fine, tail=10, count=True):
    if step_ps <= 0 or not math.isfinite(step_ps):
        raise Garbled(f"step {step_ps} ps is not a positive number")
    closed = [p for p in periods if p["closed"] >= 1]
    if len(closed) < tail + 1:
        raise Garbled(f"the loop closed for only {len(closed)} periods")
    errors = [(p["code"] - target) * step_ps for p in closed]
    last = closed[-tail:]
    last_errors = errors[-tail:]
    counted = not count or all(p["count"] == modulus for p in last)
    locked = counted and all(abs(e) <= 50 for e in last_errors) \
        and all(p["lock"] >= 1 and p["lol"] < 1 for p in last) and not any(p["saturated"] for p in last)
    before = [p for p in closed if p["t_ns"] < step_time_ns][-tail:]
    after = [i for i, p in enumerate(closed) if p["t_ns"] >= step_time_ns]
    result = {"locked": int(locked), "error_tail_ps": max(abs(e) for e in last_errors)}
    if len(before) == tail:
        settled = sum(p["integrator"] for p in before) / tail
        result["preset_offset_lsb"] = settled - preset_fine
    if after:
        first = after[0]
        codes = [p["code"] - target for p in closed]
        index = settle_index(codes, 4, first)
        result["step_peak_ps"] = max(abs(e) for e in errors[first:])
        if index is not None:
            result["settle_ns"] = closed[index]["t_ns"] - step_time_ns
    locks = [p["t_ns"] for p in closed if p["lock"] >= 1]
    if locks:
        result["lock_ns"] = locks[0] - closed[0]["t_ns"]
    return result


def check_figures(periods, modulus, step_time_ns, target, step_ps, window_ps=50.0):
    """The ten transistor periods started in lock, with REF delayed at step_time_ns.

    In lock, every closed period before the step holds an unsaturated code within window_ps of
    the target. A later REF edge shortens the interval, so the code falls on the next line and
    the fine code, registered two REF edges after the conversion, falls too: the correction's
    sign."""
    counted = periods[2:]
    if len(counted) < 6:
        raise Garbled(f"only {len(periods)} periods")
    at = next((i for i, p in enumerate(periods) if p["t_ns"] >= step_time_ns - 0.5), None)
    if at is None or at < 3 or at + 4 >= len(periods):
        raise Garbled("the step does not lie inside the run with three periods on each side")
    before = [p["fine"] for p in periods[at - 2:at + 2]]
    after = [p["fine"] for p in periods[at + 2:at + 5]]
    code_before = sum(p["code"] for p in periods[at - 2:at + 1]) / 3
    correction = sum(after) / len(after) - sum(before) / len(before)
    code_step = periods[at + 1]["code"] - code_before
    closed = [p for p in periods[:at + 1] if p["closed"] >= 1]
    in_lock = len(closed) >= 2 and all(not p["saturated"] and abs(p["code"] - target) * step_ps <= window_ps
                                       for p in closed)
    return {"counts_right": int(all(p["count"] == modulus for p in counted)), "in_lock": int(in_lock),
            "code_step": code_step, "correction_lsb": correction,
            "sign_right": int(code_step < 0 and correction < 0)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="the logic's period log")
    parser.add_argument("--step-ps", type=float, required=True)
    parser.add_argument("--target", type=int, required=True)
    parser.add_argument("--modulus", type=int, required=True)
    parser.add_argument("--step-time-ns", type=float, required=True)
    parser.add_argument("--preset-fine", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.log) as stream:
            periods = read_periods(stream.read())
        result = figures(periods, args.step_ps, args.target, args.modulus, args.step_time_ns, args.preset_fine)
    except (OSError, Garbled) as error:
        print(f"loop_measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
