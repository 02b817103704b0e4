import concurrent.futures
import contextlib
import io
import math
import pathlib
import re
import shutil
import sys
import tempfile
import threading
import time
import types
import unittest
from unittest import mock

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


class RingPeriods(unittest.TestCase):
    text = "slow_a = 1e-9\nslow_b = 5.8e-9\nfast_a = 1e-9\nfast_b = 4.84e-9\nreceiver = 1.2e-10\n"

    def periods(self, text):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            (folder / "header.spice").write_text("* tt\n.temp 27\n")
            context = {"netlist": "cells.spice", "vdd": 1.2, "folder": folder, "header": folder / "header.spice"}
            with mock.patch.object(bench, "ngspice", lambda *args, **kw: text):
                return bench.ring_periods(context, "cold", -40.0)

    def test_known_answer(self):
        slow, fast, receiver = self.periods(self.text)
        self.assertAlmostEqual(slow, 0.8)
        self.assertAlmostEqual(fast, 0.64)
        self.assertAlmostEqual(receiver, 120.0)

    def test_missing_or_garbled_receiver_fails(self):
        for text in (self.text.replace("receiver = 1.2e-10\n", ""), self.text.replace("1.2e-10", "-1.2e-10")):
            with self.assertRaises(bench.Failed):
                self.periods(text)


class TdcParameters(unittest.TestCase):
    rings = {"cold": (0.84, 0.672), "hot": (0.91, 0.714)}

    @staticmethod
    def coded_rows(**changes):
        """The sweep's rows of an ideal TDC, each that fired with its code."""
        points = bench.sweep_points(13.0, 13, 0.84)
        found, codes = sweep_found(points, **changes)
        rows = bench.sweep_rows(found, points, 1.2)
        for row in rows:
            if row["fired"]:
                row["code"] = codes[row["word"]]
        return rows

    def parameters(self, **changes):
        return bench.tdc_parameters(self.coded_rows(**changes), self.rings, 27.0, 13, 13.0)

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

    def test_a_code_read_as_stop_before_start_is_left_out_and_named(self):
        rows = self.coded_rows()
        whole = bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)
        # the third point, 400 ps after START, read as sat_lo (code 0, done at once)
        rows[2]["word"], rows[2]["code"] = 1 << 20, 0
        tdc = bench.tdc_parameters(rows, self.rings, 27.0, 13, 13.0)
        self.assertEqual(tdc["codes_used"], whole["codes_used"] - 1)
        self.assertTrue(any("conversion 3" in note and "sat_lo" in note for note in tdc["notes"]), tdc["notes"])
        self.assertEqual(tdc["inl"], {code: shift for code, shift in whole["inl"].items()
                                      if code != math.floor((rows[2]["tau_ps"] - whole["offset_ps"]) / 13.0)})

    def test_failed_saturation_checks_are_named(self):
        rows = self.coded_rows()
        for row in rows:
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
        # the receiver from 50 ohm, its delay from the source's edge to its output
        self.assertIn("xref vdd 0 ref_in refout refrx", ring)
        self.assertIn("meas tran receiver trig v(refsrc) val=0.6000 rise=1 targ v(refout) val=0.6000 rise=1", ring)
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


def pwl_edges(deck, source):
    """Rising edges (ns) of a pulse_train source in a deck."""
    text = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", deck).group(1)
    pairs = re.findall(r"([-0-9.]+)n? (\S+)", text)
    edges = []
    for (first, low), (second, high) in zip(pairs, pairs[1:]):
        if low == "0" and high == "{vdd}":
            edges.append((float(first) + float(second)) / 2)
    return edges


