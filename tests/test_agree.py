"""Tests of the agree bench's measurements"""

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import agree_bench
import agree_measure
import hoot_deck
from agree_measure import AgreeError
from hoot_measure import read_vcd
from test_measure import write_vcd

VDD = 1.2
EDGE = 100e-12
NS = 1e-9


def wave(changes, initial=0.0):
    """Breakpoints of a signal that crosses mid-rail exactly at each change time."""
    points = [(0.0, initial * VDD)]
    level = initial
    for time, new in changes:
        points += [(time - EDGE / 2, level * VDD), (time + EDGE / 2, new * VDD)]
        level = new
    return points


def ring(rises, duty=0.5):
    """A tap that rises at each time given and falls duty of a period later."""
    changes = []
    for rise, after in zip(rises, rises[1:]):
        changes += [(rise, 1), (rise + duty * (after - rise), 0)]
    return wave(changes)


def edges_from(start, period, stop):
    edges = []
    while start < stop:
        edges.append(start)
        start += period
    return edges


def value_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (when - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def waves_from(signals, stop):
    times = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if t <= stop})
    return {"time": times, **{name: [value_at(points, t) for t in times] for name, points in signals.items()}}


# short run

F_SLOW1, F_FAST1, F_SLOW2, F_FAST2 = 19.2e6, 31.2e6, 19.15e6, 31.25e6


def short_run(tin_changes=((1450 * NS, 0), (2000 * NS, 1))):
    """Waveforms of the short run with known frequencies and delays."""
    tin_b_fall, tin_b_rise, stop = 1450.15 * NS, 2000.11 * NS, 2050 * NS
    r1 = edges_from(5 * NS, 1 / F_SLOW1, 1445 * NS)
    r1 += edges_from(1460 * NS, 1 / F_FAST1, stop)
    tin2_rise = [edge for edge in r1 if edge > tin_b_fall][1] + 0.3 * NS
    tin2_fall = tin_b_rise + 0.4 * NS
    r2 = edges_from(7 * NS, 1 / F_FAST2, tin2_rise + 0.1 * NS)
    r2 += edges_from(r2[-1] + 1 / F_SLOW2, 1 / F_SLOW2, stop)
    signals = {
        "v(tin)": wave(tin_changes, 1),
        "v(tin_b)": wave([(tin_b_fall, 0), (tin_b_rise, 1)], 1),
        "v(ck)": wave([(200 * NS, 1), (450 * NS, 0)]),
        "v(ck_b)": wave([(200.14 * NS, 1), (450.12 * NS, 0)]),
        "v(r1)": ring(r1),
        "v(r2)": ring(r2),
        "v(tin2)": wave([(tin2_rise, 1), (tin2_fall, 0)]),
        "v(xcore.fast1)": wave([(tin_b_fall + 0.25 * NS, 1), (tin_b_rise + 0.2 * NS, 0)]),
        "v(xcore.fast2)": wave([(tin2_rise + 0.22 * NS, 0), (tin2_fall + 0.26 * NS, 1)], 1),
    }
    return waves_from(signals, stop)


def test_short_parameters_known_answer():
    parameters = agree_measure.short_parameters(short_run(), VDD)
    print({name: f"{value:.6g}" for name, value in parameters.items()})
    assert parameters["f_slow1"] == pytest.approx(F_SLOW1, rel=1e-9)
    assert parameters["f_fast1"] == pytest.approx(F_FAST1, rel=1e-9)
    assert parameters["f_slow2"] == pytest.approx(F_SLOW2, rel=1e-9)
    assert parameters["f_fast2"] == pytest.approx(F_FAST2, rel=1e-9)
    assert parameters["buf_delay_tin"] == pytest.approx(0.13 * NS, abs=1e-15)
    assert parameters["buf_delay_ck"] == pytest.approx(0.13 * NS, abs=1e-15)
    assert parameters["drive_delay1"] == pytest.approx(0.225 * NS, abs=1e-15)
    assert parameters["drive_skew1"] == pytest.approx(0.05 * NS, abs=1e-15)
    assert parameters["drive_delay2"] == pytest.approx(0.24 * NS, abs=1e-15)
    assert parameters["drive_skew2"] == pytest.approx(0.04 * NS, abs=1e-15)
    assert parameters["qnp_rise_delay"] == pytest.approx(0.3 * NS, abs=1e-15)
    assert parameters["qnp_fall_delay"] == pytest.approx(0.4 * NS, abs=1e-15)


