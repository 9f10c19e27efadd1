"""Checks that both operating points of the servo shift bench are true DC solutions.

ngspice falls back to a transient operating point when Newton, gmin stepping and source stepping
all fail, and says so only in its log. The shift between the servo's modes is meaningful only for
two converged DC solutions, so a run whose log shows the fallback, or whose SHOUT drifts in the
short transient that follows each operating point, is rejected.
"""
import os
import re
import sys
from pathlib import Path

# gmin stepping may fail on the way to a solution that source stepping then finds; only the
# transient fallback (after source stepping failed) leaves no DC solution
FALLBACK = ("source stepping failed", "Transient op started", "Transient op failed")
# a settled operating point leaves SHOUT still; 20 uV in 1 us is a slow drift of a far-off state
DRIFT_UV = 20.0


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    problems = [line for line in FALLBACK if line in log]
    if problems:
        raise ValueError("an operating point did not converge: " + "; ".join(problems))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    for state in ("operation", "calibration"):
        drift = float(figures[f"drift_{state}_uv"])
        if abs(drift) > DRIFT_UV:
            raise ValueError(f"SHOUT drifts by {drift:.1f} uV in 1 us after the {state} operating point")
    print(f"# both operating points converged; SHOUT drifts by {figures['drift_operation_uv']} and "
          f"{figures['drift_calibration_uv']} uV in 1 us after them")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"servo shift post: {error}", file=sys.stderr)
        sys.exit(1)