class FakeTdc:
    """ngspice for the TDC's decks: rings of the given periods, and an ideal converter behind a
    100 ps receiver that reads each sweep deck's own START and STOP edges; as on transistors, the
    conversion after the arming one gives no done, its measure finding the arming conversion's.
    Sweep decks wait for each other at a barrier of `together` parties (a deck run alone where
    two are due fails)."""
    rings = {"cold": (0.84, 0.672), "hot": (0.91, 0.714)}
    step_ps, offset_ps, receiver_ps = 12.81, 10.0, 100.0
    # the ring decks' receiver: 100 ps at 27 C between its ends
    receivers_ps = {"cold": 100.0 - 67 * 20.0 / 165, "hot": 100.0 + 98 * 20.0 / 165}

    def __init__(self, together):
        self.barrier = threading.Barrier(together, timeout=10) if together > 1 else None
        self.lock, self.active, self.most, self.decks = threading.Lock(), 0, 0, []

    def __call__(self, deck, folder, name, minutes=20, may_fail=None):
        with self.lock:
            self.active += 1
            self.most = max(self.most, self.active)
        try:
            if name.startswith("tdc_rings_"):
                label = name.split("_")[-1]
                slow, fast = self.rings[label]
                receiver = self.receivers_ps[label] * 1e-12
                return (f"slow_a = 1e-9\nslow_b = {1e-9 + 6 * slow * 1e-9}\nfast_a = 1e-9\nfast_b = {1e-9 + 6 * fast * 1e-9}\n"
                        f"receiver = {receiver}\n")
            self.decks.append(name)
            if self.barrier:
                self.barrier.wait()
            time.sleep(0.05)
            return self.sweep(deck)
        finally:
            with self.lock:
                self.active -= 1

    def sweep(self, deck):
        laps = sum(2 ** bit for bit in range(5) if f"vlim{bit} llim{bit} 0 {{vdd*1}}" in deck)
        starts, stops = pwl_edges(deck, "vref"), pwl_edges(deck, "vdiv")
        lines = []
        for k in range(1, len(starts)):
            if k == 1:
                lines += [f"conv_1 = {(starts[0] + 5.49 - starts[1]) * 1e-9}", "word_1 = 194687"]
            end = starts[k + 1] - 0.5 if k + 1 < len(starts) else math.inf
            stop = [t for t in stops if starts[k] - 0.5 <= t < end]
            if stop:
                tau = (stop[0] - starts[k]) * 1000 - self.receiver_ps
                lines.append(f"tau_{k} = {tau * 1e-12}")
                code = 0 if tau < 0 else min(255, math.floor((tau - self.offset_ps) / self.step_ps))
                code = 255 if code >= 7 * laps else code
            else:
                code = 255
            if k == 1:
                continue
            word = 1 << 20 if code == 0 else 1 << 19 if code == 255 else 4096 + code
            lines += [f"conv_{k} = {(1.0 + 0.06 * min(code, 7 * laps)) * 1e-9}", f"word_{k} = {word}"]
        return "\n".join(lines) + "\n"


def fake_decode(folder, words):
    return [0 if word == 1 << 20 else 255 if word == 1 << 19 else word - 4096 for word in words]


# a sweep of ten points (an earlier, narrower neighbourhood of the target) whose cut into three
# decks puts the missing STOP first in the last deck, behind its lead-in
TEN_POINTS = [(250.0, "code", 8.0), (-300.0, "sat_lo", 8.0), (580.5, "code", 8.2), (593.5, "code", 8.3),
              (1439.0, "beyond", 11.5), (606.5, "code", 8.3), (None, "missing", 11.5), (619.5, "code", 8.4),
              (632.5, "code", 8.5), (1050.0, "code", 10.4)]


class SweepPoints(unittest.TestCase):
    def test_neighbourhood_known_answer(self):
        # 13 ps: target round(500/13) = 38, from ceil(100/13) + 1 = 9 codes under it to 2 over it,
        # each STOP the receiver's 150 ps and the 30 ps offset later than its place in its bin
        points = bench.sweep_points(13.0, 13, 0.84, receiver_ps=150.0)
        codes = [delay for delay, kind, _ in points[2:-1] if kind == "code"]
        self.assertEqual(len(codes), 12)
        self.assertAlmostEqual(codes[0], 150.0 + 30.0 + (29 + 0.5) * 13.0)
        self.assertAlmostEqual(codes[1], 150.0 + 30.0 + (30 + 5 / 6) * 13.0)
        self.assertAlmostEqual(codes[2], 150.0 + 30.0 + (31 + 1 / 6) * 13.0)
        self.assertAlmostEqual(codes[-1], 150.0 + 30.0 + (40 + 1 / 6) * 13.0)
        self.assertEqual([kind for _, kind, _ in points].count("code"), 14)

    def test_the_receiver_moves_every_stop(self):
        near, far = bench.sweep_points(13.0, 13, 0.84, 100.0), bench.sweep_points(13.0, 13, 0.84, 150.0)
        for (a, kind, period_a), (b, _, period_b) in zip(near, far):
            if kind in ("sat_lo", "missing"):
                self.assertEqual(a, b)
            else:
                self.assertAlmostEqual(b - a, 50.0)
            # the conversion's own length, and so the period, is the same
            self.assertEqual(period_a, period_b)