def test_short_figures_units():
    figures = agree_measure.parameter_figures({"f_slow1": 19.2e6, "drive_delay1": 0.2e-9, "aperture": 1e-10})
    assert figures == {"f_slow1_mhz": pytest.approx(19.2), "drive_delay1_ns": pytest.approx(0.2)}


def test_short_garbled_fails():
    with pytest.raises(AgreeError):
        agree_measure.short_parameters(short_run(((1450 * NS, 0), (1600 * NS, 1), (1700 * NS, 0),
                                                   (2000 * NS, 1))), VDD)
    waves = short_run()
    del waves["v(xcore.fast2)"]
    with pytest.raises(AgreeError):
        agree_measure.short_parameters(waves, VDD)


def test_frequency_needs_edges():
    assert agree_measure.frequency([0, 1, 2, 3, 4, 5], -1, 10, "x") == pytest.approx(1.0)
    with pytest.raises(AgreeError):
        agree_measure.frequency([0, 1, 2], -1, 10, "x")


# phases

def test_phase_over_the_period_before():
    # 32 ns periods, then the ring turns slow right after the rise of tin_b
    rises = edges_from(10 * NS, 32 * NS, 680 * NS)
    rises += edges_from(rises[-1] + 50 * NS, 50 * NS, 900 * NS)
    when = rises[20] + 8 * NS
    assert agree_measure.phase_at(rises, when, "r1") == pytest.approx(0.25, abs=1e-12)
    assert agree_measure.phase_at(rises, rises[20], "r1") == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(AgreeError):
        agree_measure.phase_at(rises, 20 * NS, "r1")


def test_ring_phases_from_rises_not_falls():
    r1 = edges_from(10 * NS, 32 * NS, 1200 * NS)
    r2 = edges_from(3 * NS, 40 * NS, 1200 * NS)
    tin_b = [(r1[10] + 8 * NS, 1), (r1[10] + 108 * NS, 0), (r2[20] + 30 * NS, 1)]
    waves = waves_from({"v(r1)": ring(r1, duty=0.3), "v(r2)": ring(r2, duty=0.7),
                        "v(tin_b)": wave(tin_b)}, 1200 * NS)
    phases = agree_measure.ring_phases(waves, VDD)
    print(phases)
    assert len(phases) == 2
    assert phases[0][0] == pytest.approx(r1[10] + 8 * NS, abs=1e-15)
    assert phases[0][1] == pytest.approx(0.25, abs=1e-9)
    assert phases[1][2] == pytest.approx(0.75, abs=1e-9)


def test_ring_phases_missing_input_fails():
    r1 = edges_from(10 * NS, 32 * NS, 600 * NS)
    waves = waves_from({"v(r1)": ring(r1), "v(tin_b)": wave([(300 * NS, 1)])}, 600 * NS)
    with pytest.raises(AgreeError):
        agree_measure.ring_phases(waves, VDD)
    waves = waves_from({"v(r1)": ring(r1), "v(r2)": ring(r1), "v(tin_b)": wave([])}, 600 * NS)
    with pytest.raises(AgreeError):
        agree_measure.ring_phases(waves, VDD)


# propagator launches

R1_PERIOD = 32 * NS


def launch_run(cases):
    """Periods of 500 ns in which tin_b falls gap before an r1 rise and tin2 rises on edge."""
    r1 = edges_from(3 * NS, R1_PERIOD, (len(cases) + 1) * 500 * NS)
    tin_b, tin2 = [], []
    for index, (gap, edge) in enumerate(cases):
        start = index * 500 * NS + 1 * NS
        target = [rise for rise in r1 if rise > start + 100 * NS][0]
        fall = target - gap
        launch = [rise for rise in r1 if rise > fall][edge - 1] + 0.3 * NS
        tin_b += [(start, 1), (fall, 0)]
        if tin2:
            tin2.append((start + 0.4 * NS, 0))
        tin2.append((launch, 1))
    stop = len(cases) * 500 * NS + 1 * NS
    tin_b.append((stop, 1))
    tin2.append((stop + 0.4 * NS, 0))
    return waves_from({"v(r1)": ring(r1), "v(tin_b)": wave(tin_b), "v(tin2)": wave(tin2)}, stop + 10 * NS)


