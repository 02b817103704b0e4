import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco_dac_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "dco_dac_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
UNIT = 4.2e-7


def dac(cell=128, bits=(1, 2, 4, 8, 16, 32, 64), base=0.0):
    """Current into node a for every fine code: the handover cell plus the binary sub-DAC."""
    codes = np.arange(256)
    current = np.full(256, base)
    for bit, weight in enumerate(bits):
        current += weight * UNIT * ((codes >> bit) & 1)
    current += cell * UNIT * (codes >> 7)
    return current


def write(folder, name, current):
    np.savetxt(os.path.join(folder, name), np.column_stack([np.arange(len(current)), current]))


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.strip().splitlines() if " = " in line]
    return [(name, float(value)) for name, value in pairs]


class Measure(unittest.TestCase):
    def test_ideal_dac(self):
        result = dco_dac_post.measure(dac(base=3e-5))
        self.assertAlmostEqual(result["lsb_a"], UNIT, delta=UNIT * 1e-9)
        self.assertLess(result["dnl_max"], 1e-9)
        self.assertAlmostEqual(result["msb_step"], 1.0, delta=1e-9)

    def test_cell_short_of_the_sub_dac_folds_back(self):
        # 122-unit cells: code 128 gives 5 units less than code 127, in LSBs of 249/255 units
        result = dco_dac_post.measure(dac(cell=122))
        lsb = 249 / 255
        self.assertAlmostEqual(result["msb_step"], -5 / lsb, delta=1e-6)
        self.assertAlmostEqual(result["dnl_max"], 5 / lsb + 1, delta=1e-6)
        self.assertEqual(result["worst_code"], 127)
        self.assertLess(result["dnl_sub"], 0.03)

    def test_long_cell_steps_up(self):
        result = dco_dac_post.measure(dac(cell=130))
        self.assertAlmostEqual(result["msb_step"], 3 / (257 / 255), delta=1e-6)

    def test_sub_dac_bit_error(self):
        # bit 5 one unit heavy: 31 to 32 steps two units, 63 to 64 and the msb switch none
        result = dco_dac_post.measure(dac(bits=(1, 2, 4, 8, 16, 33, 64)))
        lsb = 256 / 255
        dnl = result["dnl"]
        self.assertAlmostEqual(dnl[31], 2 / lsb - 1, delta=1e-6)
        self.assertAlmostEqual(dnl[63], -1, delta=0.02)
        self.assertAlmostEqual(result["dnl_sub"], 1, delta=0.02)
        self.assertAlmostEqual(result["msb_step"], 0, delta=1e-6)

    def test_falling_dac_fails(self):
        with self.assertRaises(dco_dac_post.MeasurementError):
            dco_dac_post.measure(dac()[::-1])

    def test_flat_dac_fails(self):
        with self.assertRaises(dco_dac_post.MeasurementError):
            dco_dac_post.measure(np.full(256, 1e-4))


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def fill(self, low, high):
        write(self.folder.name, dco_dac_post.BANDS[0][0], low)
        write(self.folder.name, dco_dac_post.BANDS[1][0], high)

    def test_worst_band_either_order(self):
        # a 126-unit cell folds back one unit (dnl -1 - 255/253), a 129-unit cell steps two
        short, long = dac(cell=126), dac(cell=129, base=5e-4)
        for low, high, first in ((short, long, -255 / 253), (long, short, 2 * 255 / 256)):
            self.fill(low, high)
            result = run(self.folder.name)
            self.assertEqual(result.returncode, 0, result.stderr)
            printed = figures(result.stdout)
            self.assertAlmostEqual(dict(printed)["dnl_max_lsb"], 1 + 255 / 253, delta=1e-3)
            steps = [value for name, value in printed if name == "msb_step_lsb"]
            self.assertEqual(len(steps), 2)
            self.assertAlmostEqual(steps[0], first, delta=1e-3)

    def test_msb_steps_in_band_order(self):
        self.fill(dac(cell=126), dac(cell=130, base=5e-4))
        printed = figures(run(self.folder.name).stdout)
        steps = [value for name, value in printed if name == "msb_step_lsb"]
        self.assertAlmostEqual(steps[0], -1 / (253 / 255), delta=1e-3)
        self.assertAlmostEqual(steps[1], 3 / (257 / 255), delta=1e-3)

    def test_sub_dac_figure_leaves_the_msb_switch_out(self):
        self.fill(dac(cell=120), dac(bits=(1, 2, 4, 8, 17, 32, 64), base=5e-4))
        printed = dict(figures(run(self.folder.name).stdout))
        self.assertGreater(printed["dnl_max_lsb"], 8)
        self.assertAlmostEqual(printed["dnl_sub_lsb"], 1, delta=0.03)

    def test_missing_file_fails(self):
        self.fill(dac(), dac(base=5e-4))
        os.remove(os.path.join(self.folder.name, dco_dac_post.BANDS[1][0]))
        result = run(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("dnl_max_lsb", result.stdout)

    def test_garbled_file_fails(self):
        self.fill(dac(), dac(base=5e-4))
        shutil.copy(os.path.join(CASES, "dco_dac_garbled.txt"),
                    os.path.join(self.folder.name, dco_dac_post.BANDS[0][0]))
        result = run(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("dnl_max_lsb", result.stdout)

    def test_short_sweep_fails(self):
        self.fill(dac()[:200], dac(base=5e-4))
        self.assertNotEqual(run(self.folder.name).returncode, 0)

    def test_codes_out_of_order_fail(self):
        self.fill(dac(), dac(base=5e-4))
        current = dac()
        data = np.column_stack([np.arange(256)[::-1], current])
        np.savetxt(os.path.join(self.folder.name, dco_dac_post.BANDS[0][0]), data)
        self.assertNotEqual(run(self.folder.name).returncode, 0)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
