import argparse
import os
import re
import sys

import numpy as np

# files in the run folder: the deck writes the listing and each raw file, this script the record
LISTING = "stress.lst"
RAW = "stress.raw"
RECORD = "stress.txt"

PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))
TERMINALS = "dgsb"
GROUND = ("0", "gnd")
RULE_V = 1.32
LISTED_DEVICES = 5
ROWS_A_CHUNK = 2048

# an expanded device line of `listing e`: number, name, then d g s b and the model
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
LV_MODEL = re.compile(r"(^|[:.])sg13g2_lv_[np]mos")


class StressError(Exception):
    pass


def read_listing(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise StressError(f"listing {path}: {error.strerror}")
    devices = []
    for line in lines:
        match = DEVICE_LINE.match(line)
        if match and LV_MODEL.search(match.group(6)):
            name = match.group(1)
            nodes = tuple(node.lower() for node in match.group(2, 3, 4, 5))
            devices.append((name, nodes))
    if not devices:
        raise StressError(f"listing {path}: no sg13_lv device")
    return devices


def device_label(name):
    # n.xtdc.xm3.nsg13_lv_nmos reads as xtdc.xm3
    label = name[2:] if name.startswith("n.") else name
    return re.sub(r"\.nsg13_lv_[np]mos$", "", label)


def read_raw(path):
    """Every plot of an ngspice binary raw file, as (vector names, points by vectors, scale).

    The scale is the first vector (time, or a dc sweep's source), or None for an operating point.
    """
    try:
        size = os.path.getsize(path)
        with open(path, "rb") as handle:
            head = handle.read(1 << 20)
    except OSError as error:
        raise StressError(f"raw {path}: {error.strerror}")
    plots = []
    offset = 0
    while offset < size:
        if offset:
            with open(path, "rb") as handle:
                handle.seek(offset)
                head = handle.read(1 << 20)
        marker = head.find(b"Binary:\n")
        if marker < 0:
            raise StressError(f"raw {path}: no binary section (ascii or not a raw file)")
        header = head[:marker].decode(errors="replace").splitlines()
        fields, names = {}, []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) < 2:
                    raise StressError(f"raw {path}: garbled variable line '{line}'")
                names.append(parts[1].lower())
            elif line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise StressError(f"raw {path}: no variable or point count")
        if "real" not in fields.get("Flags", "").split():
            raise StressError(f"raw {path}: flags '{fields.get('Flags', '')}', real data expected")
        if count != len(names) or count < 2:
            raise StressError(f"raw {path}: {len(names)} variables listed for {count}")
        if points < 1:
            raise StressError(f"raw {path}: no points")
        start = offset + marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > size:
            raise StressError(f"raw {path}: truncated, {size - start} bytes of data for {8 * count * points}")
        data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
        scale = None if fields.get("Plotname", "").startswith("Operating Point") else names[0]
        plots.append((names, data, scale))
        offset = end
    return plots


def column_index(names):
    index = {}
    for position, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        index.setdefault(name, position)
    return index


def measure(devices, names, data, scale="time"):
    """Largest |v(a) - v(b)| over every terminal pair of every device, with its sign and where.

    Where is the value of the scale (the first vector) at the peak, or 0 with no scale.
    """
    index = column_index(names)
    columns = []
    where = {}
    for _, nodes in devices:
        for node in nodes:
            if node in GROUND or node in where:
                continue
            if node not in index:
                raise StressError(f"node {node} is not in the raw file (save every node voltage)")
            where[node] = len(columns)
            columns.append(index[node])
    ground = len(columns)
    first, second = [], []
    for _, nodes in devices:
        for a, b in PAIRS:
            first.append(ground if nodes[a] in GROUND else where[nodes[a]])
            second.append(ground if nodes[b] in GROUND else where[nodes[b]])
    first, second = np.array(first), np.array(second)
    pairs = len(first)
    peak = np.full(pairs, -1.0)
    signed = np.zeros(pairs)
    at = np.zeros(pairs)
    time = np.asarray(data[:, 0]) if scale else np.zeros(data.shape[0])
    if not np.all(np.isfinite(time)) or (scale == "time" and np.any(np.diff(time) < 0)):
        raise StressError(f"{scale} is not finite and increasing")
    for row in range(0, data.shape[0], ROWS_A_CHUNK):
        block = np.asarray(data[row:row + ROWS_A_CHUNK][:, columns])
        block = np.concatenate([block, np.zeros((block.shape[0], 1))], axis=1)
        if not np.all(np.isfinite(block)):
            raise StressError("node voltages that are not numbers")
        difference = block[:, first] - block[:, second]
        largest = np.argmax(np.abs(difference), axis=0)
        value = difference[largest, np.arange(pairs)]
        better = np.abs(value) > peak
        peak[better] = np.abs(value[better])
        signed[better] = value[better]
        at[better] = time[row + largest[better]]
    per_device = peak.reshape(len(devices), len(PAIRS))
    results = []
    for number, (name, _) in enumerate(devices):
        pair = int(np.argmax(per_device[number]))
        flat = number * len(PAIRS) + pair
        a, b = PAIRS[pair]
        results.append((peak[flat], signed[flat], device_label(name),
                        TERMINALS[a] + "-" + TERMINALS[b], at[flat]))
    results.sort(key=lambda result: -result[0])
    return results


