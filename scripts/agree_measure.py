"""Measurements of the agree bench"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hoot_measure import MeasureError, bus_at, crossings

SETTLE = 1.05e-6
GUARD = 150e-9
MIN_EDGES = 5
SKIPPED_SAMPLES = 2
READ_DELAY = 1e-9
LAUNCH_EDGE = 2
SAMPLE_TOLERANCE = 5e-9
PHASE_TOLERANCE = 2e-9
PARAMETERS = ("f_slow1", "f_fast1", "f_slow2", "f_fast2", "drive_delay1", "drive_delay2",
              "buf_delay_tin", "buf_delay_ck", "qnp_rise_delay", "qnp_fall_delay")


class AgreeError(MeasureError):
    pass


def edges_of(waves, name, vdd, rising=True):
    if name not in waves:
        raise AgreeError(f"signal {name} missing")
    return crossings(waves["time"], waves[name], vdd / 2, rising)


def only(edges, what):
    if len(edges) != 1:
        raise AgreeError(f"{len(edges)} edges of {what}, expected exactly one")
    return edges[0]


def frequency(edges, start, stop, what):
    """Frequency from a least-squares line through the rising edges in (start, stop)."""
    inside = [edge for edge in edges if start < edge < stop]
    if len(inside) < MIN_EDGES:
        raise AgreeError(f"{len(inside)} edges of {what} in its window, expected {MIN_EDGES} or more")
    count = len(inside)
    middle = (count - 1) / 2
    mean = sum(inside) / count
    slope = (sum((index - middle) * (edge - mean) for index, edge in enumerate(inside))
             / sum((index - middle) ** 2 for index in range(count)))
    if slope <= 0:
        raise AgreeError(f"edges of {what} out of order")
    return 1 / slope


def last_before(edges, when, what):
    before = [edge for edge in edges if edge <= when]
    if not before:
        raise AgreeError(f"no edge of {what} before {when:g} s")
    return before[-1]


def first_after(edges, when, what):
    after = [edge for edge in edges if edge > when]
    if not after:
        raise AgreeError(f"no edge of {what} after {when:g} s")
    return after[0]


def short_parameters(waves, vdd):
    """Ring frequencies and path delays from the short run, in SI units.

    The input is high from the start and falls once, then rises once, and the clock
    makes one pulse. Ring 1 is slow and ring 2 fast until the input falls, and ring 2
    turns slow when tin2 rises two ring-1 edges later. Each window starts after the
    bias lines have settled, SETTLE from the start and GUARD after a change of state.
    """
    signal = {name: (edges_of(waves, f"v({name})", vdd, True), edges_of(waves, f"v({name})", vdd, False))
              for name in ("tin", "tin_b", "ck", "ck_b", "tin2", "xcore.fast1", "xcore.fast2")}
    tin_rise, tin_fall = (only(edges, f"tin {kind}") for edges, kind in zip(signal["tin"], ("rise", "fall")))
    tin_b_rise, tin_b_fall = (only(edges, f"tin_b {kind}") for edges, kind in zip(signal["tin_b"], ("rise", "fall")))
    ck_rise, ck_fall = (only(edges, f"ck {kind}") for edges, kind in zip(signal["ck"], ("rise", "fall")))
    ck_b_rise, ck_b_fall = (only(edges, f"ck_b {kind}") for edges, kind in zip(signal["ck_b"], ("rise", "fall")))
    tin2_rise, tin2_fall = (only(edges, f"tin2 {kind}") for edges, kind in zip(signal["tin2"], ("rise", "fall")))
    if not tin_fall < tin_b_fall < tin2_rise < tin_rise < tin_b_rise < tin2_fall:
        raise AgreeError("edges of tin, tin_b and tin2 out of order")
    r1 = edges_of(waves, "v(r1)", vdd)
    r2 = edges_of(waves, "v(r2)", vdd)

    # find the fast lines' edges
    fast1_fall = first_after(signal["xcore.fast1"][1], tin_b_rise, "fast1 fall")
    fast1_rise = first_after(signal["xcore.fast1"][0], tin_b_fall, "fast1 rise")
    fast2_fall = first_after(signal["xcore.fast2"][1], tin2_rise, "fast2 fall")
    fast2_rise = first_after(signal["xcore.fast2"][0], tin2_fall, "fast2 rise")
    launch = last_before(r1, tin2_rise, "r1")

    # average both edges of each delay
    parameters = {
        "f_slow1": frequency(r1, SETTLE, tin_b_fall, "r1, slow"),
        "f_fast2": frequency(r2, SETTLE, tin_b_fall, "r2, fast"),
        "f_fast1": frequency(r1, tin_b_fall + GUARD, tin_b_rise, "r1, fast"),
        "f_slow2": frequency(r2, tin2_rise + GUARD, tin_b_rise, "r2, slow"),
        "buf_delay_tin": ((tin_b_rise - tin_rise) + (tin_b_fall - tin_fall)) / 2,
        "buf_delay_ck": ((ck_b_rise - ck_rise) + (ck_b_fall - ck_fall)) / 2,
        "drive_delay1": ((fast1_fall - tin_b_rise) + (fast1_rise - tin_b_fall)) / 2,
        "drive_delay2": ((fast2_fall - tin2_rise) + (fast2_rise - tin2_fall)) / 2,
        "qnp_rise_delay": tin2_rise - launch,
        "qnp_fall_delay": tin2_fall - tin_b_rise,
        "drive_skew1": (fast1_rise - tin_b_fall) - (fast1_fall - tin_b_rise),
        "drive_skew2": (fast2_rise - tin2_fall) - (fast2_fall - tin2_rise),
    }
    for name, value in parameters.items():
        if not math.isfinite(value) or (name != "drive_skew1" and name != "drive_skew2" and value <= 0):
            raise AgreeError(f"{name} = {value:g} from the short run")
    return parameters


def parameter_figures(parameters):
    """Printed figures of the short run: frequencies in MHz and delays in ns."""
    figures = {}
    for name, value in parameters.items():
        if name.startswith("f_"):
            figures[f"{name}_mhz"] = value / 1e6
        elif name != "aperture":
            figures[f"{name}_ns"] = value * 1e9
    return figures


def phase_at(edges, when, what):
    """Cycles since the last rise before when, over the full period before that rise.

    The period before the last rise is used rather than the one around when, because
    a ring changes state shortly after tin_b rises, and the period around when would
    mix both states.
    """
    before = [edge for edge in edges if edge <= when]
    if len(before) < 2:
        raise AgreeError(f"fewer than two rises of {what} before {when:g} s")
    period = before[-1] - before[-2]
    return ((when - before[-1]) / period) % 1.0


def ring_phases(waves, vdd):
    """Both rings' phases at every rise of tin_b, as (time, phase1, phase2)."""
    r1 = edges_of(waves, "v(r1)", vdd)
    r2 = edges_of(waves, "v(r2)", vdd)
    rises = edges_of(waves, "v(tin_b)", vdd)
    if not rises:
        raise AgreeError("tin_b never rose")
    return [(rise, phase_at(r1, rise, "r1"), phase_at(r2, rise, "r2")) for rise in rises]


