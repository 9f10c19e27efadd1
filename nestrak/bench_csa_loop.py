import os
import sys
from pathlib import Path

from nestrak.loop import phase_margin
from nestrak.spicedata import read_wrdata
from nestrak.waveform import MeasureError


def loop_margin(path):
    """Phase margin and crossover of a loop gain written by wrdata as real and imaginary parts."""
    frequency, (real, imaginary) = read_wrdata(path, 2)
    return phase_margin(frequency, real + 1j * imaginary)


def main():
    margin, crossing = loop_margin(Path(os.environ["SIGNOFF_DIR"]) / "loop_csa.dat")
    print(f"# csa: {margin:.1f} degrees at {crossing / 1e6:.4g} MHz")
    print(f"csa_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"loop post: {error}", file=sys.stderr)
        sys.exit(1)