def listing_identity(path):
    status = os.stat(path)
    return f"{status.st_size} {status.st_mtime_ns}"


def read_record(path):
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StressError(f"record {path}: {error.strerror}")


def add(raw, listing, record, keep=False):
    """Reduce one analysis's raw file and append its worst devices to the record."""
    # a record made against an older listing belongs to an earlier run of the deck
    try:
        identity = listing_identity(listing)
    except OSError as error:
        identity = None
        failure = f"listing {listing}: {error.strerror}"
    lines = []
    if identity and os.path.exists(record):
        lines = read_record(record)
        if not lines or lines[0][:1] != ["listing"] or " ".join(lines[0][1:]) != identity:
            lines = []
    if not lines:
        lines = [["listing", identity or "missing"]]
    number = sum(1 for line in lines if line[0] in ("run", "error")) + 1
    try:
        if identity is None:
            raise StressError(failure)
        devices = read_listing(listing)
        plots = read_raw(raw)
        results = []
        for names, data, scale in plots:
            results.extend(result + (scale or "op",) for result in measure(devices, names, data, scale))
        results.sort(key=lambda result: -result[0])
        over = len({result[2] for result in results if result[0] > RULE_V})
        points = sum(data.shape[0] for _, data, _ in plots)
        lines.append(["run", str(number), str(points), str(len(devices)), str(over)])
        for peak, signed, name, pair, time, scale in results[:LISTED_DEVICES]:
            lines.append(["device", str(number), f"{peak:.6f}", f"{signed:.6f}", name, pair, scale,
                          f"{time:.6e}"])
        status = None
    except Exception as error:
        # whatever stops the reduction is recorded, so the report fails rather than skips it
        lines.append(["error", str(number)] + (str(error) or type(error).__name__).split())
        status = error if isinstance(error, StressError) else StressError(f"{type(error).__name__}: {error}")
    with open(record, "w") as handle:
        handle.write("".join(" ".join(line) + "\n" for line in lines))
    if not keep and os.path.exists(raw):
        os.remove(raw)
    if status:
        raise status
    worst = results[0]
    print(f"stress: analysis {number}, {worst[0]:.4f} V on {worst[2]} {worst[3]} at "
          f"{place(worst[5], worst[4])}, {over} of {len(devices)} lv devices over {RULE_V} V")


def place(scale, value):
    if scale == "time":
        return f"{value * 1e9:.3f} ns"
    if scale == "op":
        return "the operating point"
    return f"{scale} {value:.4g}"


def report(record):
    """Print lv_peak_v, the worst over every analysis in the record."""
    lines = read_record(record)
    errors = [line for line in lines if line[0] == "error"]
    if errors:
        raise StressError("; ".join(f"analysis {line[1]}: " + " ".join(line[2:]) for line in errors))
    runs = [line for line in lines if line[0] == "run"]
    devices = [line for line in lines if line[0] == "device"]
    if not runs or not devices:
        raise StressError(f"record {record}: no analysis measured")
    for line in lines:
        if line[0] not in ("listing", "run", "device") or (line[0] == "device" and len(line) != 8):
            raise StressError(f"record {record}: unreadable line '{' '.join(line)}'")
    worst = {}
    for _, number, peak, signed, name, pair, scale, time in devices:
        entry = (float(peak), float(signed), name, pair, place(scale, float(time)), int(number))
        if name not in worst or entry[0] > worst[name][0]:
            worst[name] = entry
    ranked = sorted(worst.values(), key=lambda entry: -entry[0])
    print(f"lv_peak_v = {ranked[0][0]:.4f}")
    for peak, signed, name, pair, where, number in ranked[:LISTED_DEVICES]:
        print(f"lv peak {peak:.4f} V: {name} {pair} {signed:+.4f} V at {where}, analysis {number}")
    for _, number, points, count, over in runs:
        print(f"lv analysis {number}: {points} points, {over} of {count} devices over {RULE_V} V")


def main(arguments):
    parser = argparse.ArgumentParser(prog="stress.py")
    parser.add_argument("action", choices=("add", "report"))
    parser.add_argument("--raw", default=RAW)
    parser.add_argument("--listing", default=LISTING)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--keep", action="store_true", help="leave the raw file in place")
    options = parser.parse_args(arguments)
    try:
        if options.action == "add":
            add(options.raw, options.listing, options.record, options.keep)
        else:
            report(options.record)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
