import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tdc_post  # noqa: E402

VECTORS = ROOT / "tests" / "cases" / "tdc_vectors.txt"
SCRIPT = ROOT / "benches" / "tdc_post.py"


def encode(code, run=5, extra_tick=False):
    """raw bits an ideal tdc gives for a code: a run of hits from the first hit's event, and
    the slow laps ticked at position TICK up to the last hit (and one more if extra_tick)"""
    event = code + tdc_post.OFFSET
    first = event % 14
    arb = [1 if (i - first) % 14 < run else 0 for i in range(14)]
    last = event + run - 1
    count = (last - tdc_post.TICK + 7) // 7 + (1 if extra_tick else 0)
    lap = [(count >> i) & 1 for i in range(5)]
    return arb, lap


def word(arb, lap, sat_hi=0, sat_lo=0):
    a = sum(b << i for i, b in enumerate(arb))
    b = sum(v << i for i, v in enumerate(lap)) + 32 * sat_hi + 64 * sat_lo
    return a, b


def table(periods, step=12e-12, dt=10e-12, edge=30e-12):
    """periods: (interval or None, conversion time, kind); kind ok, sat_hi or sat_lo"""
    end = 10e-9 * len(periods) + 5e-9
    time = np.arange(0, end, dt)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)
    done = np.zeros_like(time)
    word_a = np.zeros_like(time)
    word_b = np.zeros_like(time)

    def pulse(signal, at, width):
        signal += 1.2 * np.clip((time - at) / edge + 0.5, 0, 1) * np.clip((at + width - time) / edge + 0.5, 0, 1)

    for k, (interval, conv, kind) in enumerate(periods):
        t0 = 2e-9 + 10e-9 * k
        pulse(start, t0, 5e-9)
        if interval is not None:
            pulse(stop, t0 + interval, 4e-9)
        pulse(done, t0 + conv, 1e-9)
        if kind == "ok":
            arb, lap = encode(int(np.floor(interval / step)) + 2)
            a, b = word(arb, lap)
        else:
            a, b = word([0] * 14, [0] * 5, kind == "sat_hi", kind == "sat_lo")
        hold = (time > t0 + conv - 100e-12) & (time < t0 + conv + 1e-9)
        word_a[hold], word_b[hold] = a, b
    columns = [time, start, time, stop, time, done, time, word_a, time, word_b]
    return np.column_stack(columns)


def sweep(step=12e-12, late_conv=2.5e-9, missing_conv=2.0e-9, one_ns_conv=6.5e-9):
    periods = [(t * 1e-12, 1.5e-9 + 5 * t * 1e-12, "ok") for t in range(20, 1120, 30)]
    periods = [(1e-9, one_ns_conv, "ok") if abs(p[0] - 1e-9) < 15e-12 else p for p in periods]
    periods.append((-0.3e-9, 0.8e-9, "sat_lo"))
    periods += [(1.25e-9, 8e-9, "ok"), (1.6e-9, 2.4e-9, "sat_hi"), (2.0e-9, 2.4e-9, "sat_hi")]
    periods += [(3.2e-9, late_conv, "sat_hi"), (None, missing_conv, "sat_hi")]
    return table(periods, step)


CAL = (0.95e-9, 0.95e-9 - 14 * 12.6e-12, 13, 21, 23, 20e-9, 0.0)


class Run:
    def __init__(self, data, cal=CAL):
        self.folder = tempfile.TemporaryDirectory()
        if data is not None:
            np.savetxt(os.path.join(self.folder.name, tdc_post.WAVE), data)
        if cal is not None:
            with open(os.path.join(self.folder.name, tdc_post.CAL), "w") as f:
                f.write(" ".join(str(x) for x in cal))

    def figures(self):
        out = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                             capture_output=True, text=True)
        figures = {}
        for line in out.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return out.returncode, figures


class Decoder(unittest.TestCase):
    def test_transistor_vectors(self):
        lines = [l.split() for l in VECTORS.read_text().splitlines() if l.strip()]
        self.assertGreater(len(lines), 50)
        for a, lap, sat_hi, sat_lo, code in lines:
            arb = [(int(a, 16) >> i) & 1 for i in range(14)]
            laps = [int(lap[4 - i]) for i in range(5)]
            got, _ = tdc_post.decode(arb, laps, int(sat_hi), int(sat_lo))
            self.assertEqual(got, int(code), f"arb {a} lap {lap}")

    def test_encode_round_trip(self):
        for code in range(0, 150):
            for extra in (False, True):
                arb, lap = encode(code, extra_tick=extra)
                self.assertEqual(tdc_post.decode(arb, lap, 0, 0), (code, "ok"), f"{code} {extra}")

    def test_lap_boundaries_and_run_lengths(self):
        # codes whose first hit is on either side of the tick, with short and long runs
        for code in range(0, 60):
            for run in (2, 6, 11, 13):
                arb, lap = encode(code, run=run)
                self.assertEqual(tdc_post.decode(arb, lap, 0, 0)[0], code)

    def test_two_laps_are_fourteen_codes(self):
        arb, lap = encode(40)
        count = sum(b << i for i, b in enumerate(lap))
        fewer = [((count - 2) >> i) & 1 for i in range(5)]
        self.assertEqual(tdc_post.decode(arb, fewer, 0, 0)[0], 40 - 14)

    def test_longer_run_reads_the_same_code(self):
        # a window that closed later holds more hits and more ticks, the same first hit
        self.assertEqual(tdc_post.decode(*encode(33, run=3), 0, 0)[0], 33)
        self.assertEqual(tdc_post.decode(*encode(33, run=12), 0, 0)[0], 33)

    def test_flags(self):
        arb, lap = encode(40)
        self.assertEqual(tdc_post.decode(arb, lap, 1, 0), (255, "sat_hi"))
        self.assertEqual(tdc_post.decode(arb, lap, 0, 1), (0, "sat_lo"))
        self.assertEqual(tdc_post.decode([0] * 14, lap, 0, 0), (255, "invalid"))
        self.assertEqual(tdc_post.decode([1] * 14, lap, 0, 0), (255, "invalid"))


