import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "divider_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def pulses(t, rises, width, edge):
    # trapezoids that cross VDD / 2 exactly at each rise and at rise + width
    widths = np.broadcast_to(width, len(rises))
    corners = np.concatenate([[r - edge / 2, r + edge / 2, r + w - edge / 2, r + w + edge / 2] for r, w in zip(rises, widths)])
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, corners, levels, left=0.0, right=0.0)


def waveforms(path, f, counts, changes, duty, high_clocks=4, tail=3, lag=0.3):
    # counts: dco periods of each div period in turn; changes: (time, m1, m0) from t = 0
    # div4 toggles 0.1 dco period before each clk edge, so a div rise follows its dco edge by lag
    period = 1 / f
    lag = lag * period
    edges = lag + period * np.concatenate([[2], 2 + np.cumsum(counts)])
    t = np.arange(0, edges[-1] + tail * period, period / 20)
    dco = np.sin(2 * np.pi * f * t)
    highs = 4 * np.broadcast_to(high_clocks, len(edges)) * period
    div = pulses(t, edges, highs, period / 10)
    clk = pulses(t, np.arange(lag, t[-1], 4 * period), 4 * period * duty / 100, period / 10)
    quarter = 2 * pulses(t + 0.1 * period, np.arange(lag, t[-1], 4 * period), 4 * period * duty / 100, period / 10) / VDD - 1
    m1 = np.zeros_like(t)
    m0 = np.zeros_like(t)
    for when, bit1, bit0 in changes:
        m1[t >= when] = VDD * bit1
        m0[t >= when] = VDD * bit0
    np.savetxt(path, np.column_stack([t, dco, t, div, t, clk, t, m1, t, m0, t, quarter]))
    return edges


def schedule(f, first=4, rest=3):
    # start at 24, then 28 and 32; each change falls inside a period
    counts = [24] * first + [28] * rest + [32] * rest
    starts = 0.3 / f + (2 + np.cumsum([0] + counts)) / f
    changes = [(0, 0, 0), (starts[first] - 5 / f, 0, 1), (starts[first + rest] - 5 / f, 1, 0)]
    return counts, changes


def run(folder, vdd=VDD):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True, env=env)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in values.items()}


