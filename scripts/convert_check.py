#!/usr/bin/env python3
"""Convert bench: logic counts and propagator pulses against the waveforms"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hoot_measure import (MeasureError, bit_at, bus_at, count_between, crossings, read_vcd,
                          read_wrdata, sampled_crossings, value_at, worst)

SKIPPED_SAMPLES = 2
WIDTH_TOLERANCE = 1e-9
READ_DELAY = 1e-9
LAUNCH_EDGE = 2


def ring1_periods(r1_edges, time, tin2, threshold):
    """Ends of ring-1 periods with D1 and DB1, as the logic should see them.

    r1_edges are the time points at which the logic sees each rise of r1, where it also
    reads tin2. A tin2 fall in the same time step as an r1 rise is seen before it,
    because d_cosim applies every input of one time point before the logic evaluates.
    """
    periods = []
    count = high_count = 0
    seen_high = False
    for edge in r1_edges:
        count += 1
        high = value_at(time, tin2, edge) > threshold
        if high:
            high_count += 1
            seen_high = True
        elif seen_high:
            periods.append((edge, count, high_count))
            count = high_count = 0
            seen_high = False
    return periods


def ring2_periods(r2_edges, toggles):
    """Ends of ring-2 periods with D2: the second r2 edge after each tin_b rise.

    Both lists hold the time points at which the logic sees each change, so an r2 rise
    in the same time step as the tin_b rise is the first edge after it.
    """
    ends = []
    for toggle in toggles:
        later = [edge for edge in r2_edges if edge >= toggle]
        if len(later) >= 2:
            ends.append(later[1])
    ends = sorted(set(ends))
    periods = []
    for previous, end in zip(ends, ends[1:]):
        periods.append((end, count_between(r2_edges, previous, end)))
    return periods


def last_before(periods, when):
    chosen = None
    for period in periods:
        if period[0] < when:
            chosen = period
    return chosen


def tin2_width_errors(time, waves, threshold, db1_of_pulse):
    """Measured tin2 widths against (DB1 + q1) / F_F1 for each pulse.

    The residue q1 is ring 1's phase when tin2 falls, because the logic ends the ring-1
    period on the fall of tin2, not of tin_b. A pulse that does not start on the second
    r1 edge after tin_b falls is wrong by any width.
    """
    r1_edges = crossings(time, waves["v(r1)"], threshold, True)
    r1_seen = sampled_crossings(time, waves["v(r1)"], threshold, True)
    tin2_seen = sampled_crossings(time, waves["v(tin2)"], threshold, False)
    tin_b_rise = crossings(time, waves["v(tin_b)"], threshold, True)
    tin2_rise = crossings(time, waves["v(tin2)"], threshold, True)
    tin2_fall = crossings(time, waves["v(tin2)"], threshold, False)
    tin_b_fall = crossings(time, waves["v(tin_b)"], threshold, False)
    errors = []
    for start in tin2_rise:
        index = next((index for index, fall in enumerate(tin2_fall) if fall > start), None)
        end = next((rise for rise in tin_b_rise if rise > start), None)
        if index is None or end is None:
            continue
        stop, stop_seen = tin2_fall[index], tin2_seen[index]
        # the logic counts an r1 rise into DB1 only if it sees it before the fall of tin2
        inside = [edge for edge, seen in zip(r1_edges, r1_seen)
                  if start - WIDTH_TOLERANCE <= edge and seen < stop_seen]
        if len(inside) < 2:
            continue
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        residue = (stop - inside[-1]) / period
        db1 = db1_of_pulse(end)
        if db1 is None:
            continue
        error = abs((stop - start) - (db1 + residue) * period)
        released = [fall for fall in tin_b_fall if fall < start]
        if released and count_between(r1_edges, released[-1], start) != LAUNCH_EDGE:
            error = float("inf")
        errors.append((end, error))
    return errors


def check(waves, logic, vdd):
    time = waves["time"]
    threshold = vdd / 2
    r1_edges = crossings(time, waves["v(r1)"], threshold, True)
    r2_edges = crossings(time, waves["v(r2)"], threshold, True)
    tin_b_rise = crossings(time, waves["v(tin_b)"], threshold, True)
    loads = crossings(time, waves["v(ck_b)"], threshold, False)
    if len(r1_edges) < 10 or len(r2_edges) < 10:
        raise MeasureError("a ring did not run")
    if len(loads) <= SKIPPED_SAMPLES:
        raise MeasureError("too few ck_b loads")

    # the logic's view of the order of edges in different signals
    r1_seen = sampled_crossings(time, waves["v(r1)"], threshold, True)
    r2_seen = sampled_crossings(time, waves["v(r2)"], threshold, True)
    tin_b_seen = sampled_crossings(time, waves["v(tin_b)"], threshold, True)
    ring1 = ring1_periods(r1_seen, time, waves["v(tin2)"], threshold)
    ring2 = ring2_periods(r2_seen, tin_b_seen)
    # Ring 1 writes one r1 edge after its period ends, because tin2 is sampled once first
    ring1_writes = [next((edge for edge in r1_edges if edge > period[0]), period[0]) for period in ring1]
    writes = sorted(ring1_writes + [period[0] for period in ring2])

    def logic_after(name, when):
        return bus_at(logic, name, 5, when + READ_DELAY)

    def db1_loaded_for(end):
        load = next((load for load in loads if load > end), None)
        return None if load is None else logic_after("db1", load)

    width_errors = tin2_width_errors(time, waves, threshold, db1_loaded_for)

    bad = 0
    samples = 0
    margins = []
    for load in loads[SKIPPED_SAMPLES:]:
        samples += 1
        one = last_before(ring1, load)
        two = last_before(ring2, load)
        faults = []
        if one is None or two is None:
            faults.append("no period end")
        else:
            if logic_after("d1", load) != one[1]:
                faults.append(f"d1 {logic_after('d1', load)} != {one[1]}")
            if logic_after("db1", load) != one[2]:
                faults.append(f"db1 {logic_after('db1', load)} != {one[2]}")
            if logic_after("d2", load) != two[1]:
                faults.append(f"d2 {logic_after('d2', load)} != {two[1]}")
        if "ovr" not in logic:
            raise MeasureError("signal ovr missing")
        ovr = bit_at(logic["ovr"], load + READ_DELAY)
        if ovr != 0:
            faults.append(f"ovr {ovr}")
        pulse = [error for end, error in width_errors if load - 500e-9 < end < load]
        if pulse and pulse[-1] > WIDTH_TOLERANCE:
            faults.append(f"tin2 width off by {pulse[-1] * 1e9:.2f} ns")
        if not pulse:
            faults.append("no tin2 pulse")
        before = [write for write in writes if write < load]
        after = [write for write in writes if write > load]
        if before:
            margins.append(load - before[-1])
        if after:
            margins.append(after[0] - load)
        if faults:
            bad += 1
            print(f"sample at {load * 1e9:.1f} ns: " + ", ".join(faults))
    return {
        "bad_samples": bad,
        "checked_samples": samples,
        "write_margin_ns": worst(margins, largest=False) * 1e9,
        "tin2_width_error_ns": worst([min(error, 1.0) for _, error in width_errors]) * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    waves = read_wrdata(os.path.join(folder, "convert.dat"))
    logic = read_vcd(os.path.join(folder, "convert.vcd"))
    for name, value in check(waves, logic, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"convert_check: {error}", file=sys.stderr)
        sys.exit(1)
