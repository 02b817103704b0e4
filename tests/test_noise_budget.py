import math
import os
import pathlib
import sys
import unittest
from unittest import mock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import noise_budget as nb  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def synthetic_crossings(period, kicks, shifts, count, drift=0.0):
    """Rising crossings of an oscillator whose edges move by shifts[j] after kicks[j], with a
    period that drifts linearly by `drift` a cycle."""
    times, time = [], 0.0
    for k in range(count):
        time_k = k * period + drift * k * k / 2 + sum(s for t, s in zip(kicks, shifts) if t < k * period)
        times.append(time_k)
    return times


class Kicks(unittest.TestCase):
    period = 312.5e-12
    kicks = [(3 + 3 * j + 0.05 + 0.1 * (j % 8)) * 312.5e-12 for j in range(12)]
    shifts = [((-1) ** j) * (50 + 40 * j) * 1e-15 for j in range(12)]

    def test_shifts_and_phases_come_back(self):
        crossings = synthetic_crossings(self.period, self.kicks, self.shifts, 45)
        period, shifts, phases = nb.fit_windows(crossings, self.kicks, self.period)
        numpy.testing.assert_allclose(shifts, self.shifts, atol=0.5e-15)
        self.assertAlmostEqual(period, self.period, delta=1e-16)
        numpy.testing.assert_allclose(phases, [0.05 + 0.1 * (j % 8) for j in range(12)], atol=0.01)

    def test_a_drifting_period_does_not_bias_the_shifts(self):
        # 0.1 fs a cycle of drift adds up to 100 fs over the run
        crossings = synthetic_crossings(self.period, self.kicks, self.shifts, 45, drift=0.1e-15)
        _, shifts, _ = nb.fit_windows(crossings, self.kicks, self.period)
        numpy.testing.assert_allclose(shifts, self.shifts, atol=1e-15)

    def test_a_later_edge_is_a_positive_shift(self):
        crossings = synthetic_crossings(self.period, self.kicks[:1], [200e-15], 10)
        _, shifts, _ = nb.fit_windows(crossings, self.kicks[:1], self.period)
        self.assertAlmostEqual(shifts[0], 200e-15, delta=0.5e-15)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(nb.Failed):
            nb.fit_windows([1e-9, 2e-9], self.kicks, self.period)

    def test_a_kick_with_no_settled_crossing_after_it_fails(self):
        crossings = synthetic_crossings(self.period, self.kicks, self.shifts, 30)
        with self.assertRaises(nb.Failed):
            nb.fit_windows(crossings, self.kicks, self.period)

    def test_crossings_from_first_and_periods(self):
        found = nb.values("c_1 = 1.0e-10\np_1 = 3.0e-10\np_2 = 3.5e-10\n")
        numpy.testing.assert_allclose(nb.read_crossings(found), [1.0e-10, 4.0e-10, 7.5e-10])

    def test_a_negative_period_fails(self):
        with self.assertRaises(nb.Failed):
            nb.read_crossings(nb.values((CASES / "noise_kicks_negative.log").read_text()))

    def test_no_first_crossing_fails(self):
        with self.assertRaises(nb.Failed):
            nb.read_crossings(nb.values("p_1 = 3.0e-10\n"))


