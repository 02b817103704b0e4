import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


class ChooseCode(unittest.TestCase):
    # 2 MHz a sub-DAC LSB below 128 and 2.2 MHz above, with a cell of 125 units: 127 to 128
    # steps by 2 MHz less 2 LSB
    points = {32: 3.000e9 + 32 * 2e6, 96: 3.000e9 + 96 * 2e6, 127: 3.000e9 + 127 * 2e6,
              128: 3.000e9 + 126 * 2e6, 160: 3.000e9 + 126 * 2e6 + 32 * 2.2e6, 224: 3.000e9 + 126 * 2e6 + 96 * 2.2e6}

    def test_lower_half(self):
        fine, gain = loop.choose_code(5, self.points, 3.000e9 + 50 * 2e6)
        self.assertAlmostEqual(fine, 50.0)
        self.assertAlmostEqual(gain, 2e6)

    def test_upper_half_takes_the_fold(self):
        fine, gain = loop.choose_code(5, self.points, 3.000e9 + 126 * 2e6 + 72 * 2.2e6)
        self.assertAlmostEqual(fine, 200.0)
        self.assertAlmostEqual(gain, 2.2e6)
        self.assertAlmostEqual(loop.fine_frequency(self.points, 200.0), 3.000e9 + 126 * 2e6 + 72 * 2.2e6)

    def test_local_points_refine_the_line(self):
        # a point at 200 above the line through 160 and 224 bends the line there
        points = {**self.points, 200: self.points[160] + 40 * 2.2e6 + 1.1e6}
        fine, gain = loop.choose_code(5, points, points[200] + 2.2e6)
        self.assertAlmostEqual(gain, (points[224] - points[200]) / 24)
        self.assertAlmostEqual(loop.fine_frequency(points, fine), points[200] + 2.2e6)

    def test_below_and_above_the_points(self):
        self.assertAlmostEqual(loop.choose_code(5, self.points, 3.000e9 + 20 * 2e6)[0], 20.0)
        self.assertAlmostEqual(loop.choose_code(5, self.points, 3.000e9 + 126 * 2e6 + 110 * 2.2e6)[0], 238.0)

    def test_fold_and_cell(self):
        step, cell = loop.fold(self.points)
        # 127 to 128 falls by 2 MHz, about -0.95 LSB at the mean gain of 2.1 MHz
        self.assertAlmostEqual(step, -2e6 / 2.1e6)
        self.assertAlmostEqual(cell, 127 - 2e6 / 2.1e6)
        # a 128-unit cell steps by one LSB at the mean gain
        monotonic = {**self.points, 128: self.points[127] + 2.1e6, 160: self.points[127] + 2.1e6 + 32 * 2.2e6}
        self.assertAlmostEqual(loop.fold(monotonic)[1], 128.0)

    def test_falling_frequency_fails(self):
        falling = dict(zip(self.points, reversed(list(self.points.values()))))
        with self.assertRaises(loop.Failed):
            loop.choose_code(5, falling, 3.1e9)


class LapLimit(unittest.TestCase):
    def test_whole_laps_for_1100_ps(self):
        # seven steps a lap: 1100 / (7 x 14.25) = 11.03 laps
        self.assertEqual(loop.lap_limit(14.25), 12)
        self.assertEqual(loop.lap_limit(1100 / 70), 10)
        self.assertEqual(loop.lap_limit(20.0), 8)
        self.assertEqual(loop.lap_limit(40.0), 5)
        self.assertEqual(loop.lap_limit(5.0), 31)


