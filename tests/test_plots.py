import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import plots  # noqa: E402


def band_log(ranges):
    return "\n".join(["some ngspice line"] + [f"band {band}: {low} to {high} GHz" for band, (low, high) in enumerate(ranges)]
                     + ["f_bottom_ghz = 1.8"])


RANGES = [(round(1.8 + 0.2 * band, 3), round(2.3 + 0.2 * band, 3)) for band in range(10)]

NOISE = "\n".join(["noise_dco_white_dbc = -80", "noise_dco_flicker_corner_hz = 400000", "noise_tdc_jitter_ps = 0.25",
                   "noise_receiver_jitter_ps = 0.08", "noise_divider_jitter_ps = 0.28",
                   "noise_reference_jitter_ps = 0.5"])


class BandRanges(unittest.TestCase):
    def test_known(self):
        self.assertEqual(plots.band_ranges(band_log(RANGES)), RANGES)

    def test_order_of_lines(self):
        text = "\n".join(reversed(band_log(RANGES).splitlines()))
        self.assertEqual(plots.band_ranges(text), RANGES)

    def test_missing_band(self):
        with self.assertRaises(plots.Failed):
            plots.band_ranges(band_log(RANGES[:9]))

    def test_garbled(self):
        with self.assertRaises(plots.Failed):
            plots.band_ranges(band_log(RANGES).replace("band 3: 2.4", "band 3: nan"))
        with self.assertRaises(plots.Failed):
            plots.band_ranges(band_log(RANGES).replace("band 4:", "band 4 ="))

    def test_swapped_ends(self):
        swapped = list(RANGES)
        swapped[2] = (swapped[2][1], swapped[2][0])
        with self.assertRaises(plots.Failed):
            plots.band_ranges(band_log(swapped))


class OutputFrequency(unittest.TestCase):
    def test_known(self):
        # DIV at 100 MHz with the modulus 32 is 3.2 GHz; a period of 12.5 ns then 2.56 GHz
        edges = [10.0, 20.0, 30.0, 42.5]
        t_us, f_ghz = plots.output_frequency({"div": edges}, 32)
        numpy.testing.assert_allclose(f_ghz, [3.2, 3.2, 2.56])
        numpy.testing.assert_allclose(t_us, [0.02, 0.03, 0.0425])

    def test_bad(self):
        with self.assertRaises(plots.Failed):
            plots.output_frequency({"div": [10.0]}, 32)
        with self.assertRaises(plots.Failed):
            plots.output_frequency({"div": [10.0, 30.0, 20.0]}, 32)


class PhaseNoise(unittest.TestCase):
    def test_reference_in_band(self):
        # well inside the loop the output follows the reference's white time error:
        # L = (2 pi f0)^2 (2 sigma^2 T) / 2
        figures = plots.noise_figures(NOISE)
        curves = plots.phase_noise_by_source(figures, numpy.array([1e3]))
        expected = 10 * math.log10((2 * math.pi * 3.2e9) ** 2 * (0.5e-12) ** 2 * 1e-8)
        self.assertAlmostEqual(float(curves["reference"][0]), expected, delta=0.1)

    def test_total_is_the_sum(self):
        curves = plots.phase_noise_by_source(plots.noise_figures(NOISE), numpy.array([1e4, 1e6, 3e7]))
        power = sum(10 ** (curve / 10) for name, curve in curves.items() if name != "total")
        numpy.testing.assert_allclose(10 * numpy.log10(power), curves["total"], atol=1e-9)

    def test_dco_high_pass(self):
        # the loop suppresses the DCO's own noise well inside its band and leaves it beyond;
        # free-running, S_x = 2 D T^2 / |z - 1|^2, so L = (2 pi f0)^2 D T^2 / |z - 1|^2
        offsets = numpy.array([1e4, 3e7])
        looped = plots.phase_noise_by_source(plots.noise_figures(NOISE), offsets)["DCO white FM"]
        z_less_one = numpy.abs(numpy.exp(2j * math.pi * offsets / 1e8) - 1)
        free = 10 * numpy.log10((2 * math.pi * 3.2e9) ** 2 * plots.noise_budget.diffusion_of(-80) * 1e-16 / z_less_one ** 2)
        self.assertLess(looped[0], free[0] - 20)
        self.assertAlmostEqual(float(looped[1]), float(free[1]), delta=3.0)

    def test_missing(self):
        with self.assertRaises(plots.Failed):
            plots.noise_figures(NOISE.replace("noise_tdc_jitter_ps = 0.25", ""))
        with self.assertRaises(plots.Failed):
            plots.noise_figures(NOISE.replace("0.28", "nan"))


if __name__ == "__main__":
    unittest.main()
