import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 10e-9, 1e-12)
        self.sine = np.sin(2 * math.pi * 1e9 * self.time)

    def test_rising_falling_and_both(self):
        rising = measure.crossings(self.time, self.sine, 0.0, 1)
        falling = measure.crossings(self.time, self.sine, 0.0, -1)
        both = measure.crossings(self.time, self.sine, 0.0, 0)
        np.testing.assert_allclose(rising, np.arange(1, 10) * 1e-9, atol=1e-15)
        np.testing.assert_allclose(falling, np.arange(0.5, 10) * 1e-9, atol=1e-15)
        self.assertEqual(len(both), len(rising) + len(falling))

    def test_frequency_from_rising_edges(self):
        rising = measure.crossings(self.time, self.sine, 0.0, 1)
        self.assertAlmostEqual((len(rising) - 1) / (rising[-1] - rising[0]) / 1e9, 1.0, places=6)

    def test_level(self):
        # sin crosses 0.5 at 1/12 of a period after the rising zero
        rising = measure.crossings(self.time, self.sine, 0.5, 1)
        self.assertAlmostEqual(rising[0] * 1e12, 1000.0 / 12, places=1)


class Tables(unittest.TestCase):
    def test_values(self):
        found = measure.values("dco_f_0 = 2.5e9\nnoise\n  t_slow = 8.4e-10\n"
                               "tau_1               =  3.741982e-11 targ=  9.16e-09 trig=  9.12e-09\n")
        self.assertEqual(found, {"dco_f_0": 2.5e9, "t_slow": 8.4e-10, "tau_1": 3.741982e-11})

    def test_table(self):
        text = "0 1 0 5\n1e-12 2 1e-12 6\n2e-12 3 2e-12 7\n"
        time, (a, b) = measure.read_table(text, 2)
        np.testing.assert_allclose(time, [0, 1e-12, 2e-12])
        np.testing.assert_allclose(b, [5, 6, 7])

    def test_garbled_tables_fail(self):
        for text in ("", "0 1\n1 2\n2 3\n", "0 1 0 5\n1 x 1 6\n2 3 2 7\n", "0 1 0 5\n0 2 0 6\n0 3 0 7\n",
                     "0 1 0 5\n1 2 1 nan\n2 3 2 7\n"):
            with self.assertRaises(measure.Garbled):
                measure.read_table(text, 2)


class ChainDelay(unittest.TestCase):
    def edges(self, first, second, third):
        dco = np.arange(0, 60e-9, 156.25e-12)                 # both edges of 3.2 GHz
        divided = dco[1::4] + first                            # div4 toggles on every other rising edge
        clock = divided[::2] + second                          # cml2cmos rises on one of its edges
        div = clock[7::8] + third                              # div678 by 8
        return dco, divided, clock, div

    def test_known_stage_delays(self):
        delay = measure.chain_delay(*self.edges(60e-12, 150e-12, 400e-12))
        self.assertAlmostEqual(delay * 1e12, 610.0, places=6)

    def test_slower_stage_counts(self):
        delay = measure.chain_delay(*self.edges(60e-12, 300e-12, 400e-12))
        self.assertAlmostEqual(delay * 1e12, 760.0, places=6)

    def test_output_before_any_input_fails(self):
        dco, divided, clock, div = self.edges(60e-12, 150e-12, 400e-12)
        with self.assertRaises(measure.Garbled):
            measure.chain_delay(dco, divided, clock[20:], div[:1])
        with self.assertRaises(measure.Garbled):
            measure.chain_delay(dco, divided, clock, [])


class Curve(unittest.TestCase):
    def test_line_is_exact(self):
        x = [0, 128, 256, 512]
        y = [2.0e9 + 1.5e6 * value for value in x]
        at = np.array([0, 17.5, 300, 512])
        np.testing.assert_allclose(measure.pchip(x, y, at), 2.0e9 + 1.5e6 * at, rtol=1e-12)

    def test_through_points_and_monotone(self):
        x = np.array([0, 128, 256, 384, 512, 640])
        y = 2e9 + 1.8e6 * x - 600 * x ** 2
        dense = np.arange(0, 641)
        curve = measure.pchip(x, y, dense)
        np.testing.assert_allclose(curve[x], y)
        self.assertTrue(np.all(np.diff(curve) > 0))

    def test_beyond_the_points_fails(self):
        with self.assertRaises(measure.Garbled):
            measure.pchip([0, 1, 2], [0, 1, 2], [2.5])
        with self.assertRaises(measure.Garbled):
            measure.pchip([0, 2, 1], [0, 1, 2], [0.5])

    def test_cell_weight(self):
        # a cell of 128 LSB and a sub-DAC of 127: the steps are 128 and 127 LSB of 1 MHz
        self.assertAlmostEqual(measure.cell_weight(3.0e9, 3.0e9 + 127e6, 3.0e9 + 128e6), 128.0)
        # a cell drawn small (122 LSB) folds back
        self.assertAlmostEqual(measure.cell_weight(3.0e9, 3.0e9 + 127e6, 3.0e9 + 122e6), 122.0)
        with self.assertRaises(measure.Garbled):
            measure.cell_weight(3.0e9, 2.9e9, 3.1e9)


