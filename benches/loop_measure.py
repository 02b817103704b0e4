#!/usr/bin/env python3
"""Figures of the transistor loop run, from the logic's period log and the analog nets.

The logic's bench wrapper writes one line a REF period:
    P period t_ns code saturated fine integrator band lock lol gear closed
where fine is the code at the DCO, registered on that edge, and integrator the filter's
integrator (fine LSB, with its fraction bits). The decks
print ref_k and div_k, the crossing times of the received REF and of DIV, and the transistor
runs write the DCO's outputs as a table (ngspice wrdata, one scale column, names on the first
line).
"""
import argparse
import math
import re
import sys

FIELDS = ("period", "t_ns", "code", "saturated", "fine", "integrator", "band", "lock", "lol", "gear",
          "closed")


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


def read_table(text, names):
    """Columns of a wrdata table by name: {name: [values]}, with 'time' for the scale."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise Garbled("the waveform table has fewer than two rows")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise Garbled(f"the waveform table has no column {missing[0]}")
    columns = {name: [] for name in ["time", *names]}
    places = [0] + [header.index(name.lower()) for name in names]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise Garbled(f"waveform row {number}: {len(words)} columns, not {len(header)}")
        try:
            row = [float(words[place]) for place in places]
        except ValueError:
            raise Garbled(f"waveform row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise Garbled(f"waveform row {number} is not finite")
        for name, value in zip(columns, row):
            columns[name].append(value)
    # after a breakpoint ngspice takes steps of under a femtosecond, which wrdata's digits print
    # as one time: times may repeat, never fall
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[-1] <= times[0]:
        raise Garbled("the waveform table's times do not rise")
    return columns


def crossings(times, values, level, rising=True):
    """Times at which values cross level, rising (or falling), by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def counts_between(edges, events):
    """Number of events in each interval [edges[k], edges[k + 1])."""
    counts = []
    position = 0
    for start, end in zip(edges, edges[1:]):
        while position < len(events) and events[position] < start:
            position += 1
        count = 0
        while position + count < len(events) and events[position + count] < end:
            count += 1
        counts.append(count)
    return counts


def dco_counts(table, div_edges):
    """DCO periods in each DIV period, from the rising zero crossings of outp - outn."""
    if len(div_edges) < 2:
        raise Garbled(f"{len(div_edges)} DIV edges: no DIV period to count")
    difference = [p - n for p, n in zip(table["v(dco_p)"], table["v(dco_n)"])]
    return counts_between(div_edges, crossings(table["time"], difference, 0.0))


def last_before(events, time):
    earlier = [event for event in events if event < time]
    if not earlier:
        raise Garbled(f"no edge before {time:.4e} s")
    return earlier[-1]


def chain_delay(table, vdd, settle=2e-9):
    """DCO edge to DIV edge (s) through div4, cml2cmos and div678, the mean over the DIV rising
    edges after settle: each stage from its input's last crossing, either way, before its
    output's edge, so no stage may take half its input period or more."""
    time = table["time"]
    dco = [p - n for p, n in zip(table["v(dco_p)"], table["v(dco_n)"])]
    quarter = [p - n for p, n in zip(table["v(div4_p)"], table["v(div4_n)"])]
    dco_edges = sorted(crossings(time, dco, 0.0) + crossings(time, dco, 0.0, False))
    quarter_edges = sorted(crossings(time, quarter, 0.0) + crossings(time, quarter, 0.0, False))
    clock_edges = sorted(crossings(time, table["v(div4_clk)"], vdd / 2)
                         + crossings(time, table["v(div4_clk)"], vdd / 2, False))
    div_edges = [edge for edge in crossings(time, table["v(div)"], vdd / 2) if edge > settle]
    if not div_edges:
        raise Garbled("no DIV edge after the start")
    delays = []
    for edge in div_edges:
        clock = last_before(clock_edges, edge)
        quarter_edge = last_before(quarter_edges, clock)
        delays.append(edge - last_before(dco_edges, quarter_edge))
    return sum(delays) / len(delays)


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


