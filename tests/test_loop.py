import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


class ChooseCode(unittest.TestCase):
    # 2 MHz a sub-DAC LSB, the upper half 10 MHz lower than a straight line (the fold)
    points = (3.000e9 + 32 * 2e6, 3.000e9 + 96 * 2e6, 2.990e9 + 160 * 2e6, 2.990e9 + 224 * 2e6)

    def test_lower_half(self):
        fine, gain = loop.choose_code(5, self.points, 3.000e9 + 50 * 2e6)
        self.assertAlmostEqual(fine, 50.0)
        self.assertAlmostEqual(gain, 2e6)

    def test_upper_half_takes_the_fold(self):
        fine, gain = loop.choose_code(5, self.points, 2.990e9 + 200 * 2e6)
        self.assertAlmostEqual(fine, 200.0)

    def test_falling_frequency_fails(self):
        with self.assertRaises(loop.Failed):
            loop.choose_code(5, tuple(reversed(self.points)), 3.1e9)


class Align(unittest.TestCase):
    def test_div_follows_ref_by_target_and_start_phase(self):
        preset = {"target": 40, "step_ps": 12.5}
        # open-loop DIV edges every 10.01 ns
        div = [(3.0 + 10.01 * k) * 1e-9 for k in range(4)]
        first = loop.align(div, preset)
        close_ref = first + loop.CLOSING_EDGE * loop.PERIOD_NS
        close_div = next(d for d in (3.0 + 10.01 * k for k in range(20)) if d >= close_ref)
        self.assertAlmostEqual(close_div - close_ref, (40 * 12.5 + loop.PHASE_START_PS) / 1000, places=6)

    def test_given_period_carries_the_last_edge(self):
        preset = {"target": 40, "step_ps": 12.5}
        # open-loop DIV edges every 10.2 ns, carried on at 10 ns from the last one, 33.6 ns
        div = [(3.0 + 10.2 * k) * 1e-9 for k in range(4)]
        first = loop.align(div, preset, 10.0)
        close_ref = first + loop.CLOSING_EDGE * loop.PERIOD_NS
        close_div = next(d for d in (33.6 + 10.0 * k for k in range(20)) if d >= close_ref)
        self.assertAlmostEqual(close_div - close_ref, (40 * 12.5 + loop.PHASE_START_PS) / 1000, places=6)

    def test_given_interval_replaces_the_target(self):
        preset = {"target": 40, "step_ps": 12.5}
        div = [(3.0 + 10.0 * k) * 1e-9 for k in range(4)]
        # 75 ps more interval puts the REF edges 75 ps earlier
        self.assertAlmostEqual(loop.align(div, preset, 10.0, 575.0), loop.align(div, preset, 10.0) - 0.075, places=9)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.Failed):
            loop.align([1e-9, 11e-9], {"target": 40, "step_ps": 12.5})


class Edges(unittest.TestCase):
    def test_step_applies_from_its_period(self):
        edges = loop.settling_edges(25.0, 5, 3, 250.0)
        self.assertEqual(edges[:3], [25.0, 35.0, 45.0])
        self.assertAlmostEqual(edges[3], 55.25)
        self.assertAlmostEqual(edges[4], 65.25)

    def test_reference_rises_at_its_edges(self):
        text = loop.reference_pwl([25.0])
        self.assertIn("24.950000n 0", text)
        self.assertIn("25.050000n {vdd}", text)
        self.assertIn("29.950000n {vdd}", text)


class Form(unittest.TestCase):
    def test_recorded_form_and_missing_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            (root / "benches").mkdir()
            (root / "benches" / "loop_timing.csv").write_text("# recorded\ncorner,seconds_10_periods,form\ntt,280,two-run\n")
            with mock.patch.object(loop, "ROOT", root):
                self.assertEqual(loop.form_of("tt"), "two-run")
                with self.assertRaises(loop.Failed):
                    loop.form_of("nowhere")
            (root / "benches" / "loop_timing.csv").write_text("corner,seconds_10_periods,form\ntt,280,half\n")
            with mock.patch.object(loop, "ROOT", root):
                with self.assertRaises(loop.Failed):
                    loop.form_of("tt")


class Values(unittest.TestCase):
    def test_reads_named_numbers_only(self):
        found = loop.values("t_slow = 8.4e-10\nnoise = none\n x = 3\n")
        self.assertEqual(found, {"t_slow": 8.4e-10, "x": 3.0})


class Intervals(unittest.TestCase):
    def test_locked_interval_is_div_less_ref(self):
        ref = [(10.0 * k + 0.1) * 1e-9 for k in range(10)]
        div = [(10.0 * k + 0.57) * 1e-9 for k in range(12)]
        self.assertAlmostEqual(loop.locked_interval(ref, div), 470.0, places=6)
        # DIV ahead of REF reads negative
        early = [(10.0 * k - 0.2) * 1e-9 for k in range(12)]
        self.assertAlmostEqual(loop.locked_interval(ref, early), -300.0, places=6)

    def test_locked_interval_needs_ten_pairs(self):
        ref = [(10.0 * k + 0.1) * 1e-9 for k in range(10)]
        with self.assertRaises(loop.Failed):
            loop.locked_interval(ref[:9], [(10.0 * k + 0.5) * 1e-9 for k in range(12)])
        with self.assertRaises(loop.Failed):
            loop.locked_interval(ref, [])

    def test_receiver_delay(self):
        source = [8.0, 18.0, 28.0, 38.0]
        received = [(t + 0.103) * 1e-9 for t in source]
        self.assertAlmostEqual(loop.receiver_delay(source, received), 103.0, places=6)

    def test_receiver_delay_fails_on_missing_or_early_edges(self):
        source = [8.0, 18.0, 28.0, 38.0]
        with self.assertRaises(loop.Failed):
            loop.receiver_delay(source, [(t + 0.1) * 1e-9 for t in source[:3]])
        with self.assertRaises(loop.Failed):
            loop.receiver_delay(source, [(t - 0.1) * 1e-9 for t in source])


class ProbePeriod(unittest.TestCase):
    def test_mean_after_the_start(self):
        # the fast corner's probe: a short start, then 9.9974, 9.9959 and 10.0092 ns
        div = [2.701121e-09, 5.202246e-09, 1.519590e-08, 2.519330e-08, 3.518920e-08, 4.519836e-08]
        self.assertAlmostEqual(loop.probe_period(div), (45.19836 - 15.19590) / 3, places=6)
        # the last period alone would read 1.3 LSB off; the mean is within 0.1 ns of 10 ns
        self.assertLess(abs(loop.probe_period(div) - 10.0), 0.001)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.Failed):
            loop.probe_period([2e-9, 5e-9, 15e-9, 25e-9])


if __name__ == "__main__":
    unittest.main()
