import numpy as np
import pytest

from nestrak.noise import sampled_noise
from nestrak.waveform import MeasureError

FREQUENCY = np.logspace(3, 9, 601)


def rms_over_seeds(density, seeds=40):
    values = [sampled_noise(FREQUENCY, density, 10e-9, 400, np.random.default_rng(seed)) for seed in range(seeds)]
    return float(np.sqrt(np.mean(np.square(values)))), np.array(values)


def test_white_noise_keeps_its_band_rms():
    rms, _ = rms_over_seeds(np.full_like(FREQUENCY, 2e-9))
    # 2 nV/rtHz up to the 50 MHz Nyquist frequency of a 10 ns step
    assert rms == pytest.approx(2e-9 * np.sqrt(50e6), rel=0.05)
    double, _ = rms_over_seeds(np.full_like(FREQUENCY, 4e-9))
    assert double == pytest.approx(2 * rms, rel=0.02)


def test_low_frequency_noise_gives_correlated_samples():
    low = np.where(FREQUENCY < 1e6, 1e-6, 0.0)
    rms, values = rms_over_seeds(low)
    assert rms == pytest.approx(1e-6 * np.sqrt(1e6), rel=0.1)
    neighbours = np.mean([np.corrcoef(row[:-1], row[1:])[0, 1] for row in values])
    _, white = rms_over_seeds(np.full_like(FREQUENCY, 2e-9))
    assert neighbours > 0.95
    assert abs(np.mean([np.corrcoef(row[:-1], row[1:])[0, 1] for row in white])) < 0.1


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        sampled_noise(FREQUENCY[::-1], np.ones_like(FREQUENCY), 10e-9, 400, np.random.default_rng(1))
    with pytest.raises(MeasureError):
        sampled_noise(FREQUENCY, -np.ones_like(FREQUENCY), 10e-9, 400, np.random.default_rng(1))
    with pytest.raises(MeasureError):
        sampled_noise(FREQUENCY, np.ones(3), 10e-9, 400, np.random.default_rng(1))