class CodeLevels(unittest.TestCase):
    def test_band_handover_cell_and_sub_dac(self):
        # band 5, fine 196 = 1100 0100: cells 0 to 4 on, the handover cell 5 on, s2 and s6
        levels = loop.code_levels({"band": 5, "fine": 196.8})
        self.assertEqual([levels[f"u{index}"] for index in range(10)], [1] * 6 + [0] * 4)
        self.assertEqual([levels[f"s{index}"] for index in range(7)], [0, 0, 1, 0, 0, 0, 1])
        # fine 100, the integer part that the logic's reset code takes: the handover cell off
        levels = loop.code_levels({"band": 5, "fine": 100.9})
        self.assertEqual([levels[f"u{index}"] for index in range(10)], [1] * 5 + [0] * 5)
        self.assertEqual([levels[f"s{index}"] for index in range(7)], [0, 0, 1, 0, 0, 1, 1])
        # divide by 32: m1 m0 = 10
        self.assertEqual((levels["m1"], levels["m0"]), (1, 0))


class LocalCodes(unittest.TestCase):
    def test_either_side_within_the_half(self):
        self.assertEqual(loop.local_codes(195.7), (188, 204))
        self.assertEqual(loop.local_codes(60.2), (52, 68))
        # near the ends and the wrap they stay inside the measured points
        self.assertEqual(loop.local_codes(230.0), (207, 223))
        self.assertEqual(loop.local_codes(125.0), (110, 126))
        self.assertEqual(loop.local_codes(130.0), (129, 145))
        # never on a measured point: 96 and 160 move inwards
        self.assertEqual(loop.local_codes(104.0), (97, 112))
        self.assertEqual(loop.local_codes(152.0), (144, 159))


class SettlingModel(unittest.TestCase):
    def preset(self):
        codes = (*loop.FINE_POINTS, 92, 108)
        points = {code: 3.2e9 + (code - 100) * 2e6 for code in codes}
        return {"band": 5, "points": points, "delay_ns": 0.62, "target": 38, "step_ps": 13.0}

    def test_knots_in_rising_order(self):
        model = loop.settling_model(self.preset(), 100.0)
        self.assertEqual([model[f"code_{index}"] for index in range(8)], [32, 92, 96, 108, 127, 128, 160, 224])
        self.assertEqual((model["band"], model["modulus"], model["delay_ns"]), (5, 32, 0.62))
        self.assertAlmostEqual(model["f_3"], 3.2e9 + 8 * 2e6)

    def test_closes_behind_the_target_at_the_start_frequency(self):
        model = loop.settling_model(self.preset(), 100.0)
        # at 3.2 GHz DIV runs at 10 ns: the edge CLOSING_EDGE periods after the first comes at the
        # close, the target interval and the start phase later, less d_cosim's delay on the
        # model's output
        n = loop.CLOSING_EDGE
        close = loop.REF_START_NS + n * loop.PERIOD_NS
        edge = model["first_ns"] + loop.COSIM_DELAY_NS + n * 10.0
        self.assertAlmostEqual(edge - close, (38 * 13.0 + loop.PHASE_START_PS) / 1000)
        # 4 MHz fast runs 12.5 ps a period short: the first edge sits 12.5 ps a period later
        faster = loop.settling_model(self.preset(), 102.0)
        self.assertAlmostEqual((faster["first_ns"] - model["first_ns"]) * 1000, n * 10.0 * 4e6 / 3.204e9 * 1000,
                               places=3)
        # the receiver's delay less the model's DIV path moves DIV later by as much
        shifted = loop.settling_model(self.preset(), 100.0, 104.0 - 61.0)
        self.assertAlmostEqual((shifted["first_ns"] - model["first_ns"]) * 1000, 43.0, places=6)
        self.assertEqual(shifted["step_ps"], 13.0)

    def test_missing_points_fail(self):
        preset = self.preset()
        del preset["points"][92]
        with self.assertRaises(loop.Failed):
            loop.settling_model(preset, 100.0)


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
            with mock.patch.object(loop, "ROOT", root), mock.patch.dict(loop.os.environ, {loop.FORM_VARIABLE: ""}):
                self.assertEqual(loop.form_of("tt"), "two-run")
                with self.assertRaises(loop.Failed):
                    loop.form_of("nowhere")
            (root / "benches" / "loop_timing.csv").write_text("corner,seconds_10_periods,form\ntt,280,half\n")
            with mock.patch.object(loop, "ROOT", root), mock.patch.dict(loop.os.environ, {loop.FORM_VARIABLE: ""}):
                with self.assertRaises(loop.Failed):
                    loop.form_of("tt")

    def test_form_from_the_environment(self):
        with mock.patch.dict(loop.os.environ, {loop.FORM_VARIABLE: "whole"}):
            self.assertEqual(loop.form_of("tt"), "whole")
        with mock.patch.dict(loop.os.environ, {loop.FORM_VARIABLE: "half"}):
            with self.assertRaises(loop.Failed):
                loop.form_of("tt")


