import os
import sys
from pathlib import Path

from nestrak.channel import ends_on
from nestrak.deck import current_pulses, pwl_points
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError, fall_min, first_crossing, pulses


def widths_by_hit(time, time_diff, cal, cmp2, level, hits):
    """TIME_DIFF width of each hit, which must give exactly one pulse before the next hit, ended by comparator two."""
    armed_at = first_crossing(time, cal, level, "fall")
    found = [pulse for pulse in pulses(time, time_diff, level) if pulse[0] > armed_at]
    if any(pulse[0] < hits[0][0] for pulse in found):
        raise MeasureError("TIME_DIFF pulse before the first hit")
    ends = [start for start, _ in hits[1:]] + [time[-1]]
    widths = []
    for (start, charge), end in zip(hits, ends):
        inside = [p for p in found if start <= p[0] < end]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} TIME_DIFF pulses for the {charge * 1e15:.1f} fC hit")
        if not ends_on(time, cmp2, level, inside[0][1]):
            raise MeasureError(f"the time-out, not comparator two, ended TIME_DIFF of the {charge * 1e15:.1f} fC hit")
        widths.append((charge * 1e15, inside[0][1] - inside[0][0]))
    return widths


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    hits = current_pulses(*pwl_points((run / "run.sp").read_text(), "ihits"))
    time, (time_diff, cal, cmp2) = read_wrdata(run / "timediff.dat", 3)
    widths = widths_by_hit(time, time_diff, cal, cmp2, level, hits)
    for charge, width in widths:
        print(f"width_{round(charge)}fc_ns = {width * 1e9:.3f}")
    ordered = [width for _, width in sorted(widths)]
    print(f"fall_min_ns = {fall_min(ordered) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"timediff post: {error}", file=sys.stderr)
        sys.exit(1)
