"""Tests of the model's sine and ramp modes, noise off"""

import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "build", "model", "hoot_model_tb")
RAMP = os.path.join(ROOT, "tests", "cases", "ramp100.txt")
FREQUENCIES = {"f_slow1": 19.19e6, "f_fast1": 31.20e6, "f_slow2": 19.15e6, "f_fast2": 31.25e6}
QUIET = "".join(f"{name} {value:g}\n" for name, value in FREQUENCIES.items()) + "jitter 0\n"
PERIOD = 500e-9


@pytest.fixture(scope="module", autouse=True)
def model():
    print("building the model")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def run_model(folder, parameters, arguments, check=True):
    (folder / "parameters.txt").write_text(parameters)
    command = [MODEL, "+params=parameters.txt", "+out=out.txt"] + arguments
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def lines_of(folder, kind):
    return [line.split()[1:] for line in (folder / "out.txt").read_text().splitlines() if line.startswith(kind + " ")]


def value_of(folder, name):
    return float(lines_of(folder, name)[0][0])


def test_sine_calibrates_and_converts(tmp_path):
    print("running the sine mode over 2000 samples")
    run_model(tmp_path, QUIET, ["+mode=sine", "+samples=2000"])
    window = 256 * PERIOD
    counts = {name: value_of(tmp_path, name) for name in ("n_s1", "n_f1", "n_s2", "n_f2")}
    for count, frequency in zip(counts.values(), FREQUENCIES.values()):
        assert abs(count - frequency * window) <= 1
    k = (counts["n_f2"] - counts["n_s2"]) / counts["n_f1"]
    assert value_of(tmp_path, "coef") == round(k * 4096)
    k_true = (31.25e6 - 19.15e6) / 31.20e6
    assert value_of(tmp_path, "k_true") == pytest.approx(k_true, rel=1e-8)

    # Every code valid, its mean and its sine as the filter's equation gives them
    samples = np.array([[int(field) for field in fields] for fields in lines_of(tmp_path, "sample")])
    assert len(samples) == 2000
    assert np.all(samples[:, 2] == 1) and np.all(samples[:, 3] == 0)
    y = samples[:, 1] / 4096
    gain = k_true * (31.20e6 - 19.19e6)
    assert np.mean(y) == pytest.approx((31.25e6 - 19.15e6) * PERIOD - gain * 125e-9, rel=0.01)
    phase = 2 * math.pi * 10e3 * PERIOD * np.arange(len(y))
    amplitude = 2 * np.mean((y - np.mean(y)) * np.sin(phase))
    assert amplitude == pytest.approx(-gain * 120e-9, rel=0.03)


def test_ramp_phases_known_answer(tmp_path):
    # Both rings run fast from en (200 ns, half a cycle in) to the first rise of tin_b
    (tmp_path / "phases.txt").write_text("1.0002e-6 0.25 0.75\n")
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    first = lines_of(tmp_path, "phase")[0]
    rise = float(first[1])
    assert rise == pytest.approx(1.0001e-6 + 0.1e-9, abs=1e-15)
    for ring, frequency in (("1", 31.20e6), ("2", 31.25e6)):
        expected = (0.5 + frequency * (rise - 200e-9)) % 1
        assert float(first[1 + int(ring)]) == pytest.approx(expected, abs=2e-6)


def test_ramp_follows_given_phases(tmp_path):
    print("running the ramp twice")
    (tmp_path / "phases.txt").write_text("# one line only\n1.0002e-6 0.25 0.75\n")
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    phases = lines_of(tmp_path, "phase")
    samples = lines_of(tmp_path, "sample")
    assert len(phases) == 102 and len(samples) == 103

    # Fed its own phases, the model sets each ring where it already is from the second rise on
    (tmp_path / "phases.txt").write_text("".join(f"{line[1]} {line[2]} {line[3]}\n" for line in phases))
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    again = lines_of(tmp_path, "phase")
    for before, after in zip(phases[2:], again[2:]):
        assert float(after[2]) == pytest.approx(float(before[2]), abs=2e-6)
        assert float(after[3]) == pytest.approx(float(before[3]), abs=2e-6)
    assert lines_of(tmp_path, "sample")[3:] == samples[3:]


def test_ramp_phase_shift_moves_counts(tmp_path):
    # Ring 2 set a quarter cycle on at every rise ends its periods sooner, so D2 changes
    (tmp_path / "phases.txt").write_text("1.0002e-6 0.25 0.75\n")
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    phases = lines_of(tmp_path, "phase")
    base = lines_of(tmp_path, "sample")
    shifted = "".join(f"{line[1]} {line[2]} {(float(line[3]) + 0.25) % 1:.6f}\n" for line in phases)
    (tmp_path / "phases.txt").write_text(shifted)
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    moved = lines_of(tmp_path, "sample")
    assert sum(a[2] != b[2] for a, b in zip(base[3:], moved[3:])) > 10
    assert all(a[1] == b[1] for a, b in zip(base[3:], moved[3:]))


def test_aperture_launches_late(tmp_path):
    (tmp_path / "phases.txt").write_text("1.0002e-6 0.25 0.75\n")
    run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    on_time = lines_of(tmp_path, "sample")
    assert value_of(tmp_path, "late_launches") == 0

    # An aperture longer than a fast period makes every launch late by one r1 edge
    run_model(tmp_path, QUIET + "aperture 40e-9\n", ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"])
    late = lines_of(tmp_path, "sample")
    assert value_of(tmp_path, "late_launches") == 102
    for before, after in zip(on_time[3:], late[3:]):
        assert int(after[3]) == int(before[3]) - 1
        assert after[1] == before[1]


@pytest.mark.parametrize("phases", ["1.0e-6 0.25\n", "1.0e-6 0.25 0.75 0.1\n", "1.0e-6 a 0.75\n", ""])
def test_bad_phases_fail(tmp_path, phases):
    (tmp_path / "phases.txt").write_text(phases)
    result = run_model(tmp_path, QUIET, ["+mode=ramp", f"+tin={RAMP}", "+phases=phases.txt"], check=False)
    assert result.returncode != 0


def test_missing_inputs_fail(tmp_path):
    (tmp_path / "phases.txt").write_text("1.0e-6 0.25 0.75\n")
    for arguments in (["+mode=ramp", "+tin=none.txt", "+phases=phases.txt"],
                      ["+mode=ramp", f"+tin={RAMP}", "+phases=none.txt"],
                      ["+mode=ramp", f"+tin={RAMP}"],
                      ["+mode=square"]):
        assert run_model(tmp_path, QUIET, arguments, check=False).returncode != 0
