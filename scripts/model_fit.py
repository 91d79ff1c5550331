"""White and flicker parts of a ring's bias noise density"""

import math

import numpy as np

BAND_LOW = 100.0
BAND_HIGH = 20e3
MIN_POINTS = 5


class FitError(Exception):
    pass


def read_density(path):
    """Frequencies and noise densities (1/sqrt(Hz)) from an ngspice wrdata file with a header."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0][0] != "frequency" or len(rows[0]) != 2:
        raise FitError(f"{path}: no header line 'frequency NAME'")
    frequency, density = [], []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            frequency.append(float(fields[0]))
            density.append(float(fields[1]))
        except ValueError:
            raise FitError(f"{path}:{number}: unparsed line") from None
    return frequency, density


def fit_density(frequency, density):
    """White level (1/Hz) and flicker coefficient (1/Hz at 1 Hz) of S(f) = white + flicker/f.

    The fit is to the power density, density squared, with each point weighted by its own
    level, so that the low end does not outweigh the white floor. Neither part may be
    negative: a part that fits below zero is dropped and the other is fitted alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape:
        raise FitError("frequency and density must be two sequences of one length")
    if len(frequency) < MIN_POINTS:
        raise FitError(f"{len(frequency)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise FitError("the spectrum holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(power <= 0):
        raise FitError("frequencies and densities must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must rise")

    # Solve (white + flicker/f) / S = 1 in the least-squares sense
    columns = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    target = np.ones(len(frequency))
    white, flicker = np.linalg.lstsq(columns, target, rcond=None)[0]
    if white < 0:
        white = 0.0
        flicker = float(columns[:, 1] @ target / (columns[:, 1] @ columns[:, 1]))
    elif flicker < 0:
        flicker = 0.0
        white = float(columns[:, 0] @ target / (columns[:, 0] @ columns[:, 0]))
    return float(white), float(flicker)


def worst_deviation(frequency, density, white, flicker):
    """Largest relative deviation of the fitted density from the given one."""
    frequency = np.asarray(frequency, dtype=float)
    fitted = np.sqrt(white + flicker / frequency)
    return float(np.max(np.abs(fitted / np.asarray(density, dtype=float) - 1.0)))


def band_rms(white, flicker, low=BAND_LOW, high=BAND_HIGH):
    """Rms of S(f) = white + flicker/f from low to high."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def check_total(white, flicker, printed_ppm, tolerance=0.02):
    """Relative error of the fit's in-band rms against the rms that ring_noise printed."""
    if not printed_ppm > 0:
        raise FitError(f"in-band noise of {printed_ppm} ppm is not positive")
    error = band_rms(white, flicker) * 1e6 / printed_ppm - 1.0
    if abs(error) > tolerance:
        raise FitError(f"the fit gives {band_rms(white, flicker) * 1e6:.3f} ppm in band against "
                       f"{printed_ppm:.3f} ppm from ring_noise ({100 * error:+.2f}%)")
    return error
