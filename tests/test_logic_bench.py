import pathlib
import sys
import tempfile
import time
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import logic_bench  # noqa: E402


def period(edge, lock=0, lol=0, cal_fail=0, state=9, band=4, integrator=160 << 16, fine=160, code=38,
           saturated=0, closed=1, gear=1, hold=0, u=0b11111, s=32, current=672.0, interval=500.0, tdc=38,
           temperature=27.0):
    return (f"P {edge} {lock} {lol} {cal_fail} {state} {band} {integrator} {fine} {code} {saturated} {closed} "
            f"{gear} {hold} {u} {s} {current:.3f} {interval:.1f} {tdc} {temperature:.3f}")


def log_of(lines):
    return logic_bench.parse_log("\n".join(lines))


class ParseLog(unittest.TestCase):
    def test_fields(self):
        log = log_of([period(7, lock=1, code=41, interval=512.5), "A 9 28 00001c46 0", "W 3 00 00000122 0",
                      "X 4 2", "X -1 3"])
        record = log["periods"][0]
        self.assertEqual((record["edge"], record["lock"], record["code"]), (7, 1, 41))
        self.assertAlmostEqual(record["interval"], 512.5)
        self.assertEqual(log["reads"], [(9, 0x28, 0x1C46, 0)])
        self.assertEqual(log["writes"], [(3, 0x00, 0x122, 0)])
        self.assertEqual(log["unknown"], 5)

    def test_garbled_line_fails(self):
        with self.assertRaises(logic_bench.Failed):
            log_of([period(1), "P 2 0 0"])
        with self.assertRaises(logic_bench.Failed):
            log_of([period(1), "A 9 zz 00001c46 0"])

    def test_empty_log_fails(self):
        with self.assertRaises(logic_bench.Failed):
            logic_bench.parse_log("")


class Measures(unittest.TestCase):
    def test_largest_deviation_either_order(self):
        for intervals in ([510.0, 470.0, 500.0], [470.0, 510.0, 500.0]):
            log = log_of([period(edge, interval=value) for edge, value in enumerate(intervals)])
            self.assertAlmostEqual(logic_bench.largest_deviation_ps(log["periods"], 0, 3, 500.0), 30.0)

    def test_missing_divider_edges_are_left_out(self):
        log = log_of([period(0, interval=99999.0), period(1, interval=505.0)])
        self.assertAlmostEqual(logic_bench.largest_deviation_ps(log["periods"], 0, 2, 500.0), 5.0)
        self.assertAlmostEqual(logic_bench.mean_interval_ps(log["periods"], 0, 2), 505.0)

    def test_first_difference(self):
        one = log_of([period(edge, s=32) for edge in range(10)])
        other = log_of([period(edge, s=32 if edge < 6 else 33) for edge in range(10)])
        self.assertEqual(logic_bench.first_difference(one, other, 0), 6)
        self.assertIsNone(logic_bench.first_difference(one, one, 0))

    def test_lock_time(self):
        log = log_of([period(edge, lock=int(edge >= 2502)) for edge in range(2490, 2510)])
        self.assertAlmostEqual(logic_bench.lock_time_us(log, 2), 25.0)
        self.assertIsNone(logic_bench.lock_time_us(log_of([period(1)]), 0))


class ModelParameters(unittest.TestCase):
    def test_loop_gain_known_answer(self):
        # K = 1.8 MHz an LSB, 3.2 GHz, 13.1 ps: G = 10 ns x 1.8 MHz / (3.2 GHz x 13.1 ps) = 0.4294
        slope = logic_bench.dco_slope(700.0, logic_bench.ROOM_C)
        gain = logic_bench.loop_gain(700.0, 3.2e9, logic_bench.ROOM_C)
        self.assertAlmostEqual(gain, slope / 1e8 / (3.2e9 * 13.1e-12), places=9)
        self.assertAlmostEqual(logic_bench.loop_gain(0.0, 3.2e9, 27.0, step=13.1) * 3.2e9 * 13.1e-12 * 1e8,
                               logic_bench.dco_slope(0.0, 27.0), places=3)

    def test_needed_code_either_side_of_the_switch(self):
        weights = [128.0] * 10
        self.assertAlmostEqual(logic_bench.needed_code(704.5, 4, weights), 192.5)
        self.assertAlmostEqual(logic_bench.needed_code(704.5, 5, weights), 64.5)
        short = [127.0] * 10
        self.assertAlmostEqual(logic_bench.needed_code(700.0, 4, short), 128.0 + 700.0 - 4 * 127.0 - 127.0)

    def test_needed_current_inverts_the_curve(self):
        current = logic_bench.needed_current(3.2e9, -40.0)
        self.assertAlmostEqual(logic_bench.dco_frequency(current, -40.0), 3.2e9, delta=1.0)
        self.assertIsNone(logic_bench.needed_current(9e9, 27.0))

    def test_shift_places_the_code(self):
        f_out = 3.2e9
        target = logic_bench.placed_current(f_out, -40.0, 110.0, 127.0)
        shift = logic_bench.shift_to(target, f_out, -40.0)
        self.assertAlmostEqual(logic_bench.needed_current(f_out, -40.0, shift), target, places=3)
        self.assertAlmostEqual(target % 127.0, 110.0, places=6)

    def test_step_follows_the_rings(self):
        self.assertAlmostEqual(logic_bench.step_ps(logic_bench.ROOM_C), 13.10)
        self.assertGreater(logic_bench.step_ps(125.0), logic_bench.step_ps(-40.0))


