import os
import sys

import numpy as np

# tables written by benches/tdc.sp in the run folder
WAVE = "tdc_wave.txt"
CAL = "tdc_cal.txt"
THRESHOLD = 0.6
SETTLE = 20e-12          # the capture register samples just after done rises
SWEEP_MAX = 1.02e-9      # step and inl over 0 to 1 ns; the 1 ns stop lands within 10 ps of it
MAIN_MAX = 1.2e-9        # the fine sweep ends near 1.1 ns
LATE_MIN = 2.5e-9        # a stop this late is past the range at every corner
STOP_BEFORE = 2e-9       # a stop up to this long before the start belongs to it
MIN_POINTS = 12

# decoder, as in rtl/tdc_decode.sv: event of the first hit at zero interval, lap tick position
OFFSET = 3
TICK = 5


class MeasurementError(Exception):
    pass


def decode(arb, lap, sat_hi, sat_lo):
    """raw bits to (code, flag); flag is 'ok', 'sat_hi', 'sat_lo' or 'invalid'"""
    if sat_lo:
        return 0, "sat_lo"
    if sat_hi:
        return 255, "sat_hi"
    hit = [int(b) for b in arb]
    if sum(hit) in (0, 14):
        return 255, "invalid"
    # the first hit is where the longest circular run of hits starts; the run ends where the
    # window closed
    first, longest = 0, -1
    for i in range(14):
        if hit[i] and not hit[i - 1]:
            length = 0
            while length < 14 and hit[(i + length) % 14]:
                length += 1
            if length > longest:
                first, longest = i, length
    # the count holds every tick up to the last hit, first + longest - 1, and at most one more;
    # the first hit's event is first + 14 q
    count = sum(bit << i for i, bit in enumerate(lap))
    laps14 = (7 * count - longest + TICK - first + 28) // 14 - 2
    code = 14 * laps14 + first - OFFSET
    return min(max(code, 0), 254), "ok"


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}")
    if data.shape[1] != columns or data.shape[0] < 10:
        raise MeasurementError(f"{path}: expected {columns} columns and a waveform")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not numbers")
    return data


def read_cal(path):
    try:
        values = [float(x) for x in open(path).read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}")
    return read_cal_values(values)


def read_cal_values(values):
    if len(values) != 7 or not values[0] > values[1] > 0 or values[5] <= 0:
        raise MeasurementError(f"{CAL}: expected the ring periods, lap limit, counts, window and done")
    return dict(zip(("t_slow", "t_fast", "lap_limit", "count_s", "count_f", "window", "cal_done"), values))