class SweepDecks(unittest.TestCase):
    # the sweep's points at tt: 14.43 ps a step, lap limit 11, slow ring 0.792 ns, 100 ps receiver:
    # 16 points, every period 8 to 8.2 ns but beyond and missing (10.4) and the last (9.7)
    points = bench.sweep_points(14.4265, 11, 0.7923)

    def test_cut_known_answer(self):
        self.assertEqual(len(self.points), 16)
        # two decks: cut after the 8th (68.8 ns and 8 + 66.3 ns with its lead-in); after the 6th
        # the second would take 91.9 ns, after the 9th the first 76.8
        two = bench.sweep_decks(self.points, 2)
        self.assertEqual([len(deck) for deck in two], [8, 8])
        self.assertEqual([len(deck) for deck in bench.sweep_decks(TEN_POINTS, 3)], [3, 3, 4])
        self.assertEqual([len(deck) for deck in bench.sweep_decks(self.points, 1)], [16])

    def test_checks_keep_their_ordinary_point(self):
        for decks in (2, 3, 4):
            cut = bench.sweep_decks(self.points, decks)
            self.assertEqual([point for deck in cut for point in deck], self.points)
            for deck in cut:
                self.assertEqual(deck[-1][1], "code")

    def test_too_many_decks_fail(self):
        # a cut only after a code: 9 places in the ten points, so 11 decks can't be cut
        with self.assertRaises(bench.Failed):
            bench.sweep_decks(TEN_POINTS, 11)
        with self.assertRaises(bench.Failed):
            bench.sweep_decks(self.points, len(self.points))


class MergeSweeps(unittest.TestCase):
    points = TEN_POINTS

    def measures(self):
        decks = bench.sweep_decks(self.points, 3)
        leads = bench.lead_ins(decks)
        return decks, leads, [sweep_found(([lead] if lead else []) + deck)[0] for deck, lead in zip(decks, leads)]

    def test_rows_in_the_sweeps_order(self):
        decks, leads, found = self.measures()
        self.assertEqual(leads, [None, decks[0][-1], decks[1][-1]])
        merged = bench.merge_sweeps(found, decks, leads, 1.2)
        whole = bench.sweep_rows(sweep_found(self.points)[0], self.points, 1.2)
        self.assertEqual([row["tau_ps"] for row in merged], [row["tau_ps"] for row in whole])
        self.assertEqual([row["kind"] for row in merged], [kind for _, kind, _ in self.points])
        self.assertEqual([row["fired"] for row in merged], [row["fired"] for row in whole])
        # each point follows the kind that it follows in the whole sweep, across the decks' cuts
        self.assertEqual([row["after"] for row in merged], [row["after"] for row in whole])
        self.assertEqual(merged[1]["after"], "code")

    def test_a_missing_deck_fails(self):
        decks, leads, found = self.measures()
        with self.assertRaises(bench.Failed):
            bench.merge_sweeps(found[:-1], decks, leads, 1.2)
        found[1] = {}
        with self.assertRaises(bench.Failed):
            bench.merge_sweeps(found, decks, leads, 1.2)

    def test_a_decks_missing_measure_fails(self):
        decks, leads, found = self.measures()
        self.assertEqual([kind for _, kind, _ in decks[2][:2]], ["missing", "code"])
        # the last deck's point after the missing STOP, behind its lead-in
        del found[2]["tau_3"]
        with self.assertRaises(bench.Failed):
            bench.merge_sweeps(found, decks, leads, 1.2)

    def test_another_decks_measures_fail(self):
        decks, leads, found = self.measures()
        self.assertGreater(len(decks[2]), len(decks[0]))
        with self.assertRaises(bench.Failed):
            bench.merge_sweeps([found[2], found[1], found[0]], decks, leads, 1.2)

    def test_a_conversion_without_done_keeps_its_place(self):
        decks, leads, found = self.measures()
        # the last deck's point after the missing STOP gives no done
        first_of_last = sum(len(deck) for deck in decks[:-1])
        del found[-1]["conv_3"], found[-1]["word_3"]
        rows = bench.merge_sweeps(found, decks, leads, 1.2)
        self.assertFalse(rows[first_of_last + 1]["fired"])
        self.assertEqual(rows[first_of_last + 1]["after"], "missing")


