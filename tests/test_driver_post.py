import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import driver_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "driver_post.py")
CASES = os.path.join(ROOT, "tests", "cases")


def wave(frequency, duty=0.5, amplitude=0.2, cycles=20, points=100, growth=0.0):
    # a sine shifted so that it is above zero for the given share of each period
    time = np.arange(cycles * points) / (points * frequency)
    offset = -np.cos(np.pi * duty)
    envelope = amplitude * (1 + growth * time * frequency / cycles)
    value = envelope * (np.sin(2 * np.pi * frequency * time) + offset) / (1 + abs(offset))
    return time, value


def write(folder, name, time, value):
    np.savetxt(os.path.join(folder, name), np.column_stack([time, value]))


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.strip().splitlines()]
    return [(name, float(value)) for name, value in pairs]


class Measure(unittest.TestCase):
    def test_duty_known(self):
        for duty in (0.46, 0.5, 0.54):
            result = driver_post.measure(*wave(3.2e9, duty))
            self.assertAlmostEqual(result["duty_pct"], 100 * duty, delta=0.05)

    def test_duty_not_inverted(self):
        high = driver_post.measure(*wave(2.4e9, 0.45))["duty_pct"]
        low = driver_post.measure(*wave(2.4e9, 0.55))["duty_pct"]
        self.assertLess(high, 47)
        self.assertGreater(low, 53)

    def test_frequency_known(self):
        result = driver_post.measure(*wave(2.8e9))
        self.assertAlmostEqual(result["frequency_hz"] / 1e9, 2.8, delta=0.001)

    def test_swing_known(self):
        result = driver_post.measure(*wave(3.2e9, amplitude=0.2, points=400))
        self.assertAlmostEqual(result["swing_v"], 0.4, delta=0.002)

    def test_swing_worst_cycle_either_order(self):
        for growth in (0.5, -0.25):
            time, value = wave(3.2e9, amplitude=0.2, points=400, growth=growth)
            result = driver_post.measure(time, value)
            cycles = np.arange(20)
            envelopes = 0.2 * (1 + growth * cycles / 20)
            self.assertLess(result["swing_v"], 2 * envelopes.max() * 0.97)
            self.assertAlmostEqual(result["swing_v"], 2 * envelopes[1:].min(), delta=0.01)

    def test_ringing_near_zero_counts_once(self):
        time, value = wave(3.2e9, 0.5, points=200)
        value = value + 0.01 * np.sin(2 * np.pi * 16 * 3.2e9 * time)
        result = driver_post.measure(time, value)
        self.assertAlmostEqual(result["duty_pct"], 50, delta=0.5)
        self.assertAlmostEqual(result["frequency_hz"] / 1e9, 3.2, delta=0.01)

    def test_too_few_cycles(self):
        with self.assertRaises(driver_post.MeasurementError):
            driver_post.measure(*wave(3.2e9, cycles=5))

    def test_flat_signal(self):
        time = np.linspace(0, 5e-9, 1000)
        with self.assertRaises(driver_post.MeasurementError):
            driver_post.measure(time, np.zeros_like(time))


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def fill(self, duties=(0.5, 0.5, 0.5), frequencies=(2.4e9, 2.8e9, 3.2e9)):
        for (name, _), duty, frequency in zip(driver_post.RUNS, duties, frequencies):
            write(self.folder.name, name, *wave(frequency, duty))

    def test_prints_each_run_in_order(self):
        self.fill(duties=(0.48, 0.51, 0.53))
        result = run(self.folder.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = figures(result.stdout)
        duties = [value for name, value in printed if name == "duty_pct"]
        frequencies = [value for name, value in printed if name == "f_ghz"]
        swings = [value for name, value in printed if name == "swing_mvppd"]
        self.assertEqual(len(duties), 3)
        for measured, expected in zip(duties, (48, 51, 53)):
            self.assertAlmostEqual(measured, expected, delta=0.05)
        for measured, expected in zip(frequencies, (2.4, 2.8, 3.2)):
            self.assertAlmostEqual(measured, expected, delta=0.01)
        self.assertEqual(len(swings), 1)
        self.assertGreater(swings[0], 250)
        self.assertLess(swings[0], 450)

    def test_start_before_settling_ignored(self):
        # the first 2 ns at 35% duty would pull a whole-run figure under 48%
        for name, frequency in driver_post.RUNS:
            time, value = wave(frequency, 0.5, cycles=30)
            start = wave(frequency, 0.35, cycles=30)[1]
            early = time < driver_post.SETTLE_S
            value[early] = start[early]
            write(self.folder.name, name, time, value)
        result = run(self.folder.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        for name, value in figures(result.stdout):
            if name == "duty_pct":
                self.assertAlmostEqual(value, 50, delta=0.05)

    def test_run_ending_before_settling_fails(self):
        self.fill()
        time, value = wave(3.2e9, cycles=6)
        write(self.folder.name, driver_post.RUNS[1][0], time, value)
        result = run(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("before it settles", result.stderr)

    def test_swing_from_the_fastest_run(self):
        self.fill()
        write(self.folder.name, driver_post.SWING_RUN, *wave(3.2e9, amplitude=0.1))
        printed = dict(figures(run(self.folder.name).stdout))
        self.assertLess(printed["swing_mvppd"], 210)

    def test_missing_file_fails(self):
        self.fill()
        os.remove(os.path.join(self.folder.name, driver_post.RUNS[1][0]))
        result = run(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("duty_pct", result.stdout)

    def test_garbled_file_fails(self):
        self.fill()
        with open(os.path.join(CASES, "driver_garbled.txt")) as source:
            text = source.read()
        with open(os.path.join(self.folder.name, driver_post.RUNS[0][0]), "w") as target:
            target.write(text)
        self.assertNotEqual(run(self.folder.name).returncode, 0)

    def test_truncated_file_fails(self):
        self.fill()
        with open(os.path.join(CASES, "driver_truncated.txt")) as source:
            text = source.read()
        with open(os.path.join(self.folder.name, driver_post.RUNS[2][0]), "w") as target:
            target.write(text)
        self.assertNotEqual(run(self.folder.name).returncode, 0)

    def test_wrong_frequency_fails(self):
        self.fill(frequencies=(2.4e9, 2.4e9, 3.2e9))
        self.assertNotEqual(run(self.folder.name).returncode, 0)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
