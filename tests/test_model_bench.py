import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402


def dco_points(weight, curve):
    """Frequencies of bench.dco_codes() for a DCO whose cells are `weight` LSB and whose
    frequency follows curve(n)."""
    return [curve(band * weight + fine if fine < 128 else (band + 1) * weight + fine - 128)
            for band, fine in bench.dco_codes()]


def curve_cold(n):
    return 1.8e9 + 1.75e6 * n + 60.0 * n ** 2


def curve_hot(n):
    return 1.7e9 + 1.65e6 * n + 50.0 * n ** 2


class Header(unittest.TestCase):
    def test_temperature_replaced(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            (folder / "header.spice").write_text("* tt\n.lib x mos_tt\n.temp 27\n.param vdd=1.2\n")
            path = bench.header_at({"header": folder / "header.spice", "folder": folder}, -40.0)
            self.assertIn(".temp -40\n", path.read_text())
            self.assertNotIn(".temp 27", path.read_text())

    def test_header_without_one_temperature_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            for text in ("* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.temp 40\n"):
                (folder / "header.spice").write_text(text)
                with self.assertRaises(bench.Failed):
                    bench.header_at({"header": folder / "header.spice", "folder": folder}, 125.0)


class DcoParameters(unittest.TestCase):
    def dco(self, weight_cold, weight_hot):
        return {"codes": bench.dco_codes(),
                "cold": {"f_hz": dco_points(weight_cold, curve_cold)},
                "hot": {"f_hz": dco_points(weight_hot, curve_hot)}}

    def test_cell_weight_at_each_end(self):
        parameters = bench.dco_parameters(self.dco(128.0, 126.0), sigma=0.0)
        cold, hot = parameters["weights_cold_hot"]
        # the sub-DAC and the cell see slightly different slopes of the bent curve
        self.assertAlmostEqual(cold, 128.0, delta=0.2)
        self.assertAlmostEqual(hot, 126.0, delta=0.2)
        self.assertEqual(len(parameters["cell_weights"]["cold"]), 10)

    def test_a_small_cell_folds(self):
        parameters = bench.dco_parameters(self.dco(120.0, 120.0), sigma=0.0)
        self.assertAlmostEqual(parameters["weight"], 120.0, delta=0.2)

    def test_table_follows_the_curve(self):
        parameters = bench.dco_parameters(self.dco(128.0, 128.0), sigma=0.0)
        n = np.array([0.0, 500.0, 1000.0, 1400.0])
        np.testing.assert_allclose(bench.dco_frequency(parameters, n, -40.0), curve_cold(n), rtol=2e-4)
        np.testing.assert_allclose(bench.dco_frequency(parameters, n, 125.0), curve_hot(n), rtol=2e-4)
        middle = (curve_cold(n) + curve_hot(n)) / 2
        np.testing.assert_allclose(bench.dco_frequency(parameters, n, 42.5), middle, rtol=2e-4)

    def test_seeded_mismatch(self):
        first = bench.dco_parameters(self.dco(128.0, 128.0))["cell_weights"]["cold"]
        again = bench.dco_parameters(self.dco(128.0, 128.0))["cell_weights"]["cold"]
        other = bench.dco_parameters(self.dco(128.0, 128.0), seed=2)["cell_weights"]["cold"]
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)
        self.assertAlmostEqual(float(np.std(np.array(first) - 128.0)), 1.6, delta=1.0)

    def test_equal_cells_file(self):
        parameters = bench.dco_parameters(self.dco(128.0, 126.0))
        with tempfile.TemporaryDirectory() as name:
            bench.write_dco(pathlib.Path(name), parameters)
            bench.write_dco(pathlib.Path(name), parameters, "dco_equal.txt", equal=True)
            seeded = (pathlib.Path(name) / "dco.txt").read_text().splitlines()
            equal = (pathlib.Path(name) / "dco_equal.txt").read_text().splitlines()
        cold, hot = parameters["weights_cold_hot"]
        self.assertEqual(equal[1].split()[1:], [f"{cold:.6f}"] * 10)
        self.assertEqual(equal[2].split()[1:], [f"{hot:.6f}"] * 10)
        self.assertEqual(len(set(seeded[1].split()[1:])), 10)
        self.assertEqual(seeded[3:], equal[3:])

    def test_falling_frequency_fails(self):
        dco = self.dco(128.0, 128.0)
        dco["hot"]["f_hz"][3] = dco["hot"]["f_hz"][2] - 1e6
        with self.assertRaises(bench.Failed):
            bench.dco_parameters(dco)


