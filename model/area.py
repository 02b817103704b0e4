#!/usr/bin/env python3
"""An estimate of the area of the blocks that are not drawn: the devices' own footprints, summed
through the SPICE hierarchy, times PASSIVE_RATIO for a dense layout (the low estimate); for the
high one the transistors' footprints times the ratio of drawn area to footprints that the drawn
TDC core gives, matched and routed alike in channels. The footprints are fitted to bounding boxes of the kit's PCells (SG13_dev, KLayout, one
device each): nmos and pmos (ng L + (ng + 1) 0.37) x (W / ng + 0.36) um, rppd
(w + 0.4) x (l + 1.22), cap_cmim (w + 1.2) x (l + 1.2), npn13G2 47.64 um2 at Nx = 1 and 13.15
more for each further emitter."""
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
# spacing, guard rings and wiring around each device in a dense layout: assumed, not measured
PASSIVE_RATIO = 2.0
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "npn13G2", "cparasitic")


class Failed(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise Failed(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def value(text, scope):
    """A parameter's value: a number, or a {expression} of the scope's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))
        except Exception as error:
            raise Failed(f"can't evaluate {text}: {error}") from None
    return number(text)


def footprint_um2(model, parameters):
    """One device's footprint (um2), m included."""
    um = {key: value * 1e6 for key, value in parameters.items() if key in ("w", "l")}
    count = parameters.get("m", 1.0)
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = parameters.get("ng", 1.0)
        width, length = um["w"] / fingers, um["l"]
        return count * (fingers * length + (fingers + 1) * 0.37) * (width + 0.36)
    if model == "rppd":
        return count * (um["w"] + 0.4) * (um["l"] + 1.22)
    if model == "cap_cmim":
        return count * (um["w"] + 1.2) * (um["l"] + 1.2)
    if model == "npn13G2":
        return count * (47.64 + 13.15 * (parameters.get("nx", 1.0) - 1))
    if model == "cparasitic":
        return 0.0
    raise Failed(f"no footprint for {model}")


def subcircuits(text):
    """name -> (ports, defaults, lines), from .subckt blocks; continuation lines joined."""
    lines, joined = [], ""
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    if joined:
        lines.append(joined)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() in ("**.subckt", "**.ends"):
            words[0] = words[0][2:]      # xschem's top cell, netlisted flat
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            names = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1], names, {key.lower(): text for key, text in defaults.items()}, [])
            found[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[3].append(words)
    return found


def area_um2(name, library, overrides=None, cache=None):
    """Footprints (transistors, the rest) of one instance of subcircuit `name`, its parameters
    overridden."""
    if name not in library:
        raise Failed(f"no subcircuit {name}")
    _, _, defaults, body = library[name]
    scope = {}
    for key, text in defaults.items():
        scope[key] = value(text, scope)
    scope.update(overrides or {})
    mos = other = 0.0
    for words in body:
        if not words[0].lower().startswith("x"):
            if words[0].startswith("."):
                continue
            raise Failed(f"{name}: a device that is not a subcircuit instance: {' '.join(words)}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value(text, scope) for key, text in
                      (word.split("=", 1) for word in words[1:] if "=" in word)}
        model = positional[-1]
        if model in DEVICES:
            if model.startswith("sg13_lv"):
                mos += footprint_um2(model, parameters)
            else:
                other += footprint_um2(model, parameters)
        else:
            count = parameters.pop("m", 1.0)
            inner = area_um2(model, library, parameters)
            mos, other = mos + count * inner[0], other + count * inner[1]
    return mos, other


def library_of(paths):
    library = {}
    for path in paths:
        library.update(subcircuits(pathlib.Path(path).read_text()))
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn-core-um2", type=float, required=True,
                        help="the drawn tdc_core's area (its signoff run's core_area)")
    arguments = parser.parse_args()
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        print("area: no netlists in build/cells (make netlists)", file=sys.stderr)
        return 1
    try:
        library = library_of(cells + [ROOT / "spice" / "tdc.sp", ROOT / "spice" / "pll.sp"])
        core_mos, core_other = area_um2("tdc_core", library)
        ratio = (arguments.drawn_core_um2 - PASSIVE_RATIO * core_other) / core_mos
        if not ratio > 1:
            raise Failed(f"the drawn core's ratio {ratio:.2f} is not above 1")
        print(f"tdc_core: transistor footprints {core_mos:.0f} um2, others {core_other:.0f} um2, "
              f"drawn {arguments.drawn_core_um2:.0f} um2, transistors' ratio {ratio:.2f}")
        _, _, _, body = library["pll"]
        total_low = total_high = 0.0
        for words in body:
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            if model in DEVICES:
                continue
            mos, other = area_um2(model, library)
            label = model
            if model == "tdc":
                mos, other, label = mos - core_mos, other - core_other, "tdc periphery (the core apart)"
            low, high = (mos + other) * PASSIVE_RATIO, mos * ratio + other * PASSIVE_RATIO
            total_low, total_high = total_low + low, total_high + high
            print(f"{label}: transistor footprints {mos:.0f} um2, others {other:.0f} um2, "
                  f"estimate {low:.0f} to {high:.0f} um2")
        print(f"blocks around the core: {total_low:.0f} to {total_high:.0f} um2, an estimate")
    except (Failed, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