class MeasureTdc(unittest.TestCase):
    context = {"netlist": "cells.spice", "vdd": 1.2, "temp": 27.0}

    def measure(self, decks, at_once, points=None):
        fake = FakeTdc(at_once)
        with tempfile.TemporaryDirectory() as name, contextlib.ExitStack() as stack:
            folder = pathlib.Path(name)
            (folder / "header.spice").write_text("* tt\n.temp 27\n")
            context = dict(self.context, folder=folder, header=folder / "header.spice")
            stack.enter_context(mock.patch.object(bench, "ngspice", fake))
            stack.enter_context(mock.patch.object(bench, "decode", fake_decode))
            stack.enter_context(mock.patch.object(bench, "SWEEP_DECKS", decks))
            if points:
                stack.enter_context(mock.patch.object(bench, "sweep_points", lambda *args: points))
            tdc = bench.measure_tdc(context, at_once)
        return tdc, fake

    def test_decks_at_once_known_answer(self):
        tdc, fake = self.measure(2, 2)
        self.assertEqual(sorted(fake.decks), ["tdc_sweep_1", "tdc_sweep_2"])
        self.assertEqual(fake.most, 2)
        # the ring step at 27 C: 12 ps cold, 14 ps hot
        self.assertAlmostEqual(tdc["step_ps"], 12.0 + 2.0 * 67 / 165, places=6)
        self.assertAlmostEqual(tdc["sweep_step_ps"], FakeTdc.step_ps, delta=0.3)
        self.assertAlmostEqual(tdc["offset_ps"], FakeTdc.offset_ps, delta=tdc["step_ps"] / 2 + 1)
        # 14 code points; the sweep's first follows the arming conversion; the missing STOP's done
        # is kept
        self.assertEqual((tdc["codes_used"], tdc["codes_left_out"]), (13, 1))
        self.assertEqual(len(tdc["notes"]), 1)
        self.assertTrue(tdc["notes"][0].startswith("tdc_sweep: conversion 1 ("), tdc["notes"][0])
        self.assertEqual(tdc["missing_done"], 1)
        self.assertAlmostEqual(tdc["done_b_ns"], 0.06, delta=0.002)
        self.assertEqual([row["kind"] for row in tdc["sweep"]], [kind for _, kind, _ in
                                                                  bench.sweep_points(tdc["ring_step_ps"], tdc["laps"], 0.84 + 0.07 * 67 / 165)])

    def test_decks_give_what_one_deck_gives(self):
        split, _ = self.measure(2, 2)
        whole, fake = self.measure(1, 1)
        self.assertEqual(fake.decks, ["tdc_sweep_1"])
        # the decks' edges lie elsewhere in time, which moves an interval in its last digits
        for key in ("offset_ps", "done_a_ns", "done_b_ns", "sat_lo_done_ns"):
            self.assertAlmostEqual(split[key], whole[key], places=6, msg=key)
        for key in ("missing_done", "codes_used", "inl", "notes"):
            self.assertEqual(split[key], whole[key], key)

    def test_without_lead_ins_a_decks_first_check_is_lost(self):
        # ten points in three decks: the last starts with the missing STOP
        split, _ = self.measure(3, 3, TEN_POINTS)
        self.assertEqual(split["missing_done"], 1)
        with mock.patch.object(bench, "lead_ins", lambda decks: [None] * len(decks)):
            split, _ = self.measure(3, 3, TEN_POINTS)
        self.assertEqual(split["missing_done"], 0)

    def test_one_at_a_time(self):
        _, fake = self.measure(2, 1)
        self.assertEqual(fake.most, 1)
        self.assertEqual(sorted(fake.decks), ["tdc_sweep_1", "tdc_sweep_2"])


NETLIST = """* a netlist
.subckt refrx vdd vss in out
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
.ends refrx
.subckt tdc_core vdd vss sst fst
c1 sst 0 1f
.ends tdc_core
.subckt dco vcc vss outp outn
r1 outp outn 1k
.ends dco
"""


