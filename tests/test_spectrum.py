"""Tests of the spectrum measurement"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import hoot_spectrum
from hoot_spectrum import SpectrumError, analyse

RATE = 2e6
BAND = 20e3


def tone(length, frequency, amplitude, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(length) / RATE + phase)


def expected_sndr(length, amplitude, sigma):
    """SNDR of a sine in white noise, over the bins that the measurement counts."""
    counted = math.floor(BAND * length / RATE) - 3 - 7
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * counted / (length / 2)))


def expected_slope(order):
    """Least-squares slope of the PSD of white noise through (1 - 1/z)^order over 100 to 500 kHz."""
    frequency = np.logspace(5, math.log10(5e5), 2000)
    level = 20 * order * np.log10(2 * np.sin(math.pi * frequency / RATE))
    return np.polyfit(np.log10(frequency), level, 1)[0]


# Sine in white noise

@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_sndr_of_sine_in_white_noise(sigma):
    length = 1_000_000
    noise = np.random.default_rng(3).normal(0.0, sigma, length)
    figures = analyse(tone(length, 10e3, 1.0) + noise)
    assert figures["sndr_db"] == pytest.approx(expected_sndr(length, 1.0, sigma), abs=0.5)
    assert figures["signal_hz"] == pytest.approx(10e3, abs=0.1 * RATE / length)


def test_signal_found_on_its_own_bin():
    length = 20_000
    for frequency in (9.9e3, 10e3, 10.1e3, 17.3e3):
        noise = np.random.default_rng(4).normal(0.0, 1e-4, length)
        figures = analyse(tone(length, frequency, 0.5) + noise)
        assert figures["signal_hz"] == pytest.approx(frequency, abs=0.1 * RATE / length)


def test_offset_and_scale_leave_ratios():
    length = 20_000
    samples = tone(length, 10e3, 0.2) + np.random.default_rng(5).normal(0.0, 1e-4, length)
    plain = analyse(samples)
    moved = analyse(4.0 + 3.0 * samples)
    assert moved["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)
    assert moved["sfdr_db"] == pytest.approx(plain["sfdr_db"], abs=1e-6)


# Spurs

@pytest.mark.parametrize("spurs", [((3e3, 1e-3), (15e3, 3e-4)), ((3e3, 3e-4), (15e3, 1e-3))])
def test_sfdr_takes_the_larger_spur(spurs):
    length = 100_000
    samples = tone(length, 10e3, 1.0) + np.random.default_rng(6).normal(0.0, 1e-6, length)
    for frequency, amplitude in spurs:
        samples += tone(length, frequency, amplitude, phase=1.1)
    figures = analyse(samples)
    assert figures["signal_hz"] == pytest.approx(10e3, abs=1.0)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    spur_power = sum(amplitude ** 2 for _, amplitude in spurs)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(1.0 / spur_power), abs=0.1)


def test_spur_above_the_band_is_not_counted():
    length = 100_000
    samples = tone(length, 10e3, 1.0) + tone(length, 30e3, 1e-2) + tone(length, 5e3, 1e-4)
    samples += np.random.default_rng(7).normal(0.0, 1e-7, length)
    assert analyse(samples)["sfdr_db"] == pytest.approx(80.0, abs=0.1)


# Noise shaping

@pytest.mark.parametrize("order", [1, 2])
def test_slope_of_shaped_noise(order):
    length = 100_000
    white = np.random.default_rng(8).normal(0.0, 1.0, length + order)
    shaped = np.diff(white, n=order)
    figures = analyse(tone(length, 10e3, 0.5) + 1e-4 * shaped)
    assert figures["slope_db_per_decade"] == pytest.approx(expected_slope(order), abs=1.0)
    assert figures["slope_db_per_decade"] == pytest.approx(20 * order, abs=3.0)


def test_slope_of_white_noise_is_flat():
    length = 100_000
    figures = analyse(tone(length, 10e3, 0.5) + np.random.default_rng(9).normal(0.0, 1e-3, length))
    assert figures["slope_db_per_decade"] == pytest.approx(0.0, abs=1.0)


# Missing or garbled input

@pytest.mark.parametrize("samples", [[], [0.5] * 1023, "text"])
def test_too_short_or_not_numbers(samples):
    with pytest.raises(SpectrumError):
        analyse(samples)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_nan_or_infinity(bad):
    samples = tone(4096, 10e3, 1.0)
    samples[1000] = bad
    with pytest.raises(SpectrumError):
        analyse(samples)


def test_band_beyond_nyquist():
    with pytest.raises(SpectrumError):
        analyse(tone(4096, 10e3, 1.0), rate=RATE, band=1.5e6)


def test_slope_range_beyond_nyquist():
    with pytest.raises(SpectrumError):
        analyse(tone(4096, 10e3, 1.0), rate=500e3, band=20e3)


@pytest.mark.parametrize("samples", [
    np.random.default_rng(10).normal(0.0, 1.0, 20_000),
    tone(20_000, 100e3, 1.0) + np.random.default_rng(11).normal(0.0, 1e-3, 20_000),
    np.full(20_000, 0.7),
])
def test_no_signal_in_the_band(samples):
    with pytest.raises(SpectrumError, match="no signal"):
        analyse(samples)


# Command line

def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "code.txt"
    samples = tone(20_000, 10e3, 0.4) + np.random.default_rng(12).normal(0.0, 1e-4, 20_000)
    path.write_text("# code\n" + "\n".join(f"{value:.9f}" for value in samples) + "\n")
    assert hoot_spectrum.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"signal_hz", "sndr_db", "sfdr_db", "slope_db_per_decade"}
    assert float(printed["signal_hz"]) == pytest.approx(10e3, abs=10)
    assert float(printed["sndr_db"]) == pytest.approx(analyse(samples)["sndr_db"], abs=1e-3)


def test_main_reads_a_named_column(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    samples = tone(20_000, 10e3, 0.4) + np.random.default_rng(13).normal(0.0, 1e-4, 20_000)
    rows = [f"{index} {value:.9f} 1" for index, value in enumerate(samples)]
    path.write_text("index code valid\n" + "\n".join(rows) + "\n")
    assert hoot_spectrum.main([str(path), "--column", "code"]) == 0
    assert "sndr_db = " in capsys.readouterr().out


@pytest.mark.parametrize("text, column", [
    ("", None),
    ("0.5\n" * 2000 + "garbled\n" + "0.5\n" * 10, None),
    ("0.5 0.6\n" * 2000, None),
    ("index code\n" + "1 0.5\n" * 2000, "valid"),
    ("index code\n" + "1 0.5\n" * 2000 + "2\n", "code"),
])
def test_main_fails_on_garbled_files(tmp_path, capsys, text, column):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    arguments = [str(path)] + (["--column", column] if column else [])
    assert hoot_spectrum.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert hoot_spectrum.main([str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().out == ""
