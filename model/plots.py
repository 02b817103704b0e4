#!/usr/bin/env python3
"""The datasheet's plots from one run's folders (signoff's build/signoff/firmlock/spec): the DCO's
tuning ranges by band, a lock transient from reset (model) and the phase noise by source (an
estimate), each titled with the run that made it. Fails where a figure or a file is missing."""
import argparse
import math
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise_budget  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 125)
BANDS = 10
RATES = {24: 2.4, 28: 2.8, 32: 3.2}
RELEASE_EDGE = 2                       # the model bench's reset release (REF edge)
NOISE_KEYS = ("dco_white_dbc", "dco_flicker_corner_hz", "tdc_jitter_ps", "receiver_jitter_ps",
              "divider_jitter_ps", "reference_jitter_ps")
OFFSETS = noise_budget.band_frequencies(points=400)


class Failed(Exception):
    pass


# figures

BAND_LINE = re.compile(r"^band (\d+): (\S+) to (\S+) GHz\s*$")


def band_ranges(text):
    """(low, high) in GHz of every band, at fine 0 and 255, from the dco bench's log."""
    ranges = {}
    for line in text.splitlines():
        if not line.startswith("band "):
            continue
        found = BAND_LINE.match(line)
        if not found:
            raise Failed(f"unparsed band line: {line!r}")
        low, high = float(found.group(2)), float(found.group(3))
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise Failed(f"band line out of order: {line!r}")
        ranges[int(found.group(1))] = (low, high)
    if sorted(ranges) != list(range(BANDS)):
        raise Failed(f"bands {sorted(ranges)} in the log, not 0 to {BANDS - 1}")
    return [ranges[band] for band in range(BANDS)]


def output_frequency(log, modulus):
    """(t_us, f_ghz): the output frequency that each DIV period gives, modulus x 1/period, at the
    period's end."""
    edges = numpy.asarray(log["div"], dtype=float)
    if edges.size < 2:
        raise Failed("fewer than two DIV edges in the log")
    periods_ns = numpy.diff(edges)
    if numpy.any(periods_ns <= 0):
        raise Failed("DIV edges out of order")
    return edges[1:] / 1000.0, modulus / periods_ns


def noise_figures(text):
    """The noise budget's six figures from the model bench's log."""
    found = measure.values(text)
    missing = [key for key in NOISE_KEYS if not math.isfinite(found.get(f"noise_{key}", math.nan))]
    if missing:
        raise Failed(f"no noise_{', noise_'.join(missing)} in the model bench's log")
    return {key: found[f"noise_{key}"] for key in NOISE_KEYS}


def phase_noise_by_source(figures, offsets=OFFSETS, carrier=noise_budget.F_OUT):
    """L(f) in dBc/Hz of the locked output by source, the loop linear at its 2 MHz setting
    (the noise budget's loop_jitter, spectrum by spectrum): L = (2 pi f0)^2 S_x / 2, with S_x
    the single-sided PSD of the output's time error."""
    period = 1 / noise_budget.F_REF
    dco, tdc_input = noise_budget.loop_transfers(offsets)
    s_white = 2 * noise_budget.diffusion_of(figures["dco_white_dbc"]) * period ** 2 * numpy.ones_like(offsets)
    spectra = {"DCO white FM": numpy.abs(dco) ** 2 * s_white,
               "DCO flicker FM": numpy.abs(dco) ** 2 * s_white * figures["dco_flicker_corner_hz"] / offsets}
    for name, key in (("TDC", "tdc"), ("receiver", "receiver"), ("divider", "divider"),
                      ("reference", "reference")):
        sigma = figures[f"{key}_jitter_ps"] * 1e-12
        spectra[name] = numpy.abs(tdc_input) ** 2 * 2 * sigma ** 2 * period
    spectra["total"] = sum(spectra.values())
    return {name: 10 * numpy.log10((2 * math.pi * carrier) ** 2 * s / 2) for name, s in spectra.items()}