class Context(unittest.TestCase):
    told = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp/run",
            "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "1.425"}

    def test_context_from_signoff(self):
        context = loop.context_of(self.told, 30)
        self.assertEqual((context["vdd"], context["vcc"], context["corner"], context["minutes"]), (1.14, 1.425, "slow", 30))
        self.assertEqual(context["folder"], pathlib.Path("/tmp/run"))

    def test_missing_variable_fails(self):
        with self.assertRaises(loop.Failed):
            loop.context_of({key: value for key, value in self.told.items() if key != "SIGNOFF_VCC"})


class Values(unittest.TestCase):
    def test_reads_named_numbers_only(self):
        found = loop.values("t_slow = 8.4e-10\nnoise = none\n x = 3\n")
        self.assertEqual(found, {"t_slow": 8.4e-10, "x": 3.0})


class Intervals(unittest.TestCase):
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


def line(period, code, saturated=0):
    return {"period": period, "t_ns": 10.0 * period, "code": code, "saturated": saturated, "fine": 100,
            "integrator": 100.0, "band": 5, "lock": 0, "lol": 0, "gear": 0, "closed": 0}


class TargetReadings(unittest.TestCase):
    # received REF edges at 4.1, 14.1, 24.1 ns; DIV 480, 484.3 and 488.7 ps later
    ref = [4.1e-9, 14.1e-9, 24.1e-9, 34.1e-9]
    div = [4.58e-9, 14.5843e-9, 24.5887e-9, 34.593e-9]

    def test_interval_less_the_codes_distance(self):
        # line 1 holds no conversion; lines 2 to 4 hold those of REF edges 1 to 3
        periods = [line(1, 255, 1), line(2, 36), line(3, 37), line(4, 37)]
        readings = loop.target_readings(periods, self.ref, self.div, 38, 13.0, 3)
        self.assertEqual(len(readings), 3)
        self.assertAlmostEqual(readings[0], 480.0 + 2 * 13.0, places=3)
        self.assertAlmostEqual(readings[1], 484.3 + 13.0, places=3)
        self.assertAlmostEqual(readings[2], 488.7 + 13.0, places=3)
        # a code above the target reads the interval less its steps
        periods[1] = line(2, 40)
        self.assertAlmostEqual(loop.target_readings(periods, self.ref, self.div, 38, 13.0, 3)[0], 480.0 - 26.0,
                               places=3)

    def test_saturated_or_missing_conversion_fails(self):
        with self.assertRaises(loop.Failed):
            loop.target_readings([line(1, 255, 1), line(2, 255, 1), line(3, 37), line(4, 37)],
                                 self.ref, self.div, 38, 13.0, 3)
        with self.assertRaises(loop.Failed):
            loop.target_readings([line(1, 255, 1), line(2, 36), line(3, 37)], self.ref, self.div, 38, 13.0, 3)
        with self.assertRaises(loop.Failed):
            loop.target_readings([line(1, 255, 1), line(2, 36), line(3, 37), line(4, 37)],
                                 self.ref, self.div[:1], 38, 13.0, 3)


