import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import stimulus  # noqa: E402


def density(x, rate, segment=4096):
    """One-sided PSD by averaged periodograms, for the checks below."""
    pieces = x[:len(x) // segment * segment].reshape(-1, segment)
    power = np.mean(np.abs(np.fft.rfft(pieces * np.hanning(segment), axis=1)) ** 2, axis=0)
    return np.fft.rfftfreq(segment, 1 / rate), 2 * power / (rate * np.sum(np.hanning(segment) ** 2))


class Noise(unittest.TestCase):
    def test_white_fm_sigma(self):
        # -100 dBc/Hz at 1 MHz: S_nu = 200 Hz^2/Hz; held over 10 ns, sigma = 100 kHz
        self.assertAlmostEqual(stimulus.white_fm_sigma_hz(-100.0), 1e5, delta=1.0)
        self.assertAlmostEqual(stimulus.white_fm_sigma_hz(-106.0), 1e5 / 10 ** 0.3, delta=1.0)

    def test_frequency_noise_density(self):
        x = stimulus.dco_frequency_noise(3, 2 ** 20, -100.0, 200e3)
        frequency, psd = density(x, 1e8)
        white = 200.0
        high = (frequency > 5e6) & (frequency < 20e6)
        self.assertAlmostEqual(np.mean(psd[high]) / white, 1.0, delta=0.1)
        # at 50 kHz the flicker part is 200/50 = 4 times the white one
        low = (frequency > 40e3) & (frequency < 60e3)
        self.assertAlmostEqual(np.mean(psd[low]) / white, 1.0 + 200.0 / 50.0, delta=0.8)

    def test_seeded(self):
        a = stimulus.dco_frequency_noise(7, 1000, -100.0, 1e5)
        b = stimulus.dco_frequency_noise(7, 1000, -100.0, 1e5)
        np.testing.assert_array_equal(a, b)
        self.assertAlmostEqual(np.std(stimulus.white_jitter(1, 100000, 0.5)), 0.5, delta=0.01)


class Schedule(unittest.TestCase):
    def test_preset_writes(self):
        writes = stimulus.preset_writes(0, 5, 130.5, 0.436, 38, 8, 0, 2, 1)
        by_address = {}
        for _, address, data in writes:
            by_address.setdefault(address, []).append(data)
        self.assertEqual(by_address[stimulus.BAND_OVERRIDE], [stimulus.ENABLE | 5])
        self.assertEqual(by_address[stimulus.GAIN_OVERRIDE], [stimulus.ENABLE | round(0.436 * 16384)])
        self.assertEqual(by_address[stimulus.FINE_OVERRIDE], [stimulus.ENABLE | 130 * 65536 + 32768, 130 * 65536 + 32768])
        # the sequencer off first, then the loop enabled with it still off
        self.assertEqual(by_address[stimulus.CONTROL], [2 << 4 | 1 << 8, 1 | 2 << 4 | 1 << 8])
        self.assertEqual(writes[0][1], stimulus.CONTROL)
        self.assertEqual(by_address[stimulus.GEAR_OVERRIDE], [stimulus.ENABLE])
        auto = stimulus.preset_writes(0, 5, 130.5, 0.436, 38, 8, None, 2, 1)
        self.assertIn((0, stimulus.GEAR_OVERRIDE, 0), auto)
        self.assertIn((0, stimulus.CONTROL, 1 | 2 | 2 << 4 | 1 << 8), auto)
        # the fine code is let go last
        self.assertEqual(writes[-1][1], stimulus.FINE_OVERRIDE)
        with self.assertRaises(ValueError):
            stimulus.preset_writes(0, 5, 300.0, 0.4, 38, 8, 0, 2, 1)

    def test_control(self):
        # the reset value of CONTROL: gear auto, sequence, step tracking, 3.2 GHz, 2 MHz
        self.assertEqual(stimulus.control(2, 1), 0x12E)
        self.assertEqual(stimulus.control(0, 3, step_track=False), 0x306)

    def test_environment_rows_only_where_changed(self):
        environment = stimulus.Environment(10, 27.0)
        environment.offset_ps[4:] = 250.0
        rows = environment.rows()
        self.assertEqual([row[0] for row in rows], [0, 4])
        self.assertEqual(rows[1][1], 250.0)

    def test_schedule_file(self):
        environment = stimulus.Environment(5, -40.0)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.schedule"
            stimulus.write_schedule(path, environment, 2, [(3, 0x08, 0x80000005)], [(0x20, 16)], True)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[:6], ["periods 5", "release 2", "grid 1", "poll 20 16", "write 3 8 80000005",
                                     "env 0 0.000000 -40.000000 0.000 0.000000 0.000000"])


if __name__ == "__main__":
    unittest.main()
