import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stress  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "stress.py")
CASES = os.path.join(ROOT, "tests", "cases")
DEVICES = os.path.join(CASES, "stress_devices.lst")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# the case listing's nodes, an internal node and a current that must both be ignored
NAMES = ("time", "v(a)", "v(b)", "v(c)", "v(e)", "v(vdd)", "v(n.xa.xm1.nsg13_lv_nmos#gp)", "i(vsupply)")


def write_raw(path, columns, names=NAMES, plots=1, plotname="Transient Analysis"):
    """An ngspice binary raw file of real vectors, one column a vector."""
    data = np.column_stack(columns).astype("<f8")
    with open(path, "wb") as handle:
        for _ in range(plots):
            header = ["Title: stress case", "Date: none", f"Plotname: {plotname}",
                      "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}",
                      "Variables:"]
            header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(data.tobytes())


def waves(a_peak=1.0, g_low=0.3, hv=3.0, internal=5.0):
    """Node waves with known answers: xm1 sees v(a) across d-s, xm2 sees v(e) - vdd across g-b."""
    time = np.linspace(0, 10e-9, 101)
    a = np.interp(time, [0, 3e-9, 6e-9, 10e-9], [0, a_peak, 0, 0])
    b = np.full_like(time, 0.2)
    c = np.full_like(time, 0.6)
    vdd = np.full_like(time, 1.0)
    e = np.interp(time, [0, 7e-9, 8e-9, 10e-9], [1.0, 1.0, g_low, 1.0])
    gate_internal = np.full_like(time, internal)
    current = np.full_like(time, hv)
    return [time, a, b, c, e, vdd, gate_internal, current]


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT] + list(arguments), cwd=folder,
                          capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("lv_peak_v = ")]
    if len(lines) != 1:
        raise AssertionError(f"expected one lv_peak_v line in: {output}")
    return float(lines[0].split(" = ")[1])


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        shutil.copy(DEVICES, os.path.join(self.folder, "stress.lst"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)


class Measure(Folder):
    def results(self, columns):
        write_raw(self.path("case.raw"), columns)
        devices = stress.read_listing(self.path("stress.lst"))
        (names, data, scale), = stress.read_raw(self.path("case.raw"))
        self.assertEqual(scale, "time")
        return {result[2]: result for result in stress.measure(devices, names, data, scale)}

    def test_listing_keeps_lv_devices_only(self):
        devices = stress.read_listing(DEVICES)
        self.assertEqual(devices, [("n.xa.xm1.nsg13_lv_nmos", ("a", "b", "0", "0")),
                                   ("n.xb.xm2.nsg13_lv_pmos", ("c", "e", "vdd", "vdd"))])

    def test_drain_source_peak_known(self):
        peak, signed, name, pair, time = self.results(waves(a_peak=1.25))["xa.xm1"]
        self.assertAlmostEqual(peak, 1.25, places=9)
        self.assertAlmostEqual(signed, 1.25, places=9)
        self.assertEqual(pair, "d-s")
        self.assertAlmostEqual(time, 3e-9, delta=1e-15)

    def test_gate_bulk_peak_negative(self):
        # gate at -0.4 V with source and bulk at 1.0 V: -1.4 V, g-s and g-b alike
        peak, signed, name, pair, time = self.results(waves(g_low=-0.4))["xb.xm2"]
        self.assertAlmostEqual(peak, 1.4, places=9)
        self.assertAlmostEqual(signed, -1.4, places=9)
        self.assertIn(pair, ("g-s", "g-b"))
        self.assertAlmostEqual(time, 8e-9, delta=1e-15)

    def test_gate_bulk_alone(self):
        # a bulk apart from the source: the peak is g-b only
        listing = self.path("stress.lst")
        with open(DEVICES) as source, open(listing, "w") as target:
            target.write(source.read().replace("c e vdd vdd xb.xm2", "c e c vdd xb.xm2"))
        peak, signed, name, pair, time = self.results(waves(g_low=-0.4))["xb.xm2"]
        self.assertEqual(pair, "g-b")
        self.assertAlmostEqual(signed, -1.4, places=9)

    def test_worst_device_either_order(self):
        for a_peak, g_low, worst, value in ((1.3, 0.1, "xa.xm1", 1.3), (0.5, -0.2, "xb.xm2", 1.2)):
            results = stress.measure(stress.read_listing(DEVICES), NAMES,
                                     np.column_stack(waves(a_peak=a_peak, g_low=g_low)))
            self.assertEqual(results[0][2], worst)
            self.assertAlmostEqual(results[0][0], value, places=9)

    def test_worst_time_across_chunks(self):
        # the peak lies in the last chunk and a smaller one in the first
        time = np.arange(5000) * 1e-12
        a = np.where(time < 1e-10, 0.7, 0.1)
        a[4321] = 1.1
        columns = [time, a] + [np.zeros_like(time)] * 6
        peak, signed, name, pair, at = self.results(columns)["xa.xm1"]
        self.assertAlmostEqual(peak, 1.1, places=9)
        self.assertAlmostEqual(at, 4321e-12, delta=1e-18)

    def test_missing_node_fails(self):
        names = tuple(name for name in NAMES if name != "v(e)")
        columns = [column for name, column in zip(NAMES, waves()) if name != "v(e)"]
        write_raw(self.path("case.raw"), columns, names)
        (found, data, _), = stress.read_raw(self.path("case.raw"))
        with self.assertRaises(stress.StressError):
            stress.measure(stress.read_listing(DEVICES), found, data)


class Command(Folder):
    def add(self, **wave):
        write_raw(self.path("stress.raw"), waves(**wave))
        return run(self.folder, "add")

    def test_add_then_report(self):
        result = self.add(a_peak=1.25)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertFalse(os.path.exists(self.path("stress.raw")))
        result = run(self.folder, "report")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout), 1.25, places=4)
        self.assertIn("xa.xm1 d-s +1.2500 V at 3.000 ns, analysis 1", result.stdout)

    def test_worst_transient_either_order(self):
        for first, second in ((1.3, 0.8), (0.8, 1.3)):
            os.remove(self.path("stress.txt")) if os.path.exists(self.path("stress.txt")) else None
            self.assertEqual(self.add(a_peak=first).returncode, 0)
            self.assertEqual(self.add(a_peak=second).returncode, 0)
            result = run(self.folder, "report")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result.stdout), 1.3, places=4)
            number = 1 if first > second else 2
            self.assertIn(f"analysis {number}\n", result.stdout)

    def test_two_plots_in_one_file(self):
        columns = waves(a_peak=0.9)
        write_raw(self.path("stress.raw"), columns, plots=2)
        self.assertEqual(run(self.folder, "add").returncode, 0)
        self.assertAlmostEqual(figure(run(self.folder, "report").stdout), 0.9, places=4)

    def test_stale_record_dropped(self):
        self.assertEqual(self.add(a_peak=1.3).returncode, 0)
        # a new run of the deck writes a new listing
        os.utime(self.path("stress.lst"), ns=(1, 1))
        self.assertEqual(self.add(a_peak=0.8).returncode, 0)
        self.assertAlmostEqual(figure(run(self.folder, "report").stdout), 0.8, places=4)

    def test_dc_sweep(self):
        # a supply sweep: the scale is the swept source, the peak where v(a) is largest
        columns = waves(a_peak=1.1)
        columns[0] = np.linspace(0, 1.2, len(columns[0]))
        names = ("v(v-sweep)",) + NAMES[1:]
        write_raw(self.path("stress.raw"), columns, names, plotname="DC transfer characteristic")
        self.assertEqual(run(self.folder, "add").returncode, 0)
        result = run(self.folder, "report")
        self.assertAlmostEqual(figure(result.stdout), 1.1, places=4)
        self.assertIn("xa.xm1 d-s +1.1000 V at v(v-sweep) 0.36, analysis 1", result.stdout)

    def test_operating_point(self):
        columns = [column[30:31] for column in waves(a_peak=1.1)]
        write_raw(self.path("stress.raw"), columns[1:], NAMES[1:], plotname="Operating Point")
        self.assertEqual(run(self.folder, "add").returncode, 0)
        result = run(self.folder, "report")
        self.assertAlmostEqual(figure(result.stdout), 1.1, places=4)
        self.assertIn("at the operating point", result.stdout)

    def test_time_going_back_fails(self):
        columns = waves()
        columns[0] = columns[0][::-1].copy()
        write_raw(self.path("stress.raw"), columns)
        self.assertNotEqual(run(self.folder, "add").returncode, 0)

    def test_missing_raw_fails(self):
        result = run(self.folder, "add")
        self.assertNotEqual(result.returncode, 0)
        report = run(self.folder, "report")
        self.assertNotEqual(report.returncode, 0)
        self.assertNotIn("lv_peak_v", report.stdout)

    def test_error_in_any_transient_fails_report(self):
        self.assertEqual(self.add(a_peak=1.0).returncode, 0)
        self.assertNotEqual(run(self.folder, "add").returncode, 0)
        self.assertEqual(self.add(a_peak=1.0).returncode, 0)
        report = run(self.folder, "report")
        self.assertNotEqual(report.returncode, 0)
        self.assertNotIn("lv_peak_v", report.stdout)

    def test_truncated_raw_fails(self):
        write_raw(self.path("stress.raw"), waves())
        size = os.path.getsize(self.path("stress.raw"))
        with open(self.path("stress.raw"), "r+b") as handle:
            handle.truncate(size - 100)
        self.assertNotEqual(run(self.folder, "add").returncode, 0)

    def test_garbled_raw_fails(self):
        with open(self.path("stress.raw"), "wb") as handle:
            handle.write(b"Title: x\nNo. Variables: 3\nNo. Points: many\nBinary:\n" + bytes(64))
        self.assertNotEqual(run(self.folder, "add").returncode, 0)

    def test_ascii_raw_fails(self):
        with open(self.path("stress.raw"), "w") as handle:
            handle.write("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                         "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1\n")
        self.assertNotEqual(run(self.folder, "add").returncode, 0)

    def test_not_a_number_fails(self):
        columns = waves()
        columns[2] = columns[2].copy()
        columns[2][50] = np.nan
        write_raw(self.path("stress.raw"), columns)
        self.assertNotEqual(run(self.folder, "add").returncode, 0)

    def test_unexpected_error_recorded(self):
        write_raw(self.path("stress.raw"), waves())
        original = stress.measure

        def broken(*arguments):
            raise ValueError("broken reduction")

        stress.measure = broken
        try:
            with self.assertRaises(stress.StressError):
                stress.add(self.path("stress.raw"), self.path("stress.lst"), self.path("stress.txt"))
        finally:
            stress.measure = original
        report = run(self.folder, "report")
        self.assertNotEqual(report.returncode, 0)
        self.assertIn("broken reduction", report.stderr)

    def test_missing_listing_fails(self):
        os.remove(self.path("stress.lst"))
        self.assertNotEqual(self.add().returncode, 0)

    def test_listing_without_lv_device_fails(self):
        shutil.copy(os.path.join(CASES, "stress_no_lv.lst"), self.path("stress.lst"))
        self.assertNotEqual(self.add().returncode, 0)

    def test_garbled_listing_fails(self):
        shutil.copy(os.path.join(CASES, "stress_garbled.lst"), self.path("stress.lst"))
        self.assertNotEqual(self.add().returncode, 0)

    def test_report_without_record_fails(self):
        self.assertNotEqual(run(self.folder, "report").returncode, 0)

    def test_garbled_record_fails(self):
        with open(self.path("stress.txt"), "w") as handle:
            handle.write("listing 1 1\nrun 1 101 2 0\ndevice 1 1.0 1.0 xa.xm1 d-s time\n")
        self.assertNotEqual(run(self.folder, "report").returncode, 0)


class Ngspice(unittest.TestCase):
    """The deck-side lines of doc/stress.md in ngspice on the kit's lv nmos."""

    def test_deck(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(CASES, "stress_deck.sp")) as handle:
            deck = handle.read().replace("$PDK_ROOT", PDK_ROOT).replace("$ROOT", ROOT)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        osdi = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                handle.write(f"osdi {osdi}/{model}.osdi\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figure(result.stdout), 1.35, places=3)
        self.assertIn("lv peak 1.3500 V: xm d-g +1.3500 V at 2.500 ns, analysis 1", result.stdout)
        self.assertFalse(os.path.exists(os.path.join(folder, "stress.raw")))


if __name__ == "__main__":
    unittest.main()
