#!/usr/bin/env python3
"""Start-up bench: start time, one-edge check, settling and power-down current"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hoot_measure import MeasureError, crossings, read_wrdata, value_at, worst

RING_NODES = ("v(xcore.xrings.xring1_n16)", "v(xcore.xrings.xring2_n16)")
TAPS = ("v(r1)", "v(r2)")
LATE_WINDOW = 300e-9
MIN_LATE_PERIODS = 4
SETTLE_TOLERANCE = 1e-3
SLOW_PERIODS = 4
MIN_SLOW_PERIODS = 2
DROPS = 4
READ_DELAY = 1e-6
READ_WINDOW = 100e-9


def enable_rise(waves, vdd):
    """Time of the first rise of en."""
    rises = crossings(waves["time"], waves["v(en)"], vdd / 2, True)
    if not rises:
        raise MeasureError("en never rose")
    return rises[0]


def full_swing(time, tap, vdd, start):
    """The later of the second rise above 90% and the first fall below 10% after start."""
    rises = [edge for edge in crossings(time, tap, 0.9 * vdd, True) if edge > start]
    falls = [edge for edge in crossings(time, tap, 0.1 * vdd, False) if edge > start]
    if len(rises) < 2 or not falls:
        raise MeasureError("a ring never reached a full-swing cycle")
    return max(rises[1], falls[0])


def ring_edges(waves, node, vdd, start):
    """Rising mid-rail crossings of a ring node after start."""
    return [edge for edge in crossings(waves["time"], waves[node], vdd / 2, True) if edge > start]


def final_period(edges, window):
    """Mean period over the whole periods of the last window."""
    late = [edge for edge in edges if edge >= edges[-1] - window]
    if len(late) < MIN_LATE_PERIODS + 1:
        raise MeasureError(f"only {len(late) - 1} periods in the late window")
    return (late[-1] - late[0]) / (len(late) - 1)


def late_drift(edges, window, final):
    """Relative shortening of the period from the first to the second half of the late window.

    Well above the 0.1% tolerance it means that the run ended before the ring settled, and
    the settling time is then only a lower bound.
    """
    late = [edge for edge in edges if edge >= edges[-1] - window]
    half = len(late) // 2
    first = (late[half] - late[0]) / half
    second = (late[-1] - late[half]) / (len(late) - 1 - half)
    return (first - second) / final


def settled_time(edges, final, tolerance):
    """Start of the first period from which every later period is within tolerance of final.

    A ring still drifting at the end gives its last edge, the end of the measured run.
    """
    settled = edges[0]
    for start, stop in zip(edges, edges[1:]):
        if abs((stop - start) - final) > tolerance * final:
            settled = stop
    return settled


def last_frequency(edges, start, stop):
    """Frequency over the last whole periods between start and stop."""
    inside = [edge for edge in edges if start <= edge <= stop][-SLOW_PERIODS - 1:]
    if len(inside) < MIN_SLOW_PERIODS + 1:
        raise MeasureError(f"only {max(len(inside) - 1, 0)} periods between {start:g} and {stop:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean_current(time, current, start, stop):
    """Mean of a branch current over the whole time steps between start and stop.

    The currents of stiff nodes can ring from step to step once the time steps grow (trap
    left tens of microamperes on one sample), so a single sample is not trusted. The
    trapezoid sum over whole steps is the charge that the integrator moved.
    """
    inside = [index for index, when in enumerate(time) if start <= when <= stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two time points between {start:g} and {stop:g} s")
    charge = sum((time[index + 1] - time[index]) * (current[index] + current[index + 1]) / 2
                 for index in inside[:-1])
    return charge / (time[inside[-1]] - time[inside[0]])


def drop_phase(time, node, vdd, restart, drop):
    """Ring phase at a drop, in periods since the node last rose through mid-rail.

    The period is twice the last half-period before the drop, because a ring that has
    just restarted may have risen only once.
    """
    rises = [edge for edge in crossings(time, node, vdd / 2, True) if restart < edge < drop]
    falls = [edge for edge in crossings(time, node, vdd / 2, False) if restart < edge < drop]
    edges = sorted(rises + falls)
    if not rises or len(edges) < 2:
        raise MeasureError("ring 1 was not running at a drop of en")
    return (drop - rises[-1]) / (2 * (edges[-1] - edges[-2]))


def check_fast(waves, vdd):
    """Fast ramp: start time, final frequencies and settling, all from the rise of en."""
    time = waves["time"]
    enable = enable_rise(waves, vdd)
    figures = {"start_ns": (max(full_swing(time, waves[tap], vdd, enable) for tap in TAPS) - enable) * 1e9}
    for ring, node in enumerate(RING_NODES, start=1):
        edges = ring_edges(waves, node, vdd, enable)
        if len(edges) < MIN_LATE_PERIODS + 1:
            raise MeasureError(f"ring {ring} did not run")
        final = final_period(edges, LATE_WINDOW)
        figures[f"start_fast_f{ring}_mhz"] = 1e-6 / final
        figures[f"settle{ring}_ns"] = (settled_time(edges, final, SETTLE_TOLERANCE) - enable) * 1e9
        figures[f"drift{ring}_pct"] = late_drift(edges, LATE_WINDOW, final) * 100
    return figures


def check_slow(waves, vdd):
    """Slow ramp: start time and frequencies up to the first drop, then the power-down drops."""
    time = waves["time"]
    enable = enable_rise(waves, vdd)
    drops = [edge for edge in crossings(time, waves["v(en)"], vdd / 2, False) if edge > enable]
    if len(drops) < DROPS:
        raise MeasureError(f"{len(drops)} drops of en, expected {DROPS}")
    swing = max(full_swing(time, waves[tap], vdd, enable) for tap in TAPS)
    figures = {"start_slow_ns": (swing - enable) * 1e9}
    for ring, node in enumerate(RING_NODES, start=1):
        edges = ring_edges(waves, node, vdd, enable)
        figures[f"start_slow_f{ring}_mhz"] = last_frequency(edges, swing, drops[0]) * 1e-6

    enables = crossings(time, waves["v(en)"], vdd / 2, True)
    currents = []
    for number, drop in enumerate(drops[:DROPS], start=1):
        if drop + READ_DELAY > time[-1]:
            raise MeasureError(f"the run ends before the current read after drop {number}")
        if any(drop < edge <= drop + READ_DELAY for edge in enables):
            raise MeasureError(f"en rose again before the current read after drop {number}")
        current = -mean_current(time, waves["i(vsup)"], drop + READ_DELAY - READ_WINDOW, drop + READ_DELAY) * 1e6
        restart = max(edge for edge in enables if edge < drop)
        figures[f"pd{number}_phase"] = drop_phase(time, waves[RING_NODES[0]], vdd, restart, drop)
        figures[f"pd{number}_current_ua"] = current
        currents.append(current)
    figures["pd1_n16_v"] = value_at(time, waves[RING_NODES[0]], drops[0])
    figures["pd_current_ua"] = worst(currents)
    return figures


def check(fast, slow, vdd):
    figures = check_fast(fast, vdd)
    figures.update(check_slow(slow, vdd))
    # the one-edge rows take the faster of the two ramps
    for ring in (1, 2):
        figures[f"start_f{ring}_mhz"] = max(figures[f"start_fast_f{ring}_mhz"], figures[f"start_slow_f{ring}_mhz"])
    return figures


def check_restart(waves, vdd):
    """Short bench: a start from en, a drop of en, and a restart.

    Each start gives its frequency over the last whole periods before the next drop or
    the end of the run; the one-edge rows take the faster of the two starts.
    """
    time = waves["time"]
    enables = crossings(time, waves["v(en)"], vdd / 2, True)
    drops = crossings(time, waves["v(en)"], vdd / 2, False)
    if len(enables) != 2 or len(drops) != 1 or not enables[0] < drops[0] < enables[1]:
        raise MeasureError(f"expected en to rise, drop and rise again, got {len(enables)} rises "
                           f"and {len(drops)} drops")
    figures = {}
    frequencies = {1: [], 2: []}
    for label, enable, stop in (("start", enables[0], drops[0]), ("restart", enables[1], time[-1])):
        swing = max(full_swing(time, waves[tap], vdd, enable) for tap in TAPS)
        if swing > stop:
            raise MeasureError(f"the rings reached full swing only after the {label} window")
        figures[f"{label}_ns"] = (swing - enable) * 1e9
        for ring, node in enumerate(RING_NODES, start=1):
            frequency = last_frequency(ring_edges(waves, node, vdd, enable), swing, stop) * 1e-6
            figures[f"{label}_f{ring}_mhz"] = frequency
            frequencies[ring].append(frequency)
    figures["drop_n16_v"] = value_at(time, waves[RING_NODES[0]], drops[0])
    for ring in (1, 2):
        figures[f"start_f{ring}_mhz"] = max(frequencies[ring])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["restart"]:
        print("startup_check: reading the start, drop and restart")
        waves = read_wrdata(os.path.join(folder, "start_en.dat"))
        for name, value in check_restart(waves, vdd).items():
            print(f"{name} = {value:.6g}")
        return
    if sys.argv[1:]:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}")
    print("startup_check: reading the fast and slow ramps")
    fast = read_wrdata(os.path.join(folder, "startup_fast.dat"))
    slow = read_wrdata(os.path.join(folder, "startup_slow.dat"))
    for name, value in check(fast, slow, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"startup_check: {error}", file=sys.stderr)
        sys.exit(1)
