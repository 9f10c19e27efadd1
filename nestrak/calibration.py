import math
import re

import numpy as np
from scipy.stats import beta

from .waveform import MeasureError

LAST_CODE = 63
LOWEST_FLIP = 15
RELEASE_WAIT = 1e-6
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(text):
    """Changes of the one-bit signals of a VCD dump, {name: [(seconds, value)]}, each from time zero."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError("the VCD file has no timescale")
    unit = int(scale.group(1)) * TIME_UNITS[scale.group(2)]
    names = {}
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", text):
        if match.group(1) != "1":
            raise MeasureError(f"{match.group(3)} is wider than one bit")
        names[match.group(2)] = match.group(3)
    parts = re.split(r"\$enddefinitions\s+\$end", text)
    if not names or len(parts) != 2:
        raise MeasureError("the VCD file has no signal definitions")
    changes = {name: [] for name in names.values()}
    time = None
    for token in parts[1].split():
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError as error:
                raise MeasureError(f"bad VCD time {token}") from error
            if time is not None and now < time:
                raise MeasureError(f"VCD time runs back at {token}")
            time = now
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes[names[token[1:]]].append((time if time is not None else 0.0, token[0].lower()))
        else:
            raise MeasureError(f"unreadable VCD token {token!r}")
    for name, values in changes.items():
        if not values or values[0][0] != 0.0:
            raise MeasureError(f"{name} has no value at time zero")
    return changes


def level(changes, time):
    """Value of a signal at time, a change at that instant included."""
    value = None
    for when, new in changes:
        if when > time:
            break
        value = new
    if value is None:
        raise MeasureError(f"no value before {time}")
    return value


def code_at(bits, time):
    """Code from its bit signals, most significant first, at time."""
    code = 0
    for changes in bits:
        value = level(changes, time)
        if value not in "01":
            raise MeasureError(f"code bit reads {value} at {time}")
        code = 2 * code + int(value)
    return code


def flip_position(baseline, offset, low, step):
    """Code, in steps, above which the comparator reads fired in the calibration state (ladder half a step up)."""
    return (baseline - offset - low) / step - 0.5


def search_flip(position):
    """Flip code a noise-free search finds; code 0 is never tried, so 1 when every code fires, and 64 when none does."""
    return int(min(max(math.floor(position) + 1, 1), LAST_CODE + 1))


def tie_distance(position):
    """Distance, in steps, of the comparator's switching point from the nearest ladder level."""
    return abs(position - round(position))


def window_distance(position):
    """Distance, in steps, of a switching point from the nearest edge of the window of flip codes."""
    return min(abs(position - (LOWEST_FLIP - 1)), abs(position - LAST_CODE))


def expected_result(flip1, flip2):
    """CODE1, CODE2 and CAL_ERR that the controller must load for two flip codes."""
    code1 = max(flip1 - 5, 0)
    code2 = max(flip2 - 15, 0)
    error = any(flip > LAST_CODE or flip < LOWEST_FLIP for flip in (flip1, flip2))
    return code1, code2, error


def trim_error(threshold, offset, baseline, below):
    """Threshold with the comparator's offset, less its target below the idle baseline."""
    return threshold + offset - (baseline - below)


def _single(changes, start, end, value, name, failures):
    inside = [(when, new) for when, new in changes if start < when < end]
    if len(inside) != 1 or inside[0][1] != value:
        failures.append(f"{name} changes {[new for _, new in inside]} after the reset, not once to {value}")
        return None
    return inside[0][0]


def sequence_failures(signals, start, end):
    """Failed checks of one calibration between start and end: one reset release with every mode line high, then
    PARK falls, FAST at least RELEASE_WAIT later, then CAL and DONE, each once; CAL_ERR rises at most once."""
    for name in ("rst_n", "cal", "park", "fast", "done", "cal_err"):
        if name not in signals:
            raise MeasureError(f"no {name} signal")
    failures = []
    releases = [when for when, new in signals["rst_n"] if start < when < end and new == "1"]
    if len(releases) != 1:
        return [f"{len(releases)} reset releases in the calibration"]
    release = releases[0]
    for name, value in (("cal", "1"), ("park", "1"), ("fast", "1"), ("done", "0"), ("cal_err", "0")):
        if level(signals[name], release) != value:
            failures.append(f"{name} reads {level(signals[name], release)} at the reset release")
    park = _single(signals["park"], release, end, "0", "PARK", failures)
    fast = _single(signals["fast"], release, end, "0", "FAST", failures)
    cal = _single(signals["cal"], release, end, "0", "CAL", failures)
    done = _single(signals["done"], release, end, "1", "DONE", failures)
    error = [(when, new) for when, new in signals["cal_err"] if release < when < end]
    if error and [new for _, new in error] != ["1"]:
        failures.append(f"CAL_ERR changes {[new for _, new in error]} after the reset")
    if None in (park, fast, cal, done):
        return failures
    if fast - park < RELEASE_WAIT:
        failures.append(f"FAST falls {(fast - park) * 1e9:.1f} ns after PARK")
    if not park < fast < cal < done:
        failures.append("PARK, FAST, CAL and DONE out of order")
    if error and error[0][0] > done:
        failures.append("CAL_ERR rises after DONE")
    return failures


def describe(values, percentiles=(1, 5, 50, 95, 99)):
    """Mean, sigma, extremes and percentiles of a sample."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a distribution needs two or more finite values")
    summary = {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
               "min": float(np.min(values)), "max": float(np.max(values))}
    for percent in percentiles:
        summary[f"p{percent:g}"] = float(np.percentile(values, percent))
    return summary


def miss_bound(misses, trials, confidence=0.95):
    """One-sided Clopper-Pearson upper bound of a miss rate."""
    if trials < 1 or not 0 <= misses <= trials:
        raise MeasureError(f"{misses} misses in {trials} trials")
    if misses == trials:
        return 1.0
    return float(beta.ppf(confidence, misses + 1, trials - misses))
