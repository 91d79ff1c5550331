#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic extracts each gate finger of a multi-finger transistor as a device of its
own. Fingers that share gate, bulk, model, width and length and join the same
two nets (in either orientation) are one device with m equal to their number.
The kit's models scale every current, charge and noise source with m, and the
mismatch sigma of threshold and mobility with 1/sqrt(m w l), so the merged
device is the same circuit with fewer device evaluations. Only the kit's small
width and length offsets of a mismatch sample (sigma 4 nm and 2 nm) are drawn
once for the merged instance instead of once per finger. Each merged instance
keeps the first finger's orientation and, per net, the mean of the fingers'
junction areas and perimeters on that net. Capacitors and every other line
pass unchanged.

    merge_fingers.py IN OUT
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scale = UNITS.get(text[-1:].lower(), 1.0)
    body = text[:-1] if text[-1:].lower() in UNITS else text
    try:
        return float(body) * scale
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def parse_device(line, index):
    """Name, nets, model and parameters of an X line that instantiates a MOS model."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"line {index}: parameter without a value: {item}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"line {index}: {fields[0]} has no {key}")
    if "m" in params and number(params["m"]) != 1:
        raise NetlistError(f"line {index}: {fields[0]} already has m={params['m']}")
    return {
        "name": fields[0],
        "d": fields[1],
        "g": fields[2],
        "s": fields[3],
        "b": fields[4],
        "model": fields[5],
        "params": params,
    }


def group_key(device):
    """Fingers merge when everything but orientation and junction sizes agrees."""
    fixed = tuple((k, v) for k, v in device["params"].items() if k not in JUNCTION and k != "m")
    return (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])), fixed)


def merged_line(fingers):
    """One instance for a group of fingers, areas averaged per net."""
    first = fingers[0]
    if len(fingers) == 1:
        return first["line"]
    sums = {}
    for finger in fingers:
        flipped = finger["d"] != first["d"]
        for key, side in JUNCTION.items():
            if flipped:
                side = "s" if side == "d" else "d"
            target = key[0] + side  # ad, as, pd, ps seen from the first finger
            sums[target] = sums.get(target, 0.0) + number(finger["params"][key])
    params = OrderedDict(first["params"])
    for key in JUNCTION:
        params[key] = "%.6g" % (sums[key] / len(fingers))
    params["m"] = str(len(fingers))
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {text}"


def merge(lines):
    """The netlist's lines with parallel fingers merged, and the device counts before and after."""
    groups = {}
    slots = []
    before = after = 0
    for index, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError(f"line {index}: continuation lines are not read")
        device = parse_device(line, index) if line[:1] in "Xx" else None
        if device is None:
            slots.append(line)
            if line.lower().startswith(".ends"):
                groups = {}  # fingers merge only within one subcircuit
            continue
        before += 1
        device["line"] = line
        key = group_key(device) if device["d"] != device["s"] else None
        if key is None or key not in groups:
            fingers = [device]
            slots.append(fingers)
            after += 1
            if key is not None:
                groups[key] = fingers
        else:
            groups[key].append(device)
    out = [slot if isinstance(slot, str) else merged_line(slot) for slot in slots]
    return out, before, after


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        out, before, after = merge(lines)
        if after == before:
            raise NetlistError(f"{source}: no parallel fingers found")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = [
        f"* generated by scripts/merge_fingers.py from {source}: {before} devices, {after} after merging fingers",
    ]
    with open(target, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    print(f"merge_fingers: {target}: {before} devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
