"""Figures of the block simulations and of the model's runs."""
import math
import re

import numpy as np


class Garbled(Exception):
    pass


# block simulations

def values(text):
    """Every `name = number` line of an ngspice log, by lower-case name; words after the number
    (a measure's trig, targ or at) are left."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise Garbled(f"{name} = {value} is not a number") from None
    return found


def read_table(text, columns):
    """An ngspice wrdata table: pairs of scale and value columns, one pair a vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise Garbled(f"table row {number}: {len(words)} columns, not {2 * columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise Garbled(f"table row {number} is not numeric") from None
    if len(rows) < 3:
        raise Garbled("the table has fewer than three rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise Garbled("the table holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise Garbled("the table's time does not rise")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def crossings(time, signal, level=0.0, direction=1):
    """Times at which the signal crosses the level, rising (1), falling (-1) or both (0),
    interpolated linearly between samples."""
    above = signal >= level
    if direction > 0:
        places = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        places = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        places = np.nonzero(above[:-1] != above[1:])[0]
    share = (level - signal[places]) / (signal[places + 1] - signal[places])
    return time[places] + share * (time[places + 1] - time[places])


def latest_before(edges, moments):
    """For each moment, the time from the latest edge before it."""
    edges = np.asarray(edges)
    places = np.searchsorted(edges, moments) - 1
    if len(edges) == 0 or np.any(places < 0):
        raise Garbled("an output edge has no input edge before it")
    return np.asarray(moments) - edges[places]


def chain_delay(dco, divided, clock, div, skip=0):
    """Delay from the DCO's edge to DIV through div4, cml2cmos and div678, the sum of each
    stage's delay from the latest edge of its input: DCO crossings (either way) to div4's,
    div4's to the CMOS clock's rising edges, those to DIV's rising edges. Mean over the DIV
    edges after the first `skip`."""
    edges = np.asarray(div)[skip:]
    if len(edges) < 1:
        raise Garbled("no DIV edge to time")
    to_div = latest_before(clock, edges)
    clocks = edges - to_div
    to_clock = latest_before(divided, clocks)
    to_divided = latest_before(dco, clocks - to_clock)
    return float(np.mean(to_div + to_clock + to_divided))


# DCO curve

def pchip(x, y, at):
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson)."""
    x, y, at = np.asarray(x, float), np.asarray(y, float), np.asarray(at, float)
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise Garbled("interpolation points must rise")
    h = np.diff(x)
    slope = np.diff(y) / h
    d = np.zeros_like(y)
    if len(x) == 2:
        d[:] = slope[0]
    else:
        for k in range(1, len(x) - 1):
            if slope[k - 1] * slope[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                d[k] = (w1 + w2) / (w1 / slope[k - 1] + w2 / slope[k])
        for end, (s0, s1, h0, h1) in ((0, (slope[0], slope[1], h[0], h[1])),
                                      (-1, (slope[-1], slope[-2], h[-1], h[-2]))):
            value = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
            if np.sign(value) != np.sign(s0):
                value = 0.0
            elif np.sign(s0) != np.sign(s1) and abs(value) > abs(3 * s0):
                value = 3 * s0
            d[end] = value
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise Garbled("interpolation beyond the measured points")
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    t = (at - x[k]) / h[k]
    h00, h10 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t
    h01, h11 = -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
    return h00 * y[k] + h10 * h[k] * d[k] + h01 * y[k + 1] + h11 * h[k] * d[k + 1]


def cell_weight(f_band, f_sub_full, f_next_band, sub_full=127):
    """A unit cell in sub-DAC LSBs: the sub-DAC's full scale times the ratio of the frequency
    steps of a whole cell and of the full sub-DAC, from the same band."""
    cell, sub = f_next_band - f_band, f_sub_full - f_band
    if cell <= 0 or sub <= 0:
        raise Garbled("the DCO's frequency does not rise with its code")
    return sub_full * cell / sub


# TDC

def fit_tdc(intervals_ps, codes):
    """Step, offset and the integer INL per code from conversions at known intervals: the
    least-squares line code = (interval - offset) / step - 1/2, fitted again without the codes more
    than two off it (a lap miscounted), and each code's difference from the code of that line
    (floor), for the codes from 0 up."""
    tau = np.asarray(intervals_ps, float)
    code = np.asarray(codes, float)
    if len(tau) < 3 or len(set(code)) < 2:
        raise Garbled("the TDC sweep has fewer than three conversions or a single code")
    slope, intercept = np.polyfit(tau, code, 1)
    kept = np.abs(code - (slope * tau + intercept)) <= 2.0
    if np.sum(kept) >= 3 and len(set(code[kept])) >= 2:
        slope, intercept = np.polyfit(tau[kept], code[kept], 1)
    if slope <= 0:
        raise Garbled("the TDC code does not rise with the interval")
    step = 1.0 / slope
    offset = -(intercept + 0.5) * step
    linear = np.floor((tau - offset) / step).astype(int)
    inl = {int(k): int(c) - int(k) for k, c in zip(linear, code) if k >= 0}
    return step, offset, inl


EDGE_SHARE = 0.25                      # a conversion this near its bin's edge on the line sets no 1-code INL


def fit_tdc_at_step(intervals_ps, codes, step_ps):
    """Offset and the integer INL per code from conversions at known intervals, for a given step:
    the offset is the median over the conversions of interval - step (code + 1/2), so that a
    minority of miscounted laps does not move it, and each code's INL is its difference from the
    code of that line (floor), for the codes from 0 up. A conversion within EDGE_SHARE of a step
    of its bin's edge reads the neighbouring code wherever a transition lies that little off the
    line, a DNL under half a step that an integer table can't hold: it sets its bin's INL only
    when it reads two codes or more off (a miscounted lap)."""
    tau = np.asarray(intervals_ps, float)
    code = np.asarray(codes, float)
    if len(tau) < 3 or len(tau) != len(code):
        raise Garbled("the TDC sweep has fewer than three conversions")
    if not step_ps > 0:
        raise Garbled("a TDC step that is not positive")
    offset = float(np.median(tau - step_ps * (code + 0.5)))
    place = (tau - offset) / step_ps
    linear = np.floor(place).astype(int)
    inl = {}
    for k, c, at in zip(linear, code, place - linear):
        off = int(c) - int(k)
        if k < 0 or (abs(off) == 1 and abs(at - 0.5) > 0.5 - EDGE_SHARE):
            continue
        inl[int(k)] = off
    return offset, inl


# the model's log

def read_log(text):
    """The harness log as arrays: ref (k, t_ns, lock, lol, closed), div (t_ns), code (t_ns, code),
    grid (k, t_ns, phase, frequency, modulus), reads and writes (k, address, data)."""
    ref, div, code, grid, reads, writes = [], [], [], [], [], []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "R" and len(words) == 6:
                ref.append((int(words[1]), float(words[2]), int(words[3]), int(words[4]), int(words[5])))
            elif kind == "D" and len(words) == 2:
                div.append(float(words[1]))
            elif kind == "C" and len(words) == 3:
                code.append((float(words[1]), int(words[2])))
            elif kind == "G" and len(words) == 6:
                grid.append((int(words[1]), float(words[2]), float(words[3]), float(words[4]), int(words[5])))
            elif kind in ("A", "W") and len(words) == 4:
                (reads if kind == "A" else writes).append((int(words[1]), int(words[2], 16), int(words[3], 16)))
            elif kind == "E" and len(words) == 2:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise Garbled(f"log line {number}: {line.strip()}") from None
    if not ended:
        raise Garbled("the model's log has no end line: the run stopped early")
    if not ref:
        raise Garbled("the model's log has no REF edge")
    return {"ref": np.array(ref, float).reshape(-1, 5), "div": np.array(div, float),
            "code": np.array(code, float).reshape(-1, 2), "grid": np.array(grid, float).reshape(-1, 5),
            "reads": reads, "writes": writes}


def periods(log):
    """One row a REF edge: k, t_ns, lock, lol, closed, interval_ps (DIV less REF, the first DIV edge
    within half a period either side, NaN if none) and code (the conversion done before the
    next REF edge, NaN if none)."""
    ref = log["ref"]
    times = ref[:, 1]
    div = log["div"]
    interval = np.full(len(ref), np.nan)
    if len(div):
        places = np.searchsorted(div, times - 5.0)
        for row, place in enumerate(places):
            if place < len(div) and div[place] < times[row] + 5.0:
                interval[row] = (div[place] - times[row]) * 1000.0
    code = np.full(len(ref), np.nan)
    if len(log["code"]):
        owners = np.searchsorted(times, log["code"][:, 0]) - 1
        for owner, value in zip(owners, log["code"][:, 1]):
            if owner >= 0:
                code[owner] = value
    return {"k": ref[:, 0].astype(int), "t_ns": times, "lock": ref[:, 2].astype(int), "lol": ref[:, 3].astype(int),
            "closed": ref[:, 4].astype(int), "interval_ps": interval, "code": code}


def lock_time_us(rows, start_k):
    """Time from REF edge start_k to the edge after which lock stays high to the end of the
    run; None if it is low at the end."""
    lock, k, t = rows["lock"], rows["k"], rows["t_ns"]
    after = k >= start_k
    if not np.any(after) or lock[after][-1] != 1:
        return None
    low = np.nonzero(after & (lock == 0))[0]
    first = low[-1] + 1 if len(low) else np.nonzero(after)[0][0]
    return (t[first] - t[np.nonzero(after)[0][0]]) / 1000.0


def lock_losses(rows, start_k, end_k):
    """Loss-of-lock events from REF edge start_k to end_k: each fall of the lock flag and each
    rise of the sticky lol flag."""
    window = (rows["k"] >= start_k) & (rows["k"] <= end_k)
    lock, lol = rows["lock"][window], rows["lol"][window]
    return int(np.sum((lock[:-1] == 1) & (lock[1:] == 0)) + np.sum((lol[:-1] == 0) & (lol[1:] == 1)))


def peak_phase_error_ps(intervals_ps, locked_ps, half_period_ps=5000.0):
    """Largest |interval - locked| over the periods, and whether it is a bound: a period with no
    DIV edge within half a period of REF (NaN) has an error beyond the half period, which is then
    the figure."""
    intervals = np.asarray(intervals_ps, float)
    if len(intervals) == 0 or not math.isfinite(locked_ps):
        raise Garbled("no periods, or no locked interval, to judge the phase error by")
    if np.any(np.isnan(intervals)):
        return float(half_period_ps), True
    return float(min(np.max(np.abs(intervals - locked_ps)), half_period_ps)), False


def band_moves(reads, address=0x20):
    """Changes of the band register between successive reads of it."""
    bands = [data & 0xF for _, place, data in reads if place == address]
    return int(sum(1 for a, b in zip(bands, bands[1:]) if a != b))


# jitter and transfer

def output_delay_ps(grid, f_ref=100e6):
    """The DCO's time error at each grid point, ps: (N f_ref t - phase) / (N f_ref), with N the
    modulus in use, less its mean. Positive is late."""
    t_s = grid[:, 1] * 1e-9
    f_out = grid[:, 4] * f_ref
    if np.any(f_out != f_out[0]):
        raise Garbled("the modulus changes within the grid")
    delay = (f_out * t_s - grid[:, 2]) / f_out * 1e12
    return delay - np.mean(delay)


def integrated_jitter_ps(delay_ps, rate_hz, low_hz, high_hz, segment=None):
    """rms of the delay sequence between low_hz and high_hz: Welch's average of Hann-windowed
    periodograms with half overlap, the linear trend of each segment removed."""
    x = np.asarray(delay_ps, float)
    segment = segment or len(x)
    if len(x) < segment or segment < 16:
        raise Garbled("too few samples for the lowest frequency")
    if rate_hz / segment > low_hz:
        raise Garbled(f"segments of {segment} samples do not resolve {low_hz} Hz")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(x) - segment + 1, segment // 2):
        piece = x[start:start + segment]
        ramp = np.arange(segment)
        piece = piece - np.polyval(np.polyfit(ramp, piece, 1), ramp)
        power += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    # one-sided density, ps^2/Hz
    density = power / count * 2.0 / (rate_hz * np.sum(window ** 2))
    density[0] /= 2.0
    if segment % 2 == 0:
        density[-1] /= 2.0
    frequency = np.fft.rfftfreq(segment, 1.0 / rate_hz)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    return float(math.sqrt(np.sum(density[band]) * rate_hz / segment))


def tone_gain(response, stimulus, cycles_per_sample):
    """Complex gain of the response to a tone of the stimulus, each correlated with the tone
    over the same samples (a whole number of cycles) once its straight-line trend is removed,
    so that a slow drift does not leak into the tone."""
    n = np.arange(len(stimulus))
    if len(response) != len(n) or len(n) < 8:
        raise Garbled("tone windows of unequal or too short length")
    tone = np.exp(-2j * math.pi * cycles_per_sample * n)

    def correlate(signal):
        signal = np.asarray(signal, float)
        return np.sum((signal - np.polyval(np.polyfit(n, signal, 1), n)) * tone)

    reference = correlate(stimulus)
    if abs(reference) < 1e-9 * len(n) * np.max(np.abs(stimulus)):
        raise Garbled("the stimulus holds no tone at that frequency")
    return complex(correlate(response) / reference)


def bandwidth(frequencies, gains_db):
    """-3 dB frequency of a low-pass response (first fall through -3 dB, log-linear between
    the points) and its peak in dB over the points."""
    f = np.asarray(frequencies, float)
    g = np.asarray(gains_db, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise Garbled("transfer frequencies must rise")
    below = np.nonzero(g < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise Garbled("the transfer does not fall through -3 dB within the sweep")
    k = below[0]
    share = (g[k - 1] + 3.0) / (g[k - 1] - g[k])
    corner = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
    return corner, float(max(0.0, np.max(g)))


def step_error_pct(before_transistor, after_transistor, before_model, after_model, step_codes):
    """Largest difference of (e - e_settled) after a step, transistors less model, as a share of
    the step; e_settled is the mean of each run's errors before the step."""
    if not before_transistor or not before_model or not after_transistor:
        raise Garbled("a step response without periods before or after the step")
    if len(after_model) < len(after_transistor):
        raise Garbled("the model's response is shorter than the transistors'")
    if step_codes == 0:
        raise Garbled("a step of zero codes")
    settled_t = sum(before_transistor) / len(before_transistor)
    settled_m = sum(before_model) / len(before_model)
    worst = max(abs((t - settled_t) - (m - settled_m)) for t, m in zip(after_transistor, after_model))
    return 100.0 * worst / abs(step_codes)