@pytest.mark.parametrize("cases", [
    [(0.05 * NS, 3), (0.3 * NS, 2), (0.12 * NS, 3), (1.0 * NS, 2)],
    [(0.12 * NS, 3), (1.0 * NS, 2), (0.05 * NS, 3), (0.3 * NS, 2)],
])
def test_aperture_both_orders(cases):
    found = agree_measure.launches(launch_run(cases), VDD)
    assert [edge for _, _, edge in found] == [edge for _, edge in cases]
    assert [gap for _, gap, _ in found] == pytest.approx([gap for gap, _ in cases], abs=1e-15)
    result = agree_measure.aperture(found)
    print(result)
    assert result["aperture"] == pytest.approx(0.12 * NS, abs=1e-15)
    assert result["late_launches"] == 2
    assert result["on_time_gap_min"] == pytest.approx(0.3 * NS, abs=1e-15)


def test_aperture_without_late_launch():
    result = agree_measure.aperture(agree_measure.launches(launch_run([(0.3 * NS, 2), (5 * NS, 2)]), VDD))
    assert result == {"aperture": 0.0, "late_launches": 0, "on_time_gap_min": pytest.approx(0.3 * NS)}


def test_launch_on_a_wrong_edge_fails():
    with pytest.raises(AgreeError):
        agree_measure.launches(launch_run([(0.3 * NS, 2), (0.3 * NS, 1)]), VDD)
    with pytest.raises(AgreeError):
        agree_measure.launches(launch_run([(0.3 * NS, 4)]), VDD)
    waves = launch_run([(0.3 * NS, 2)])
    waves["v(tin2)"] = [0.0] * len(waves["time"])
    with pytest.raises(AgreeError):
        agree_measure.launches(waves, VDD)
    with pytest.raises(AgreeError):
        agree_measure.aperture([(0.0, 0.1 * NS, 3)])


# counts

def bus_changes(name, values):
    return {f"{name}_{bit}": [(time, (value >> bit) & 1) for time, value in values] for bit in range(5)}


def test_transistor_samples_after_each_load(tmp_path):
    loads = [250 * NS, 750 * NS, 1250 * NS]
    waves = waves_from({"v(ck_b)": wave([(0 * NS, 1), (loads[0], 0), (500 * NS, 1), (loads[1], 0),
                                          (1000 * NS, 1), (loads[2], 0)])}, 1300 * NS)
    signals = {}
    signals.update(bus_changes("d1", [(0, 0), (loads[0] + 10e-12, 15), (loads[1] + 10e-12, 14), (loads[2] + 10e-12, 16)]))
    signals.update(bus_changes("d2", [(0, 0), (loads[1] + 10e-12, 11)]))
    signals.update(bus_changes("db1", [(0, 0), (loads[2] + 10e-12, 9)]))
    write_vcd(tmp_path / "logic.vcd", signals)
    samples = agree_measure.transistor_samples(waves, read_vcd(tmp_path / "logic.vcd"), VDD)
    assert [sample[1:] for sample in samples] == [(15, 0, 0), (14, 11, 0), (16, 11, 9)]
    assert samples[1][0] == pytest.approx(loads[1], abs=1e-15)
    signals["d2_3"] = [(0, "x")]
    write_vcd(tmp_path / "unknown.vcd", signals)
    with pytest.raises(AgreeError):
        agree_measure.transistor_samples(waves, read_vcd(tmp_path / "unknown.vcd"), VDD)


# comparison

def comparison(d1_errors, phase_shifts, ring2_shifts=None):
    loads = [(1.25 + 0.5 * index) * 1e-6 for index in range(len(d1_errors))]
    samples = [(load, 15, 11, 6) for load in loads]
    model_samples = [(load + 0.3 * NS, 15 + error, 11, 6, 0) for load, error in zip(loads, d1_errors)]
    phases = [(1e-6 + 0.5e-6 * index, 0.995, 0.5) for index in range(len(phase_shifts))]
    ring2_shifts = ring2_shifts or [0.0] * len(phase_shifts)
    model_phases = [(index + 1, time + 0.05 * NS, (phase1 + shift) % 1.0, (phase2 + shift2) % 1.0)
                    for index, ((time, phase1, phase2), shift, shift2)
                    in enumerate(zip(phases, phase_shifts, ring2_shifts))]
    return samples, phases, {"phases": model_phases, "samples": model_samples}


