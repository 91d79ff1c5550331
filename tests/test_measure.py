"""Tests of the waveform measurements"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convert_check
import tester_check
from hoot_measure import (MeasureError, bus_at, count_between, crossings, read_vcd,
                          read_wrdata, sampled_crossings, value_at, worst)

VDD = 1.2
EDGE = 100e-12


def square(period, start, stop, phase=0.0, duty=0.5):
    """Breakpoints of a square wave with 100 ps edges."""
    points = [(0.0, 0.0)]
    rise = start + phase
    while rise < stop:
        fall = rise + duty * period
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        rise += period
    return points


def pulses(intervals):
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def sample(points, times):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return [value_at(xs, ys, t) if t <= xs[-1] else ys[-1] for t in times]


def waves_from(signals, stop):
    times = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if t <= stop})
    return {"time": times, **{name: sample(points, times) for name, points in signals.items()}}


def write_vcd(path, signals):
    """A VCD of scalar signals given as {name: [(time_s, bit)]} with a 1 ps timescale."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1ps $end", "$scope module top $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$upscope $end", "$enddefinitions $end"]
    events = sorted((round(time * 1e12), name, bit) for name, changes in signals.items() for time, bit in changes)
    now = None
    for stamp, name, bit in events:
        if stamp != now:
            lines.append(f"#{stamp}")
            now = stamp
        lines.append(f"{bit}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


# edge finding

def test_crossings_count_and_direction():
    points = square(50e-9, 10e-9, 1e-6)
    waves = waves_from({"v": points}, 1e-6)
    rises = crossings(waves["time"], waves["v"], VDD / 2, True)
    falls = crossings(waves["time"], waves["v"], VDD / 2, False)
    print(f"{len(rises)} rising and {len(falls)} falling edges")
    assert len(rises) == 20
    assert rises[0] == pytest.approx(10e-9 + EDGE / 2, abs=1e-15)
    assert falls[0] == pytest.approx(35e-9 + EDGE / 2, abs=1e-15)
    assert (rises[-1] - rises[0]) / (len(rises) - 1) == pytest.approx(50e-9, rel=1e-9)


def test_count_between_is_half_open():
    assert count_between([1.0, 2.0, 3.0], 1.0, 3.0) == 2
    assert count_between([1.0, 2.0, 3.0], 0.0, 0.5) == 0


def test_value_at_outside_fails():
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_worst_both_orders():
    assert worst([1.0, 3.0]) == 3.0
    assert worst([3.0, 1.0]) == 3.0
    assert worst([1.0, 3.0], largest=False) == 1.0
    assert worst([3.0, 1.0], largest=False) == 1.0
    with pytest.raises(MeasureError):
        worst([])


# file readers

def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) v(b)\n 0.0 0.0 1.0\n 1e-9 0.5 0.25\n")
    waves = read_wrdata(path)
    assert waves["v(a)"] == [0.0, 0.5]
    assert waves["v(b)"] == [1.0, 0.25]


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
    path.write_text(" time v(a)\n 0.0 0.0 7.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_vcd_reads_bus(tmp_path):
    path = tmp_path / "l.vcd"
    write_vcd(path, {"d1_0": [(0, 0), (5e-9, 1)], "d1_1": [(0, 1)], "d1_2": [(0, 0)],
                     "d1_3": [(0, 0)], "d1_4": [(0, 1), (5e-9, 0)]})
    changes = read_vcd(path)
    assert bus_at(changes, "d1", 5, 1e-9) == 0b10010
    assert bus_at(changes, "d1", 5, 6e-9) == 0b00011


def test_vcd_garbled_fails(tmp_path):
    path = tmp_path / "g.vcd"
    path.write_text("$timescale 1ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#0\n0!\nbogus\n")
    with pytest.raises(MeasureError):
        read_vcd(path)
    path.write_text("no header at all\n")
    with pytest.raises(MeasureError):
        read_vcd(path)


# convert check on a synthetic converter

T1, T2 = 1 / 29e6, 1 / 23e6
T_CK = 500e-9


def synthetic_converter(widths, launch=1, late_fall=60e-12, late_rise=150e-12):
    """Rings at fixed frequencies, tin_b pulses, and tin2 by the propagator's rule."""
    stop = (len(widths) + 1) * T_CK
    r1 = square(T1, 3e-9, stop)
    r2 = square(T2, 7e-9, stop)
    tin_b = [(k * T_CK + 40e-9, k * T_CK + 40e-9 + width) for k, width in enumerate(widths)]
    r1_edges = [t + EDGE / 2 for t, v in r1[1::4]]
    tin2 = []
    for k, (rise, fall) in enumerate(tin_b):
        later = [edge for edge in r1_edges if edge > fall]
        start = later[launch] + late_rise
        end = tin_b[k + 1][0] if k + 1 < len(tin_b) else stop
        tin2.append((start, end + late_fall))
    ck_b = [(k * T_CK + 40e-9, k * T_CK + 290e-9) for k in range(len(widths))]
    signals = {"v(r1)": r1, "v(r2)": r2, "v(tin_b)": pulses(tin_b), "v(tin2)": pulses(tin2), "v(ck_b)": pulses(ck_b)}
    return waves_from(signals, stop)


def logic_from_waves(waves, spoil=None):
    """The counts that a correct logic would load, as VCD changes, with one value spoilt on request."""
    threshold = VDD / 2
    time = waves["time"]
    r1 = sampled_crossings(time, waves["v(r1)"], threshold, True)
    r2 = sampled_crossings(time, waves["v(r2)"], threshold, True)
    ring1 = convert_check.ring1_periods(r1, time, waves["v(tin2)"], threshold)
    ring2 = convert_check.ring2_periods(r2, sampled_crossings(time, waves["v(tin_b)"], threshold, True))
    loads = crossings(time, waves["v(ck_b)"], threshold, False)
    changes = {f"{name}_{bit}": [(0.0, 0)] for name in ("d1", "d2", "db1") for bit in range(5)}
    changes["ovr"] = [(0.0, 0)]
    for index, load in enumerate(loads):
        one = convert_check.last_before(ring1, load)
        two = convert_check.last_before(ring2, load)
        values = {"d1": one[1] if one else 0, "db1": one[2] if one else 0, "d2": two[1] if two else 0}
        if spoil and spoil[0] == index:
            values[spoil[1]] += 1
        for name, value in values.items():
            for bit in range(5):
                changes[f"{name}_{bit}"].append((load + 1e-12, (value >> bit) & 1))
    return changes


def run_convert(tmp_path, spoil=None, launch=1):
    waves = synthetic_converter([125e-9, 125e-9, 5e-9, 20e-9, 250e-9, 100e-9], launch)
    path = tmp_path / "logic.vcd"
    write_vcd(path, logic_from_waves(waves, spoil))
    return convert_check.check(waves, read_vcd(path), VDD)


def test_convert_clean_run(tmp_path):
    figures = run_convert(tmp_path)
    print(figures)
    assert figures["bad_samples"] == 0
    assert figures["checked_samples"] == 4
    assert figures["tin2_width_error_ns"] < 0.5


def test_convert_counts_hand_checked():
    waves = synthetic_converter([125e-9, 125e-9, 5e-9, 20e-9, 250e-9, 100e-9])
    time = waves["time"]
    r1 = crossings(time, waves["v(r1)"], VDD / 2, True)
    ring1 = convert_check.ring1_periods(r1, time, waves["v(tin2)"], VDD / 2)
    # a 500 ns period holds 14 or 15 edges of 29 MHz, never 29 or 7
    assert all(period[1] in (14, 15) for period in ring1[1:])
    # tin2 lasts about 500 ns - width - 2 ring periods
    assert ring1[3][2] in (13, 12)


@pytest.mark.parametrize("name", ["d1", "d2", "db1"])
def test_convert_catches_a_wrong_count(tmp_path, name):
    assert run_convert(tmp_path, spoil=(3, name))["bad_samples"] == 1


def test_convert_catches_early_propagator(tmp_path):
    figures = run_convert(tmp_path, launch=0)
    assert figures["bad_samples"] == figures["checked_samples"]


def test_convert_catches_late_tin2_rise(tmp_path):
    waves = synthetic_converter([125e-9, 125e-9, 5e-9, 20e-9], late_rise=2e-9)
    path = tmp_path / "logic.vcd"
    write_vcd(path, logic_from_waves(waves))
    figures = convert_check.check(waves, read_vcd(path), VDD)
    assert figures["bad_samples"] == 2
    assert figures["tin2_width_error_ns"] > 1.5


def test_convert_accepts_late_tin2_fall(tmp_path):
    waves = synthetic_converter([125e-9, 125e-9, 5e-9, 20e-9], late_fall=600e-12)
    path = tmp_path / "logic.vcd"
    write_vcd(path, logic_from_waves(waves))
    figures = convert_check.check(waves, read_vcd(path), VDD)
    assert figures["bad_samples"] == 0
    assert figures["tin2_width_error_ns"] < 0.5


def test_sampled_crossings_give_the_next_time_point():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    value = [0.0, 0.2, 1.0, 1.2, 0.1]
    assert sampled_crossings(time, value, 0.6, True) == [2e-9]
    assert sampled_crossings(time, value, 0.6, False) == [4e-9]
    assert crossings(time, value, 0.6, True)[0] == pytest.approx(1.5e-9)


def ring1_tie_waves(tin2_last):
    """Three r1 rises on 100 ps steps; tin2 falls in the step of the third rise or after it."""
    ns = 1e-9
    time = [t * ns for t in (0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1, 4.0, 4.1, 5.0, 5.1, 6.0)]
    r1 = [VDD * v for v in (0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1)]
    tin2 = [VDD] * 10 + [tin2_last, 0.0]
    return time, r1, tin2


@pytest.mark.parametrize("tin2_last, periods", [(0.3 * VDD, [(5.1e-9, 3, 2)]), (VDD, [])])
def test_ring1_reads_tin2_where_the_logic_sees_r1(tin2_last, periods):
    time, r1, tin2 = ring1_tie_waves(tin2_last)
    seen = sampled_crossings(time, r1, VDD / 2, True)
    if tin2_last < VDD / 2:
        # interpolated, the third r1 rise comes 21 ps before the tin2 fall
        assert crossings(time, r1, VDD / 2, True)[-1] < crossings(time, tin2, VDD / 2, False)[0]
    assert convert_check.ring1_periods(seen, time, tin2, VDD / 2) == periods


@pytest.mark.parametrize("toggle, periods", [(2.1e-9, [(7.1e-9, 4)]), (2.15e-9, [(7.1e-9, 3)])])
def test_ring2_counts_an_edge_in_the_toggle_step_as_first(toggle, periods):
    edges = [t * 1e-9 for t in (1.1, 2.1, 3.1, 4.1, 5.1, 6.1, 7.1)]
    assert convert_check.ring2_periods(edges, [toggle, 5.15e-9]) == periods


def test_convert_catches_stuck_ring():
    waves = synthetic_converter([125e-9, 125e-9, 5e-9])
    waves["v(r2)"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError):
        convert_check.check(waves, {}, VDD)


# tester check on synthetic counts

def synthetic_tester(counts, f_slow, f_fast):
    hold = 16 * T_CK
    t_slow = 1e-6
    t_fast = t_slow + 17 * T_CK
    stop = t_fast + 18 * T_CK + 3e-6
    force = pulses([(t_slow, t_fast)])
    r = square(1 / f_slow, t_slow, t_fast) + [p for p in square(1 / f_fast, t_fast, stop)[1:]]
    bits = "".join(format(count, "014b") for count in counts)
    sclk_start = t_fast + 18 * T_CK
    sclk = square(40e-9, sclk_start, stop)
    sdo_value = []
    first_rise = sclk_start + 2 * 40e-9
    for index, bit in enumerate(bits):
        level = VDD if bit == "1" else 0.0
        sdo_value += [(first_rise + index * 40e-9 + 1e-9, level), (first_rise + (index + 1) * 40e-9, level)]
    clock = square(T_CK, 0.5e-6, stop)
    signals = {"v(r1)": r, "v(r2)": r, "v(ck_b)": clock, "v(sclk)": sclk, "v(sdo)": [(0.0, 0.0)] + sdo_value,
               "v(force1)": force, "v(force2)": force}
    return waves_from(signals, stop), hold


def test_tester_exact_counts():
    f_slow, f_fast = 18e6, 29e6
    expected = [round(f_slow * 16 * T_CK), round(f_fast * 16 * T_CK)] * 2
    waves, _ = synthetic_tester(expected, f_slow, f_fast)
    figures = tester_check.check(waves, VDD)
    print(figures)
    assert figures["count_error"] < 0.6
    assert figures["n_s1"] == expected[0] and figures["n_f2"] == expected[3]


def test_tester_catches_off_by_two_and_swap():
    f_slow, f_fast = 18e6, 29e6
    good = [round(f_slow * 16 * T_CK), round(f_fast * 16 * T_CK)] * 2
    waves, _ = synthetic_tester([good[0] + 2] + good[1:], f_slow, f_fast)
    assert tester_check.check(waves, VDD)["count_error"] >= 1.5
    waves, _ = synthetic_tester([good[1], good[0]] + good[2:], f_slow, f_fast)
    assert tester_check.check(waves, VDD)["count_error"] > 50


def test_tester_too_few_sclk_edges():
    waves, _ = synthetic_tester([1, 2, 3, 4], 18e6, 29e6)
    cut = next(i for i, t in enumerate(waves["time"]) if t > waves["time"][-1] - 1.5e-6)
    short = {name: values[:cut] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        tester_check.check(short, VDD)
