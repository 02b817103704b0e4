import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_measure  # noqa: E402

SCRIPT = pathlib.Path(loop_measure.__file__)
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def line(period, code, fine=100.0, lock=1, lol=0, saturated=0, closed=1):
    return f"P {period} {period * 10.0} {code} {saturated} {int(fine)} {fine} 5 {lock} {lol} 1 {closed}"


def log(codes, **changes):
    return "\n".join(line(k, code, **changes) for k, code in enumerate(codes))


class Figures(unittest.TestCase):
    def run_figures(self, text, step_time_ns=500.0, step_ps=12.0, counts=None):
        periods = loop_measure.read_periods(text)
        return loop_measure.figures(periods, step_ps, 42, 32, step_time_ns, 100.0, counts=counts)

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
        self.assertEqual(self.run_figures(log([42] * 70), counts=[32] * 9 + [31])["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70), counts=[32] * 9 + [31])["counts_right"], 0)
        self.assertEqual(self.run_figures(log([42] * 70), counts=[32] * 10)["locked"], 1)
        self.assertEqual(self.run_figures(log([42] * 70, lock=0))["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70, lol=1))["locked"], 0)
        self.assertEqual(self.run_figures(log([42] * 70, saturated=1))["locked"], 0)

    def test_too_few_counts_fail(self):
        with self.assertRaises(loop_measure.Garbled):
            self.run_figures(log([42] * 70), counts=[32] * 9)

    def test_pull_in_from_the_close(self):
        # from the close at 0 ns the code is 6 off (72 ps) for 12 periods, then within 3 (36 ps)
        codes = [48] * 12 + [45] * 10 + [42] * 40 + [60] + [42] * 20
        result = self.run_figures(log(codes), step_time_ns=620.0)
        self.assertAlmostEqual(result["pull_in_ns"], 120.0)
        self.assertAlmostEqual(result["start_error_ps"], 72.0)
        # a later excursion moves it
        codes = [48] * 12 + [45] * 10 + [42] * 20 + [47] + [42] * 19 + [60] + [42] * 20
        self.assertAlmostEqual(self.run_figures(log(codes), step_time_ns=620.0)["pull_in_ns"], 430.0)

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
            loop_measure.read_periods(line(1, 42).replace(" 42 ", " nan "))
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


def table(columns, rows):
    return " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


class Waveforms(unittest.TestCase):
    def test_crossings_interpolate_in_both_directions(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 0.0, 1.0]
        self.assertEqual(loop_measure.crossings(times, values, 0.25), [0.25, 2.25])
        self.assertEqual(loop_measure.crossings(times, values, 0.25, rising=False), [1.75])

    def test_table_by_name(self):
        text = table(["time", "v(dco_p)", "v(dco_n)"], [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6]])
        columns = loop_measure.read_table(text, ["v(dco_n)"])
        self.assertEqual(columns["time"], [0, 1e-12, 2e-12])
        self.assertEqual(columns["v(dco_n)"], [2, 4, 6])

    def test_a_repeated_time_reads(self):
        # ngspice's sub-femtosecond steps after a breakpoint print as one time
        text = table(["time", "v(dco_p)", "v(dco_n)"], [[0, 1, 2], [1e-12, 3, 4], [1e-12, 3.5, 4], [2e-12, 5, 6]])
        columns = loop_measure.read_table(text, ["v(dco_p)"])
        self.assertEqual(columns["time"], [0, 1e-12, 1e-12, 2e-12])
        found = loop_measure.crossings(columns["time"], columns["v(dco_p)"], 4.0)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 1e-12 + 1e-12 / 3, delta=1e-18)
        # but not a table whose times all repeat
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_table(table(["time", "v(dco_p)"], [[1e-12, 1], [1e-12, 2], [1e-12, 3]]), ["v(dco_p)"])

    def test_garbled_tables_fail(self):
        good = [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6]]
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_table(table(["time", "v(dco_p)"], [row[:2] for row in good]), ["v(dco_n)"])
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_table(table(["time", "v(dco_p)", "v(dco_n)"], good)[:-17], ["v(dco_n)"])
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_table(table(["time", "v(dco_p)", "v(dco_n)"], [good[1], good[0], good[2]]),
                                    ["v(dco_n)"])
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.read_table("", ["v(dco_n)"])

    def differential(self, frequency, stop, step=5e-12):
        times = [k * step for k in range(int(stop / step))]
        # the positive output rises through the negative one at t = k / f
        return {"time": times,
                "v(dco_p)": [1.2 + 0.2 * math.sin(2 * math.pi * frequency * t) for t in times],
                "v(dco_n)": [1.2 - 0.2 * math.sin(2 * math.pi * frequency * t) for t in times]}

    def test_dco_counts_per_div_period(self):
        waves = self.differential(3.2e9, 32e-9)
        div = [0.1e-9 + 10e-9 * k for k in range(4)]
        self.assertEqual(loop_measure.dco_counts(waves, div), [32, 32, 32])
        # a DIV period of 33 DCO periods reads 33
        div = [0.1e-9, 10.1e-9, 20.1e-9 + 1 / 3.2e9]
        self.assertEqual(loop_measure.dco_counts(waves, div), [32, 33])
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.dco_counts(waves, [0.1e-9])

    def test_chain_delay_stage_by_stage(self):
        step = 2e-12
        period = 1 / 3.2e9
        times = [k * step for k in range(int(12e-9 / step))]

        def square(t, start, length, high=1.0):
            return high if (t - start) % length < length / 2 else 0.0

        # dco rises at k T; div4 flips 40 ps after each fourth dco rise; the CMOS clock rises
        # 150 ps after div4's rising crossings and div rises 200 ps after every eighth clock
        waves = {"time": times,
                 "v(dco_p)": [square(t, 0.0, period) - 0.5 for t in times], "v(dco_n)": [0.0] * len(times),
                 "v(div4_p)": [square(t, 40e-12, 4 * period) - 0.5 for t in times], "v(div4_n)": [0.0] * len(times),
                 "v(div4_clk)": [square(t, 190e-12, 4 * period, 1.2) for t in times],
                 "v(div)": [square(t, 390e-12 + 4 * period, 32 * period, 1.2) for t in times]}
        self.assertAlmostEqual(loop_measure.chain_delay(waves, 1.2, settle=1e-9) * 1e12, 390.0, delta=3.0)
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.chain_delay(waves, 1.2, settle=20e-9)


class Check(unittest.TestCase):
    # the behavioural check runs of tests/cases/make_loop_cases.py: 13.1 ps a code, G 0.436,
    # target 38, tracking gains of the 2 MHz setting, REF delayed 100 ps from line 7
    def check(self, name, counts=None):
        text = (CASES / f"{name}.txt").read_text()
        periods = loop_measure.read_periods(text)
        return loop_measure.check_figures(periods, loop_measure.read_edges(text, "ref"),
                                          loop_measure.read_edges(text, "div"), counts or [32] * 13, 32, 78.0,
                                          100.0, 38, 13.1, 0.436, 0.085, 8.0e-4)

    def test_good_loop(self):
        result = self.check("loop_check_good")
        self.assertEqual(result["magnitudes_right"], 1)
        self.assertEqual(result["in_lock"], 1)
        self.assertEqual(result["counts_right"], 1)
        # 100 ps at 13.1 ps a code, less the DIV period's wander in that period
        self.assertAlmostEqual(result["code_step_due"], -100 / 13.1)
        self.assertAlmostEqual(result["interval_step_ps"] - result["wander_ps"], -100.0, places=6)
        self.assertAlmostEqual(result["code_step"], -8.0)
        # (alpha + rho)/G = 0.197 LSB a code
        self.assertAlmostEqual(result["correction_due_lsb"], -1.49, delta=0.01)
        self.assertAlmostEqual(result["correction_lsb"], -1.5, delta=0.01)
        self.assertAlmostEqual(result["recovery_lock_code"], 195.3, delta=0.01)
        self.assertGreater(result["recovery_ps"], 20.0)
        self.assertAlmostEqual(result["recovery_ps"], result["recovery_due_ps"], delta=0.5)

    def test_dithering_open_loop_fails(self):
        result = self.check("loop_check_open_loop")
        self.assertEqual(result["magnitudes_right"], 0)
        self.assertLess(abs(result["correction_lsb"]), 0.3)

    def test_loop_gain_twice_fails(self):
        # the filter's gain, the DCO's or the TDC's twice what the loop was set for
        for name in ("loop_check_filter_double", "loop_check_dco_double", "loop_check_tdc_double"):
            self.assertEqual(self.check(name)["magnitudes_right"], 0, name)
        self.assertGreater(self.check("loop_check_dco_double")["recovery_ps"], 50.0)

    def test_loop_gain_half_or_inverted_fails(self):
        for name in ("loop_check_dco_half", "loop_check_filter_inverted"):
            self.assertEqual(self.check(name)["magnitudes_right"], 0, name)

    def test_a_miscount_is_caught(self):
        self.assertEqual(self.check("loop_check_good", [0, 0] + [32] * 5 + [33] + [32] * 5)["counts_right"], 0)
        self.assertEqual(self.check("loop_check_good", [0, 0] + [32] * 11)["counts_right"], 1)

    def test_start_off_lock_is_caught(self):
        text = (CASES / "loop_check_good.txt").read_text()
        periods = loop_measure.read_periods(text)
        arguments = (loop_measure.read_edges(text, "ref"), loop_measure.read_edges(text, "div"), [32] * 13, 32,
                     78.0, 100.0)
        # codes 38 and 39 read 65 ps off a target 5 codes away, and 39 ps off one 3 codes away
        for target, in_lock in ((34, 0), (43, 0), (36, 1), (41, 1)):
            result = loop_measure.check_figures(periods, *arguments, target, 13.1, 0.436, 0.085, 8.0e-4)
            self.assertEqual(result["in_lock"], in_lock, target)
        periods[5]["saturated"] = 1
        self.assertEqual(loop_measure.check_figures(periods, *arguments, 38, 13.1, 0.436, 0.085, 8.0e-4)["in_lock"], 0)

    def test_state_for_the_model(self):
        text = (CASES / "loop_check_good.txt").read_text()
        periods = loop_measure.read_periods(text)
        ref, div = loop_measure.read_edges(text, "ref"), loop_measure.read_edges(text, "div")
        state = loop_measure.step_state(periods, ref, div, 78.0, 38)
        # closed on line 4 (REF edge 4); the conversions of edges 4, 5, 6 come before the step at
        # edge 7, and those of edges 7 to 12 after it
        self.assertEqual(state["before"], [0, 1, 1])
        self.assertEqual(state["after"], [-7, -7, -7, -6, -6, -6])
        self.assertAlmostEqual(state["fine"], 195.3)
        self.assertEqual(state["gear"], 1)
        self.assertAlmostEqual(state["interval_ps"], (div[4] - ref[4]) * 1e12, places=6)
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.step_state(periods, ref, div, 500.0, 38)
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.step_state(periods, ref, [], 78.0, 38)

    def test_step_outside_the_run_or_missing_edges_fail(self):
        text = (CASES / "loop_check_good.txt").read_text()
        periods = loop_measure.read_periods(text)
        ref, div = loop_measure.read_edges(text, "ref"), loop_measure.read_edges(text, "div")
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.check_figures(periods, ref, div, [32] * 13, 32, 500.0, 100.0, 38, 13.1, 0.436, 0.085, 8e-4)
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.check_figures(periods, ref[:7], div, [32] * 13, 32, 78.0, 100.0, 38, 13.1, 0.436, 0.085, 8e-4)
        with self.assertRaises(loop_measure.Garbled):
            loop_measure.check_figures(periods, ref, [], [32] * 13, 32, 78.0, 100.0, 38, 13.1, 0.436, 0.085, 8e-4)


if __name__ == "__main__":
    unittest.main()
