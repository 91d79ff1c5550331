"""Tests of the bias noise fit"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from model_fit import FitError, band_rms, check_total, fit_density, read_density, worst_deviation

FREQUENCY = np.logspace(2, math.log10(20e3), 47)


def density(white, flicker):
    return np.sqrt(white + flicker / FREQUENCY)


def test_white_and_flicker_come_back():
    white, flicker = fit_density(FREQUENCY, density(2.2e-14, 1.25e-10))
    assert white == pytest.approx(2.2e-14, rel=1e-6)
    assert flicker == pytest.approx(1.25e-10, rel=1e-6)


def test_pure_flicker():
    white, flicker = fit_density(FREQUENCY, density(0.0, 3e-10))
    assert flicker == pytest.approx(3e-10, rel=1e-6)
    assert white < 1e-6 * 3e-10 / 20e3


def test_pure_white():
    white, flicker = fit_density(FREQUENCY, density(5e-14, 0.0))
    assert white == pytest.approx(5e-14, rel=1e-6)
    assert flicker < 1e-6 * 5e-14 * 100


def test_parts_are_not_swapped():
    # A floor ten times the flicker part at 20 kHz must stay the floor
    white, flicker = fit_density(FREQUENCY, density(1e-13, 2e-10))
    assert white == pytest.approx(1e-13, rel=1e-6)
    assert flicker == pytest.approx(2e-10, rel=1e-6)


def test_band_rms_known_answer():
    assert band_rms(1e-14, 0.0) == pytest.approx(math.sqrt(1e-14 * 19900))
    assert band_rms(0.0, 1e-10) == pytest.approx(math.sqrt(1e-10 * math.log(200)))


def test_total_within_two_percent():
    white, flicker = 2.2e-14, 1.25e-10
    rms_ppm = band_rms(white, flicker) * 1e6
    assert check_total(white, flicker, rms_ppm) == pytest.approx(0.0, abs=1e-12)
    assert check_total(white, flicker, rms_ppm * 1.015) == pytest.approx(1 / 1.015 - 1)
    with pytest.raises(FitError):
        check_total(white, flicker, rms_ppm * 1.03)
    with pytest.raises(FitError):
        check_total(white, flicker, rms_ppm / 1.03)
    with pytest.raises(FitError):
        check_total(white, flicker, 0.0)


@pytest.mark.parametrize("first, second", [(1.1, 0.95), (0.95, 1.1)])
def test_worst_deviation(first, second):
    given = density(2e-14, 1e-10)
    given[10] *= first
    given[30] *= second
    assert worst_deviation(FREQUENCY, given, 2e-14, 1e-10) == pytest.approx(1 - 1 / 1.1)


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY[:4], density(1e-14, 1e-10)[:4]),
    (FREQUENCY, np.append(density(1e-14, 1e-10)[:-1], np.nan)),
    (FREQUENCY, np.append(density(1e-14, 1e-10)[:-1], 0.0)),
    (FREQUENCY[::-1], density(1e-14, 1e-10)),
    (FREQUENCY, density(1e-14, 1e-10)[:-1]),
])
def test_bad_spectrum_fails(frequency, values):
    with pytest.raises(FitError):
        fit_density(frequency, values)


def test_read_density(tmp_path):
    path = tmp_path / "bias_noise_fast.dat"
    rows = "\n".join(f" {f:.8e}  {d:.8e} " for f, d in zip(FREQUENCY, density(2e-14, 1e-10)))
    path.write_text(" frequency       onoise_spectrum\n" + rows + "\n")
    frequency, values = read_density(path)
    assert len(frequency) == len(FREQUENCY)
    assert fit_density(frequency, values)[1] == pytest.approx(1e-10, rel=1e-5)


@pytest.mark.parametrize("text", [
    "",
    "1e2 1e-6\n2e2 1e-6\n",
    " frequency onoise_spectrum\n1e2 1e-6\n2e2\n",
    " frequency onoise_spectrum\n1e2 1e-6\n2e2 x\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(FitError):
        read_density(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError):
        read_density(tmp_path / "none.dat")
