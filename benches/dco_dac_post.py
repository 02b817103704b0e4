import os
import sys

import numpy as np

# files written by benches/dco_dac.sp: fine code and the current into node a, lowest and highest band
BANDS = (("dac_band0.txt", 0), ("dac_band9.txt", 9))
CODES = 256
MSB_STEP = 127


class MeasurementError(Exception):
    pass


def read_sweep(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}")
    if data.shape != (CODES, 2):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                               f"{CODES} of code and current expected")
    code, current = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(code)) and np.all(np.isfinite(current))):
        raise MeasurementError(f"{path}: values that are not numbers")
    if np.any(np.abs(code - np.arange(CODES)) > 1e-6):
        raise MeasurementError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return current


def measure(current):
    """Step of each code to the next, in LSBs of the end-point line, and the MSB switch."""
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full-scale current {current[-1] - current[0]:.3g} A: "
                               f"the dac does not rise from code 0 to {CODES - 1}")
    dnl = np.diff(current) / lsb - 1
    inside = np.delete(np.arange(CODES - 1), MSB_STEP)
    return {
        "lsb_a": lsb,
        "dnl": dnl,
        "dnl_max": np.max(np.abs(dnl)),
        "dnl_sub": np.max(np.abs(dnl[inside])),
        "worst_code": int(np.argmax(np.abs(dnl))),
        "msb_step": dnl[MSB_STEP] + 1,
    }


def main(directory):
    results = []
    for name, band in BANDS:
        results.append((band, measure(read_sweep(os.path.join(directory, name)))))
    lines = []
    for band, result in results:
        code = result["worst_code"]
        lines.append(f"band {band}: lsb {result['lsb_a'] * 1e9:.2f} nA, worst dnl "
                     f"{result['dnl'][code]:+.3f} lsb at {code} to {code + 1}, "
                     f"msb switch {result['msb_step']:.3f} lsb")
    lines.append(f"dnl_max_lsb = {max(result['dnl_max'] for _, result in results):.4f}")
    lines.append(f"dnl_sub_lsb = {max(result['dnl_sub'] for _, result in results):.4f}")
    for _, result in results:
        lines.append(f"msb_step_lsb = {result['msb_step']:.4f}")
    print("\n".join(lines))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dco_dac_post: no run folder (SIGNOFF_DIR unset)")
    try:
        main(folder)
    except MeasurementError as error:
        sys.exit(f"dco_dac_post: {error}")
