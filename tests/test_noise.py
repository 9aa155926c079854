import numpy as np
import pytest

from model import noise

FREQUENCY = np.logspace(1, 5, 41)


def test_fit_recovers_white_and_flicker():
    white, flicker = (100e-9) ** 2, 1.5e-11
    white_fit, flicker_fit = noise.fit(FREQUENCY, noise.density(white, flicker, FREQUENCY))
    assert white_fit == pytest.approx(white, rel=1e-6)
    assert flicker_fit == pytest.approx(flicker, rel=1e-6)
    assert noise.corner_frequency(white_fit, flicker_fit) == pytest.approx(1500, rel=1e-6)


def test_fit_tells_density_from_power():
    # a density twice as high is four times the power
    white, flicker = noise.fit(FREQUENCY, 2 * noise.density(1e-14, 1e-11, FREQUENCY))
    assert white == pytest.approx(4e-14, rel=1e-6)
    assert flicker == pytest.approx(4e-11, rel=1e-6)


def test_fit_rejects_a_rising_spectrum():
    with pytest.raises(noise.FitError):
        noise.fit(FREQUENCY, np.sqrt(1e-14 * FREQUENCY))


def test_fit_rejects_nan_and_short_input():
    density = noise.density(1e-14, 1e-11, FREQUENCY)
    density[3] = np.nan
    with pytest.raises(noise.FitError, match="finite"):
        noise.fit(FREQUENCY, density)
    with pytest.raises(noise.FitError, match="four points"):
        noise.fit(FREQUENCY[:3], density[:3])
    with pytest.raises(noise.FitError, match="shape"):
        noise.fit(FREQUENCY, density[:-1])


def test_white_waveform_has_its_variance():
    step, count = 1e-6, 2**16
    record = noise.waveform(1e-12, 0.0, step, count, np.random.default_rng(3))
    # one-sided density S over 0 to 1 / (2 step)
    assert np.var(record) == pytest.approx(1e-12 / (2 * step), rel=0.03)


def test_flicker_waveform_grows_with_record_length():
    rng = np.random.default_rng(5)
    short = [np.var(noise.waveform(0.0, 1e-10, 1e-6, 2**10, rng)) for _ in range(40)]
    long = [np.var(noise.waveform(0.0, 1e-10, 1e-6, 2**16, rng)) for _ in range(40)]
    # K ln(f_high / f_low): ln(512) against ln(32768)
    assert np.mean(long) / np.mean(short) == pytest.approx(np.log(2**15) / np.log(2**9), rel=0.15)