def launches(waves, vdd):
    """For each fall of tin_b: its time, the gap to the next r1 rise, and the launch edge.

    The launch edge is the number of r1 rises from the fall of tin_b up to the rise of
    tin2 that follows it (2 on time, 3 one edge late).
    """
    r1 = edges_of(waves, "v(r1)", vdd)
    tin_b_rises = edges_of(waves, "v(tin_b)", vdd)
    tin2_rises = edges_of(waves, "v(tin2)", vdd)
    found = []
    for fall in edges_of(waves, "v(tin_b)", vdd, False):
        following = [rise for rise in tin_b_rises if rise > fall]
        end = following[0] if following else waves["time"][-1]
        starts = [rise for rise in tin2_rises if fall < rise < end]
        if not starts:
            raise AgreeError(f"no rise of tin2 after tin_b fell at {fall:g} s")
        gap = first_after(r1, fall, "r1") - fall
        edge = sum(1 for rise in r1 if fall < rise <= starts[0])
        if edge not in (LAUNCH_EDGE, LAUNCH_EDGE + 1):
            raise AgreeError(f"tin2 rose on r1 rise {edge} after tin_b fell at {fall:g} s")
        found.append((fall, gap, edge))
    if not found:
        raise AgreeError("tin_b never fell")
    return found


def aperture(found):
    """The propagator's aperture: the largest gap of a late launch, 0 without one."""
    late = [gap for _, gap, edge in found if edge != LAUNCH_EDGE]
    on_time = [gap for _, gap, edge in found if edge == LAUNCH_EDGE]
    if not on_time:
        raise AgreeError("no launch on time")
    return {
        "aperture": max(late) if late else 0.0,
        "late_launches": len(late),
        "on_time_gap_min": min(on_time),
    }


def transistor_samples(waves, logic, vdd):
    """D1, D2 and DB1 just after each load on a fall of ck_b, as (time, d1, d2, db1)."""
    samples = []
    for load in edges_of(waves, "v(ck_b)", vdd, False):
        counts = [bus_at(logic, name, 5, load + READ_DELAY) for name in ("d1", "d2", "db1")]
        if None in counts:
            raise AgreeError(f"unknown count at the load at {load:g} s")
        samples.append((load, *counts))
    if len(samples) <= SKIPPED_SAMPLES:
        raise AgreeError("too few loads of ck_b")
    return samples