class TdcFit(unittest.TestCase):
    def test_ideal_tdc_with_one_bad_code(self):
        step, offset = 12.0, 5.0
        tau = offset + (np.arange(0, 80) + 0.5) * step
        codes = np.floor((tau - offset) / step).astype(int)
        codes[40] += 1
        found_step, found_offset, inl = measure.fit_tdc(tau, codes)
        self.assertAlmostEqual(found_step, step, delta=0.05)
        self.assertAlmostEqual(found_offset, offset, delta=1.0)
        self.assertEqual(inl[40], 1)
        self.assertEqual(sum(abs(value) for key, value in inl.items() if key != 40), 0)

    def test_a_miscounted_lap_leaves_the_line(self):
        step, offset = 14.0, 40.0
        tau = offset + (np.array([1, 26, 27, 28, 29, 30, 61]) + 0.5) * step
        codes = np.floor((tau - offset) / step).astype(int)
        codes[2] += 13
        found_step, found_offset, inl = measure.fit_tdc(tau, codes)
        self.assertAlmostEqual(found_step, step, delta=0.05)
        self.assertEqual(inl[27], 13)
        self.assertEqual(inl[28], 0)

    def test_offset_and_inl_at_a_given_step(self):
        step, offset = 15.2, 13.0
        tau = offset + (np.array([0, 24, 25, 27, 28, 56]) + 0.3) * step
        codes = np.floor((tau - offset) / step).astype(int)
        codes[2] += 1
        codes[5] += 14
        found_offset, inl = measure.fit_tdc_at_step(tau, codes, step)
        self.assertAlmostEqual(found_offset, offset - 0.2 * step, delta=0.01)
        self.assertEqual(inl, {0: 0, 24: 0, 25: 1, 27: 0, 28: 0, 56: 14})
        # the line's own fit would take the miscounted lap as a steeper step
        self.assertLess(measure.fit_tdc(tau, codes)[0], 0.9 * step)

    def test_a_code_off_by_one_near_its_edge_is_no_inl(self):
        # points in the middle, the upper and the lower sixth of their bins; a transition a fifth
        # of a step early makes the upper-sixth point read the next code, which is DNL
        step, offset = 12.0, 20.0
        bins = np.arange(30, 42)
        places = np.array([0.5, 5 / 6, 1 / 6] * 4)
        tau = offset + (bins + places) * step
        codes = bins.copy()
        codes[1] += 1                    # upper sixth, one code off
        codes[5] += 1                    # lower sixth of bin 35 read as 36 ...
        codes[6] += 1                    # ... and the middle of bin 36 read as 37: INL there
        codes[8] -= 14                   # lower sixth, a lap off
        found_offset, inl = measure.fit_tdc_at_step(tau, codes, step)
        self.assertAlmostEqual(found_offset, offset, delta=0.5 * step)
        self.assertNotIn(31, inl)
        self.assertNotIn(35, inl)
        self.assertEqual(inl[36], 1)
        self.assertEqual(inl[38], -14)
        self.assertEqual(inl[30], 0)
        self.assertEqual(inl[33], 0)

    def test_given_step_garbled_input_fails(self):
        with self.assertRaises(measure.Garbled):
            measure.fit_tdc_at_step([10, 20], [1, 2], 10.0)
        with self.assertRaises(measure.Garbled):
            measure.fit_tdc_at_step([10, 20, 30], [1, 2, 3], 0.0)

    def test_falling_codes_fail(self):
        with self.assertRaises(measure.Garbled):
            measure.fit_tdc([10, 20, 30], [3, 2, 1])
        with self.assertRaises(measure.Garbled):
            measure.fit_tdc([10, 20], [1, 2])


LOG = """R 0 10.000000 0 0 0
D 10.400000
C 16.000000 40
G 0 15.000000 16.0 3.2e9 32
R 1 20.000000 1 0 1
D 20.500000
C 26.000000 255
G 1 25.000000 48.0 3.2e9 32
R 2 30.000000 1 0 1
C 31.000000 -1
A 2 20 00000005
W 2 00 00000122
R 3 40.000000 0 1 1
E 4
"""


