import re

import numpy as np

from .waveform import MeasureError


def read_wrdata(path, columns, rows=2):
    """Columns of an ngspice wrdata file, which repeats the x vector before every y."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    if data.shape[0] < rows:
        raise MeasureError(f"{path} has {data.shape[0]} rows, expected at least {rows}")
    x = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], x):
            raise MeasureError(f"{path} column {2 * k} is not the x vector")
    return x, [data[:, 2 * k + 1] for k in range(columns)]


# gmin stepping may fail on the way to a solution that source stepping then finds; only the
# transient fallback after source stepping has failed leaves no DC solution
FALLBACK = ("source stepping failed", "Transient op started", "Transient op failed")


def check_operating_point(log):
    """ngspice log text; MeasureError where an operating point fell back to a transient one."""
    problems = [line for line in FALLBACK if line in log]
    if problems:
        raise MeasureError("an operating point did not converge: " + "; ".join(problems))


def run_log(run):
    """The run's ngspice log, checked for an operating point that did not converge."""
    try:
        log = (run / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read the run's log: {error}") from error
    check_operating_point(log)
    return log


def echoed(text, name):
    """The number that a deck printed as `name = number`, exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {found[0]}") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value