def sweep_found(points, step=13.0, offset=10.0, receiver=100.0, missing_done=True, bad=None):
    """The measures of bench.tdc_sweep_deck for an ideal TDC."""
    found, codes = {}, {}
    for k, (delay, kind, _) in enumerate(points, 1):
        tau = None if delay is None else delay - receiver
        if tau is not None:
            found[f"tau_{k}"] = tau * 1e-12
        if kind == "sat_lo":
            code, word = 0, 1 << 20
        elif tau is None or kind == "beyond":
            code, word = 255, 1 << 19
            if tau is None and not missing_done:
                continue
        else:
            code = math.floor((tau - offset) / step)
            word = 1000 + k
        if bad == k:
            continue
        found[f"conv_{k}"] = (1.0 + 0.06 * min(code, 91)) * 1e-9
        found[f"word_{k}"] = float(word)
        codes[word] = code
    return found, codes


class TdcParameters(unittest.TestCase):
    rings = {"cold": (0.84, 0.672), "hot": (0.91, 0.714)}

    def parameters(self, **changes):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, codes = sweep_found(points, **changes)
        rows = bench.sweep_rows(found, points, 1.2)
        for row in rows:
            if row["fired"]:
                row["code"] = codes[row["word"]]
        return bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)

    def test_step_offset_and_done(self):
        tdc = self.parameters()
        self.assertAlmostEqual(tdc["step_ps"], 13.0, delta=0.3)
        self.assertAlmostEqual(tdc["offset_ps"], 10.0, delta=4.0)
        self.assertAlmostEqual(tdc["done_b_ns"], 0.06, delta=0.002)
        self.assertAlmostEqual(tdc["done_a_ns"], 1.0, delta=0.05)
        self.assertEqual(tdc["missing_done"], 1)
        self.assertTrue(all(abs(value) <= 1 for value in tdc["inl"].values()))

    def test_missing_stop_without_done(self):
        self.assertEqual(self.parameters(missing_done=False)["missing_done"], 0)

    def test_code_without_done_is_left_out_and_named(self):
        whole, short = self.parameters(), self.parameters(bad=3)
        self.assertEqual(short["codes_left_out"], 1)
        self.assertEqual(short["codes_used"], whole["codes_used"] - 1)
        self.assertIn("conversion 3", short["notes"][0])
        self.assertAlmostEqual(short["step_ps"], 13.0, delta=0.3)

    def test_too_few_codes_fail(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, codes = sweep_found(points)
        rows = bench.sweep_rows(found, points, 1.2)
        kept = 0
        for row in rows:
            if row["fired"]:
                row["code"] = codes[row["word"]]
            if row["kind"] == "code":
                kept += 1
                if kept > bench.MIN_SWEEP_CODES - 1:
                    row["fired"] = False
        with self.assertRaises(bench.Failed):
            bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)

    def test_failed_saturation_checks_are_named(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, codes = sweep_found(points)
        rows = bench.sweep_rows(found, points, 1.2)
        for row in rows:
            if row["fired"]:
                row["code"] = codes[row["word"]]
            # a missing STOP read as sat_lo, as the static core at the slow corner gives
            if row["kind"] == "missing":
                row["code"], row["word"] = 0, 1 << 20
        tdc = bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)
        self.assertEqual(tdc["missing_done"], 1)
        self.assertTrue(any("missing STOP gave code 0" in note for note in tdc["notes"]))

    def test_done_of_the_next_period_is_not_this_ones(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, _ = sweep_found(points)
        # conversion 3 gave no done, so its measure found conversion 4's, a period later
        found["conv_3"] = (points[2][2] + 2.0) * 1e-9
        rows = bench.sweep_rows(found, points, 1.2)
        self.assertFalse(rows[2]["fired"])
        self.assertTrue(rows[3]["fired"])

    def test_periods_hold_the_conversion(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        kinds = {kind: period for _, kind, period in points}
        # the lap limit: 91 stages of 60 ps, 2.5 ns and 3.5 ns
        self.assertAlmostEqual(kinds["missing"], 11.46, delta=0.06)
        self.assertAlmostEqual(kinds["beyond"], 11.46, delta=0.06)
        self.assertTrue(all(period >= 8.0 for _, _, period in points))

    def test_garbled_measures_fail(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, _ = sweep_found(points)
        del found["tau_3"]
        with self.assertRaises(bench.Failed):
            bench.sweep_rows(found, points, 1.2)
        found, _ = sweep_found(points)
        found["word_3"] = 1000.5
        rows = bench.sweep_rows(found, points, 1.2)
        self.assertTrue(rows[2]["mid_level"])
        self.assertIsNone(rows[2]["word"])

    def test_bits_at_mid_level_are_left_out_and_named(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        found, codes = sweep_found(points)
        found["word_3"] = 1000.5
        rows = bench.sweep_rows(found, points, 1.2)
        for row in rows:
            if row["word"] is not None:
                row["code"] = codes[row["word"]]
        tdc = bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)
        self.assertEqual(tdc["codes_left_out"], 1)
        self.assertIn("bits at mid level", tdc["notes"][0])

    def test_step_follows_the_rings(self):
        # 12 ps cold and 14 ps hot; the swept 13 ps at 27 C scales with them
        tdc = self.parameters()
        with tempfile.TemporaryDirectory() as name:
            bench.write_tdc(pathlib.Path(name), tdc)
            lines = (pathlib.Path(name) / "tdc.txt").read_text().splitlines()
        self.assertEqual(lines[1], "rings 0.840000 0.672000 0.910000 0.714000")
        self.assertTrue(lines[2].startswith("sweep 27 "))


class Decks(unittest.TestCase):
    context = {"netlist": "cells.spice", "vdd": 1.2}

    def test_sweep_deck(self):
        points = bench.sweep_points(13.0, 13, 0.84)
        deck = bench.tdc_sweep_deck(self.context, "header.spice", points, 13)
        self.assertIn("xtdc vdd 0 start stop lim0", deck)
        self.assertEqual(deck.count("meas tran conv_"), len(points))
        # lap limit 13 in binary on lim0..lim4 (01101)
        self.assertIn("vlim0 llim0 0 {vdd*1}", deck)
        self.assertIn("vlim1 llim1 0 {vdd*0}", deck)
        self.assertIn("vlim3 llim3 0 {vdd*1}", deck)
        # the missing point has no STOP measure
        self.assertEqual(deck.count("meas tran tau_"), len(points) - 1)

    def test_ring_and_dco_decks(self):
        ring = bench.tdc_ring_deck(self.context, "header.spice")
        self.assertIn("rise=5", ring)
        self.assertIn("tran 20p 18n 0 20p", ring)
        deck = bench.dco_deck(self.context, "header.spice", bench.dco_codes(), "dco_cold")
        self.assertEqual(deck.count("\ntran "), len(bench.dco_codes()))
        self.assertEqual(deck.count("wrdata dco_cold_delay.txt"), 1)


class Runs(unittest.TestCase):
    def test_tones_are_whole_cycles_and_rise(self):
        for setting in (1, 2, 4):
            sweep = bench.tones(setting)
            frequencies = [cycles * 1e8 / window for cycles, window in sweep]
            self.assertTrue(all(b > a for a, b in zip(frequencies, frequencies[1:])))
            self.assertTrue(all(window >= bench.TONE_PERIODS for _, window in sweep))
            self.assertLess(frequencies[0], 0.03 * setting * 1e6)
            self.assertGreater(frequencies[-1], 4.5 * setting * 1e6)

    def test_ramp_drift(self):
        dco = {"codes": bench.dco_codes(), "cold": {"f_hz": dco_points(128.0, curve_cold)},
               "hot": {"f_hz": dco_points(128.0, curve_hot)}}
        parameters = {"dco": bench.dco_parameters(dco, sigma=0.0)}
        grid = np.arange(0.0, 1400.0, 0.01)
        expected = grid[np.argmin(abs(curve_hot(grid) - 3.2e9))] - grid[np.argmin(abs(curve_cold(grid) - 3.2e9))]
        self.assertAlmostEqual(bench.ramp_drift_lsb(parameters, 32), expected, delta=0.5)
        self.assertGreater(expected, 0)

    def test_decode_saturation(self):
        with tempfile.TemporaryDirectory() as name:
            codes = bench.decode(pathlib.Path(name), [1 << 19, 1 << 20])
        self.assertEqual(codes, [255, 0])


if __name__ == "__main__":
    unittest.main()