class Log(unittest.TestCase):
    def test_read_and_pair(self):
        log = measure.read_log(LOG)
        rows = measure.periods(log)
        np.testing.assert_allclose(rows["interval_ps"][:2], [400.0, 500.0])
        self.assertTrue(math.isnan(rows["interval_ps"][2]))
        np.testing.assert_array_equal(rows["code"][:3], [40, 255, -1])
        self.assertTrue(math.isnan(rows["code"][3]))
        self.assertEqual(log["reads"], [(2, 0x20, 5)])
        self.assertEqual(log["writes"], [(2, 0x00, 0x122)])
        np.testing.assert_array_equal(rows["closed"], [0, 1, 1, 1])

    def test_unfinished_or_garbled_log_fails(self):
        with self.assertRaises(measure.Garbled):
            measure.read_log(LOG.replace("E 4\n", ""))
        with self.assertRaises(measure.Garbled):
            measure.read_log(LOG.replace("D 20.500000", "D twenty"))
        with self.assertRaises(measure.Garbled):
            measure.read_log(LOG.replace("C 26.000000 255", "C 26.000000"))
        with self.assertRaises(measure.Garbled):
            measure.read_log("E 0\n")


def rows_of(lock, lol=None):
    lock = np.array(lock)
    return {"k": np.arange(len(lock)), "t_ns": 10.0 * np.arange(len(lock)), "lock": lock,
            "lol": np.zeros(len(lock), int) if lol is None else np.array(lol)}


class Lock(unittest.TestCase):
    def test_lock_time_from_start(self):
        rows = rows_of([0] * 10 + [1] * 5 + [0] * 3 + [1] * 20)
        # from edge 2: lock stays high from edge 18
        self.assertAlmostEqual(measure.lock_time_us(rows, 2), 0.16)

    def test_no_lock_at_the_end(self):
        self.assertIsNone(measure.lock_time_us(rows_of([0] * 5 + [1] * 5 + [0]), 0))

    def test_losses(self):
        lock = [0, 1, 1, 0, 1, 1, 0, 0, 1]
        lol = [0, 0, 0, 1, 1, 1, 1, 1, 1]
        rows = rows_of(lock, lol)
        self.assertEqual(measure.lock_losses(rows, 0, 8), 3)
        self.assertEqual(measure.lock_losses(rows, 4, 8), 1)

    def test_band_moves(self):
        reads = [(0, 0x20, 4), (10, 0x04, 1), (20, 0x20, 4), (30, 0x20, 5), (40, 0x20, 5), (50, 0x20, 4)]
        self.assertEqual(measure.band_moves(reads), 2)

    def test_peak_phase_error_either_sign(self):
        self.assertEqual(measure.peak_phase_error_ps([510.0, 470.0, 530.0], 500.0), (30.0, False))
        self.assertEqual(measure.peak_phase_error_ps([530.0, 470.0, 510.0], 500.0), (30.0, False))
        self.assertEqual(measure.peak_phase_error_ps([520.0, 455.0], 500.0), (45.0, False))

    def test_missing_div_edge_is_a_bound(self):
        self.assertEqual(measure.peak_phase_error_ps([500.0, float("nan"), 510.0], 500.0), (5000.0, True))

    def test_no_periods_fail(self):
        with self.assertRaises(measure.Garbled):
            measure.peak_phase_error_ps([], 500.0)
        with self.assertRaises(measure.Garbled):
            measure.peak_phase_error_ps([500.0], float("nan"))


class Jitter(unittest.TestCase):
    def test_output_delay(self):
        k = np.arange(2000)
        t_ns = 15.0 + 10.0 * k
        late_ps = 20.0 * np.sin(2 * math.pi * k / 100)
        phase = 3.2e9 * (t_ns * 1e-9 - late_ps * 1e-12)
        grid = np.column_stack([k, t_ns, phase, np.full(len(k), 3.2e9), np.full(len(k), 32)])
        np.testing.assert_allclose(measure.output_delay_ps(grid), late_ps - late_ps.mean(), atol=1e-3)

    def test_white_noise_in_band(self):
        generator = np.random.default_rng(5)
        x = generator.standard_normal(2 ** 17) * 3.0
        # white: the band 10 kHz to 50 MHz holds almost all of it
        self.assertAlmostEqual(measure.integrated_jitter_ps(x, 100e6, 10e3, 50e6, 16384), 3.0, delta=0.1)
        # half the band holds half the power
        self.assertAlmostEqual(measure.integrated_jitter_ps(x, 100e6, 10e3, 25e6, 16384), 3.0 / math.sqrt(2),
                               delta=0.1)

    def test_tone_inside_and_outside(self):
        n = np.arange(2 ** 16)
        tone = 2.0 * np.sin(2 * math.pi * 1e6 / 100e6 * n)
        self.assertAlmostEqual(measure.integrated_jitter_ps(tone, 100e6, 10e3, 50e6, 16384), 2.0 / math.sqrt(2),
                               delta=0.02)
        self.assertLess(measure.integrated_jitter_ps(tone, 100e6, 2e6, 50e6, 16384), 0.05)

    def test_too_short_fails(self):
        with self.assertRaises(measure.Garbled):
            measure.integrated_jitter_ps(np.zeros(1000), 100e6, 10e3, 50e6, 16384)
        with self.assertRaises(measure.Garbled):
            measure.integrated_jitter_ps(np.zeros(4096), 100e6, 10e3, 50e6, 4096)


