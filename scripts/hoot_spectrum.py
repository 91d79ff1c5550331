#!/usr/bin/env python3
"""Output spectrum of the converter"""

import argparse
import math
import sys

import numpy as np

MIN_SAMPLES = 1024
DC_BINS = 4
SIGNAL_HALF_WIDTH = 3
SLOPE_LOW = 100e3
SLOPE_HIGH = 500e3
SLOPE_GROUPS = 16
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    pass


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic, so a tone on a bin spreads over exactly 7 bins."""
    phase = 2 * math.pi * np.arange(length) / length
    return WINDOW[0] - WINDOW[1] * np.cos(phase) + WINDOW[2] * np.cos(2 * phase) - WINDOW[3] * np.cos(3 * phase)


def windowed_density(values, rate):
    """Frequency, power and one-sided density (1/Hz) of each bin of a Blackman-Harris-windowed record."""
    window = blackman_harris(len(values))
    power = np.abs(np.fft.rfft((values - np.mean(values)) * window)) ** 2
    density = 2 * power / (rate * np.sum(window ** 2))
    frequency = np.arange(len(power)) * rate / len(values)
    return frequency, power, density


def group_power(power, centre, allowed):
    """Power of the bins within the signal half-width of centre that are allowed."""
    low = max(centre - SIGNAL_HALF_WIDTH, 0)
    high = min(centre + SIGNAL_HALF_WIDTH + 1, len(power))
    return float(np.sum(power[low:high][allowed[low:high]]))


def noise_slope(frequency, density, usable):
    """Least-squares slope of the density in dB against log10 of frequency, on averaged bins."""
    edges = SLOPE_LOW * (SLOPE_HIGH / SLOPE_LOW) ** (np.arange(SLOPE_GROUPS + 1) / SLOPE_GROUPS)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = usable & (frequency >= low) & ((frequency < high) | (high == edges[-1]) & (frequency <= high))
        if not inside.any():
            continue
        centres.append(np.mean(np.log10(frequency[inside])))
        levels.append(10 * np.log10(np.mean(density[inside])))
    if len(centres) < 3:
        raise SpectrumError(f"fewer than 3 averaged bins between {SLOPE_LOW:g} and {SLOPE_HIGH:g} Hz")
    return float(np.polyfit(centres, levels, 1)[0])


def analyse(samples, rate=2e6, band=20e3):
    """Signal frequency, SNDR, SFDR and noise slope of a record of output samples.

    Put the tone on a bin (a whole number of cycles in the record). The signal is the 7 bins
    around the peak, so a tone between bins leaves the edges of its main lobe in the noise,
    which caps the SNDR near 87 dB at 0.1 bin off and 58 dB at half a bin. A spur is summed over
    the 7 bins around its peak, as the signal is. A largest tone that holds less power than the
    rest of the band is taken as no signal.
    """
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("samples are not numbers") from None
    if values.ndim != 1:
        raise SpectrumError("samples must be one sequence")
    if len(values) < MIN_SAMPLES:
        raise SpectrumError(f"{len(values)} samples, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("samples hold NaN or infinity")
    if not (rate > 0 and band > 0):
        raise SpectrumError("rate and band must be positive")
    if band > rate / 2:
        raise SpectrumError(f"band {band:g} Hz beyond Nyquist ({rate / 2:g} Hz)")
    if SLOPE_HIGH > rate / 2:
        raise SpectrumError(f"slope range up to {SLOPE_HIGH:g} Hz beyond Nyquist ({rate / 2:g} Hz)")

    # Window the record
    length = len(values)
    frequency, power, density = windowed_density(values, rate)

    # Find the signal in the band
    last = int(math.floor(band * length / rate * (1 + 1e-12)))
    if last < DC_BINS + 2 * SIGNAL_HALF_WIDTH + 2:
        raise SpectrumError(f"band {band:g} Hz holds only {last} bins")
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:last + 1] = True
    peak = DC_BINS + int(np.argmax(power[DC_BINS:last + 1]))
    near_peak = np.zeros(len(power), dtype=bool)
    near_peak[max(peak - SIGNAL_HALF_WIDTH, 0):peak + SIGNAL_HALF_WIDTH + 1] = True
    signal_bins = near_peak & (np.arange(len(power)) >= DC_BINS)
    signal = float(np.sum(power[signal_bins]))
    signal_hz = float(np.sum(frequency[signal_bins] * power[signal_bins]) / signal) if signal > 0 else 0.0

    # Sum the rest of the band
    rest = in_band & ~signal_bins
    noise = float(np.sum(power[rest]))
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal in the band")
    if signal <= noise:
        raise SpectrumError(f"no signal in the band: the largest tone ({signal_hz:g} Hz) "
                            "holds less power than the rest of the band")

    # Find the largest spur
    spur_peak = int(np.flatnonzero(rest)[np.argmax(power[rest])])
    spur = group_power(power, spur_peak, rest)

    return {
        "signal_hz": signal_hz,
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(signal / spur),
        "slope_db_per_decade": noise_slope(frequency, density, ~near_peak & (np.arange(len(power)) >= DC_BINS)),
    }


def read_values(path, column=None):
    """Values of a text file, one a line, or of a named column under a header line."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    index = None
    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if column is not None and index is None:
            if column not in fields:
                raise SpectrumError(f"{path}:{number}: no column {column} in the header")
            index = fields.index(column)
            width = len(fields)
            continue
        if column is None and len(fields) != 1:
            raise SpectrumError(f"{path}:{number}: {len(fields)} fields, expected one value")
        if column is not None and len(fields) != width:
            raise SpectrumError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values.append(float(fields[0 if index is None else index]))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number") from None
    if column is not None and index is None:
        raise SpectrumError(f"{path}: no header line")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Spectrum figures of a record of output samples")
    parser.add_argument("path", help="text file, one value a line, or columns under a header")
    parser.add_argument("--column", help="name of the column to read")
    parser.add_argument("--rate", type=float, default=2e6, help="sample rate in Hz")
    parser.add_argument("--band", type=float, default=20e3, help="signal band in Hz")
    options = parser.parse_args(arguments)
    try:
        values = read_values(options.path, options.column)
        print(f"hoot_spectrum: {len(values)} samples from {options.path}", file=sys.stderr)
        figures = analyse(values, options.rate, options.band)
        offset = figures["signal_hz"] * len(values) / options.rate
        if abs(offset - round(offset)) > 0.1:
            print(f"hoot_spectrum: the tone lies {abs(offset - round(offset)):.2f} bin off a bin, "
                  "so its main lobe leaks into the noise", file=sys.stderr)
    except SpectrumError as error:
        print(f"hoot_spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
