import os
import sys

import numpy as np

# wave files written by benches/driver.sp, with the frequency each run aims at
RUNS = (("wave_2.4.txt", 2.4e9), ("wave_2.8.txt", 2.8e9), ("wave_3.2.txt", 3.2e9))
SWING_RUN = "wave_3.2.txt"
# the ring leaves its operating point within 1 ns and its duty settles within 2 ns
SETTLE_S = 2e-9
FREQUENCY_TOLERANCE = 0.1
MIN_CYCLES = 8
MIN_AMPLITUDE = 0.01


class MeasurementError(Exception):
    pass


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise MeasurementError(f"{path}: expected columns of time and voltage")
    time, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{path}: values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, value


def settled(time, value):
    keep = time >= SETTLE_S
    if not keep.any():
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before it settles")
    return time[keep], value[keep]


def zero_crossings(time, value):
    # a schmitt trigger at a quarter of the amplitude finds each edge once;
    # the edge's time is the last zero crossing before the trigger fired
    amplitude = (np.percentile(value, 95) - np.percentile(value, 5)) / 2
    if amplitude < MIN_AMPLITUDE:
        raise MeasurementError(f"no signal: amplitude {amplitude * 1e3:.2f} mV")
    threshold = amplitude / 4
    rising, falling = [], []
    state = None
    for index in range(len(value)):
        if value[index] > threshold and state is not True:
            if state is False:
                rising.append(last_crossing(time, value, index))
            state = True
        elif value[index] < -threshold and state is not False:
            if state is True:
                falling.append(last_crossing(time, value, index))
            state = False
    return np.array(rising), np.array(falling)


def last_crossing(time, value, index):
    j = index - 1
    while j > 0 and np.sign(value[j]) == np.sign(value[index]):
        j -= 1
    t0, t1, v0, v1 = time[j], time[j + 1], value[j], value[j + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def measure(time, value):
    rising, falling = zero_crossings(time, value)
    cycles = len(rising) - 1
    if cycles < MIN_CYCLES:
        raise MeasurementError(f"only {max(cycles, 0)} whole cycles, at least {MIN_CYCLES} needed")
    high = 0.0
    swings = []
    for start, stop in zip(rising[:-1], rising[1:]):
        falls = falling[(falling > start) & (falling < stop)]
        if len(falls) != 1:
            raise MeasurementError(f"{len(falls)} falling edges in the cycle at {start:.4g} s")
        high += falls[0] - start
        inside = (time >= start) & (time <= stop)
        swings.append(value[inside].max() - value[inside].min())
    span = rising[-1] - rising[0]
    return {
        "duty_pct": 100 * high / span,
        "frequency_hz": cycles / span,
        "swing_v": min(swings),
    }


def main(directory):
    lines = []
    for name, target in RUNS:
        result = measure(*settled(*read_wave(os.path.join(directory, name))))
        error = result["frequency_hz"] / target - 1
        if abs(error) > FREQUENCY_TOLERANCE:
            raise MeasurementError(
                f"{name}: {result['frequency_hz'] / 1e9:.3f} GHz, "
                f"{error * 100:+.0f}% from the {target / 1e9:.1f} GHz it aims at")
        lines.append(f"f_ghz = {result['frequency_hz'] / 1e9:.4f}")
        lines.append(f"duty_pct = {result['duty_pct']:.3f}")
        if name == SWING_RUN:
            swing = result["swing_v"]
    lines.append(f"swing_mvppd = {swing * 1e3:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("driver_post: no run folder (SIGNOFF_DIR unset)")
    try:
        main(folder)
    except MeasurementError as error:
        sys.exit(f"driver_post: {error}")
