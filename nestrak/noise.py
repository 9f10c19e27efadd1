import numpy as np
from scipy import integrate

from .waveform import MeasureError


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (unit/sqrt(Hz)) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise data holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must not be negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError("noise data does not span the band")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = integrate.trapezoid(density[keep] ** 2, frequency[keep])
    return float(np.sqrt(power))


def enc_fc(output_rms, sensitivity):
    """Equivalent noise charge in fC from output rms (V) and gain (V/fC)."""
    if not (np.isfinite(output_rms) and np.isfinite(sensitivity)) or sensitivity == 0 or output_rms < 0:
        raise MeasureError("output rms must be finite and gain non-zero")
    return float(output_rms / abs(sensitivity))


def sampled_noise(frequency, density, step, count, rng):
    """count samples, step apart, of Gaussian noise with the given one-sided density (unit/sqrt(Hz)).

    Each frequency bin of the record gets its own random amplitude and phase, so samples are as
    correlated as the spectrum makes them. What lies below the first bin is one constant draw over the
    record and what lies above the Nyquist frequency is left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(frequency <= 0):
        raise MeasureError("noise data must be finite with positive frequencies")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must not be negative")
    if step <= 0 or count < 4:
        raise MeasureError("need a positive step and at least four samples")
    span = count * step
    bins = np.arange(1, count // 2 + 1) / span
    power = np.interp(bins, frequency, density ** 2, left=0.0, right=0.0) / span
    low = frequency <= 0.5 / span
    constant = integrate.trapezoid(density[low] ** 2, frequency[low]) if np.count_nonzero(low) > 1 else 0.0
    time = np.arange(count) * step
    phase = 2 * np.pi * np.outer(time, bins)
    cosine, sine = rng.normal(size=(2, bins.size))
    samples = np.cos(phase) @ (np.sqrt(power) * cosine) + np.sin(phase) @ (np.sqrt(power) * sine)
    return samples + rng.normal() * np.sqrt(constant)
