import os
import sys
from pathlib import Path

from nestrak.channel import SMALL_FC, excursion, hit_report, hits_ok, measured, small_hit_ok, startup
from nestrak.deck import current_pulses, pwl_points
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError, first_crossing

CLOCK = 25e-9
DRIFT_SPAN = 2e-6
# the first code change ends the first bit's three votes, whose comparator samples are two clocks older still
FIRST_VOTE_LEAD = 4 * CLOCK


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    deck = (run / "run.sp").read_text()
    hits = current_pulses(*pwl_points(deck, "ihits"))
    ramp_end = pwl_points(deck, "vsupply", {"vdd": vdd})[0][-1]
    time, (shout, time_diff, reset, park, done, busy, cal_err, cmp2, code_bit) = read_wrdata(run / "channel.dat", 9)

    report, early = hit_report(time, time_diff, reset, busy, done, cmp2, level, hits)
    for hit in report:
        pulses = " ".join(f"{(fall - rise) * 1e9:.2f}{'' if on_cmp2 else ' (time-out)'}"
                          for rise, fall, on_cmp2 in hit["time_diff"])
        print(f"# hit {hit['charge_fc']:.1f} fC: time_diff [{pulses}] ns, "
              f"{len(hit['resets'])} resets, ready {hit['ready'] * 1e9:.1f} ns")
    if early:
        print(f"# {len(early)} pulses between DONE and the first hit")
    failed = int(cal_err[-1] > level)
    big = [hit for hit in report if hit["charge_fc"] >= SMALL_FC]
    small = [hit for hit in report if hit["charge_fc"] < SMALL_FC]
    if not small:
        raise MeasureError("the deck holds no hit below threshold two")
    print(f"cal_err = {failed}")
    print(f"hits_ok = {hits_ok(report, early, failed)}")
    print(f"ready_ns = {max(hit['ready'] for hit in big) * 1e9:.2f}")
    # the smallest hit lies between the thresholds at every corner and must end on the time-out
    lowest = min(small, key=lambda hit: hit["charge_fc"])
    print(f"ready_small_ns = {max(hit['ready'] for hit in small) * 1e9:.2f}")
    print(f"timeout_hit_ok = {int(small_hit_ok(lowest))}")
    widths = {round(hit["charge_fc"]): measured(hit) for hit in big}
    print("# widths " + " ".join(f"{charge} fC {'none' if width is None else f'{width * 1e9:.2f} ns'}"
                                 for charge, width in sorted(widths.items())))

    settle, last_vote = startup(time, shout, park, level, ramp_end, CLOCK)
    first_vote = first_crossing(time, code_bit, level, "rise", after=ramp_end) - FIRST_VOTE_LEAD
    done_at = first_crossing(time, done, level, "rise")
    if done_at + DRIFT_SPAN > hits[0][0]:
        raise MeasureError("the first hit comes less than 2 us after DONE")
    print(f"startup_us = {settle * 1e6:.4f}")
    print(f"first_vote_us = {(first_vote - ramp_end) * 1e6:.4f}")
    print(f"last_vote_us = {(last_vote - ramp_end) * 1e6:.4f}")
    print(f"search_excursion_mv = {excursion(time, shout, first_vote, last_vote, CLOCK) * 1e3:.4f}")
    print(f"done_drift_mv = {excursion(time, shout, done_at, done_at + DRIFT_SPAN, CLOCK) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"channel post: {error}", file=sys.stderr)
        sys.exit(1)