@pytest.mark.parametrize("d1_errors, shifts", [
    ([5, 5, 0, 1, -2, 0], [0.5, 0.01, -0.018, 0.004]),
    ([5, 5, 0, -2, 1, 0], [0.5, -0.018, 0.004, 0.01]),
])
def test_compare_picks_the_worst_both_orders(d1_errors, shifts):
    figures = agree_measure.compare(*comparison(d1_errors, shifts))
    print(figures)
    assert figures["count_error"] == 2
    assert figures["compared_samples"] == 4
    assert figures["db1_error"] == 0
    assert figures["phase_error_cycles"] == pytest.approx(0.018, abs=1e-9)
    assert figures["phase_error1_cycles"] == pytest.approx(0.018, abs=1e-9)
    assert figures["phase_error2_cycles"] == 0


@pytest.mark.parametrize("ring1, ring2", [
    ([0.0, 0.004, -0.006], [0.3, -0.35, 0.01]),
    ([0.0, -0.006, 0.004], [0.3, 0.01, -0.35]),
])
def test_compare_rings_apart(ring1, ring2):
    figures = agree_measure.compare(*comparison([0, 0, 0, 0], ring1, ring2))
    assert figures["phase_error1_cycles"] == pytest.approx(0.006, abs=1e-9)
    assert figures["phase_error2_cycles"] == pytest.approx(0.35, abs=1e-9)
    assert figures["phase_error_cycles"] == pytest.approx(0.35, abs=1e-9)


def test_compare_wraps_phases():
    figures = agree_measure.compare(*comparison([0, 0, 0], [0.0, 0.015]))
    assert figures["phase_error_cycles"] == pytest.approx(0.015, abs=1e-9)
    assert figures["count_error"] == 0


def test_compare_mismatched_runs_fail():
    samples, phases, model = comparison([0, 0, 0, 0], [0.0, 0.0, 0.0])
    model["phases"] = model["phases"][:-1]
    with pytest.raises(AgreeError):
        agree_measure.compare(samples, phases, model)
    samples, phases, model = comparison([0, 0, 0, 0], [0.0, 0.0, 0.0])
    model["phases"][1] = (2, model["phases"][1][1] + 10 * NS, 0.5, 0.5)
    with pytest.raises(AgreeError):
        agree_measure.compare(samples, phases, model)
    samples, phases, model = comparison([0, 0, 0, 0], [0.0, 0.0, 0.0])
    del model["samples"][3]
    with pytest.raises(AgreeError):
        agree_measure.compare(samples, phases, model)


# model files

def test_model_output_read_and_garbled(tmp_path):
    path = tmp_path / "model.out"
    path.write_text("mode ramp\nparameter f_slow1 1.9e+07\nphase 1 1.0002e-06 0.250000 1.000000\n"
                    "sample 1.2503e-06 15 11 6 0\nlate_launches 1\nend 5.2e-05\n")
    model = agree_measure.read_model(path)
    assert model["phases"] == [(1, 1.0002e-06, 0.25, 0.0)]
    assert model["samples"] == [(1.2503e-06, 15, 11, 6, 0)]
    assert model["late_launches"] == 1
    for text in ("phase 1 1e-6 0.25 0.5\nsample 1e-6 15 x 6 0\n",
                 "phase 1 1e-6 0.25 0.5\nsample 1e-6 15 11 6 0\nwarning\n",
                 "phase 1 1e-6 0.25 0.5\nsample 1e-6 15 11 6 0\nparameter f_slow1 fast\n",
                 "phase 1 1e-6 0.25 0.5\nsample 1e-6 15 11 6 0\nmode sine\n",
                 "phase 1 1e-6 1.25 0.5\nsample 1e-6 15 11 6 0\n",
                 "phase 1 1e-6 0.25 0.5\n",
                 ""):
        path.write_text(text)
        with pytest.raises(AgreeError):
            agree_measure.read_model(path)
    with pytest.raises(OSError):
        agree_measure.read_model(tmp_path / "absent.out")


FAKE_MODEL = """#!/usr/bin/env python3
import sys
arguments = dict(argument[1:].split("=", 1) for argument in sys.argv[1:])
assert arguments["mode"] == "ramp"
with open(arguments["params"]) as handle:
    names = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
with open(arguments["out"], "w") as out:
    out.write("# " + " ".join(names) + "\\n")
    with open(arguments["phases"]) as handle:
        rows = [line.split() for line in handle if not line.startswith("#")]
    for index, (time, phase1, phase2) in enumerate(rows, start=1):
        out.write(f"phase {index} {time} {phase1} {phase2}\\n")
    out.write("sample 1.25e-06 15 11 6 0\\n")
sys.exit(int(arguments.get("fail", "0")))
"""