class Counts(unittest.TestCase):
    def test_exact_counts(self):
        cal = tdc_post.read_cal_values((1e-9, 0.8e-9, 13, 20, 25, 20e-9, 0.0))
        self.assertAlmostEqual(tdc_post.count_error(cal), 0.0)

    def test_worst_ring_either_order(self):
        cal = tdc_post.read_cal_values((1e-9, 0.8e-9, 13, 22, 25, 20e-9, 0.0))
        self.assertAlmostEqual(tdc_post.count_error(cal), 2.0)
        cal = tdc_post.read_cal_values((1e-9, 0.8e-9, 13, 20, 22, 20e-9, 0.0))
        self.assertAlmostEqual(tdc_post.count_error(cal), 3.0)

    def test_half_count_is_a_factor_of_two(self):
        cal = tdc_post.read_cal_values((1e-9, 0.8e-9, 13, 10, 25, 20e-9, 0.0))
        self.assertAlmostEqual(tdc_post.count_error(cal), 10.0)


class Figures(unittest.TestCase):
    def test_known_sweep(self):
        code, f = Run(sweep()).figures()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(f["step_ps"], 12.0, delta=0.2)
        self.assertLess(f["inl_lsb"], 1.1)
        self.assertAlmostEqual(f["range_ns"], 1.25, delta=0.01)
        self.assertAlmostEqual(f["conv_ns"], 6.5, delta=0.05)
        self.assertAlmostEqual(f["cal_err_pct"], 5.0, delta=0.5)
        self.assertAlmostEqual(f["count_err"], abs(23 - 20e-9 / (0.95e-9 - 14 * 12.6e-12)), delta=1e-3)
        self.assertEqual(f["cal_done"], 0)
        self.assertEqual(f["early_sat_lo"], 1)
        self.assertEqual(f["periods_without_one_done"], 0)

    def test_double_step(self):
        code, f = Run(table([(t * 1e-12, 2e-9, "ok") for t in range(20, 1120, 30)] +
                            [(3.2e-9, 2e-9, "sat_hi"), (None, 2e-9, "sat_hi")], step=24e-12)).figures()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(f["step_ps"], 24.0, delta=0.4)

    def test_worst_conversion_either_order(self):
        _, f = Run(sweep(late_conv=7.5e-9, missing_conv=7.0e-9)).figures()
        self.assertAlmostEqual(f["conv_ns"], 7.5, delta=0.05)
        _, f = Run(sweep(late_conv=7.0e-9, missing_conv=7.5e-9)).figures()
        self.assertAlmostEqual(f["conv_ns"], 7.5, delta=0.05)

    def test_any_conversion_that_never_ends(self):
        # the stop before the start and the stop past the range, neither in the sweep nor late
        for hung in ((-0.3e-9, "sat_lo"), (1.25e-9, "ok")):
            periods = [(t * 1e-12, 2e-9, "ok") for t in range(20, 1120, 30)]
            periods = [(1e-9, 6.5e-9, "ok") if abs(p[0] - 1e-9) < 15e-12 else p for p in periods]
            periods += [(hung[0], 12e-9, hung[1]), (3.2e-9, 2.5e-9, "sat_hi"), (None, 2e-9, "sat_hi")]
            code, f = Run(table(periods)).figures()
            self.assertEqual(code, 0)
            self.assertEqual(f["conv_ns"], float("inf"), hung)
            self.assertEqual(f["periods_without_done"], 1, hung)
        _, f = Run(sweep()).figures()
        self.assertEqual(f["periods_without_done"], 0)
        self.assertAlmostEqual(f["conv_ns"], 6.5, delta=0.05)

    def test_falling_codes_fail(self):
        data = sweep()
        data[:, 3], data[:, 1] = data[:, 1].copy(), data[:, 3].copy()
        code, _ = Run(data).figures()
        self.assertNotEqual(code, 0)

    def test_missing_inputs_fail(self):
        self.assertNotEqual(Run(None).figures()[0], 0)
        self.assertNotEqual(Run(sweep(), cal=None).figures()[0], 0)
        self.assertNotEqual(Run(sweep(), cal=(1e-9,)).figures()[0], 0)
        self.assertNotEqual(Run(sweep(), cal=CAL[:6]).figures()[0], 0)
        self.assertNotEqual(Run(sweep(), cal=(0.8e-9, 0.95e-9) + CAL[2:]).figures()[0], 0)

    def test_garbled_input_fails(self):
        run = Run(None)
        with open(os.path.join(run.folder.name, tdc_post.WAVE), "w") as f:
            f.write("0 1 2\nthree four\n")
        self.assertNotEqual(run.figures()[0], 0)
        self.assertNotEqual(Run(sweep()[:, :8]).figures()[0], 0)


if __name__ == "__main__":
    unittest.main()