class SharedBlocks(unittest.TestCase):
    """The blocks measured once at a corner for the loop and the model bench of one run, and the
    TDC's again for the model bench under a fault in the DCO."""

    def setUp(self):
        self.runs = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.runs)
        self.made = []

    def context(self, bench_name, netlist=NETLIST, corner="tt", temp=27.0):
        folder = self.runs / "spec" / bench_name / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(f"* {corner}\n.temp {temp}\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench_name}\n{netlist}")
        return {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice",
                "corner": corner, "vdd": 1.2, "vcc": 1.5, "temp": temp}

    def measured(self, context, fail=False, seconds=0.0):
        def dco(context):
            time.sleep(seconds)
            if fail:
                raise bench.Failed("dco_cold: no frequency at band 0 fine 0")
            self.made.append(("dco", context["folder"].parent.name))
            return {"codes": [(0, 0), (9, 255)], "cold": {"f_hz": [1.8e9, 4.3e9]}}

        def tdc(context, at_once):
            self.made.append(("tdc", context["folder"].parent.name))
            return {"step_ps": 13.1, "inl": np.array([0.0, 0.5])}

        with mock.patch.object(bench, "measure_dco", dco), mock.patch.object(bench, "measure_tdc", tdc), \
                contextlib.redirect_stderr(io.StringIO()):
            return bench.measured_blocks(context)

    def test_the_second_bench_takes_the_first_ones_runs(self):
        first = self.measured(self.context("loop"))
        second = self.measured(self.context("model"))
        self.assertEqual(sorted(self.made), [("dco", "loop"), ("tdc", "loop")])
        self.assertEqual(second[0], first[0])
        self.assertEqual(second[0]["codes"][1], (9, 255))
        np.testing.assert_array_equal(second[1]["inl"], [0.0, 0.5])

    def test_a_bench_waits_while_the_first_measures(self):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            slow = pool.submit(self.measured, self.context("loop"), seconds=0.5)
            time.sleep(0.1)
            waiting = pool.submit(self.measured, self.context("model"))
            self.assertEqual(waiting.result()[1]["step_ps"], 13.1)
            slow.result()
        self.assertEqual([bench_name for _, bench_name in self.made], ["loop", "loop"])

    def test_after_a_failed_measurement_the_next_bench_measures_it(self):
        with self.assertRaises(bench.Failed):
            self.measured(self.context("loop"), fail=True)
        self.measured(self.context("model"))
        # the TDC's runs ended and were kept; the DCO's failed and are made again
        self.assertEqual(sorted(self.made), [("dco", "model"), ("tdc", "loop")])

    def test_a_changed_dco_keeps_the_tdcs_runs(self):
        self.measured(self.context("model"))
        self.measured(self.context("model", netlist=NETLIST.replace("r1 outp outn 1k", "r1 outp outn 2k")))
        self.assertEqual(sorted(self.made), [("dco", "model"), ("dco", "model"), ("tdc", "model")])

    def test_a_changed_receiver_or_corner_is_measured_again(self):
        self.measured(self.context("loop"))
        self.measured(self.context("model", netlist=NETLIST.replace("ng=1", "ng=2")))
        self.measured(self.context("model", corner="slow"))
        self.assertEqual(len(self.made), 6)

    def test_the_keys_ignore_comment_lines_alone(self):
        loop, model = self.context("loop"), self.context("model")
        for block in ("dco", "tdc"):
            self.assertEqual(bench.blocks_key(loop, block), bench.blocks_key(model, block))
        model["netlist"].write_text(NETLIST + "c2 a 0 1f\n")
        self.assertNotEqual(bench.blocks_key(loop, "dco"), bench.blocks_key(model, "dco"))
        self.assertEqual(bench.blocks_key(loop, "tdc"), bench.blocks_key(model, "tdc"))

    def test_the_tdc_reaches_its_core_through_the_periphery(self):
        context = self.context("model")
        core = bench.blocks_key(context, "tdc")
        context["netlist"].write_text(NETLIST.replace("c1 sst 0 1f", "c1 sst 0 2f"))
        self.assertNotEqual(bench.blocks_key(context, "tdc"), core)

    def test_a_netlist_without_the_receiver_fails(self):
        context = self.context("model", netlist=NETLIST.replace("refrx", "rx"))
        with self.assertRaises(bench.Failed):
            bench.blocks_key(context, "tdc")

    def test_a_missing_netlist_fails(self):
        context = self.context("loop")
        context["netlist"].unlink()
        with self.assertRaises(OSError):
            self.measured(context)

    def test_spec_and_fault_runs_share_the_runs_folder(self):
        root = pathlib.Path("/work/build/signoff/firmlock")
        self.assertEqual(bench.shared_runs(root / "spec" / "model" / "tt"), root)
        self.assertEqual(bench.shared_runs(root / "faults" / "dco_cell_short" / "run" / "spec" / "model" / "tt"), root)
        self.assertEqual(bench.shared_runs(pathlib.Path("/tmp/runs/spec/loop/tt")), pathlib.Path("/tmp/runs/spec"))