PARAMETERS = {name: 1e-10 for name in agree_measure.PARAMETERS}
PARAMETERS.update({"f_slow1": 19.2e6, "f_fast1": 31.2e6, "f_slow2": 19.15e6, "f_fast2": 31.25e6, "aperture": 0.0})


def test_model_run_plumbing(tmp_path):
    binary = tmp_path / "fake_model"
    binary.write_text(FAKE_MODEL)
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    phases = [(1.0e-6, 0.25, 0.5), (1.5e-6, 0.125, 0.75)]
    model, _ = agree_bench.run_model(str(tmp_path / "run"), PARAMETERS, phases, 7, "ramp.txt", str(binary))
    assert [row[2:] for row in model["phases"]] == [(0.25, 0.5), (0.125, 0.75)]
    written = (tmp_path / "run" / "params.txt").read_text()
    assert "f_fast2 3.125000000e+07" in written
    assert "jitter 0\nseed 7\n" in written
    with pytest.raises(AgreeError):
        agree_bench.run_model(str(tmp_path / "run"), PARAMETERS, phases, 7, "ramp.txt", str(tmp_path / "absent"))
    missing = dict(PARAMETERS)
    del missing["aperture"]
    with pytest.raises(AgreeError):
        agree_bench.run_model(str(tmp_path / "run"), missing, phases, 7, "ramp.txt", str(binary))


def test_model_failure_fails(tmp_path):
    binary = tmp_path / "failing_model"
    binary.write_text("#!/bin/sh\nexit 3\n")
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(AgreeError):
        agree_bench.run_model(str(tmp_path / "run"), PARAMETERS, [(1e-6, 0.1, 0.2)], 1, "ramp.txt", str(binary))


# simulator runs

FAKE_NGSPICE = """#!/bin/sh
case "$FAKE_RUN" in
  stop) echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"; echo "tran simulation(s) aborted" ;;
  exit) exit 1 ;;
  short) printf ' time v(a)\\n 0 0\\n 1e-06 1\\n' > run.dat ;;
  *) printf ' time v(a)\\n 0 0\\n 2e-06 1\\n' > run.dat; echo "analog_power_uw = 1.0e+02" ;;
esac
"""


