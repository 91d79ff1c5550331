"""Tests of the model's noise sources, run through the model's noise mode"""

import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "build", "model", "hoot_model_tb")
INTERVAL = 500e-9
COUNT = 2 ** 19
SEGMENT = 2 ** 16
BAND = (100.0, 20e3)


@pytest.fixture(scope="module", autouse=True)
def model():
    print("building the model")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def run_model(tmp_path, parameters, arguments):
    params = tmp_path / "parameters.txt"
    params.write_text(parameters)
    out = tmp_path / "out.txt"
    command = [MODEL, f"+params={params}", f"+out={out}"] + arguments
    return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True), out


def noise_trace(tmp_path, parameters, source):
    print(f"running the noise mode on {source}")
    result, out = run_model(tmp_path, parameters, ["+mode=noise", f"+source={source}", f"+count={COUNT}"])
    assert result.returncode == 0, result.stdout + result.stderr
    values = np.loadtxt(out, comments="#")
    assert len(values) == COUNT
    return values


def density(values, segment=SEGMENT):
    """One-sided density (per Hz) by averaged Hann-windowed segments, and its frequencies."""
    window = np.hanning(segment)
    total = np.zeros(segment // 2 + 1)
    segments = len(values) // segment
    for index in range(segments):
        piece = values[index * segment:(index + 1) * segment]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(segment, INTERVAL)
    return frequency, 2 * total / segments * INTERVAL / np.sum(window ** 2)


def band_rms(frequency, power):
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return math.sqrt(np.sum(power[inside]) * (frequency[1] - frequency[0]))


def slope_db_per_decade(frequency, power):
    """Slope of the density in dB against log10(f), on bins averaged in 20 groups over the band."""
    edges = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 21)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if inside.any():
            centres.append(np.mean(np.log10(frequency[inside])))
            levels.append(10 * np.log10(np.mean(power[inside])))
    return np.polyfit(centres, levels, 1)[0]


def db(ratio):
    return 20 * math.log10(ratio)


@pytest.mark.parametrize("parameters, source, rms, slope", [
    ("bias_white_fast 5e-14\nbias_flicker_fast 0\n", "bias_fast1", math.sqrt(5e-14 * 19900), 0.0),
    ("bias_white_slow 0\nbias_flicker_slow 2e-10\n", "bias_slow2", math.sqrt(2e-10 * math.log(200)), -10.0),
    ("supply_noise_uv 100\nsupply_ppm_per_mv_slow -990\n", "supply_slow", 990e-6 * 0.1, 0.0),
    ("ref_noise_ppm 50\nref_ppm_per_ppm 1.0\n", "reference", 50e-6, 0.0),
])
def test_rms_and_slope(tmp_path, parameters, source, rms, slope):
    frequency, power = density(noise_trace(tmp_path, parameters, source))
    assert abs(db(band_rms(frequency, power) / rms)) < 1.0
    assert slope_db_per_decade(frequency, power) == pytest.approx(slope, abs=1.0)


def test_white_and_flicker_add(tmp_path):
    parameters = "bias_white_fast 2.2e-14\nbias_flicker_fast 1.25e-10\n"
    frequency, power = density(noise_trace(tmp_path, parameters, "bias_fast2"))
    expected = math.sqrt(2.2e-14 * 19900 + 1.25e-10 * math.log(200))
    assert abs(db(band_rms(frequency, power) / expected)) < 1.0
    for point in (1e3, 10e3):
        near = (frequency > point / 1.5) & (frequency < point * 1.5)
        expected = np.mean(2.2e-14 + 1.25e-10 / frequency[near])
        assert abs(10 * math.log10(np.mean(power[near]) / expected)) < 1.0


def test_seed_sets_the_stream(tmp_path):
    first = noise_trace(tmp_path, "seed 3\n", "bias_fast1")[:1000]
    again = noise_trace(tmp_path, "seed 3\n", "bias_fast1")[:1000]
    other = noise_trace(tmp_path, "seed 4\n", "bias_fast1")[:1000]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("parameters", [
    "f_slow1 19.19e6 MHz\n",
    "f_slow1\n",
    "f_slow1 fast\n",
    "f_slow1 1.9e7x\n",
    "no_such_parameter 1\n",
    "f_slow1 19e6\nf_slow1 19e6\n",
    "jitter 2\n",
    "rj_fast -1e-4\n",
])
def test_bad_parameters_fail(tmp_path, parameters):
    result, _ = run_model(tmp_path, parameters, ["+mode=noise", "+source=bias_fast1", "+count=10"])
    assert result.returncode != 0


def test_missing_parameter_file_fails(tmp_path):
    result = subprocess.run([MODEL, f"+params={tmp_path / 'none.txt'}", f"+out={tmp_path / 'out.txt'}",
                             "+mode=noise", "+source=bias_fast1", "+count=10"], capture_output=True)
    assert result.returncode != 0


def test_unknown_source_fails(tmp_path):
    result, _ = run_model(tmp_path, "", ["+mode=noise", "+source=bias_fast3", "+count=10"])
    assert result.returncode != 0