class ModelRows(unittest.TestCase):
    """The model's runs faked: each takes a while and names itself."""

    def setUp(self):
        self.lock, self.active, self.most = threading.Lock(), 0, 0

    def timed(self, value):
        with self.lock:
            self.active += 1
            self.most = max(self.most, self.active)
        time.sleep(0.05)
        with self.lock:
            self.active -= 1
        if isinstance(value, Exception):
            raise value
        return value

    def rows(self, noise, ramp=None):
        noise_job = concurrent.futures.Future()
        if isinstance(noise, Exception):
            noise_job.set_exception(noise)
        else:
            noise_job.set_result(noise)
        fakes = {
            "lock_rows": lambda context, moduli: self.timed(({f"lock_us_n{moduli[0]}": float(moduli[0])}, [])),
            "relock_row": lambda context: self.timed((27.5, [27.5], ["a relock note"])),
            "transfer_rows": lambda context, mhz: self.timed((mhz * 0.99, mhz / 10, [])),
            "ramp_rows": lambda context, parameters: self.timed(ramp or ({"ramp_lol": 0, "ramp_phase_ps": 38.0,
                                                                          "ramp_band_moves": 1}, [])),
            "equal_cells_ramp": lambda context, parameters: self.timed(({"ramp_equal_cells_phase_ps": 32.0}, [])),
            "jitter_run": lambda context, estimate, name: self.timed(1.25 if estimate is None else 12.5),
        }
        out, err = io.StringIO(), io.StringIO()
        with contextlib.ExitStack() as stack:
            for name, fake in fakes.items():
                stack.enter_context(mock.patch.object(bench, name, fake))
            stack.enter_context(contextlib.redirect_stdout(out))
            stack.enter_context(contextlib.redirect_stderr(err))
            made = bench.model_rows({}, {}, noise_job)
        printed = [line.split(" = ")[0] for line in out.getvalue().splitlines()]
        return made, printed, err.getvalue()

    def test_rows_printed_in_order_two_runs_at_once(self):
        (figures, unmade, failed), printed, notes = self.rows({key: 1.0 for key in bench.NOISE_KEYS})
        self.assertEqual(printed[:9], ["lock_us_n24", "lock_us_n28", "lock_us_n32", "relock_us", "bw_1mhz",
                                       "peaking_1mhz_db", "bw_2mhz", "peaking_2mhz_db", "bw_4mhz"])
        self.assertEqual(printed[-8:], ["jitter_det_ps"] + [f"noise_{key}" for key in bench.NOISE_KEYS]
                         + ["jitter_ps"])
        self.assertEqual(figures["jitter_ps"], 12.5)
        self.assertEqual(figures["bw_4mhz"], 3.96)
        self.assertEqual(figures["lock_us_n28"], 28.0)
        self.assertEqual((unmade, failed), ({}, {}))
        self.assertIn("a relock note", notes)
        self.assertEqual(self.most, bench.ROW_RUNS)

    def test_failed_noise_budget_fails_jitter_after_the_noiseless_run(self):
        (figures, _, failed), printed, _ = self.rows(bench.Failed("the noise budget failed: no point"))
        self.assertIn("jitter_det_ps", printed)
        self.assertNotIn("jitter_ps", printed)
        self.assertEqual(list(failed), ["jitter_ps"])
        self.assertIn("no point", failed["jitter_ps"])

    def test_no_lock_is_unmade(self):
        (_, unmade, failed), printed, _ = self.rows({key: 1.0 for key in bench.NOISE_KEYS},
                                                    ramp=bench.NoLock("ramp: no rate locks at -40 C"))
        self.assertEqual(sorted(unmade), ["ramp_band_moves", "ramp_lol", "ramp_phase_ps"])
        self.assertEqual(failed, {})
        self.assertNotIn("ramp_phase_ps", printed)
        self.assertIn("jitter_ps", printed)