@pytest.fixture
def fake_simulator(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    binary = bin_folder / "ngspice"
    binary.write_text(FAKE_NGSPICE)
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    library = tmp_path / "hoot_cosim.so"
    library.write_text("library")
    monkeypatch.setattr(agree_bench, "COSIM", str(library))
    deck = tmp_path / "run.sp"
    deck.write_text(f"TEST deck\n.include \"$ROOT/spice/hoot_core.spice\"\n"
                    f".model m d_cosim simulation=\"$ROOT/{library}\"\n.end\n")
    return tmp_path, str(deck)


def test_simulate_composes_and_runs(fake_simulator, monkeypatch):
    folder, deck = fake_simulator
    monkeypatch.setenv("FAKE_RUN", "good")
    waves, log, _ = agree_bench.simulate(deck, str(folder / "run"), "/h/header.spice", "/h/cells.spice", "run.dat", 2e-6)
    assert waves["time"][-1] == 2e-6
    assert hoot_deck.read_figures(log, ["analog_power_uw"])["analog_power_uw"] == 100.0
    text = (folder / "run" / "run.sp").read_text().splitlines()
    assert text[:3] == ["TEST deck", ".include \"/h/header.spice\"", ".include \"/h/cells.spice\""]
    assert text[3] == f".include \"{agree_bench.ROOT}/spice/hoot_core.spice\""
    assert text[4] == f".model m d_cosim simulation=\"{folder / 'run' / 'hoot_cosim.so'}\""
    assert "set num_threads=1" in (folder / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("run", ["stop", "exit", "short"])
def test_simulate_failures_fail(fake_simulator, monkeypatch, run):
    folder, deck = fake_simulator
    monkeypatch.setenv("FAKE_RUN", run)
    with pytest.raises(AgreeError):
        agree_bench.simulate(deck, str(folder / run), "/h/header.spice", "/h/cells.spice", "run.dat", 2e-6)


# the ramp's parts

def ramp_table(widths, start=1e-6, period=500e-9):
    lines = ["# test ramp", "0 0"]
    for index, width in enumerate(widths):
        rise = start + index * period
        lines += [f"{rise:.12e} 0", f"{rise + 0.2e-9:.12e} 1", f"{rise + width:.12e} 1",
                  f"{rise + width + 0.2e-9:.12e} 0"]
    return "\n".join(lines) + "\n"


def part_widths(text, start=1e-6, period=500e-9):
    """High time of each period of a part's table, with the time of its rise."""
    points = [tuple(float(field) for field in line.split()) for line in text.splitlines()
              if line and not line.startswith("#")]
    rises = [points[i][0] for i in range(1, len(points)) if points[i - 1][1] == 0 and points[i][1] == 1]
    falls = [points[i][0] for i in range(1, len(points)) if points[i - 1][1] == 1 and points[i][1] == 0]
    return [(round((rise - 0.2e-9 - start) / period), round((fall - rise) * 1e9, 3)) for rise, fall in zip(rises, falls)]


def test_split_ramp_known_answer():
    widths = [125e-9, 125e-9, 5e-9, 50e-9, 100e-9, 250e-9]
    parts = agree_measure.split_ramp(ramp_table(widths), 2, 1e-6, 500e-9, 2, 50e-9)
    assert len(parts) == 2
    assert [stop for _, stop in parts] == [pytest.approx(3.05e-6)] * 2
    assert part_widths(parts[0][0]) == [(0, 125.0), (1, 125.0), (2, 5.0), (3, 50.0)]
    assert part_widths(parts[1][0]) == [(0, 125.0), (1, 125.0), (2, 100.0), (3, 250.0)]


def test_split_ramp_whole():
    widths = [125e-9, 125e-9, 5e-9, 50e-9, 100e-9, 250e-9]
    (table, stop), = agree_measure.split_ramp(ramp_table(widths), 1, 1e-6, 500e-9, 2, 50e-9)
    assert stop == pytest.approx(4.05e-6)
    assert [width for _, width in part_widths(table)] == [125.0, 125.0, 5.0, 50.0, 100.0, 250.0]


@pytest.mark.parametrize("text", [
    "0 0\n1e-6 x\n",
    "0 0\n1e-6 0 1\n",
    "",
    "0 0\n1e-6 0\n1.0002e-6 1\n2.0e-6 0\n2.0002e-6 1\n",
])
def test_split_ramp_garbled_fails(text):
    with pytest.raises(AgreeError):
        agree_measure.split_ramp(text, 2, 1e-6, 500e-9, 2, 50e-9)


def test_split_ramp_uneven_fails():
    with pytest.raises(AgreeError):
        agree_measure.split_ramp(ramp_table([125e-9, 125e-9, 5e-9, 50e-9, 100e-9]), 2, 1e-6, 500e-9, 2, 50e-9)


def test_ramp_parts_of_the_case(tmp_path):
    parts = agree_bench.ramp_parts(str(tmp_path))
    assert len(parts) == agree_bench.RAMP_PARTS == 2
    first, second = (part_widths(open(path).read()) for path, _ in parts)
    assert len(first) == len(second) == 52
    assert first[2] == (2, 5.0) and second[-1] == (51, 250.0)
    assert first[-1][1] < second[2][1]
    assert [stop for _, stop in parts] == [pytest.approx(27.05e-6)] * 2


@pytest.mark.parametrize("order", [1, -1])
def test_merge_picks_the_worst_both_orders(order):
    parts = [{"count_error": 1, "phase_error_cycles": 0.004, "bad_samples": 0, "checked_samples": 50,
              "write_margin_ns": 140.0, "analog_power_uw": 110.0, "ramp_cpu_s": 1000.0},
             {"count_error": 0, "phase_error_cycles": 0.011, "bad_samples": 2, "checked_samples": 50,
              "write_margin_ns": 120.0, "analog_power_uw": 120.0, "ramp_cpu_s": 1100.0}][::order]
    merged = agree_bench.merge(parts)
    assert merged == {"count_error": 1, "phase_error_cycles": 0.011, "bad_samples": 2, "checked_samples": 100,
                      "write_margin_ns": 120.0, "analog_power_uw": 115.0, "ramp_cpu_s": 2100.0}


def test_replacement_count_checked(fake_simulator):
    folder, deck = fake_simulator
    (folder / "composed").mkdir()
    with pytest.raises(AgreeError):
        agree_bench.compose(deck, str(folder / "composed"), "/h/header.spice", "/h/cells.spice",
                            (("52.05u", "27.05u", 2),))
