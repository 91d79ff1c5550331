"""Tests of the start-up bench's measurements"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import startup_check
from hoot_measure import MeasureError

VDD = 1.2
EDGE = 100e-12
STEP = 50e-12


def edges_from(start, periods):
    """Rising-edge times from a start time and a list of periods."""
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def square_points(edges, stop):
    """Breakpoints of a wave that rises at each edge and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise, after in zip(edges, edges[1:] + [stop]):
        fall = rise + (after - rise) / 2
        if rise + EDGE >= stop:
            break
        points += [(rise, 0.0), (rise + EDGE, VDD)]
        if fall + EDGE < stop:
            points += [(fall, VDD), (fall + EDGE, 0.0)]
    return points


def level_points(changes):
    """Breakpoints of a level that steps to each (time, value) with a 100 ps edge."""
    points = [(0.0, changes[0][1])]
    for when, value in changes[1:]:
        points += [(when, points[-1][1]), (when + EDGE, value)]
    return points


def sample(points, times):
    index = 0
    values = []
    for time in times:
        while index + 1 < len(points) and points[index + 1][0] <= time:
            index += 1
        if index + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0))
    return values


def waves(signals, stop, start=0.0):
    times = [start + index * STEP for index in range(int((stop - start) / STEP) + 1)]
    return {"time": times, **{name: sample(points, times) for name, points in signals.items()}}


def settling_periods(count, final, first):
    """Periods that fall from first towards final by a third of the gap each period."""
    periods, period = [], first
    for _ in range(count):
        periods.append(period)
        period = final + (period - final) * 2 / 3
    return periods


def fast_waves(enable=200e-9, stop=1.5e-6, first_edge=400e-9):
    periods = settling_periods(60, 35e-9, 80e-9)
    edges = [edge for edge in edges_from(first_edge, periods) if edge < stop]
    ring = square_points(edges, stop)
    signals = {
        "v(en)": level_points([(0.0, 0.0), (enable, VDD)]),
        "v(r1)": ring,
        "v(r2)": ring,
        "v(xcore.xrings.xring1_n16)": ring,
        "v(xcore.xrings.xring2_n16)": ring,
    }
    return waves(signals, stop), edges


def slow_waves(drops, current_low=2e-6, current_high=60e-6):
    enable, stop = 10.1e-6, drops[-1] + 1.1e-6
    edges = edges_from(10.3e-6, [35e-9] * int((stop - 10.3e-6) / 35e-9))
    running = [edge for edge in edges if not any(drop < edge < drop + 1.2e-6 for drop in drops)]
    ring = square_points(running, stop)
    enable_changes = [(0.0, 0.0), (enable, VDD)]
    current_changes = [(0.0, 0.0), (enable, -current_high)]
    for drop in drops:
        enable_changes += [(drop, 0.0), (drop + 1.2e-6, VDD)]
        current_changes += [(drop, -current_low), (drop + 1.2e-6, -current_high)]
    signals = {
        "v(en)": level_points(enable_changes),
        "i(vsup)": level_points(current_changes),
        "v(r1)": ring,
        "v(r2)": ring,
        "v(xcore.xrings.xring1_n16)": ring,
        "v(xcore.xrings.xring2_n16)": ring,
    }
    return waves(signals, stop, start=10e-6)


def test_full_swing_is_second_rise_or_first_fall():
    edges = edges_from(300e-9, [40e-9] * 5)
    wave = waves({"v": square_points(edges, 600e-9)}, 600e-9)
    swing = startup_check.full_swing(wave["time"], wave["v"], VDD, 200e-9)
    assert swing == pytest.approx(340e-9 + 0.9 * EDGE, abs=2 * STEP)


def test_full_swing_missing_is_an_error():
    wave = waves({"v": square_points([300e-9], 600e-9)}, 600e-9)
    with pytest.raises(MeasureError):
        startup_check.full_swing(wave["time"], wave["v"], VDD, 200e-9)


def test_settled_time_is_first_period_of_the_settled_run():
    periods = [50e-9, 40e-9, 36e-9, 35.03e-9, 35.02e-9, 34.98e-9, 35e-9]
    edges = edges_from(0.0, periods)
    assert startup_check.settled_time(edges, 35e-9, 1e-3) == pytest.approx(edges[3])


def test_settled_time_counts_a_late_outlier():
    periods = [50e-9, 35e-9, 35e-9, 35.2e-9, 35e-9, 35e-9]
    edges = edges_from(0.0, periods)
    assert startup_check.settled_time(edges, 35e-9, 1e-3) == pytest.approx(edges[4])


def test_fast_ramp_figures():
    wave, edges = fast_waves()
    figures = startup_check.check_fast(wave, VDD)
    assert figures["start_ns"] == pytest.approx((edges[1] - 200e-9) * 1e9, abs=0.2)
    assert figures["start_fast_f1_mhz"] == pytest.approx(1e3 / 35, rel=1e-3)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    final = startup_check.final_period(edges, startup_check.LATE_WINDOW)
    first = next(index for index in range(len(periods))
                 if all(abs(period - final) <= 1e-3 * final for period in periods[index:]))
    assert figures["settle1_ns"] == pytest.approx((edges[first] - 200e-9) * 1e9, abs=0.2)
    assert figures["settle2_ns"] == figures["settle1_ns"]