class LoopMode(unittest.TestCase):
    """loop.measure and the block measurements faked; each waits to see the other running."""

    def setUp(self):
        self.loop_started, self.blocks_started = threading.Event(), threading.Event()
        self.calls = {}
        fake = types.ModuleType("loop")
        fake.Failed = type("Failed", (Exception,), {})
        fake.loop_measure = types.SimpleNamespace(Garbled=type("Garbled", (Exception,), {}))
        fake.measure = self.loop_measure
        self.loop = fake
        self.outcome = ({"lock_tt": 1.0, "power_mw": 18.6},
                        {"before": [0.5, -0.5], "after": [-7.0, -3.0, -1.0], "ref_step_ps": 100.0,
                         "tdc_step_ps": 14.0})

    def loop_measure(self, context):
        self.calls["loop"] = context
        self.loop_started.set()
        if not self.blocks_started.wait(10):
            raise self.loop.Failed("the blocks were not measured beside the loop")
        if isinstance(self.outcome, Exception):
            raise self.outcome
        return self.outcome

    def parameters(self, context, with_noise, at_once=bench.SWEEP_DECKS):
        self.calls["blocks"] = (with_noise, at_once)
        self.blocks_started.set()
        if not self.loop_started.wait(10):
            raise bench.Failed("the loop did not start beside the blocks")
        if self.blocks_fail:
            raise bench.Failed("tdc_sweep_2: no measures")
        return {"blocks": True}, None

    def run_loop(self, blocks_fail=False):
        self.blocks_fail = blocks_fail
        with tempfile.TemporaryDirectory() as name, contextlib.ExitStack() as stack:
            folder = pathlib.Path(name)
            stack.enter_context(mock.patch.dict(sys.modules, {"loop": self.loop}))
            stack.enter_context(mock.patch.object(bench, "parameters_at_corner", self.parameters))
            stack.enter_context(mock.patch.object(bench, "print_block_figures", lambda parameters: None))
            stack.enter_context(mock.patch.object(
                bench, "step_response", lambda context, parameters, state: ([0.0, 0.0], [-6.5, -3.0, -1.0, 0.0])))
            stack.enter_context(contextlib.redirect_stderr(io.StringIO()))
            made = bench.loop_rows({"folder": folder, "dir": name, "corner": "tt"})
            self.assertTrue((folder / "loop").is_dir())
            return made, folder

    def test_both_at_once_and_the_step_compared(self):
        (figures, failure), folder = self.run_loop()
        self.assertIsNone(failure)
        self.assertEqual(self.calls["blocks"], (False, bench.SWEEP_DECKS))
        self.assertEqual(self.calls["loop"]["folder"], folder / "loop")
        self.assertEqual(self.calls["loop"]["dir"], str(folder / "loop"))
        self.assertEqual(self.calls["loop"]["minutes"], 55.0)
        self.assertEqual(figures["lock_tt"], 1.0)
        # 0.5 codes off in the first period after the step, of a step of 100/14 codes
        self.assertAlmostEqual(figures["model_err_pct"], 7.0)

    def test_blocks_that_fail_keep_the_loops_figures(self):
        (figures, failure), _ = self.run_loop(blocks_fail=True)
        self.assertIn("tdc_sweep_2", failure)
        self.assertNotIn("model_err_pct", figures)
        self.assertEqual(figures["power_mw"], 18.6)

    def test_a_failed_transistor_run_fails(self):
        self.outcome = self.loop.Failed("ngspice check failed")
        with self.assertRaises(bench.Failed):
            self.run_loop()


class StepResponse(unittest.TestCase):
    """The model's step from its own settled state: DIV placed in the middle of its own TDC's target
    bin (27 + 35.5 x 14.4 = 538.2 ps); a model whose DIV lands 1.5 ps later than the probe's shift
    gives is run again with the shift corrected; one that never lands fails."""
    state = {"before": [1.0] * 4, "after": [-5.0] * 6, "band": 6, "fine": 72.2, "gain": 0.3, "target": 35,
             "lap": 11, "gear": 1, "modulus": 32, "bandwidth": 1, "interval_ps": 503.2, "ref_step_ps": 100.0,
             "tdc_step_ps": 14.4}
    tdc = {"offset_ps": 27.0, "step_ps": 14.4, "inl": {}, "corner_c": 27.0}
    CYCLE_PS = 312.5
    CLOSING = 5
    MIDDLE_PS = 27.0 + 35.5 * 14.4

    def fake_run(self, miss_ps, drift_ps=0.0):
        calls = []

        def run(context, name, environment, writes=(), div_phase=0.0, **other):
            calls.append((name, div_phase, np.array(environment.offset_ps)))
            return {"div_phase": div_phase, "div": np.array([k * 10.0 + 0.3 for k in range(12)])}

        def periods(log):
            k = np.arange(60)
            steps = [phase for name, phase, _ in calls if name != "step_probe"]
            # the first run's DIV lands miss_ps late; each cycle more of shift brings it 312.5 ps
            # earlier; a drift moves it on with every run
            late = miss_ps - (log["div_phase"] - steps[0]) * self.CYCLE_PS + drift_ps * (len(steps) - 1) if steps else 0.0
            # the model reads the target in lock and 7 codes under it from the step on
            code = np.where(k < self.CLOSING + bench.SETTLE_PERIODS, 35.0, 28.0)
            return {"k": k, "closed": (k >= self.CLOSING).astype(int), "t_ns": k * 10.0 + 120.0,
                    "interval_ps": np.full(60, self.MIDDLE_PS + late), "code": code}
        return run, periods, calls

    def respond(self, miss_ps, drift_ps=0.0):
        run, periods, calls = self.fake_run(miss_ps, drift_ps)
        fines = []
        with mock.patch.object(bench, "run", run), mock.patch.object(bench.measure, "periods", periods), \
                mock.patch.object(bench.stimulus, "preset_writes", lambda *args: fines.append(args[2]) or []), \
                mock.patch.object(bench, "model_lock_code", lambda dco, band, celsius, frequency: 71.5):
            result = bench.step_response({"temp": 27.0}, {"dco": {}, "tdc": self.tdc}, self.state)
        # the model closes at its own lock code, not the transistors' fine code
        self.assertEqual(fines, [71.5])
        return result, calls

    def test_a_shift_left_off_is_corrected(self):
        (before, after), calls = self.respond(1.5)
        self.assertEqual([name for name, _, _ in calls], ["step_probe", "step_1", "step_2"])
        # DIV 1.5 ps late: the second run shifts it 1.5/312.5 of a cycle further, earlier
        self.assertAlmostEqual(calls[2][1] - calls[1][1], 1.5 / self.CYCLE_PS, places=6)
        # its own settled periods before the step, the transistors' count after it
        self.assertEqual(before, [0.0] * bench.SETTLED_PERIODS)
        self.assertEqual(after, [-7.0] * 6)

    def test_the_step_comes_after_the_settling(self):
        _, calls = self.respond(0.5)
        offsets = calls[1][2]
        step_edge = self.CLOSING + bench.SETTLE_PERIODS
        self.assertEqual(offsets[step_edge - 1], 0.0)
        self.assertEqual(offsets[step_edge], 100.0)

    def test_a_shift_that_lands_is_run_once(self):
        _, calls = self.respond(0.5)
        self.assertEqual([name for name, _, _ in calls], ["step_probe", "step_1"])

    def test_a_model_that_never_lands_fails(self):
        with self.assertRaises(bench.Failed):
            self.respond(1.5, drift_ps=5.0)


