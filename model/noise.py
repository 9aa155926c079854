"""Input noise of the follower: a white and a 1/f part, S(f) = S_white + K / f."""

import numpy as np

# fitted below the closed-loop roll-off
BAND = (10.0, 10e3)


class FitError(ValueError):
    pass


def fit(frequency, density, band=BAND):
    """S_white (V2/Hz) and K (V2) from a density in V/rtHz, by least squares on S(f)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise FitError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise FitError("the spectrum holds a value that is not finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise FitError(f"fewer than four points between {band[0]:g} and {band[1]:g} Hz")
    f, power = frequency[inside], density[inside] ** 2
    # weighted so that each point counts by its relative error
    basis = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise FitError(f"the spectrum is not white plus 1/f (white {white:.3g}, 1/f {flicker:.3g})")
    return float(white), float(flicker)


def corner_frequency(white, flicker):
    """Where the 1/f part equals the white part."""
    return flicker / white


def density(white, flicker, frequency):
    return np.sqrt(white + flicker / np.asarray(frequency, dtype=float))


def waveform(white, flicker, step, count, rng):
    """A noise record of count points step apart with S(f) = white + flicker / f.

    White noise is shaped in frequency; the 1/f part stops at the record's
    lowest frequency, 1 / (count step).
    """
    spectrum = np.fft.rfftfreq(count, step)
    amplitude = np.zeros_like(spectrum)
    amplitude[1:] = np.sqrt((white + flicker / spectrum[1:]) * count / (4 * step))
    phases = rng.standard_normal(spectrum.size) + 1j * rng.standard_normal(spectrum.size)
    return np.fft.irfft(amplitude * phases, count)