class Judgements(unittest.TestCase):
    def test_latency_of_two_edges(self):
        plain = log_of([period(edge) for edge in range(3990, 4010)])
        right = log_of([period(edge, code=30 if edge == 4001 else 38, s=40 if edge >= 4002 else 32)
                        for edge in range(3990, 4010)])
        late = log_of([period(edge, code=30 if edge == 4001 else 38, s=40 if edge >= 4003 else 32)
                       for edge in range(3990, 4010)])
        self.assertTrue(logic_bench.judge_latency(plain, right, 4000)[0])
        self.assertFalse(logic_bench.judge_latency(plain, late, 4000)[0])

    def band_move_log(self, excursion, move=True):
        lines = [period(edge, band=4, fine=110) for edge in range(4000, 6000)]
        for edge in range(6000, 8000):
            band = 5 if move and edge >= 7500 else 4
            fine = 100 if band == 5 else (110 if edge < 6500 else 200)
            interval = 500.0 + (excursion if edge == 7000 else 0.0)
            lines.append(period(edge, band=band, fine=fine, interval=interval))
        lines.append("A 5720 3c 0000ff00 0")
        return log_of(lines)

    def test_band_move(self):
        self.assertTrue(logic_bench.judge_band_move(self.band_move_log(40.0), 6000, 8000, -1.0)[0])
        self.assertFalse(logic_bench.judge_band_move(self.band_move_log(60.0), 6000, 8000, -1.0)[0])
        self.assertFalse(logic_bench.judge_band_move(self.band_move_log(-60.0), 6000, 8000, -1.0)[0])
        self.assertFalse(logic_bench.judge_band_move(self.band_move_log(10.0, move=False), 6000, 8000, -1.0)[0])
        self.assertFalse(logic_bench.judge_band_move(self.band_move_log(10.0), 6000, 8000, 1.0)[0])

    def test_failure_cause(self):
        lines = [period(edge, state=15, cal_fail=1, closed=0) for edge in range(3800, 4000)]
        self.assertTrue(logic_bench.judge_failure(log_of(lines + ["A 3950 04 00002f04 0"]), 2)[0])
        self.assertFalse(logic_bench.judge_failure(log_of(lines + ["A 3950 04 00003f04 0"]), 2)[0])
        locked = lines + [period(4000, lock=1, state=15, cal_fail=1, closed=0), "A 3950 04 00002f04 0"]
        self.assertFalse(logic_bench.judge_failure(log_of(locked), 2)[0])

    def registers_log(self, reset_values):
        lines = [period(0)]
        lines += [f"A {20 + index} {address:02x} {value:08x} 0" for index, (address, value) in enumerate(reset_values.items())]
        edge = 150
        for address, mask in logic_bench.WRITABLE.items():
            for pattern in (0xFFFFFFFF, 0, 0x5A5A5A5A):
                lines += [f"W {edge} {address:02x} {pattern & mask:08x} 0", f"A {edge + 3} {address:02x} {pattern & mask:08x} 0"]
                edge += 6
        lines += [f"A {edge} 44 00000000 1", f"W {edge + 3} 20 ffffffff 1"]
        return log_of(lines)

    def test_registers(self):
        self.assertTrue(logic_bench.judge_registers(self.registers_log(logic_bench.REGISTERS))[0])
        wrong = dict(logic_bench.REGISTERS)
        wrong[0x00] = 0x00000122
        self.assertFalse(logic_bench.judge_registers(self.registers_log(wrong))[0])


    def loss_log(self, lol_after, lock_after):
        lines = []
        for edge in range(3990, 7500):
            lol = int(edge >= 4000 + lol_after)
            lock = int(edge < 4000 + lol_after or (lock_after is not None and edge >= 4000 + lock_after))
            lines.append(period(edge, lock=lock, lol=lol))
        return log_of(lines)

    def test_loss_and_recovery(self):
        self.assertTrue(logic_bench.judge_loss(self.loss_log(5, 200), 4000, 20, 30.0)[0])
        self.assertFalse(logic_bench.judge_loss(self.loss_log(25, 200), 4000, 20, 30.0)[0])
        self.assertFalse(logic_bench.judge_loss(self.loss_log(5, 3100), 4000, 20, 30.0)[0])
        self.assertFalse(logic_bench.judge_loss(self.loss_log(5, None), 4000, 20, 30.0)[0])

    def gear_log(self, code_at_change, intervals=(500.0, 500.0)):
        lines = [period(edge, gear=int(edge >= 2100), code=code_at_change if edge == 2099 else 38,
                        interval=intervals[edge % 2] if edge >= 2100 else 900.0) for edge in range(2050, 2150)]
        return log_of(lines + ["A 2140 34 00260c26 0"])

    def test_gear_change_at_small_error(self):
        self.assertTrue(logic_bench.judge_gear(self.gear_log(40))[0])
        self.assertFalse(logic_bench.judge_gear(self.gear_log(41))[0])
        self.assertFalse(logic_bench.judge_gear(self.gear_log(38, (480.0, 540.0)))[0])