def second_order(f, corner_hz, zeta):
    """Jitter transfer of a type-2 loop with natural frequency corner_hz and damping zeta."""
    s = 2j * math.pi * np.asarray(f)
    wn = 2 * math.pi * corner_hz
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


class Transfer(unittest.TestCase):
    def test_tone_gain(self):
        n = np.arange(2000)
        stimulus = 40 * np.sin(2 * math.pi * 7 / 2000 * n)
        response = 20 * np.sin(2 * math.pi * 7 / 2000 * n - 0.3) + 5.0
        gain = measure.tone_gain(response, stimulus, 7 / 2000)
        self.assertAlmostEqual(abs(gain), 0.5, delta=0.002)
        self.assertAlmostEqual(np.angle(gain), -0.3, delta=0.005)

    def test_tone_gain_ignores_a_drift(self):
        n = np.arange(2000)
        stimulus = 40 * np.sin(2 * math.pi * 2 / 2000 * n)
        response = stimulus + 0.01 * n
        self.assertAlmostEqual(abs(measure.tone_gain(response, stimulus, 2 / 2000)), 1.0, places=3)
        with self.assertRaises(measure.Garbled):
            measure.tone_gain(response[:10], stimulus, 2 / 2000)

    def test_bandwidth_and_peak(self):
        f = np.geomspace(0.1e6, 10e6, 60)
        gain_db = 20 * np.log10(np.abs(second_order(f, 1e6, 0.7)))
        corner, peak = measure.bandwidth(f, gain_db)
        # -3 dB of this loop: 2.05 times the natural frequency; peak 2.11 dB
        self.assertAlmostEqual(corner / 1e6, 2.05, delta=0.03)
        self.assertAlmostEqual(peak, 2.11, delta=0.05)

    def test_peak_in_either_place(self):
        f = [1e5, 2e5, 4e5, 8e5, 1.6e6]
        self.assertEqual(measure.bandwidth(f, [0.2, 1.1, 0.4, -1.0, -6.0])[1], 1.1)
        self.assertEqual(measure.bandwidth(f, [1.1, 0.2, 0.4, -1.0, -6.0])[1], 1.1)
        self.assertEqual(measure.bandwidth(f, [-0.1, -0.2, -0.4, -1.0, -6.0])[1], 0.0)

    def test_no_fall_fails(self):
        with self.assertRaises(measure.Garbled):
            measure.bandwidth([1e5, 1e6, 1e7], [0.0, -1.0, -2.0])
        with self.assertRaises(measure.Garbled):
            measure.bandwidth([1e5, 1e6, 1e7], [-4.0, -5.0, -6.0])


class StepError(unittest.TestCase):
    def test_known_difference(self):
        transistor = [-8.0, -5.0, -2.0, 0.0]
        model = [-7.0, -5.0, -2.5, 0.0]
        # settled at 1 and 0: transistor (e - settled) -9, -6, -3, -1 against -7, -5, -2.5, 0
        self.assertAlmostEqual(measure.step_error_pct([1.0], transistor, [0.0], model, 8.0), 25.0)

    def test_worst_in_either_order(self):
        self.assertAlmostEqual(measure.step_error_pct([0.0], [-8.0, 0.0], [0.0], [-6.0, 0.0], 8.0), 25.0)
        self.assertAlmostEqual(measure.step_error_pct([0.0], [0.0, -8.0], [0.0], [0.0, -6.0], 8.0), 25.0)

    def test_missing_periods_fail(self):
        with self.assertRaises(measure.Garbled):
            measure.step_error_pct([], [1.0], [0.0], [1.0], 8.0)
        with self.assertRaises(measure.Garbled):
            measure.step_error_pct([0.0], [1.0, 2.0], [0.0], [1.0], 8.0)


if __name__ == "__main__":
    unittest.main()