def figures(periods, step_ps, target, modulus, step_time_ns, preset_fine, tail=10, counts=None,
            lock_window_ps=40.0):
    """The settling run (or the whole form): lock over the last periods, the step's response and
    the time the loop takes from the close to the lock window, which the lock flag follows by its
    own 64 periods. counts, where given, are the DCO periods of the DIV periods that end in the
    last periods."""
    if step_ps <= 0 or not math.isfinite(step_ps):
        raise Garbled(f"step {step_ps} ps is not a positive number")
    closed = [p for p in periods if p["closed"] >= 1]
    if len(closed) < tail + 1:
        raise Garbled(f"the loop closed for only {len(closed)} periods")
    errors = [(p["code"] - target) * step_ps for p in closed]
    last = closed[-tail:]
    last_errors = errors[-tail:]
    if counts is not None and len(counts) < tail:
        raise Garbled(f"{len(counts)} counted DIV periods, fewer than {tail}")
    counted = counts is None or all(count == modulus for count in counts[-tail:])
    locked = counted and all(abs(e) <= 50 for e in last_errors) \
        and all(p["lock"] >= 1 and p["lol"] < 1 for p in last) and not any(p["saturated"] for p in last)
    before = [p for p in closed if p["t_ns"] < step_time_ns][-tail:]
    after = [i for i, p in enumerate(closed) if p["t_ns"] >= step_time_ns]
    result = {"locked": int(locked), "error_tail_ps": max(abs(e) for e in last_errors),
              "start_error_ps": errors[0]}
    if counts is not None:
        result["counts_right"] = int(counted)
    if len(before) == tail:
        settled = sum(p["integrator"] for p in before) / tail
        result["preset_offset_lsb"] = settled - preset_fine
    early = [abs(e) <= lock_window_ps and not p["saturated"]
             for e, p in zip(errors, closed) if p["t_ns"] < step_time_ns]
    inside = next((i for i in range(len(early)) if all(early[i:])), None) if early and early[-1] else None
    if inside is not None:
        result["pull_in_ns"] = closed[inside]["t_ns"] - closed[0]["t_ns"]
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


def line_edges(periods, ref_edges, tolerance_ns=0.5):
    """For each log line, the received REF edge (s) on which the logic wrote it, or None."""
    result = []
    for p in periods:
        nearest = min(ref_edges, key=lambda edge: abs(edge * 1e9 - p["t_ns"]), default=None)
        result.append(nearest if nearest is not None and abs(nearest * 1e9 - p["t_ns"]) < tolerance_ns else None)
    return result


def filter_values(errors, alpha, rho, g):
    """The filter's output y_k less y_0 for the errors e_0 ... e_n (TDC codes), in fine LSB:
    y_k = I_k + (alpha / G) e_k with I_k = I_(k-1) + (rho / G) e_k."""
    values, integral = [0.0], 0.0
    for k in range(1, len(errors)):
        integral += rho / g * errors[k]
        values.append(integral + alpha / g * (errors[k] - errors[0]))
    return values


