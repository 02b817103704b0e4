import pathlib
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_measure  # noqa: E402

SCRIPT = pathlib.Path(loop_measure.__file__)


def line(period, code, fine=100.0, lock=1, lol=0, count=32, saturated=0, closed=1):
    return f"P {period} {period * 10.0} {code} {saturated} {int(fine)} {fine} 5 {lock} {lol} 1 {closed} {count}"


def log(codes, **changes):
    return "\n".join(line(k, code, **changes) for k, code in enumerate(codes))


class Figures(unittest.TestCase):
    def run_figures(self, text, step_time_ns=500.0, step_ps=12.0):
        periods = loop_measure.read_periods(text)
        return loop_measure.figures(periods, step_ps, 42, 32, step_time_ns, 100.0)

    def test_locked_run(self):
        codes = [42] * 60 + [63, 60, 55, 50, 46, 44, 43] + [42] * 30
        result = self.run_figures(log(codes))
        self.assertEqual(result["locked"], 1)
        self.assertAlmostEqual(result["step_peak_ps"], 21 * 12.0)
        # the step lands at period 50 (500 ns); codes are within 4 from period 64 (640 ns)
        self.assertAlmostEqual(result["settle_ns"], (60 + 4 - 50) * 10.0)
        self.assertAlmostEqual(result["preset_offset_lsb"], 0.0)

    def test_error_beyond_50_ps_is_not_locked(self):
        # five codes of 12 ps is 60 ps
        self.assertEqual(self.run_figures(log([42] * 50 + [47] * 20))["locked"], 0)
        # the same codes pass with a 9 ps step (45 ps)
        self.assertEqual(self.run_figures(log([42] * 50 + [47] * 20), step_ps=9.0)["locked"], 1)

    def test_sign_of_error_does_not_matter(self):
        self.assertEqual(self.run_figures(log([42] * 50 + [38] * 20))["locked"], 1)
        self.assertEqual(self.run_figures(log([42] * 50 + [37] * 20))["locked"], 0)

    def test_wrong_count_or_flag_is_not_locked(self):
        self.assertEqual(self.run_figures(log([42] * 70, count=31))["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70, lock=0))["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70, lol=1))["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70, saturated=1))["locked"], 0)

    def test_preset_offset_sign(self):
        text = log([42] * 70, fine=102.5)
        self.assertAlmostEqual(self.run_figures(text)["preset_offset_lsb"], 2.5)
        text = log([42] * 70, fine=97.5)
        self.assertAlmostEqual(self.run_figures(text)["preset_offset_lsb"], -2.5)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_periods("")
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_periods("P 1 2 3\n")
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_periods(line(1, 42).replace(" 42 ", " x "))
        with self.assertRaises(loop_measure.Garbled):
            self.run_figures(log([42] * 5))
        with self.assertRaises(loop_measure.Garbled):
            self.run_figures(log([42] * 70), step_ps=0.0)

    def test_command_fails_on_missing_file(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "/nonexistent/log", "--step-ps", "12", "--target", "42",
                               "--modulus", "32", "--step-time-ns", "500", "--preset-fine", "100"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("locked =", done.stdout)

    def test_command_prints_figures(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as stream:
            stream.write(log([42] * 70))
        done = subprocess.run([sys.executable, str(SCRIPT), stream.name, "--step-ps", "12", "--target", "42",
                               "--modulus", "32", "--step-time-ns", "500", "--preset-fine", "100"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("locked = 1", done.stdout)


class Edges(unittest.TestCase):
    def test_edges_in_order_and_stop_at_gap(self):
        text = "ref_1 = 1e-08\nref_2 = 2e-08\nref_4 = 4e-08\n"
        self.assertEqual(loop_measure.read_edges(text, "ref"), [1e-08, 2e-08])

    def test_interval_sign(self):
        pairs = loop_measure.intervals_ps([10e-9, 20e-9], [10.5e-9, 19.8e-9])
        self.assertAlmostEqual(pairs[0][1], 500.0, places=6)
        self.assertAlmostEqual(pairs[1][1], -200.0, places=6)



class Check(unittest.TestCase):
    def lines(self, codes, fines, counts=None):
        counts = counts or [32] * len(codes)
        return "\n".join(f"P {k} {25 + 10 * k:.4f} {c} 0 {f} {f} 5 0 0 1 1 {n}"
                         for k, (c, f, n) in enumerate(zip(codes, fines, counts)))

    def test_right_sign(self):
        codes = [38, 38, 38, 38, 38, 30, 31, 32, 33, 34, 35]
        fines = [194, 195, 194, 195, 194, 195, 192, 193, 192, 193, 193]
        periods = loop_measure.read_periods(self.lines(codes, fines))
        result = loop_measure.check_figures(periods, 32, 25 + 10 * 4, 38, 13.0)
        self.assertEqual(result["sign_right"], 1)
        self.assertEqual(result["counts_right"], 1)
        self.assertEqual(result["in_lock"], 1)
        self.assertAlmostEqual(result["code_step"], -8)
        self.assertLess(result["correction_lsb"], -1.5)

    def test_wrong_sign(self):
        codes = [38, 38, 38, 38, 38, 30, 31, 32, 33, 34, 35]
        fines = [194, 195, 194, 195, 194, 195, 197, 196, 197, 196, 196]
        periods = loop_measure.read_periods(self.lines(codes, fines))
        self.assertEqual(loop_measure.check_figures(periods, 32, 65, 38, 13.0)["sign_right"], 0)

    def test_a_miscount_is_caught(self):
        codes = [38] * 11
        counts = [0, 0, 32, 32, 32, 33, 32, 32, 32, 32, 32]
        periods = loop_measure.read_periods(self.lines(codes, [194] * 11, counts))
        self.assertEqual(loop_measure.check_figures(periods, 32, 65, 38, 13.0)["counts_right"], 0)

    def test_step_outside_the_run_fails(self):
        periods = loop_measure.read_periods(self.lines([38] * 11, [194] * 11))
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.check_figures(periods, 32, 500, 38, 13.0)

    def test_start_off_lock_is_caught(self):
        # 5 codes from the target is 65 ps at 13 ps a code: off lock; 3 codes, 39 ps, is in lock
        fines = [194] * 11
        for offset, in_lock in ((5, 0), (-5, 0), (3, 1), (-3, 1)):
            codes = [38 + offset] * 5 + [30, 31, 32, 33, 34, 35]
            periods = loop_measure.read_periods(self.lines(codes, fines))
            self.assertEqual(loop_measure.check_figures(periods, 32, 65, 38, 13.0)["in_lock"], in_lock)

    def test_saturated_start_is_off_lock(self):
        text = self.lines([38] * 11, [194] * 11).replace("P 2 45.0000 38 0", "P 2 45.0000 38 1")
        periods = loop_measure.read_periods(text)
        self.assertEqual(loop_measure.check_figures(periods, 32, 65, 38, 13.0)["in_lock"], 0)


if __name__ == "__main__":
    unittest.main()
