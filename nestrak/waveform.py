import numpy as np


class MeasureError(ValueError):
    pass


def check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge):
    """Interpolated times where value passes level, edge 'rise' or 'fall'."""
    time, value = check_trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, after=None):
    times = crossings(time, value, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level} after {after}")
    return float(times[0])


def pulses(time, value, level):
    """(start, end) of every high pulse; a trace that ends high is truncated."""
    time, value = check_trace(time, value)
    if value[-1] > level:
        raise MeasureError("trace ends inside a pulse")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if value[0] > level:
        falls = falls[1:]
    if rises.size != falls.size:
        raise MeasureError("unpaired edges")
    return list(zip(rises.tolist(), falls.tolist()))


def negative_peak(time, value, baseline, start, stop):
    """Depth below baseline and its time, for a pulse that must return inside the window."""
    time, value = check_trace(time, value)
    window = (time >= start) & (time <= stop)
    if time[-1] < stop or time[0] > start or np.count_nonzero(window) < 3:
        raise MeasureError("window not inside the trace")
    index = np.nonzero(window)[0]
    lowest = index[np.argmin(value[index])]
    if lowest == index[-1] or lowest == index[0]:
        raise MeasureError("peak at the edge of the window")
    # parabola through the lowest sample and its neighbours
    t = time[lowest - 1:lowest + 2]
    v = value[lowest - 1:lowest + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a > 0:
        shift = -b / (2 * a)
        if abs(shift) <= max(t[2] - t[1], t[1] - t[0]):
            return float(baseline - (c - b * b / (4 * a))), float(t[1] + shift)
    return float(baseline - value[lowest]), float(time[lowest])


def fall_min(widths):
    """Smallest decrease between neighbours, negative where a width rises."""
    widths = np.asarray(widths, dtype=float)
    if widths.size < 2 or not np.all(np.isfinite(widths)):
        raise MeasureError("need two or more finite widths")
    return float(np.min(widths[:-1] - widths[1:]))


def linearity_pct(charge, peak):
    """Largest deviation from the least-squares line, in % of the largest peak."""
    charge = np.asarray(charge, dtype=float)
    peak = np.asarray(peak, dtype=float)
    if charge.size < 3 or charge.shape != peak.shape:
        raise MeasureError("need three or more charges with one peak each")
    slope, offset = np.polyfit(charge, peak, 1)
    deviation = peak - (slope * charge + offset)
    return float(100 * np.max(np.abs(deviation)) / np.max(np.abs(peak)))


def rc_product(frequency, transfer):
    """R*C of a first-order low-pass from its complex transfer, 1/H = 1 + jwRC."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 2:
        raise MeasureError("frequency and transfer must be one-dimensional, equal and two or more long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise MeasureError("transfer holds a non-finite value")
    if np.any(frequency <= 0) or np.any(transfer == 0):
        raise MeasureError("frequency and transfer must be non-zero")
    inverse = 1 / transfer
    product = inverse.imag / (2 * np.pi * frequency)
    if np.any(product <= 0):
        raise MeasureError("the sample does not lag like a low-pass")
    if np.ptp(product) > 0.01 * np.mean(product) or np.any(np.abs(inverse.real - 1) > 0.01):
        raise MeasureError("the sample is not first order over the points")
    return float(np.mean(product))


def tracking_error_pct(value, factor, typical):
    """Deviation of value from the typical value scaled by factor, in %."""
    if not (np.isfinite(value) and np.isfinite(factor) and np.isfinite(typical)):
        raise MeasureError("tracking error needs finite inputs")
    if factor <= 0 or typical <= 0 or value <= 0:
        raise MeasureError("tracking error needs positive inputs")
    return float(100 * (value / (typical * factor) - 1))


def line_through_origin(charge, peak, low, high):
    """Slope of the least-squares line through the origin over low to high, and each peak's
    deviation from it in % of the peak at the highest charge."""
    charge = np.asarray(charge, dtype=float)
    peak = np.asarray(peak, dtype=float)
    if charge.ndim != 1 or charge.shape != peak.shape or not (np.all(np.isfinite(charge)) and np.all(np.isfinite(peak))):
        raise MeasureError("charges and peaks must be finite, one each")
    span = (charge >= low) & (charge <= high)
    if np.count_nonzero(span) < 3:
        raise MeasureError(f"need three or more charges from {low} to {high}")
    top = charge == np.max(charge[span])
    if np.any(peak <= 0):
        raise MeasureError("every peak must lie below the baseline")
    slope = float(np.sum(charge[span] * peak[span]) / np.sum(charge[span] ** 2))
    return slope, 100 * (peak - slope * charge) / float(peak[top][0])


def interval(time, first, second, level, after):
    """From the first trace's rise through level to the second's, each the first rise after `after`."""
    width = first_crossing(time, second, level, "rise", after) - first_crossing(time, first, level, "rise", after)
    if width < 0:
        raise MeasureError("the second trace rose before the first")
    return width