class TargetInterval(unittest.TestCase):
    def test_mean_of_the_readings_near_the_ideal(self):
        self.assertAlmostEqual(loop.target_interval([500.0, 510.0, 520.0], 498.0), 510.0)
        # a code read as 0 at 550 ps reads 550 + 35 steps: left out
        self.assertAlmostEqual(loop.target_interval([1048.0, 510.0, 520.0], 498.0), 515.0)

    def test_no_reading_near_falls_back_to_the_ideal(self):
        self.assertAlmostEqual(loop.target_interval([1048.0, 1053.0, 1058.0], 498.0), 498.0)
        self.assertAlmostEqual(loop.target_interval([200.0], 498.0), 498.0)


class SettledPeriod(unittest.TestCase):
    def test_mean_from_the_settled_time(self):
        # a long first period from the start, then 9.998 ns
        div = [1.79e-9, 11.81e-9] + [(11.81 + 9.998 * k) * 1e-9 for k in range(1, 4)]
        self.assertAlmostEqual(loop.settled_period(div), 9.998, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.Failed):
            loop.settled_period([1.79e-9, 11.8e-9, 21.8e-9, 31.8e-9])
        with self.assertRaises(loop.Failed):
            loop.settled_period([1e-9, 2e-9, 3e-9, 4e-9, 21e-9, 31e-9])


class CheckStart(unittest.TestCase):
    # the DCO run: a first edge at 2.70 ns, a short first count, then 10.02 ns periods
    dco_div = [2.70e-9, 5.20e-9] + [(5.20 + 10.02 * k) * 1e-9 for k in range(1, 6)]
    # the whole deck: its divider started in another state, its second edge at 5.54 ns
    whole_div = [2.37e-9, 5.54e-9]

    def test_ref_leads_the_div_edge_of_the_close(self):
        first = loop.check_start(self.whole_div, self.dco_div, 10.02, 600.0)
        # the DCO run's periods from its second edge, scaled by 10 / 10.02, from 5.54 ns: the
        # close's edge is the first that puts the first REF edge past the check's start
        later = [5.54 + (edge * 1e9 - 5.20) * 10.0 / 10.02 for edge in self.dco_div[1:]]
        close = next(edge for edge in later if edge - 0.6 - loop.CLOSING_EDGE * 10.0 >= loop.CHECK_START_NS)
        self.assertAlmostEqual(first, close - 0.6 - loop.CLOSING_EDGE * 10.0, places=6)
        self.assertGreaterEqual(first, loop.CHECK_START_NS)
        # a longer interval moves REF earlier by as much
        self.assertAlmostEqual(loop.check_start(self.whole_div, self.dco_div, 10.02, 700.0) - first, -0.1,
                               places=6)
        # the whole deck's first edge does not count
        moved = loop.check_start([1.0e-9, 5.54e-9], self.dco_div, 10.02, 600.0)
        self.assertAlmostEqual(moved, first, places=9)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.Failed):
            loop.check_start(self.whole_div[:1], self.dco_div, 10.02, 600.0)
        with self.assertRaises(loop.Failed):
            loop.check_start(self.whole_div, self.dco_div[:2], 10.02, 600.0)
        with self.assertRaises(loop.Failed):
            loop.check_start(self.whole_div, self.dco_div[:3], 10.02, 600.0)


