import os
import sys

import numpy as np

MODULUS = {(0, 0): 24, (0, 1): 28, (1, 0): 32}
RUNS = ("low", "high")


class Unreadable(Exception):
    pass


def crossings(t, v, level, rising=True):
    above = v >= level
    k = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def read(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Unreadable(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 12 or data.shape[0] < 100:
        raise Unreadable(f"{path}: expected 12 columns and at least 100 rows, found {data.shape}")
    t = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise Unreadable(f"{path}: holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise Unreadable(f"{path}: time does not increase")
    return t, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9], data[:, 11]


# (start, end, N) of each modulus held for over 1 ns; m edges pass through the other codes briefly
def segments(t, m1, m0, level):
    code = (m1 > level).astype(int) * 2 + (m0 > level).astype(int)
    found = []
    start = 0
    for k in range(1, len(t) + 1):
        if k == len(t) or code[k] != code[start]:
            bits = (code[start] >> 1, code[start] & 1)
            held = t[k - 1] - t[start] > 1e-9
            if bits in MODULUS and held:
                found.append((t[start], t[k - 1], MODULUS[bits]))
            elif held:
                raise Unreadable(f"m1 m0 = 11 for {1e9 * (t[k - 1] - t[start]):.2f} ns, a modulus the bench never sets")
            start = k
    return found


# dco edge to div edge: each stage's output edge is traced back to the latest edge of its input,
# which holds while every stage is faster than half its input period
def latest(before, times):
    k = np.searchsorted(times, before) - 1
    if np.any(k < 0):
        raise Unreadable("a div edge has no dco, div4 or clk edge before it")
    return times[k]


def delay(div_rise, clk_fall, div4_edges, dco_both):
    fall = latest(div_rise, clk_fall)
    toggle = latest(fall, div4_edges)
    return div_rise - latest(toggle, dco_both)


def measure(t, dco, div, clk, m1, m0, q, vdd, skip):
    level = vdd / 2
    dco_edges = crossings(t, dco, 0.0)
    dco_both = np.sort(np.concatenate([dco_edges, crossings(t, dco, 0.0, rising=False)]))
    div4_edges = np.sort(np.concatenate([crossings(t, q, 0.0), crossings(t, q, 0.0, rising=False)]))
    div_rise = crossings(t, div, level)
    div_fall = crossings(t, div, level, rising=False)
    clk_rise = crossings(t, clk, level)
    clk_fall = crossings(t, clk, level, rising=False)
    parts = segments(t, m1, m0, level)
    if len(div_rise) < skip + 2:
        raise Unreadable(f"only {len(div_rise)} rising edges of div")
    # the first periods hold the start-up, so they are not judged
    edges = div_rise[skip:]
    miscounts = 0
    inside = {n: [] for n in MODULUS.values()}
    for a, b in zip(edges[:-1], edges[1:]):
        count = int(np.sum((dco_edges > a) & (dco_edges <= b)))
        # a period in which m changed may hold either modulus
        allowed = {n for start, end, n in parts if start < b and end > a}
        if count not in allowed:
            miscounts += 1
        if len(allowed) == 1:
            inside[allowed.pop()].append(count)
    # a divider that stops leaves more dco edges after its last rise than one period holds
    allowed = {n for start, end, n in parts if end > edges[-1]}
    if np.sum(dco_edges > edges[-1]) > max(allowed, default=0):
        miscounts += 1
    for n, counts in inside.items():
        if not counts:
            raise Unreadable(f"divide by {n}: no whole period of div to judge")
    highs = [fall[0] - rise for rise in edges[:-1] if len(fall := div_fall[div_fall > rise])]
    if not highs:
        raise Unreadable("div never falls after a judged rising edge")
    duties = []
    for a, b in zip(clk_rise[:-1], clk_rise[1:]):
        if a < edges[0]:
            continue
        fall = clk_fall[(clk_fall > a) & (clk_fall < b)]
        if len(fall) != 1:
            raise Unreadable(f"clk has {len(fall)} falling edges in the period from {a:.4g} s")
        duties.append(100 * (fall[0] - a) / (b - a))
    if not duties:
        raise Unreadable("no whole period of clk after the start")
    late = dco_edges[dco_edges > edges[0]]
    lags = delay(edges, clk_fall, div4_edges, dco_both)
    return {
        "delay_ns": 1e9 * float(np.mean(lags)),
        "miscounts": miscounts,
        "ratios": {n: float(np.mean(c)) for n, c in inside.items()},
        "high_ns": 1e9 * min(highs),
        "duty": (float(np.mean(duties)), min(duties), max(duties)),
        "dco_ghz": 1e-9 * (len(late) - 1) / (late[-1] - late[0]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise Unreadable("SIGNOFF_VDD is not set")
    skip = 1
    results = {run: measure(*read(os.path.join(folder, f"divider_{run}.txt")), vdd, skip) for run in RUNS}
    lines = [f"miscounts = {sum(r['miscounts'] for r in results.values())}"]
    for run, r in results.items():
        lines += [f"ratio_{run}_n{n} = {value:.4f}" for n, value in sorted(r["ratios"].items())]
        lines += [f"dco_{run}_ghz = {r['dco_ghz']:.4f}", f"c2c_duty_{run}_pct = {r['duty'][0]:.2f}"]
        lines.append(f"delay_{run}_ns = {r['delay_ns']:.4f}")
    lines.append(f"c2c_duty_min_pct = {min(r['duty'][1] for r in results.values()):.2f}")
    lines.append(f"c2c_duty_max_pct = {max(r['duty'][2] for r in results.values()):.2f}")
    lines.append(f"div_high_min_ns = {min(r['high_ns'] for r in results.values()):.3f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Unreadable as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