class Verdict(unittest.TestCase):
    def test_misses_and_failures(self):
        results = [("lock_24", True, ""), ("band_move", False, ""), ("latency", False, "")]
        lines = logic_bench.verdict(results, {"band_move": "a known miss"}, 0)
        self.assertIn("failures = 1", lines)
        self.assertIn("cases_passed = 1", lines)
        lines = logic_bench.verdict(results, {}, 3)
        self.assertIn("failures = 2", lines)
        self.assertIn("reset_unknown = 3", lines)

    def test_a_miss_that_names_no_case_fails(self):
        lines = logic_bench.verdict([("lock_24", True, "")], {"nothing": "gone"}, 0)
        self.assertIn("failures = 1", lines)

    def test_misses_from_the_pending_list(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pending"
            path.write_text("cell_flow   not built\nlogic_case_band_move   phase error 61 ps\n")
            self.assertEqual(logic_bench.known_misses(path), {"band_move": "phase error 61 ps"})
            with self.assertRaises(logic_bench.Failed):
                logic_bench.known_misses(pathlib.Path(folder) / "missing")

    def test_missing_source_exits_non_zero(self):
        sources = logic_bench.SOURCES
        try:
            logic_bench.SOURCES = sources + ["model/no_such_model.sv"]
            with tempfile.TemporaryDirectory() as folder:
                self.assertEqual(logic_bench.main(["--folder", folder]), 1)
        finally:
            logic_bench.SOURCES = sources


class CaseOrder(unittest.TestCase):
    def run_cases(self, table, only=None):
        saved = logic_bench.CASES
        try:
            logic_bench.CASES = table
            return list(logic_bench.cases(None, only))
        finally:
            logic_bench.CASES = saved

    def test_results_in_table_order_whatever_order_runs_end(self):
        def case(name, seconds):
            def run(bench):
                time.sleep(seconds)
                return [(name, True, f"{seconds} s")]
            return (name,), run
        table = [case("first", 0.3), case("second", 0.0), case("band_move", 0.2), case("last", 0.1)]
        names = [name for name, _, _ in self.run_cases(table)]
        self.assertEqual(names, ["first", "second", "band_move", "last"])
        self.assertEqual([name for name, _, _ in self.run_cases(table, ["last", "first"])], ["first", "last"])

    def test_a_failed_run_fails_the_bench(self):
        def broken(bench):
            raise logic_bench.Failed("vvp ran past its time")
        table = [(("fine",), lambda bench: [("fine", True, "")]), (("broken",), broken)]
        with self.assertRaises(logic_bench.Failed):
            self.run_cases(table)


if __name__ == "__main__":
    unittest.main()
