import bisect
import re

import numpy as np
from scipy import integrate

from .waveform import MeasureError


def checked_density(frequency, density):
    """Frequency and density as arrays, one-dimensional, finite, rising and not negative."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise data holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must not be negative")
    return frequency, density


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (unit/sqrt(Hz)) between low and high."""
    frequency, density = checked_density(frequency, density)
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

# Block of each top-level instance of the noise bench's channel; the shaper is split into its op-amp,
# its servo and the rest (pole-zero network, park switches, resistors of the low-pass, VBL filter).
BLOCKS = {
    "xcsa": "preamplifier",
    "rtube": "detector",
    "xshaper.xamp": "shaper op-amp",
    "xshaper.xservo": "servo",
    "xshaper": "shaper network",
    "xbias": "bias",
    "rload_os": "bias",
    "xvbl": "divider",
    "rrefl": "divider",
    "rrefh": "divider",
    "xdac1": "ladders",
    "xdac2": "ladders",
    "xcmp1": "comparators",
    "xcmp2": "comparators",
    "xmode_buf": "logic",
    "xt0": "logic",
    "xt1": "logic",
}

_TOTAL_LINE = re.compile(r"^(onoise_total\S*(?: [^=]*?)?) = (\S+)\s*$", re.MULTILINE)


def noise_totals(text):
    """(name, rms) pairs of an ngspice integrated-noise plot printed with `print all`, in order.

    Names can repeat (PSP reports two flicker sources) and r3_cmc's source names hold spaces.
    """
    pairs = []
    for name, value in _TOTAL_LINE.findall(text):
        try:
            pairs.append((name.strip(), float(value)))
        except ValueError as error:
            raise MeasureError(f"noise total {name} is not a number: {value}") from error
    if not pairs or pairs[0][0] != "onoise_total":
        raise MeasureError("no onoise_total in the integrated-noise plot")
    return pairs


def noise_sources(pairs):
    """The individual noise sources (the leaves), as (name, mean-square) pairs.

    ngspice lists each device's total next to its sources, and for the OSDI devices of the kit (PSP
    transistors, r3_cmc resistors) the device-total entry holds another vector's value, so the
    sources are summed instead: an entry is a device total when another entry extends its name by
    an underscore. The sources' powers must add up to the output total.
    """
    names = sorted({name for name, _ in pairs})
    total = pairs[0][1]
    leaves = []
    for name, rms in pairs[1:]:
        # the names that extend this one sort right after name + "_"
        index = bisect.bisect_left(names, name + "_")
        if index < len(names) and names[index].startswith(name + "_"):
            continue
        leaves.append((name, rms * rms))
    power = sum(p for _, p in leaves)
    if not np.isfinite(power) or total <= 0 or abs(power / total**2 - 1) > 0.02:
        raise MeasureError(f"noise sources add up to {power:.4g} V^2, the total is {total**2:.4g} V^2")
    return leaves


def _instance(name, devices):
    """Hierarchical instance of a source: xshaper.xservo.xpc for n.xshaper.xservo.xpc.nsg13_lv_pmos_idid."""
    body = name[len("onoise_total_"):]
    if "." in body:
        return body.split(".")[1:-1]
    # a top-level element: its device total is the longest entry that its name extends
    owners = [d for d in devices if name.startswith(d + "_")]
    return [max(owners, key=len)[len("onoise_total_"):]] if owners else [body]


def block_shares(pairs, blocks=BLOCKS):
    """Share of each block in the output noise power, in percent, from the integrated-noise plot."""
    leaves = noise_sources(pairs)
    devices = {name for name, _ in pairs}
    total = sum(p for _, p in leaves)
    shares = {}
    for name, power in leaves:
        path = _instance(name, devices)
        block = blocks.get(".".join(path[:2])) or blocks.get(path[0], "other")
        shares[block] = shares.get(block, 0.0) + 100 * power / total
    return shares


def cumulative_rms(frequency, density):
    """RMS integrated from the first frequency up to each one."""
    frequency, density = checked_density(frequency, density)
    power = integrate.cumulative_trapezoid(density ** 2, frequency, initial=0.0)
    return np.sqrt(power)
