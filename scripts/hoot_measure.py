"""Waveform measurements for the HOOT benches"""

import math
import re


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: no wrdata header with time first")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return columns


def crossing_steps(time, value, level, rising=True):
    """Indices of the time points that end each step in which value crosses level."""
    steps = []
    for i in range(1, len(time)):
        before, after = value[i - 1], value[i]
        if rising and before < level <= after or not rising and before > level >= after:
            steps.append(i)
    return steps


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    found = []
    for i in crossing_steps(time, value, level, rising):
        before, after = value[i - 1], value[i]
        fraction = (level - before) / (after - before)
        found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def sampled_crossings(time, value, level, rising=True):
    """Time points at which a bridge sliced at level first sees each crossing.

    The logic's input bridge compares each accepted time point with its threshold, so
    two signals that cross within one time step change together at the logic.
    """
    return [time[i] for i in crossing_steps(time, value, level, rising)]


def value_at(time, value, when):
    """Linear interpolation of a waveform at one time."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return value[high]
    return value[low] + (when - time[low]) / span * (value[high] - value[low])


def count_between(edges, start, stop):
    """Number of edges in the half-open interval (start, stop]."""
    return sum(1 for edge in edges if start < edge <= stop)


def read_vcd(path):
    """Changes of each scalar signal of a VCD file, as {name: [(time_s, bit)]}."""
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    names, changes = {}, {}
    unit = None
    now = 0.0
    with open(path) as handle:
        text = handle.read()
    timescale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not timescale:
        raise MeasureError(f"{path}: no timescale")
    unit = int(timescale.group(1)) * scale[timescale.group(2)]
    for match in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        width, code, name = match.groups()
        if width != "1":
            raise MeasureError(f"{path}: signal {name} is {width} bits wide")
        names[code] = name
        changes[name] = []
    if not names:
        raise MeasureError(f"{path}: no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError(f"{path}: no end of definitions")
    for token in body[1].split()[1:]:
        if token.startswith("#"):
            now = float(token[1:]) * unit
        elif token[0] in "01xXzZ" and token[1:] in names:
            bit = int(token[0]) if token[0] in "01" else None
            changes[names[token[1:]]].append((now, bit))
        elif token.startswith("$"):
            continue
        else:
            raise MeasureError(f"{path}: unparsed token {token!r}")
    return changes


def bit_at(changes, when):
    """Value of a signal just after time when, from its list of changes."""
    bit = None
    for time, value in changes:
        if time > when:
            break
        bit = value
    return bit


def bus_at(changes, name, width, when):
    """Unsigned value of bus name_0 .. name_{width-1} at time when; None if any bit is unknown."""
    total = 0
    for index in range(width):
        key = f"{name}_{index}"
        if key not in changes:
            raise MeasureError(f"signal {key} missing")
        bit = bit_at(changes[key], when)
        if bit is None:
            return None
        total |= bit << index
    return total


def worst(values, largest=True):
    """The worst of a list of figures; an empty list is an error."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError("no figure to pick a worst from")
    return max(values) if largest else min(values)
