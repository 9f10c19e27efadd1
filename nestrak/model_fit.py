from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .waveform import MeasureError, check_trace

PREAMP_TOLERANCE = 0.01
SHAPER_TOLERANCE = 0.03
RECORD_STEP = 0.1e-9
RECORD_POINTS = 2 ** 15


@dataclass
class Parts:
    """Feedback pair, pole-zero network and low-pass, in ohm and farad."""
    cf: float
    rf: float
    cpz: float
    rpz: float
    r1: float
    c1: float
    r2: float
    r3: float
    c2: float


@dataclass
class OpAmp:
    a0: float
    gbw: float
    fp2: float
    residual: float = 0.0


@dataclass
class Preamp:
    gm: float
    ro: float
    cin: float
    cout: float
    residual: float = 0.0


@dataclass
class Tube:
    capacitance: float
    resistance: float


def opamp_gain(s, opamp):
    w1 = 2 * np.pi * opamp.gbw / opamp.a0
    return opamp.a0 / (1 + s / w1) / (1 + s / (2 * np.pi * opamp.fp2))


def _laplace(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return 2j * np.pi * np.where(frequency > 0, frequency, 1e-3)


def shaper_transfer(frequency, parts, opamp):
    """SHOUT over CSAOUT: pole-zero network into the multiple-feedback low-pass."""
    s = _laplace(frequency)
    gain = opamp_gain(s, opamp)
    zin = parts.rpz / (1 + s * parts.rpz * parts.cpz) + parts.r1
    summing = 1 / zin + s * parts.c1 + 1 / parts.r2 + 1 / parts.r3
    # the inverting input follows from the summing node through R3 and C2
    follow = 1 + s * parts.c2 * parts.r3 * (1 + gain)
    return -gain / (zin * (follow * summing + gain / parts.r2 - 1 / parts.r3))


def hit_transfer(frequency, parts, opamp, preamp, tube):
    """CSAOUT and SHOUT per ampere drawn out of the tube, from the channel's node equations."""
    s = _laplace(frequency)
    gain = opamp_gain(s, opamp)
    feedback = 1 / parts.rf + s * parts.cf
    network = 1 / parts.rpz + s * parts.cpz
    series = 1 / tube.resistance
    matrix = np.zeros((s.size, 6, 6), dtype=complex)
    drive = np.zeros((s.size, 6, 1), dtype=complex)

    # tube
    matrix[:, 0, 0] = s * tube.capacitance + series
    matrix[:, 0, 1] = -series
    drive[:, 0, 0] = -1

    # preamplifier input and output
    matrix[:, 1, 0] = -series
    matrix[:, 1, 1] = series + s * preamp.cin + feedback
    matrix[:, 1, 2] = -feedback
    matrix[:, 2, 1] = preamp.gm - feedback
    matrix[:, 2, 2] = feedback + 1 / preamp.ro + s * preamp.cout + network
    matrix[:, 2, 3] = -network

    # pole-zero network, summing node and inverting input; the op-amp output is -gain times the latter
    matrix[:, 3, 2] = -network
    matrix[:, 3, 3] = network + 1 / parts.r1
    matrix[:, 3, 4] = -1 / parts.r1
    matrix[:, 4, 3] = -1 / parts.r1
    matrix[:, 4, 4] = 1 / parts.r1 + s * parts.c1 + 1 / parts.r2 + 1 / parts.r3
    matrix[:, 4, 5] = gain / parts.r2 - 1 / parts.r3
    matrix[:, 5, 4] = -1 / parts.r3
    matrix[:, 5, 5] = 1 / parts.r3 + s * parts.c2 * (1 + gain)

    nodes = np.linalg.solve(matrix, drive)[:, :, 0]
    return nodes[:, 2], -gain * nodes[:, 5]


def hit_response(hit_time, hit_current, transfer, start):
    """Waveforms on a uniform grid from start for a pwl current, through each transfer(frequency)."""
    grid = start + RECORD_STEP * np.arange(RECORD_POINTS)
    current = np.interp(grid, hit_time, hit_current, left=0.0, right=0.0)
    frequency = np.fft.rfftfreq(RECORD_POINTS, RECORD_STEP)
    spectrum = np.fft.rfft(current)
    return grid, [np.fft.irfft(spectrum * h, RECORD_POINTS) for h in transfer(frequency)]


def _band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 10:
        raise MeasureError("frequency and response must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("response holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError("response does not span the band")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.any(values[keep] == 0):
        raise MeasureError("response is zero inside the band")
    return frequency[keep], values[keep]


def fit_opamp(frequency, transfer, parts, low=10e3, high=100e6):
    """Op-amp gain and poles that bring the shaper's node equations onto its measured transfer."""
    frequency, transfer = _band(frequency, transfer, low, high)

    def residual(x):
        error = shaper_transfer(frequency, parts, OpAmp(*np.exp(x))) / transfer - 1
        return np.concatenate([error.real, error.imag])

    best = None
    for a0 in (100.0, 1000.0):
        for gbw in (0.3e9, 1e9, 3e9):
            result = optimize.least_squares(residual, np.log([a0, gbw, gbw]), max_nfev=400)
            if best is None or result.cost < best.cost:
                best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > SHAPER_TOLERANCE:
        raise MeasureError(f"shaper fit leaves {rms * 100:.2f}% rms of the transfer")
    return OpAmp(*(float(value) for value in np.exp(best.x)), rms)


def fit_preamp(time, output, hit_time, hit_current, parts, opamp, gm, tube, span=1.2e-6):
    """Output resistance and node capacitances of the preamplifier, its gm given, from one small hit."""
    time, output = check_trace(time, output)
    hit_time = np.asarray(hit_time, dtype=float)
    hit_current = np.asarray(hit_current, dtype=float)
    active = hit_time[hit_current != 0]
    if active.size == 0:
        raise MeasureError("the hit current is zero everywhere")
    start = float(hit_time[max(int(np.argmax(hit_current != 0)) - 1, 0)])
    if np.trapezoid(hit_current, hit_time) <= 0:
        raise MeasureError("the hit must draw charge out of the input")
    if not (np.isfinite(gm) and gm > 0):
        raise MeasureError("the preamplifier's gm must be positive")
    if time[0] > start - 20e-9:
        raise MeasureError("trace starts less than 20 ns before the hit")
    if time[-1] < start + span:
        raise MeasureError(f"trace ends before {span * 1e9:.0f} ns after the hit")

    idle = float(np.mean(output[(time >= start - 20e-9) & (time < start)]))
    origin = start - 10e-9
    grid = origin + RECORD_STEP * np.arange(RECORD_POINTS)
    window = grid < start + span
    data = np.interp(grid[window], time, output) - idle
    scale = float(np.max(np.abs(data)))
    if scale == 0:
        raise MeasureError("the preamplifier output does not move")

    def residual(x):
        preamp = Preamp(gm, *np.exp(x))
        _, (model,) = hit_response(hit_time, hit_current,
                                   lambda f: [hit_transfer(f, parts, opamp, preamp, tube)[0]], origin)
        return (model[window] - data) / scale

    best = None
    for cin in (1e-12, 5e-12):
        result = optimize.least_squares(residual, np.log([1e6 / gm, cin, 0.5e-12]), max_nfev=300)
        if best is None or result.cost < best.cost:
            best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > PREAMP_TOLERANCE:
        raise MeasureError(f"preamplifier fit leaves {rms * 100:.2f}% rms of the peak")
    return Preamp(float(gm), *(float(value) for value in np.exp(best.x)), rms)


def servo_tau(frequency, admittance, r2):
    """Loop time constant of the servo, 1/(2 pi f) where its current into the summing node, times R2, equals SHOUT's error."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise MeasureError("frequency and admittance must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise MeasureError("servo data must be finite with positive frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly")
    if not (np.isfinite(r2) and r2 > 0):
        raise MeasureError("R2 must be positive")
    loop = np.log(np.abs(admittance) * r2)
    falls = np.nonzero((loop[:-1] > 0) & (loop[1:] <= 0))[0]
    if falls.size != 1 or np.any(loop[falls[0] + 1:] > 0):
        raise MeasureError("the servo's loop gain does not fall through one exactly once")
    k = falls[0]
    share = loop[k] / (loop[k] - loop[k + 1])
    crossover = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
    phase = np.degrees(np.angle(admittance[k] if share < 0.5 else admittance[k + 1]))
    if not -135 <= phase <= -45:
        raise MeasureError(f"the servo is no integrator with negative feedback at its crossover ({phase:.0f} deg)")
    return 1 / (2 * np.pi * crossover)


def comparator_delay(time, shout, threshold, output, level, after):
    """From SHOUT falling through its threshold to the comparator's output rising through level."""
    time, shout = check_trace(time, shout)
    _, threshold = check_trace(time, threshold)
    _, output = check_trace(time, output)
    below = shout - threshold
    index = np.nonzero((time[:-1] >= after) & (below[:-1] > 0) & (below[1:] <= 0))[0]
    if index.size == 0:
        raise MeasureError("SHOUT never falls through the threshold")
    k = index[0]
    crossing = time[k] + below[k] * (time[k + 1] - time[k]) / (below[k] - below[k + 1])
    if np.interp(crossing, time, output) > level:
        raise MeasureError("the comparator had fired before the crossing")
    rises = np.nonzero((time[1:] > crossing) & (output[:-1] <= level) & (output[1:] > level))[0]
    if rises.size == 0:
        raise MeasureError("the comparator does not rise after the crossing")
    j = rises[0]
    fired = time[j] + (level - output[j]) * (time[j + 1] - time[j]) / (output[j + 1] - output[j])
    return float(fired - crossing)


def peak_error_pct(model_depth, transistor_depth):
    if not (np.isfinite(model_depth) and np.isfinite(transistor_depth)) or transistor_depth <= 0:
        raise MeasureError("the transistor peak must lie below the baseline")
    return float(100 * (model_depth - transistor_depth) / transistor_depth)