def read(path):
    if not path.is_file():
        raise Failed(f"{path}: missing")
    return path.read_text()


# plots

def plot_tuning(run, title, out, pyplot):
    figure, axes = pyplot.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for shift, temperature in zip((-0.25, 0.0, 0.25), TEMPERATURES):
            ranges = band_ranges(read(run / "dco" / f"{corner}_temp_{temperature}" / "run.log"))
            for band, (low, high) in enumerate(ranges):
                axis.plot([band + shift] * 2, [low, high], color={-40: "tab:blue", 27: "black", 125: "tab:red"}[temperature],
                          linewidth=2, label=f"{temperature} C" if band == 0 else None)
        for rate in RATES.values():
            axis.axhline(rate, color="gray", linewidth=0.6, linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("band")
        axis.set_xticks(range(BANDS))
    axes[0].set_ylabel("frequency, fine 0 to 255 (GHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"DCO tuning range by band (schematic; dco bench, {title})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "dco_tuning.png", dpi=90)


def plot_lock(run, title, out, pyplot):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for modulus, rate in RATES.items():
        log = measure.read_log(read(run / "model" / "tt" / f"lock_n{modulus}.log"))
        rows = measure.periods(log)
        lock_us = measure.lock_time_us(rows, RELEASE_EDGE)
        if lock_us is None:
            raise Failed(f"lock_n{modulus}: no lock in the run")
        released = rows["t_ns"][rows["k"] == RELEASE_EDGE]
        if released.size != 1:
            raise Failed(f"lock_n{modulus}: no REF edge {RELEASE_EDGE} in the log")
        t_us, f_ghz = output_frequency(log, modulus)
        t_us = t_us - released[0] / 1000.0
        shown = t_us <= 40
        line, = upper.plot(t_us[shown], f_ghz[shown], linewidth=0.8, label=f"{rate} GHz: lock {lock_us:.1f} us")
        upper.axvline(lock_us, color=line.get_color(), linewidth=0.8, linestyle="--")
        ref_us = (rows["t_ns"] - released[0]) / 1000.0
        closed = ref_us[rows["closed"] == 1]
        codes = rows["code"]
        keep = (ref_us <= 40) & numpy.isfinite(codes) & (rows["closed"] == 1)
        lower.plot(ref_us[keep], codes[keep], ".", markersize=1.5, color=line.get_color())
        if closed.size:
            lower.axvline(closed[0], color=line.get_color(), linewidth=0.6, linestyle=":")
    upper.set_ylabel("output frequency (GHz)")
    upper.set_ylim(1.5, 4.5)
    upper.legend(fontsize=7)
    lower.set_ylabel("TDC code, loop closed")
    lower.set_xlabel("time from reset release (us)")
    figure.suptitle(f"Lock from reset at tt, 27 C (model; model bench, {title})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)


def plot_noise(run, title, out, pyplot):
    figure, axis = pyplot.subplots(figsize=(7, 4.2))
    tables = []
    for corner in CORNERS:
        figures = noise_figures(read(run / "model" / corner / "command.log"))
        curves = phase_noise_by_source(figures)
        if corner == "tt":
            for name, curve in curves.items():
                axis.semilogx(OFFSETS, curve, linewidth=2 if name == "total" else 1, label=f"{name} (tt)")
        else:
            axis.semilogx(OFFSETS, curves["total"], linewidth=1, linestyle="--", label=f"total ({corner})")
        table, _ = noise_budget.table(figures)
        tables.append(f"{corner}:\n{table}")
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Phase noise by source, loop at 2 MHz: an estimate\n(model with the noise budget, {title})",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=90)
    return "\n".join(tables)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's spec folder of the run")
    parser.add_argument("--title", required=True, help="the run's name, for the plots' titles")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    run, out = pathlib.Path(arguments.run), pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_tuning(run, arguments.title, out, pyplot)
        plot_lock(run, arguments.title, out, pyplot)
        print(plot_noise(run, arguments.title, out, pyplot))
    except (Failed, measure.Garbled, noise_budget.Failed) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