def test_fast_ramp_without_a_ring_is_an_error():
    wave, _ = fast_waves(first_edge=1.45e-6)
    with pytest.raises(MeasureError):
        startup_check.check_fast(wave, VDD)


def test_power_down_figures():
    drops = [10.9e-6, 12.2e-6, 13.5e-6, 14.8e-6]
    wave = slow_waves(drops)
    figures = startup_check.check_slow(wave, VDD)
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["start_slow_f1_mhz"] == pytest.approx(1e3 / 35, rel=1e-3)
    assert 0 <= figures["pd1_phase"] < 1


def test_missing_drop_is_an_error():
    wave = slow_waves([10.9e-6, 12.2e-6, 13.5e-6])
    with pytest.raises(MeasureError):
        startup_check.check_slow(wave, VDD)


def test_one_edge_rows_take_the_faster_ramp():
    wave, _ = fast_waves()
    slow = slow_waves([10.9e-6, 12.2e-6, 13.5e-6, 14.8e-6])
    figures = startup_check.check(wave, slow, VDD)
    for ring in (1, 2):
        assert figures[f"start_f{ring}_mhz"] == max(figures[f"start_fast_f{ring}_mhz"],
                                                    figures[f"start_slow_f{ring}_mhz"])


def test_mean_current_removes_step_ringing():
    # trapezoidal ringing keeps the sum of neighbouring samples at twice the true current
    time = [index * 20e-9 for index in range(12)]
    current = [42e-6]
    for _ in range(11):
        current.append(4e-6 - current[-1])
    assert startup_check.mean_current(time, current, 0.0, 220e-9) == pytest.approx(2e-6)


def test_early_restart_is_an_error():
    drops = [10.9e-6, 12.2e-6, 13.5e-6, 14.8e-6]
    wave = slow_waves(drops)
    enable = wave["v(en)"]
    for index, when in enumerate(wave["time"]):
        if 11.5e-6 < when < 11.6e-6:
            enable[index] = VDD
    with pytest.raises(MeasureError):
        startup_check.check_slow(wave, VDD)


def test_late_drift_is_zero_for_a_settled_ring():
    edges = edges_from(0.0, [35e-9] * 20)
    assert startup_check.late_drift(edges, 300e-9, 35e-9) == pytest.approx(0.0, abs=1e-12)


def test_late_drift_shows_a_ring_still_speeding_up():
    edges = edges_from(0.0, [36e-9 - index * 0.05e-9 for index in range(20)])
    assert startup_check.late_drift(edges, 300e-9, 35e-9) > 1e-3


def restart_waves(first_period, second_period, restart=True, stop=1.5e-6):
    """en rises at 200 ns, drops at 720 ns and rises again at 1 us; one ring period each."""
    first = edges_from(300e-9, [first_period] * int(400e-9 / first_period))
    second = edges_from(1.1e-6, [second_period] * int(380e-9 / second_period))
    ring = square_points([edge for edge in first if edge < 720e-9] + second, stop)
    changes = [(0.0, 0.0), (200e-9, VDD), (720e-9, 0.0)]
    if restart:
        changes.append((1e-6, VDD))
    signals = {
        "v(en)": level_points(changes),
        "v(r1)": ring,
        "v(r2)": ring,
        "v(xcore.xrings.xring1_n16)": ring,
        "v(xcore.xrings.xring2_n16)": ring,
    }
    return waves(signals, stop)


def test_restart_figures():
    figures = startup_check.check_restart(restart_waves(35e-9, 35e-9), VDD)
    assert figures["start_ns"] == pytest.approx(135 + 0.9 * EDGE * 1e9, abs=0.2)
    assert figures["restart_ns"] == pytest.approx(135 + 0.9 * EDGE * 1e9, abs=0.2)
    assert figures["start_f1_mhz"] == pytest.approx(1e3 / 35, rel=1e-3)


@pytest.mark.parametrize("first, second", [(35e-9, 12e-9), (12e-9, 35e-9)])
def test_restart_rows_take_the_faster_start(first, second):
    figures = startup_check.check_restart(restart_waves(first, second), VDD)
    for ring in (1, 2):
        assert figures[f"start_f{ring}_mhz"] == pytest.approx(1e3 / 12, rel=1e-3)
        assert figures[f"start_f{ring}_mhz"] == max(figures[f"start_f{ring}_mhz"],
                                                    figures[f"restart_f{ring}_mhz"])


def test_missing_restart_is_an_error():
    with pytest.raises(MeasureError):
        startup_check.check_restart(restart_waves(35e-9, 35e-9, restart=False), VDD)
