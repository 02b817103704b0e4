import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


class FinishReport(unittest.TestCase):
    def test_worst_slacks_and_power(self):
        figures = report.finish(case("flow_finish.rpt"))
        # setup: 1.2345 then -0.0500; hold: 0.0412 then 0.2500
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.05)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0412)
        self.assertEqual(set(figures["power_w"]), {"slow", "fast"})
        self.assertAlmostEqual(figures["power_w"]["slow"], 3.76e-2)
        self.assertAlmostEqual(figures["power_w"]["fast"], 5.93e-2)

    def test_missing_hold_section_fails(self):
        with self.assertRaisesRegex(report.ReportError, "path_delay min"):
            report.finish(case("flow_finish_no_hold.rpt"))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(report.ReportError, "setup"):
            report.finish(case("flow_finish_garbled.rpt"))

    def test_empty_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.finish("")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(report.ReportError, "missing"):
            report.read(CASES / "flow_no_such_report.rpt")


class RouteAndCells(unittest.TestCase):
    def test_violations_counted(self):
        self.assertEqual(report.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")), 2)

    def test_clean_route(self):
        self.assertEqual(report.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_disagreeing_log_fails(self):
        with self.assertRaisesRegex(report.ReportError, "route log counts 2"):
            report.route_violations("", case("flow_route.log"))

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n", case("flow_route.log"))

    def test_cell_usage_without_fill(self):
        cells, area = report.cell_usage(case("flow_report.log"))
        self.assertEqual(cells, 29520 - 2876)
        self.assertAlmostEqual(area, 356051.70 - 3112.45, places=2)

    def test_cell_usage_missing_fails(self):
        with self.assertRaises(report.ReportError):
            report.cell_usage(case("flow_route.log"))


class Bench(unittest.TestCase):
    def test_unfinished_flow_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "flow" / "bench.py"), "--read", folder],
                                  capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("missing", done.stderr)
        self.assertNotIn("slack_ns =", done.stdout)


if __name__ == "__main__":
    unittest.main()