def rising(time, value):
    above = value > THRESHOLD
    idx = np.where(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[idx], time[idx + 1], value[idx], value[idx + 1]
    return t0 + (THRESHOLD - v0) * (t1 - t0) / (v1 - v0)


def conversions(data):
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    start, stop, done = data[:, 1], data[:, 3], data[:, 5]
    word_a, word_b = data[:, 7], data[:, 9]
    starts, stops, dones = rising(time, start), rising(time, stop), rising(time, done)
    if len(starts) < 2:
        raise MeasurementError("fewer than two start edges")
    result = []
    # the first period arms the tdc from its initial state and is not counted
    for k, ts in enumerate(starts):
        if k == 0:
            continue
        end = starts[k + 1] if k + 1 < len(starts) else time[-1]
        near = stops[(stops > ts - STOP_BEFORE) & (stops < end)]
        interval = near[0] - ts if len(near) else None
        mine = dones[(dones > ts) & (dones < end)]
        entry = dict(start=ts, interval=interval, dones=len(mine), conv=None, code=None, flag="none")
        if len(mine):
            td = mine[0]
            j = min(np.searchsorted(time, td + SETTLE), len(time) - 1)
            a, b = int(round(word_a[j])), int(round(word_b[j]))
            arb = [(a >> i) & 1 for i in range(14)]
            lap = [(b >> i) & 1 for i in range(5)]
            code, flag = decode(arb, lap, (b >> 5) & 1, (b >> 6) & 1)
            entry.update(conv=td - ts, code=code, flag=flag, arb=arb, lap=lap,
                         sat_hi=(b >> 5) & 1, sat_lo=(b >> 6) & 1)
        result.append(entry)
    return result


def count_error(cal):
    """largest difference, in counts, between a ring counter and the window over the period"""
    expected_s = cal["window"] / cal["t_slow"]
    expected_f = cal["window"] / cal["t_fast"]
    return max(abs(cal["count_s"] - expected_s), abs(cal["count_f"] - expected_f))


def figures(result, cal):
    sweep = [e for e in result if e["interval"] is not None and 0 <= e["interval"] <= SWEEP_MAX]
    good = [e for e in sweep if e["flag"] == "ok"]
    if len(good) < MIN_POINTS:
        raise MeasurementError(f"only {len(good)} good conversions between 0 and 1 ns")
    interval = np.array([e["interval"] for e in good])
    code = np.array([e["code"] for e in good], dtype=float)
    slope, offset = np.polyfit(interval, code, 1)
    if slope <= 0:
        raise MeasurementError("codes fall as the interval grows")
    step = 1 / slope
    inl = np.max(np.abs(code - (offset + slope * interval)))
    # range: walk up from 0 through every stop before the late one until a conversion
    # saturates or is lost
    ordered = sorted((e for e in result if e["interval"] is not None and 0 <= e["interval"] < LATE_MIN),
                     key=lambda e: e["interval"])
    measured = 0.0
    for e in ordered:
        if e["flag"] != "ok":
            break
        measured = e["interval"]
    # conversion time: the stop nearest 1 ns, a late stop and a missing stop
    main = [e for e in result if e["interval"] is not None and 0 <= e["interval"] <= MAIN_MAX]
    near = min(main, key=lambda e: abs(e["interval"] - 1e-9))
    late = [e for e in result if e["interval"] is not None and e["interval"] >= LATE_MIN]
    missing = [e for e in result if e["interval"] is None]
    if abs(near["interval"] - 1e-9) > 50e-12 or not late or not missing:
        raise MeasurementError("the sweep lacks a 1 ns stop, a late stop or a missing stop")
    worst = [near, late[0], missing[0]]
    # a conversion that never ends, at any stop, hangs the converter: no conversion time
    hung = [e for e in result if e["dones"] == 0]
    if hung or any(e["conv"] is None for e in worst):
        conv = float("inf")
    else:
        conv = max(e["conv"] for e in worst)
    cal_step = (cal["t_slow"] - cal["t_fast"]) / 14
    # one done in every period of the fine sweep; both reference duties on one line
    extra = sum(1 for e in main if e["dones"] != 1)
    shift = {}
    for parity in (0, 1):
        group = [e for e in good if result.index(e) % 2 == parity]
        if group:
            shift[parity] = np.mean([e["code"] - (offset + slope * e["interval"]) for e in group])
    duty_shift = abs(shift.get(0, 0) - shift.get(1, 0))
    early = [e for e in result if e["interval"] is not None and e["interval"] < 0]
    return {
        "step_ps": step * 1e12,
        "range_ns": measured * 1e9,
        "inl_lsb": inl,
        "conv_ns": conv * 1e9,
        "cal_err_pct": abs(cal_step - step) / step * 100,
        "count_err": count_error(cal),
        "cal_done": float(cal["cal_done"] > THRESHOLD),
        "tau_slow_ps": cal["t_slow"] / 14 * 1e12,
        "tau_fast_ps": cal["t_fast"] / 14 * 1e12,
        "lap_limit": cal["lap_limit"],
        "code_at_zero": offset,
        "duty_shift_lsb": duty_shift,
        "periods_without_one_done": extra,
        "periods_without_done": len(hung),
        "early_sat_lo": sum(e["flag"] == "sat_lo" for e in early),
        "late_sat_hi": sum(e["flag"] == "sat_hi" for e in late + missing),
        "conv_1ns_ns": (near["conv"] or float("inf")) * 1e9,
    }


def main(folder):
    data = read_table(os.path.join(folder, WAVE), 10)
    cal = read_cal(os.path.join(folder, CAL))
    for name, value in figures(conversions(data), cal).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        sys.exit(1)
