"""Tests of the model testbench's sine amplitude and the timing errors of tin"""

import math
import os
import subprocess

import numpy as np
import pytest

from test_model_noise import band_rms, density

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "build", "model", "hoot_model_tb")
PERIOD = 500e-9
COUNT = 2 ** 18
SEGMENT = 2 ** 15
FREQUENCIES = {"f_slow1": 19.19e6, "f_fast1": 31.20e6, "f_slow2": 19.15e6, "f_fast2": 31.25e6}
QUIET = "".join(f"{name} {value:g}\n" for name, value in FREQUENCIES.items()) + "jitter 0\n"


@pytest.fixture(scope="module", autouse=True)
def model():
    print("building the model")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def run_model(folder, arguments, parameters=QUIET):
    (folder / "parameters.txt").write_text(parameters)
    command = [MODEL, "+params=parameters.txt", "+out=out.txt"] + arguments
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def edge_errors(folder, arguments):
    print(f"running the noise mode on tin_edge with {' '.join(arguments)}")
    result = run_model(folder, ["+mode=noise", "+source=tin_edge", f"+count={COUNT}"] + arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    values = np.loadtxt(folder / "out.txt", comments="#")
    assert len(values) == COUNT
    return values


def sine_samples(folder):
    lines = (folder / "out.txt").read_text().splitlines()
    return np.array([[int(field) for field in line.split()[1:]] for line in lines if line.startswith("sample ")])


def test_period_jitter_rms(tmp_path):
    edges = edge_errors(tmp_path, ["+tin_jitter=2"])
    periods = np.diff(edges)
    assert np.std(periods) == pytest.approx(2e-9, rel=0.02)
    assert np.std(edges) == pytest.approx(2e-9 / math.sqrt(2), rel=0.02)

    # White edges: neighbours uncorrelated
    assert abs(np.corrcoef(edges[:-1], edges[1:])[0, 1]) < 0.01


def test_wander_in_band_rms_and_corner(tmp_path):
    frequency, power = density(edge_errors(tmp_path, ["+tin_wander=0.5"]), SEGMENT)
    assert abs(20 * math.log10(band_rms(frequency, power) / 0.5e-9)) < 0.5

    # Flat below the 20 kHz pole, 20 dB a decade above it
    low = np.mean(power[(frequency > 1e3) & (frequency < 3e3)])
    high = np.mean(power[(frequency > 180e3) & (frequency < 220e3)])
    assert 10 * math.log10(low / high) == pytest.approx(20.0, abs=1.5)


def test_jitter_and_wander_use_own_streams(tmp_path):
    jitter = edge_errors(tmp_path, ["+tin_jitter=1"])
    both = edge_errors(tmp_path, ["+tin_jitter=1", "+tin_wander=1"])
    assert np.std(both - jitter) > 0.5e-9
    assert np.corrcoef(both - jitter, jitter)[0, 1] == pytest.approx(0.0, abs=0.01)


def test_amplitude_scales_the_sine(tmp_path):
    print("running the sine mode with a 60 ns amplitude")
    result = run_model(tmp_path, ["+mode=sine", "+samples=2000", "+amplitude=60"])
    assert result.returncode == 0, result.stdout + result.stderr
    y = sine_samples(tmp_path)[:, 1] / 4096
    k_true = (31.25e6 - 19.15e6) / 31.20e6
    gain = k_true * (31.20e6 - 19.19e6)
    phase = 2 * math.pi * 10e3 * PERIOD * np.arange(len(y))
    amplitude = 2 * np.mean((y - np.mean(y)) * np.sin(phase))
    assert amplitude == pytest.approx(-gain * 60e-9, rel=0.03)


def test_early_edges_keep_every_sample(tmp_path):
    print("running the sine mode with 10 ns of period jitter")
    result = run_model(tmp_path, ["+mode=sine", "+samples=2000", "+tin_jitter=10"])
    assert result.returncode == 0, result.stdout + result.stderr
    jittered = sine_samples(tmp_path)
    result = run_model(tmp_path, ["+mode=sine", "+samples=2000"])
    assert result.returncode == 0, result.stdout + result.stderr
    clean = sine_samples(tmp_path)
    assert len(jittered) == len(clean) == 2000
    assert np.all(jittered[:, 2] == 1) and np.all(jittered[:, 3] == 0)

    # Each code moves with the change of its period, and the mean stays
    moved = (jittered[:, 1] - clean[:, 1]) / 4096
    assert np.std(moved) > 0.1
    assert abs(np.mean(moved)) < 0.02


@pytest.mark.parametrize("arguments", [
    ["+tin_jitter=abc"],
    ["+tin_jitter=-1"],
    ["+tin_wander=1ns"],
    ["+amplitude=125"],
    ["+amplitude=-5"],
])
def test_bad_plusargs_fail(tmp_path, arguments):
    result = run_model(tmp_path, ["+mode=sine", "+samples=100"] + arguments)
    assert result.returncode != 0
