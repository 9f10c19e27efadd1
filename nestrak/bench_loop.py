import os
import sys
from pathlib import Path

from nestrak.loop import phase_margin
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError

LOOPS = ["csa", "csa_reset", "shaper", "shaper_search", "servo_slow", "servo_fast", "servo_search"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    margins = {}
    for loop in LOOPS:
        frequency, (real, imaginary) = read_wrdata(run / f"loop_{loop}.dat", 2)
        margins[loop], crossing = phase_margin(frequency, real + 1j * imaginary)
        print(f"# {loop}: {margins[loop]:.1f} degrees at {crossing / 1e6:.4g} MHz")
    print(f"csa_pm_deg = {margins['csa']:.2f}")
    print(f"csa_reset_pm_deg = {margins['csa_reset']:.2f}")
    print(f"shaper_pm_deg = {min(margins['shaper'], margins['shaper_search']):.2f}")
    print(f"servo_pm_deg = {min(margins['servo_slow'], margins['servo_fast'], margins['servo_search']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"loop post: {error}", file=sys.stderr)
        sys.exit(1)