def split_ramp(text, parts, start, period, warmup, tail):
    """Cut a ramp table into parts that each begin with its preamble and warm-up periods.

    The points before start are the preamble, and period k holds the points from
    start + k period on. Each part keeps the warm-up periods where they are and moves its
    share of the ramp periods back to follow them. Returns each part's table and stop
    time, tail after the start of the period that would follow its last.
    """
    preamble, periods = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            time, level = float(fields[0]), float(fields[1])
        except ValueError:
            raise AgreeError(f"ramp table line {number}: unparsed") from None
        if time < start:
            preamble.append((time, level))
        else:
            periods.setdefault(math.floor((time - start) / period + 1e-6), []).append((time, level))
    count = len(periods)
    if sorted(periods) != list(range(count)) or count <= warmup:
        raise AgreeError("the ramp table's periods do not follow each other from the first")
    if (count - warmup) % parts:
        raise AgreeError(f"{count - warmup} ramp periods do not split into {parts} equal parts")
    size = (count - warmup) // parts
    tables = []
    for part in range(parts):
        points = list(preamble)
        for index in range(warmup):
            points += periods[index]
        shift = part * size * period
        for index in range(warmup + part * size, warmup + (part + 1) * size):
            points += [(time - shift, level) for time, level in periods[index]]
        body = "".join(f"{time:.12e} {level:g}\n" for time, level in points)
        header = f"# part {part + 1} of {parts} of the ramp, from the agree bench\n"
        tables.append((header + body, start + (warmup + size) * period + tail))
    return tables


def write_parameters(path, parameters, seed):
    with open(path, "w") as handle:
        handle.write("# model parameters from the agree bench's transistor runs (SI units)\n")
        for name in PARAMETERS + ("aperture",):
            if name not in parameters:
                raise AgreeError(f"parameter {name} missing")
            handle.write(f"{name} {parameters[name]:.9e}\n")
        handle.write(f"jitter 0\nseed {seed}\n")


def write_phases(path, phases):
    with open(path, "w") as handle:
        for time, phase1, phase2 in phases:
            handle.write(f"{time:.12e} {phase1:.9f} {phase2:.9f}\n")


def read_model(path):
    """The model's phase and sample lines, and its own count of late launches.

    The model also writes its mode, its parameters and its end time, which are only
    checked for form. A phase printed as 1.000000 is taken as 0.
    """
    phases, samples, late = [], [], None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            kind, count = fields[0], len(fields)
            try:
                if kind == "phase" and count == 5:
                    phase1, phase2 = float(fields[3]), float(fields[4])
                    if not (0 <= phase1 <= 1 and 0 <= phase2 <= 1):
                        raise AgreeError(f"{path}:{number}: a phase outside [0, 1]")
                    phases.append((int(fields[1]), float(fields[2]), phase1 % 1.0, phase2 % 1.0))
                    continue
                if kind == "sample" and count == 6:
                    samples.append((float(fields[1]), *(int(field) for field in fields[2:])))
                    continue
                if kind == "late_launches" and count == 2:
                    late = int(fields[1])
                    continue
                if (kind == "parameter" and count == 3) or (kind == "end" and count == 2):
                    float(fields[-1])
                    continue
                if kind == "mode" and fields[1:] == ["ramp"]:
                    continue
            except ValueError:
                pass
            raise AgreeError(f"{path}:{number}: unparsed line")
    if not phases or not samples:
        raise AgreeError(f"{path}: no phase or no sample lines")
    return {"phases": phases, "samples": samples, "late_launches": late}


def circular(first, second):
    difference = (first - second) % 1.0
    return min(difference, 1.0 - difference)


def compare(samples, phases, model):
    """Largest count and phase differences between the model and the transistors."""
    model_phases = model["phases"]
    if len(model_phases) != len(phases):
        raise AgreeError(f"the model saw {len(model_phases)} rises of tin_b, the transistors {len(phases)}")
    ring1_errors, ring2_errors = [], []
    for index, ((time, phase1, phase2), (_, model_time, model1, model2)) in enumerate(zip(phases, model_phases)):
        if abs(model_time - time) > PHASE_TOLERANCE:
            raise AgreeError(f"rise {index + 1} of tin_b at {model_time:g} s in the model, {time:g} s on transistors")
        if index > 0:
            ring1_errors.append(circular(model1, phase1))
            ring2_errors.append(circular(model2, phase2))
    if not ring1_errors:
        raise AgreeError("fewer than two rises of tin_b")

    count_errors, db1_errors = [], []
    for time, d1, d2, db1 in samples[SKIPPED_SAMPLES:]:
        match = [sample for sample in model["samples"] if abs(sample[0] - time) < SAMPLE_TOLERANCE]
        if len(match) != 1:
            raise AgreeError(f"{len(match)} model samples at the load at {time:g} s")
        _, model_d1, model_d2, model_db1, _ = match[0]
        count_errors.append(max(abs(model_d1 - d1), abs(model_d2 - d2)))
        db1_errors.append(abs(model_db1 - db1))
    return {
        "count_error": max(count_errors),
        "db1_error": max(db1_errors),
        "compared_samples": len(count_errors),
        "phase_error_cycles": max(ring1_errors + ring2_errors),
        "phase_error1_cycles": max(ring1_errors),
        "phase_error2_cycles": max(ring2_errors),
    }
