import os
import sys
from pathlib import Path

from nestrak.deck import current_pulses, pwl_points
from nestrak.overrange import report
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    hits = current_pulses(*pwl_points((run / "run.sp").read_text(), "ihits"))
    time, (time_diff, reset, cmp1, cal, busy) = read_wrdata(run / "overrange.dat", 5)
    found, figures = report(time, time_diff, reset, cmp1, busy, cal, level, hits)
    for events in found:
        widths = " ".join(f"{(fall - rise) * 1e9:.2f}" for rise, fall in events["time_diff"])
        lead = ("none" if events["fire"] is None or not events["time_diff"]
                else f"{(events['time_diff'][0][0] - events['fire']) * 1e9:.3f}")
        ready = "none" if events["ready"] is None else f"{events['ready'] * 1e9:.1f}"
        print(f"# hit {events['charge']:.0f} fC: time_diff [{widths}] ns, lead on comparator one {lead} ns, "
              f"{len(events['resets'])} resets, ready {ready} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    largest = max(found, key=lambda events: events["charge"])
    if largest["ready"] is None:
        raise MeasureError("the largest hit never set busy")
    print(f"ready_largest_ns = {largest['ready'] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"overrange post: {error}", file=sys.stderr)
        sys.exit(1)