class DividerPost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def case(self, low_counts=None, high_counts=None, low_duty=47.0, high_duty=52.0, low_high=4, high_high=4, first=4,
             high_tail=3, low_lag=0.3, high_lag=0.3):
        counts, changes = schedule(1.8e9, first)
        waveforms(os.path.join(self.folder, "divider_low.txt"), 1.8e9, low_counts or counts, changes, low_duty, low_high,
                  lag=low_lag)
        counts, changes = schedule(4.4e9)
        waveforms(os.path.join(self.folder, "divider_high.txt"), 4.4e9, high_counts or counts, changes, high_duty, high_high,
                  high_tail, lag=high_lag)
        return run(self.folder)

    def test_clean_counts(self):
        code, values = self.case()
        self.assertEqual(code, 0)
        self.assertEqual(values["miscounts"], 0)
        for run_name in ("low", "high"):
            for n in (24, 28, 32):
                self.assertEqual(values[f"ratio_{run_name}_n{n}"], n)
        self.assertAlmostEqual(values["dco_low_ghz"], 1.8, places=3)
        self.assertAlmostEqual(values["dco_high_ghz"], 4.4, places=3)

    def test_duty_is_the_high_share(self):
        code, values = self.case(low_duty=47.0, high_duty=52.0)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["c2c_duty_low_pct"], 47.0, delta=0.3)
        self.assertAlmostEqual(values["c2c_duty_high_pct"], 52.0, delta=0.3)
        self.assertAlmostEqual(values["c2c_duty_min_pct"], 47.0, delta=0.3)
        self.assertAlmostEqual(values["c2c_duty_max_pct"], 52.0, delta=0.3)

    def test_duty_extremes_in_both_orders(self):
        code, values = self.case(low_duty=54.0, high_duty=45.0)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["c2c_duty_min_pct"], 45.0, delta=0.3)
        self.assertAlmostEqual(values["c2c_duty_max_pct"], 54.0, delta=0.3)

    def test_shortest_high_in_both_orders(self):
        code, values = self.case(low_high=1, high_high=4)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["div_high_min_ns"], 4 / 1.8, delta=0.01)
        code, values = self.case(low_high=4, high_high=1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["div_high_min_ns"], 4 / 4.4, delta=0.01)

    def test_shortest_high_inside_a_run(self):
        highs = [4] * 11
        highs[5] = 1
        code, values = self.case(low_high=highs)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["div_high_min_ns"], 4 / 1.8, delta=0.01)

    def test_delay_from_dco_edge_to_div_edge(self):
        code, values = self.case(low_duty=47.0, high_duty=47.0, low_lag=0.3, high_lag=0.45)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["delay_low_ns"], 0.3 / 1.8, delta=0.002)
        self.assertAlmostEqual(values["delay_high_ns"], 0.45 / 4.4, delta=0.002)
        code, values = self.case(low_duty=47.0, high_duty=47.0, low_lag=0.45, high_lag=0.3)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["delay_low_ns"], 0.45 / 1.8, delta=0.002)
        self.assertAlmostEqual(values["delay_high_ns"], 0.3 / 4.4, delta=0.002)

    def test_one_period_off_by_one(self):
        counts, _ = schedule(4.4e9)
        counts[-1] = 33
        code, values = self.case(high_counts=counts)
        self.assertEqual(code, 0)
        self.assertEqual(values["miscounts"], 1)
        self.assertAlmostEqual(values["ratio_high_n32"], (32 + 32 + 33) / 3, places=3)

    def test_missing_edge_doubles_a_period(self):
        counts, _ = schedule(1.8e9, first=6)
        counts = counts[:2] + [48] + counts[4:]
        code, values = self.case(low_counts=counts, first=6)
        self.assertEqual(code, 0)
        self.assertEqual(values["miscounts"], 1)

    def test_divider_that_stops_is_a_miss(self):
        code, values = self.case(high_tail=31)
        self.assertEqual(code, 0)
        self.assertEqual(values["miscounts"], 0)
        code, values = self.case(high_tail=40)
        self.assertEqual(code, 0)
        self.assertEqual(values["miscounts"], 1)

    def test_change_period_takes_either_modulus(self):
        counts, _ = schedule(1.8e9)
        counts[3] = 28
        code, values = self.case(low_counts=counts)
        self.assertEqual(values["miscounts"], 0)
        counts[3] = 26
        code, values = self.case(low_counts=counts)
        self.assertEqual(values["miscounts"], 1)

    def test_missing_file_fails(self):
        for name in ("divider_low.txt", "divider_high.txt"):
            self.case()
            os.remove(os.path.join(self.folder, name))
            code, values = run(self.folder)
            self.assertNotEqual(code, 0)
            self.assertNotIn("miscounts", values)

    def test_garbled_file_fails(self):
        for name in ("divider_low.txt", "divider_high.txt"):
            self.case()
            shutil.copy(os.path.join(CASES, "divider_garbled", "divider_low.txt"), os.path.join(self.folder, name))
            code, values = run(self.folder)
            self.assertNotEqual(code, 0)
            self.assertNotIn("miscounts", values)

    def test_too_few_periods_fails(self):
        counts, changes = schedule(1.8e9, first=1, rest=1)
        waveforms(os.path.join(self.folder, "divider_low.txt"), 1.8e9, counts, changes, 50.0)
        counts, changes = schedule(4.4e9)
        waveforms(os.path.join(self.folder, "divider_high.txt"), 4.4e9, counts, changes, 50.0)
        code, values = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_every_modulus_must_be_run(self):
        counts, changes = schedule(4.4e9)
        waveforms(os.path.join(self.folder, "divider_high.txt"), 4.4e9, [24] * 10, changes[:1], 50.0)
        counts, changes = schedule(1.8e9)
        waveforms(os.path.join(self.folder, "divider_low.txt"), 1.8e9, counts, changes, 50.0)
        code, values = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("miscounts", values)

    def test_supply_must_be_given(self):
        self.case()
        code, values = run(self.folder, vdd=None)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
