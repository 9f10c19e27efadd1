import os
import re
import sys
from pathlib import Path

from nestrak.spicedata import run_log

# a settled operating point leaves SHOUT still; 20 uV in 1 us is a slow drift of a far-off state
DRIFT_UV = 20.0


def main():
    log = run_log(Path(os.environ["SIGNOFF_DIR"]))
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