class Isf(unittest.TestCase):
    stage = {"p": "a", "n": "b", "input": "e", "latch": "l"}

    def test_n_is_p_half_a_cycle_on(self):
        # p's ISF is cos(2 pi phase); n sampled at odd eighths gives p's at the opposite phase
        plan, shifts, phases = [], [], []
        for k in range(4):
            for node, phase in (("a", 2 * k / 8), ("b", (2 * k + 1) / 8)):
                plan.append((node, phase))
                source = phase if node == "a" else phase - 0.5
                shifts.append(math.cos(2 * math.pi * source) * nb.KICK_Q * 1000)
                phases.append(phase)
            for node in ("e", "l"):
                plan.append((node, k / 8))
                shifts.append((1 if node == "e" else -1) * nb.KICK_Q * 500)
                phases.append(k / 8)
        at = numpy.arange(8) / 8
        isf = nb.isf_by_node([self.stage], plan, numpy.array(shifts), numpy.array(phases), at)
        numpy.testing.assert_allclose(isf["a"], 1000 * numpy.cos(2 * math.pi * at), atol=1e-9)
        numpy.testing.assert_allclose(isf["b"], -1000 * numpy.cos(2 * math.pi * at), atol=1e-9)
        numpy.testing.assert_allclose(isf["e"], 500)
        numpy.testing.assert_allclose(isf["l"], -500)

    def test_periodic_interpolation_wraps(self):
        value = nb.periodic_interpolate([0.0, 0.5], [0.0, 1.0], [0.75, 0.95])
        numpy.testing.assert_allclose(value, [0.5, 0.1])

    def test_too_few_kicks_fail(self):
        with self.assertRaises(nb.Failed):
            nb.isf_by_node([self.stage], [("a", 0.0)], numpy.array([1e-15]), numpy.array([0.0]), [0.0])


class PhaseNoise(unittest.TestCase):
    def test_sinusoidal_isf_on_white_noise(self):
        # h = H sin(2 pi t/T) on a white current of single-sided S: D = H^2 S / 4
        h, density, carrier = 2000.0, 1e-22, 3.2e9
        weights = h * numpy.sin(2 * math.pi * numpy.arange(8) / 8)
        diffusion = nb.white_diffusion(weights ** 2 * density)
        self.assertAlmostEqual(diffusion / (h * h * density / 4), 1.0, places=12)
        # period jitter sqrt(D T), and L(f) = f0^3 sigma_T^2 / f^2
        sigma = nb.period_jitter(diffusion, carrier)
        self.assertAlmostEqual(sigma, math.sqrt(diffusion / carrier), delta=1e-30)
        expected = 10 * math.log10(carrier ** 3 * sigma ** 2 / 1e6 ** 2)
        self.assertAlmostEqual(nb.phase_noise_dbc(diffusion, carrier, 1e6), expected, places=9)
        self.assertAlmostEqual(nb.diffusion_of(nb.phase_noise_dbc(diffusion, nb.F_OUT, 1e6)) / diffusion, 1.0)

    def test_random_walk_has_the_period_jitter(self):
        # a seeded random walk of the edge time with D: the period variance is D T
        diffusion, carrier = 1e-19, 3.2e9
        generator = numpy.random.default_rng(7)
        steps = generator.normal(0, math.sqrt(diffusion / carrier), 200000)
        self.assertAlmostEqual(numpy.std(steps) / nb.period_jitter(diffusion, carrier), 1.0, delta=0.01)

    def test_phase_noise_falls_20_db_a_decade(self):
        self.assertAlmostEqual(nb.phase_noise_dbc(1e-19, 3.2e9, 1e5) - nb.phase_noise_dbc(1e-19, 3.2e9, 1e6), 20.0)

    def test_negative_or_missing_densities_fail(self):
        for densities in ([], [1e-20, -1e-22], [float("nan")]):
            with self.assertRaises(nb.Failed):
                nb.white_diffusion(densities)

    def test_flicker_fit_and_corner(self):
        white, coefficient = 1e-20, 1e-14
        densities = [white + coefficient / f for f in nb.NOISE_FREQUENCIES]
        fitted = nb.fit_flicker(nb.NOISE_FREQUENCIES, densities)
        self.assertAlmostEqual(fitted[0] / white, 1.0, places=9)
        self.assertAlmostEqual(fitted[1] / coefficient, 1.0, places=9)
        # flicker K/f equals white 2D at the corner
        self.assertAlmostEqual(nb.flicker_corner(white / 2, coefficient), coefficient / white)

    def test_flicker_fit_without_its_frequencies_fails(self):
        with self.assertRaises(nb.Failed):
            nb.fit_flicker([1e5, 1e6], [1e-20, 1e-20])