def check_figures(periods, ref_edges, div_edges, counts, modulus, step_time_ns, reference_step_ps,
                  target, step_ps, g, alpha, rho, inl_lsb=1.5, window_ps=50.0, after_lines=4,
                  recovery_tolerance=0.35, recovery_floor_ps=3.0):
    """The ten transistor periods started in lock, with the REF source delayed by
    reference_step_ps from step_time_ns.

    Line n's code is the conversion that REF edge n - 1 started, and its fine code is the filter's
    output for line n - 1's code, less the delta-sigma's dither. The check holds when:
    - every DIV period holds modulus DCO periods (counts, from the analog DCO outputs);
    - every closed line before the step has an unsaturated code within window_ps of the target;
    - the code step, from the last conversion before the step to the first after it, is the
      change of the REF-to-DIV interval measured on the analog nets over the step, within
      2 inl_lsb + 1 codes (the INL of two conversions and their rounding);
    - the mean fine code over the after_lines lines from two edges after the first stepped
      conversion, less its mean over the four lines before, is the filter's (alpha, rho, G) answer
      to the logged codes, within the delta-sigma's bound of 1/n on an n-line mean, plus 2%;
    - the DIV periods that those fine codes set move the interval back by GΔ per fine LSB below
      the lock code a period (the lock code from the DIV periods before the correction), within
      recovery_tolerance of the prediction or recovery_floor_ps."""
    if step_ps <= 0 or g <= 0:
        raise Garbled(f"step {step_ps} ps and G {g} must be positive")
    edges = line_edges(periods, ref_edges)
    at = next((n for n, p in enumerate(periods) if p["t_ns"] >= step_time_ns - 0.5), None)
    if at is None or at < 4 or at + 2 + after_lines > len(periods):
        raise Garbled("the step does not lie inside the run with four lines before and "
                      f"{after_lines + 2} after it")
    if any(edge is None for edge in edges[at - 4:at + 2 + after_lines]):
        raise Garbled("a log line near the step has no REF edge")
    pairs = dict(intervals_ps([edge for edge in edges if edge is not None], div_edges))
    interval = [pairs.get(edge) if edge is not None else None for edge in edges]
    if interval[at - 1] is None or interval[at] is None:
        raise Garbled("no DIV edge next to the REF edges of the step")

    # code step against the interval step, measured on the analog nets
    code_step = periods[at + 1]["code"] - periods[at]["code"]
    interval_step = interval[at] - interval[at - 1]
    code_step_error = code_step - interval_step / step_ps
    code_tolerance = 2 * inl_lsb + 1

    # fine correction against the filter's answer to the logged codes
    before = range(at - 2, at + 2)
    after = range(at + 2, at + 2 + after_lines)
    errors = [p["code"] - target for p in periods[at - 3:at + 1 + after_lines]]
    y = filter_values(errors, alpha, rho, g)
    # line n's fine code follows y of line n - 1, which is y[n - 1 - (at - 3)]
    expected = sum(y[n - at + 2] for n in after) / after_lines - sum(y[n - at + 2] for n in before) / 4
    correction = sum(periods[n]["fine"] for n in after) / after_lines - sum(periods[n]["fine"] for n in before) / 4
    correction_tolerance = (1 + after_lines / 256) / after_lines + (1 + 4 / 256) / 4 + 0.02 * abs(expected)

    # the interval moving back: line n's fine code sets the DIV period after REF edge n
    deviation = {}
    for n in range(len(periods) - 1):
        if interval[n] is not None and interval[n + 1] is not None and edges[n + 1] is not None:
            deviation[n] = interval[n + 1] - interval[n] + ((edges[n + 1] - edges[n]) * 1e12 - 1e4)
    gain_ps = g * step_ps
    lock_lines = [n for n in range(3, at + 2) if n in deviation]
    if len(lock_lines) < 3 or any(n not in deviation for n in after):
        raise Garbled("too few DIV periods paired with REF edges around the step")
    lock_code = sum(periods[n]["fine"] + deviation[n] / gain_ps for n in lock_lines) / len(lock_lines)
    recovery = sum(deviation[n] for n in after)
    recovery_expected = sum(gain_ps * (lock_code - periods[n]["fine"]) for n in after)

    in_lock_lines = [p for p in periods[:at + 1] if p["closed"] >= 1]
    in_lock = len(in_lock_lines) >= 2 and all(
        not p["saturated"] and abs(p["code"] - target) * step_ps <= window_ps for p in in_lock_lines)
    wander = interval_step + reference_step_ps
    code_right = abs(code_step_error) <= code_tolerance and abs(wander) <= 3 * g * step_ps
    correction_right = abs(correction - expected) <= correction_tolerance and expected * correction > 0
    recovery_right = abs(recovery - recovery_expected) <= max(recovery_tolerance * abs(recovery_expected),
                                                              recovery_floor_ps)
    if len(counts) < 2:
        raise Garbled(f"{len(counts)} counted DIV periods")
    return {"counts_right": int(all(count == modulus for count in counts[2:])), "in_lock": int(in_lock),
            "code_step": code_step, "code_step_due": -reference_step_ps / step_ps,
            "interval_step_ps": interval_step, "wander_ps": wander, "code_step_error": code_step_error,
            "code_tolerance": code_tolerance,
            "correction_lsb": correction, "correction_due_lsb": expected,
            "correction_tolerance_lsb": correction_tolerance,
            "recovery_ps": recovery, "recovery_due_ps": recovery_expected, "recovery_lock_code": lock_code,
            "magnitudes_right": int(code_right and correction_right and recovery_right)}


def step_state(periods, ref_edges, div_edges, step_time_ns, target):
    """The run's state for the model's replay of its step: the integrator and gear on the line on
    which the loop closed, DIV less the received REF (ps) on that line's REF edge, and the errors
    e = code - target of the conversions that the REF edges from the close up to the step
    started (before) and of those from the first stepped REF edge (source at step_time_ns) on
    (after). Line n holds the conversion of REF edge n - 1."""
    closing = next((n for n, p in enumerate(periods) if p["closed"] >= 1), None)
    at = next((n for n, p in enumerate(periods) if p["t_ns"] >= step_time_ns - 0.5), None)
    if closing is None or at is None or not closing < at < len(periods) - 1:
        raise Garbled("the loop does not close before the step, or the step lies outside the run")
    edge = line_edges(periods, ref_edges)[closing]
    pairs = dict(intervals_ps([edge] if edge is not None else [], div_edges))
    if edge not in pairs:
        raise Garbled("no REF and DIV edges on the line on which the loop closed")
    return {"fine": periods[closing]["integrator"], "gear": int(periods[closing]["gear"]), "interval_ps": pairs[edge],
            "before": [int(p["code"] - target) for p in periods[closing + 1:at + 1]],
            "after": [int(p["code"] - target) for p in periods[at + 1:]]}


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
