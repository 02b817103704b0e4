"""Schedules of the model's runs and their seeded noise sequences."""
import math

import numpy as np

PERIOD_S = 10e-9

# registers (doc/logic.md)
CONTROL = 0x00
STATUS = 0x04
BAND_OVERRIDE = 0x08
FINE_OVERRIDE = 0x0C
GAIN_OVERRIDE = 0x10
TARGET_OVERRIDE = 0x14
LAP_OVERRIDE = 0x18
GEAR_OVERRIDE = 0x1C
BAND = 0x20
FINE = 0x24
ENABLE = 1 << 31


def control(rate, bandwidth, loop_enable=False, gear_auto=True, sequence=True, step_track=True):
    return int(loop_enable) | int(gear_auto) << 1 | int(sequence) << 2 | int(step_track) << 3 | rate << 4 \
        | bandwidth << 8


def preset_writes(period, band, fine, gain, target, lap, gear, rate, bandwidth):
    """The register writes that close the loop from preset codes: the sequencer off, overrides
    with their enables, the fine code held, the loop enabled, then the fine code let go. With gear
    None the loop closes in acquisition and moves to tracking on its own; otherwise it holds that
    gear."""
    fine_q = round(fine * 65536)
    if not 0 <= fine_q < 1 << 24:
        raise ValueError(f"fine code {fine} outside the register")
    gain_q = round(gain * 16384)
    if not 0 < gain_q < 1 << 16:
        raise ValueError(f"G = {gain} outside the register")
    manual = dict(sequence=False, step_track=False, gear_auto=gear is None)
    return [(period, CONTROL, control(rate, bandwidth, **manual)),
            (period, BAND_OVERRIDE, ENABLE | band), (period, GAIN_OVERRIDE, ENABLE | gain_q),
            (period, TARGET_OVERRIDE, ENABLE | target), (period, LAP_OVERRIDE, ENABLE | lap),
            (period, GEAR_OVERRIDE, 0 if gear is None else ENABLE | gear), (period, FINE_OVERRIDE, ENABLE | fine_q),
            (period, CONTROL, control(rate, bandwidth, loop_enable=True, **manual)), (period, FINE_OVERRIDE, fine_q)]


class Environment:
    """Per-period REF shift (ps), temperature (C), DCO frequency noise (Hz), TDC and divider
    jitter (ps), all held from their first period."""

    def __init__(self, periods, temperature):
        self.periods = periods
        self.offset_ps = np.zeros(periods)
        self.temperature = np.full(periods, float(temperature))
        self.noise_hz = np.zeros(periods)
        self.tdc_ps = np.zeros(periods)
        self.div_ps = np.zeros(periods)

    def rows(self):
        columns = np.vstack([self.offset_ps, self.temperature, self.noise_hz, self.tdc_ps, self.div_ps]).T
        changed = np.ones(self.periods, bool)
        changed[1:] = np.any(columns[1:] != columns[:-1], axis=1)
        return [(k, *columns[k]) for k in np.nonzero(changed)[0]]


def write_schedule(path, environment, release, writes=(), polls=(), grid=False):
    lines = [f"periods {environment.periods}", f"release {release}", f"grid {int(grid)}"]
    for address, every in polls:
        lines.append(f"poll {address:x} {every}")
    for period, address, data in sorted(writes, key=lambda write: write[0]):
        lines.append(f"write {period} {address:x} {data:x}")
    for k, offset, temperature, noise, tdc, div in environment.rows():
        lines.append(f"env {k} {offset:.6f} {temperature:.6f} {noise:.3f} {tdc:.6f} {div:.6f}")
    path.write_text("\n".join(lines) + "\n")


# noise sequences

def white_fm_sigma_hz(dbc_1mhz, period_s=PERIOD_S):
    """rms of a frequency noise held over each period whose phase noise is dbc_1mhz at 1 MHz:
    L(f) = S_nu / (2 f^2), and a held white sequence has S_nu = 2 sigma^2 period."""
    s_nu = 2.0 * 1e6 ** 2 * 10 ** (dbc_1mhz / 10.0)
    return math.sqrt(s_nu / (2.0 * period_s))


def dco_frequency_noise(seed, periods, dbc_1mhz, flicker_corner_hz, period_s=PERIOD_S):
    """White FM plus flicker FM (S_nu(f) = S_white f_c / f), one value a period, Hz."""
    generator = np.random.default_rng(seed)
    sigma = white_fm_sigma_hz(dbc_1mhz, period_s)
    white = generator.standard_normal(periods)
    spectrum = np.fft.rfft(generator.standard_normal(periods))
    frequency = np.fft.rfftfreq(periods, period_s)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(flicker_corner_hz / frequency[1:])
    flicker = np.fft.irfft(spectrum * shape, periods)
    return sigma * (white + flicker)


def white_jitter(seed, periods, rms_ps):
    return rms_ps * np.random.default_rng(seed).standard_normal(periods)
