#!/usr/bin/env python3
"""Tester bench: shifted-out counts against frequency times window"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hoot_measure import MeasureError, crossings, read_wrdata, value_at, worst

HOLD_PERIODS = 16
COUNT_BITS = 14
FIRST_BIT_EDGE = 3
SETTLE = 600e-9
NAMES = ["n_s1", "n_f1", "n_s2", "n_f2"]


def shifted_counts(time, sclk, sdo, threshold):
    """The four counts, MSB first, each bit read at the sclk fall after its rising edge."""
    rises = crossings(time, sclk, threshold, True)
    falls = crossings(time, sclk, threshold, False)
    total = COUNT_BITS * len(NAMES)
    if len(rises) < FIRST_BIT_EDGE + total - 1:
        raise MeasureError(f"{len(rises)} sclk edges, too few to shift out {total} bits")
    bits = []
    for rise in rises[FIRST_BIT_EDGE - 1:FIRST_BIT_EDGE - 1 + total]:
        fall = next((fall for fall in falls if fall > rise), None)
        if fall is None:
            raise MeasureError("sclk ends high")
        bits.append(1 if value_at(time, sdo, fall) > threshold else 0)
    counts = []
    for index in range(len(NAMES)):
        word = bits[index * COUNT_BITS:(index + 1) * COUNT_BITS]
        counts.append(int("".join(str(bit) for bit in word), 2))
    return counts


def frequency(edges, start, stop):
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three edges between {start:g} and {stop:g}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def state_windows(time, force, threshold, hold):
    """Slow and fast stretches of one ring from its force line, settling time left out."""
    rise = crossings(time, force, threshold, True)
    fall = crossings(time, force, threshold, False)
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise MeasureError(f"force line did not go slow then fast once ({len(rise)} rises, {len(fall)} falls)")
    slow = (rise[0] + SETTLE, fall[0])
    fast = (fall[0] + SETTLE, fall[0] + hold)
    return slow, fast


def check(waves, vdd):
    time = waves["time"]
    threshold = vdd / 2
    clock = crossings(time, waves["v(ck_b)"], threshold, True)
    if len(clock) < 3:
        raise MeasureError("ck_b did not run")
    window = HOLD_PERIODS * (clock[-1] - clock[0]) / (len(clock) - 1)
    counts = shifted_counts(time, waves["v(sclk)"], waves["v(sdo)"], threshold)
    expected = []
    for ring in ("1", "2"):
        edges = crossings(time, waves[f"v(r{ring})"], threshold, True)
        slow, fast = state_windows(time, waves[f"v(force{ring})"], threshold, window)
        expected.append(frequency(edges, *slow) * window)
        expected.append(frequency(edges, *fast) * window)
    figures = {}
    for name, count, target in zip(NAMES, counts, expected):
        figures[name] = count
        figures[f"{name}_expected"] = target
    figures["count_error"] = worst(abs(count - target) for count, target in zip(counts, expected))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    waves = read_wrdata(os.path.join(folder, "tester.dat"))
    for name, value in check(waves, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"tester_check: {error}", file=sys.stderr)
        sys.exit(1)