class Edges(unittest.TestCase):
    def test_edge_from_its_20_and_80_percent_points(self):
        # 1.2 V, 20-80% in 30 ps: 24 V/ns, 40 ps from 10 to 90%; a falling edge alike
        for found in ({"x_r20": 100e-12, "x_r80": 130e-12}, {"x_r80": 100e-12, "x_r20": 130e-12}):
            slope, transition = nb.edge(found, "x_r", 1.2)
            self.assertAlmostEqual(slope / 24e9, 1.0, places=9)
            self.assertAlmostEqual(transition / 40e-12, 1.0, places=9)

    def test_missing_or_empty_edge_fails(self):
        with self.assertRaises(nb.Failed):
            nb.edge({"x_r20": 100e-12}, "x_r", 1.2)
        with self.assertRaises(nb.Failed):
            nb.edge({"x_r20": 100e-12, "x_r80": 100e-12}, "x_r", 1.2)

    def test_input_jitter_of_a_flat_density(self):
        frequencies = numpy.logspace(3, 11, 801)
        sigma = nb.input_jitter(frequencies, 1e-9 * numpy.ones_like(frequencies), 12e9, 80e-12)
        expected = math.sqrt(1e-18 * (0.55 / 80e-12 - nb.BAND_LOW)) / 12e9
        self.assertAlmostEqual(sigma / expected, 1.0, delta=0.002)

    def test_the_worst_stage_is_taken_in_either_order(self):
        self.assertEqual(nb.worst(2e-15, 3e-15), 3e-15)
        self.assertEqual(nb.worst(3e-15, 2e-15), 3e-15)

    def test_the_first_amplifying_node_in_either_order(self):
        levels = {"slew": 0.55, "mirror": 0.54, "square": 0.45, "out": 1.2}
        gains = {"mirror": 1.0, "slew": 4.3, "square": 30.0, "out": 50.0}
        self.assertEqual(nb.first_gain(gains, levels, 1.2), "slew")
        self.assertEqual(nb.first_gain(dict(reversed(list(gains.items()))), levels, 1.2), "slew")
        # a node out of the middle third is not linear, whatever its gain
        self.assertEqual(nb.first_gain({"slew": 4.3, "square": 3.0}, dict(levels, square=1.1), 1.2), "slew")
        with self.assertRaises(nb.Failed):
            nb.first_gain({"mirror": 1.0, "out": 50.0}, levels, 1.2)


class Loop(unittest.TestCase):
    def test_tracking_bandwidth_is_two_megahertz(self):
        frequencies = numpy.logspace(5, 7.6, 3000)
        _, low_pass = nb.loop_transfers(frequencies)
        magnitude = numpy.abs(low_pass)
        bandwidth = frequencies[numpy.argmin(abs(magnitude - 1 / math.sqrt(2)))]
        self.assertAlmostEqual(bandwidth / 2e6, 1.0, delta=0.03)
        self.assertLess(20 * math.log10(magnitude.max()), 1.0)

    def test_dco_noise_is_high_passed(self):
        high_pass, low_pass = nb.loop_transfers([1e4, 1e6, 4.9e7])
        # the DCO's own error a period is suppressed far inside the bandwidth, and passes far out
        self.assertLess(abs(high_pass[0]), 1e-3 * abs(1 / (numpy.exp(2j * math.pi * 1e4 / nb.F_REF) - 1)))
        self.assertAlmostEqual(abs(low_pass[0]), 1.0, delta=1e-3)

    def test_reference_per_edge_integrates_back(self):
        sigma = nb.reference_per_edge(0.3e-12, (12e3, 20e6))
        self.assertAlmostEqual(sigma ** 2 * 2 * (20e6 - 12e3) / nb.F_REF, (0.3e-12) ** 2, delta=1e-30)

    def test_white_edge_source_in_the_band(self):
        # a white edge source: |H|^2 is about 1 to the bandwidth and falls past it, so the
        # closed-loop jitter lies between its 10 kHz-2 MHz and its 10 kHz-50 MHz shares
        figures = {"dco_diffusion": 0.0, "dco_flicker_corner_hz": 0.0, "tdc_jitter_ps": 1.0,
                   "receiver_jitter_ps": 0.0, "divider_jitter_ps": 0.0, "reference_jitter_ps": 0.0}
        jitter = nb.loop_jitter(figures)["tdc"]
        self.assertGreater(jitter, 1e-12 * math.sqrt(2 * (2e6 - 1e4) / nb.F_REF))
        self.assertLess(jitter, 1e-12 * math.sqrt(2 * (50e6 - 1e4) / nb.F_REF))

    def test_flicker_adds_to_white(self):
        base = {"dco_diffusion": 1e-19, "dco_flicker_corner_hz": 0.0, "tdc_jitter_ps": 0.0,
                "receiver_jitter_ps": 0.0, "divider_jitter_ps": 0.0, "reference_jitter_ps": 0.0}
        white = nb.loop_jitter(base)
        with_corner = nb.loop_jitter(dict(base, dco_flicker_corner_hz=1e6))
        self.assertEqual(white["dco_flicker"], 0.0)
        self.assertGreater(with_corner["dco_flicker"], 0.1 * white["dco_white"])


