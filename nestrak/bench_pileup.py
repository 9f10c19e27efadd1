import os
import sys
from pathlib import Path

from nestrak.deck import current_pulses, pwl_points
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError, first_crossing


def pileup_shift(time, cmp1, level, hits):
    """Firing delay of the last hit less that of the first, which must be the same charge."""
    if len(hits) != 3 or abs(hits[0][1] - hits[2][1]) > 1e-3 * hits[0][1]:
        raise MeasureError("pileup needs an isolated hit, a large hit, then the isolated charge again")
    alone = first_crossing(time, cmp1, level, "rise", after=hits[0][0]) - hits[0][0]
    late = first_crossing(time, cmp1, level, "rise", after=hits[2][0]) - hits[2][0]
    if alone > hits[1][0] - hits[0][0] or late > 100e-9:
        raise MeasureError("comparator one did not fire on the small hit")
    return late - alone, alone


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    hits = current_pulses(*pwl_points((run / "run.sp").read_text(), "ihits"))
    time, (cmp1, _) = read_wrdata(run / "pileup.dat", 2)
    shift, alone = pileup_shift(time, cmp1, level, hits)
    print(f"# isolated firing {alone * 1e9:.3f} ns after the hit")
    print(f"shift_ns = {shift * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"pileup post: {error}", file=sys.stderr)
        sys.exit(1)