class LoopTdcNetlist(unittest.TestCase):
    source = loop.ROOT / "spice" / "tdc.sp"

    def reduced(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "tdc.sp"
            source.write_text(text)
            return loop.loop_tdc_netlist(source, folder).read_text()

    def test_only_the_held_stages_leave(self):
        original = self.source.read_text()
        reduced = self.reduced(original)
        gone = [line for line in original.splitlines() if line not in reduced.splitlines()]
        # the twelve toggle stages behind the first, in each counter's one subcircuit
        self.assertEqual(len(gone), 12)
        self.assertTrue(all(line.startswith("xt") and line.endswith("tdc_tff") for line in gone))
        self.assertIn("xt0 k rb q0 b0 vdd vss tdc_tff", reduced)
        self.assertNotIn("xt1 b0 rb q1 b1 vdd vss tdc_tff", reduced)
        # each output held low in its stage's place
        for number in range(1, 13):
            self.assertIn(f"rheld{number} q{number} vss 1meg", reduced)
        # the converter's top level and its other subcircuits untouched
        top = original[original.index(".subckt tdc vdd"):]
        self.assertTrue(reduced.endswith(top))

    def test_another_counter_fails(self):
        original = self.source.read_text()
        with self.assertRaises(loop.Failed):
            self.reduced(original.replace(".subckt tdc_count13", ".subckt tdc_count12"))
        # a stage missing, or clocked from the wrong stage
        with self.assertRaises(loop.Failed):
            self.reduced(original.replace("xt7 b6 rb q7 b7 vdd vss tdc_tff\n", ""))
        with self.assertRaises(loop.Failed):
            self.reduced(original.replace("xt7 b6 rb q7 b7", "xt7 b5 rb q7 b7"))


if __name__ == "__main__":
    unittest.main()


class CosimLines(unittest.TestCase):
    def test_divider_edge_on_a_bridge_of_its_own(self):
        lines = "\n".join(loop.cosim_lines("x.vvp", 510.0))
        # 510 ps from 20 to 80% is a linear ramp of 850 ps
        self.assertIn("adiv [d_div_model] [l_div_model] div_from_logic", lines)
        self.assertIn("t_rise=850.0p t_fall=850.0p", lines)
        drive = next(line for line in lines.splitlines() if line.startswith("adrive "))
        self.assertNotIn("div_model", drive)

    def test_without_an_edge_every_output_shares_the_logic_bridge(self):
        lines = "\n".join(loop.cosim_lines("x.vvp"))
        self.assertNotIn("adiv", lines)
        drive = next(line for line in lines.splitlines() if line.startswith("adrive "))
        self.assertIn("d_lol d_div_model] [", drive)
        self.assertIn("t_rise=50p t_fall=50p", lines)


class StartProbe(unittest.TestCase):
    def probe(self, found):
        run = {"periods": [], "ref": [], "div": [2e-9, 12e-9], "found": found, "counts": None}
        with mock.patch.object(loop, "run_loop", lambda *args, **kw: run):
            return loop.start_probe({}, {"fine": 70.0}, 70.3)

    def test_rise_known_answer(self):
        _, rise = self.probe({"div_rise_from": 12.1e-9, "div_rise_to": 12.4e-9})
        self.assertAlmostEqual(rise, 300.0, places=6)

    def test_missing_or_falling_rise_fails(self):
        for found in ({"div_rise_from": 12.1e-9}, {"div_rise_to": 12.4e-9},
                      {"div_rise_from": 12.4e-9, "div_rise_to": 12.1e-9}):
            with self.assertRaises(loop.Failed):
                self.probe(found)

    def test_the_whole_deck_measures_divs_second_rise(self):
        context = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.2, "vcc": 1.5}
        deck = loop.loop_deck(context, "x.vvp", "pwl(0 0)", 14.0, "pll", 1, 7.0)
        self.assertIn("meas tran div_rise_from when v(div)=0.2400 rise=2", deck)
        self.assertIn("meas tran div_rise_to when v(div)=0.9600 rise=2", deck)
        self.assertNotIn("div_rise", loop.loop_deck(context, "x.vvp", "pwl(0 0)", 14.0, "tdc", 1, 7.0))


class DividerEdgeByKind(unittest.TestCase):
    def test_only_the_transfer_run_takes_the_dividers_edge(self):
        context = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.2, "vcc": 1.5}
        preset = {"fine": 70.0, "band": 6, "div_edge_ps": 180.0}
        transfer = loop.loop_deck(context, "x.vvp", "pwl(0 0)", 40.0, "tdc", 4, 20.0, preset)
        settle = loop.loop_deck(context, "x.vvp", "pwl(0 0)", 40.0, "settle", 4, 20.0, preset)
        self.assertIn("t_rise=300.0p", transfer)
        self.assertNotIn("adiv", settle)