class Parsing(unittest.TestCase):
    def test_ring_of_the_dco(self):
        stages = nb.ring_nodes((CASES / "noise_dco_ring.spice").read_text())
        self.assertEqual([stage["input"] for stage in stages], ["ei1", "ei2", "ei3"])
        self.assertEqual([stage["latch"] for stage in stages], ["el1", "el2", "el3"])
        self.assertEqual({stages[2]["p"], stages[2]["n"]}, {"outp", "outn"})

    def test_a_broken_ring_fails(self):
        with self.assertRaises(nb.Failed):
            nb.ring_nodes((CASES / "noise_dco_broken.spice").read_text())

    def test_tdc_core_ports_and_rings(self):
        ports, slow, fast = nb.core_ports((CASES / "noise_tdc_core.spice").read_text())
        self.assertEqual(ports[:6], ["vdd", "vss", "sst", "fst", "g", "rb"])
        self.assertEqual(slow, ["s0", "s1", "s2", "s3", "s4", "s5", "s6", "s10"])
        self.assertEqual(fast[:2], ["f0", "f1"])

    def test_an_unknown_core_port_fails(self):
        text = (CASES / "noise_tdc_core.spice").read_text().replace(" rb ", " rb frz ")
        with self.assertRaises(nb.Failed):
            nb.core_ports(text)

    def test_a_missing_subcircuit_fails(self):
        with self.assertRaises(nb.Failed):
            nb.ring_nodes("* empty\n")

    def test_garbled_noise_table_fails(self):
        with self.assertRaises(nb.Failed):
            nb.read_columns(CASES / "noise_garbled.txt")

    def test_missing_noise_table_fails(self):
        with self.assertRaises(nb.Failed):
            nb.read_columns(CASES / "noise_absent.txt")

    def test_noise_points_are_squared_densities(self):
        points = nb.noise_points(CASES / "noise_points.txt")
        self.assertAlmostEqual(points[0], 4e-16, delta=1e-25)
        self.assertAlmostEqual(points[-1], 9e-18, delta=1e-27)
        with self.assertRaises(nb.Failed):
            nb.noise_points(CASES / "noise_points_wrong.txt")

    def test_missing_values_fail(self):
        found = nb.values("a = 1.0\nb = nan\n")
        with self.assertRaises(nb.Failed):
            nb.need(found, ["a", "b"], "run")
        with self.assertRaises(nb.Failed):
            nb.need(found, ["c"], "run")
        self.assertEqual(nb.need(found, ["a"], "run"), [1.0])

    def test_a_failed_simulation_fails(self):
        done = mock.Mock(returncode=0, stdout="Error: measure  x  when(WHEN) : out of interval\n", stderr="")
        with mock.patch.object(nb.subprocess, "run", return_value=done):
            with self.assertRaises(nb.Failed):
                nb.ngspice("* deck\n.end\n", pathlib.Path(os.environ.get("TMPDIR", "/tmp")), "noise_test_failed")

    def test_code_split_is_monotonic(self):
        for total in (64, 127, 128, 700, 1343):
            band, fine = nb.split_code(total)
            self.assertEqual(nb.total_code(band, fine), total)
            self.assertTrue(0 <= fine <= 255 and 0 <= band < nb.UNIT_CELLS)

    def test_command_without_signoff_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(nb.main([]), 1)


if __name__ == "__main__":
    unittest.main()