class ModelTargetInterval(unittest.TestCase):
    tdc = {"offset_ps": 27.0, "step_ps": 14.4, "inl": {}, "corner_c": 27.0}

    def test_middle_of_the_target_bin(self):
        self.assertAlmostEqual(bench.model_target_interval(self.tdc, 35, 27.0), 27.0 + 35.5 * 14.4)

    def test_a_shifted_code(self):
        # linear bins 35 and 36 read one code low: code 35 is read in bin 36 (JSON keys as text)
        tdc = dict(self.tdc, inl={"35": -1, "36": -1})
        self.assertAlmostEqual(bench.model_target_interval(tdc, 35, 27.0), 27.0 + 36.5 * 14.4)
        # code 36, which no bin reads (bin 36 reads 35, bin 37 reads 37), fails
        self.assertRaises(bench.Failed, bench.model_target_interval, tdc, 36, 27.0)

    def test_another_temperature_fails(self):
        self.assertRaises(bench.Failed, bench.model_target_interval, self.tdc, 35, 125.0)


class ModelLockCode(unittest.TestCase):
    # F(n) = 2 GHz + 1 MHz n at both ends, cells of 128 LSB cold and 130 hot
    grid = np.arange(0.0, 1400.0, 2.0)
    dco = {"grid": grid, "table": {"cold": 2e9 + 1e6 * grid, "hot": 2e9 + 1e6 * grid},
           "cell_weights": {"cold": [128.0] * 10, "hot": [130.0] * 10}}

    def test_below_and_above_the_msb(self):
        weight = 128.0 + (27.0 + 40.0) / 165.0 * 2.0
        self.assertAlmostEqual(bench.model_lock_code(self.dco, 3, 27.0, 2e9 + 1e6 * (3 * weight + 50.0)), 50.0, places=6)
        # from fine 128 the band's own cell is on: n = 4 W + 20 is fine 148
        self.assertAlmostEqual(bench.model_lock_code(self.dco, 3, 27.0, 2e9 + 1e6 * (4 * weight + 20.0)), 148.0, places=6)
        # at the cold end the weights are 128 each
        self.assertAlmostEqual(bench.model_lock_code(self.dco, 3, -40.0, 2e9 + 1e6 * 434.0), 50.0, places=6)

    def test_outside_the_band_or_the_curve_fails(self):
        with self.assertRaises(bench.Failed):
            bench.model_lock_code(self.dco, 3, 27.0, 2e9 + 1e6 * 100.0)
        with self.assertRaises(bench.Failed):
            bench.model_lock_code(self.dco, 3, 27.0, 9e9)


if __name__ == "__main__":
    unittest.main()


