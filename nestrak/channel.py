import numpy as np

from .waveform import MeasureError, check_trace, crossings, first_crossing, pulses

SMALL_FC = 4.0
PRIMARY_GAP = 200e-9
# TIME_DIFF falls this soon after comparator two fires; a later fall is the time-out's
CMP2_DELAY = 2e-9


def split_hits(hits):
    """Primary hits (start, fC) and the secondary pulses that follow within PRIMARY_GAP."""
    primaries, secondaries = [], []
    last = None
    for start, charge in hits:
        if last is not None and start - last < PRIMARY_GAP:
            secondaries.append((start, charge))
        else:
            primaries.append((start, charge))
            last = start
    return primaries, secondaries


def ends_on(time, comparator, level, end, delay=CMP2_DELAY):
    """True when the comparator rose within delay before end."""
    rises = crossings(time, comparator, level, "rise")
    return bool(np.any((rises <= end) & (rises >= end - delay)))


def hit_report(time, time_diff, reset, busy, done, cmp2, level, hits):
    """Per primary hit: charge, TIME_DIFF pulses with how each ended, resets, ready time; plus pulses before the first hit."""
    done_at = first_crossing(time, done, level, "rise")
    primaries, _ = split_hits(hits)
    if not primaries or primaries[0][0] <= done_at:
        raise MeasureError("no primary hit after DONE")
    td_pulses = pulses(time, time_diff, level)
    reset_pulses = [pulse for pulse in pulses(time, reset, level) if pulse[0] > done_at]
    busy_pulses = pulses(time, busy, level)
    ends = [start for start, _ in primaries[1:]] + [time[-1]]
    report = []
    for (start, charge), end in zip(primaries, ends):
        inside = [(rise, fall, ends_on(time, cmp2, level, fall)) for rise, fall in td_pulses if start <= rise < end]
        resets = [p for p in reset_pulses if start <= p[0] < end]
        # a hit that fires nothing leaves the channel ready throughout
        busy_here = [p for p in busy_pulses if start <= p[0] < end]
        ready = busy_here[-1][1] - start if busy_here else 0.0
        if busy_here and busy_here[-1][1] > end:
            raise MeasureError(f"hit at {start} not ready before the next")
        report.append({"start": start, "charge_fc": charge * 1e15, "time_diff": inside,
                       "resets": resets, "ready": ready})
    early = [p for p in td_pulses if done_at <= p[0] < primaries[0][0]]
    early += [p for p in reset_pulses if p[0] < primaries[0][0]]
    return report, early


def measured(hit):
    """Width of a hit's single TIME_DIFF pulse that comparator two ended, with one reset; else None."""
    if len(hit["time_diff"]) != 1 or len(hit["resets"]) != 1:
        return None
    rise, fall, on_cmp2 = hit["time_diff"][0]
    return fall - rise if on_cmp2 else None


def hits_ok(report, early, cal_err):
    """Primary hits above SMALL_FC measured right, whose widths fall with charge; none after a failed calibration."""
    if early or cal_err:
        return 0
    widths = [(hit["charge_fc"], measured(hit)) for hit in report if hit["charge_fc"] >= SMALL_FC]
    good = [(charge, width) for charge, width in widths if width is not None]
    return sum(1 for charge, width in good
               if all(width < other for smaller, other in good if smaller < charge)
               and all(width > other for larger, other in good if larger > charge))


def small_hit_ok(hit):
    """A hit below threshold two gives one TIME_DIFF pulse, ended by the time-out, and one reset."""
    if len(hit["time_diff"]) != 1 or len(hit["resets"]) != 1:
        return False
    return not hit["time_diff"][0][2]


def startup(time, shout, park, level, ramp_end, clock, band=0.5e-3):
    """Ramp end until SHOUT stays within band of its value at the last vote, one clock before PARK falls."""
    time, shout = check_trace(time, shout)
    vote = first_crossing(time, park, level, "fall", after=ramp_end) - clock
    if vote <= ramp_end:
        raise MeasureError("last vote before the end of the ramp")
    reference = np.interp(vote, time, shout)
    window = (time >= ramp_end) & (time <= vote)
    outside = time[window][np.abs(shout[window] - reference) > band]
    settled = outside[-1] if outside.size else ramp_end
    return float(settled - ramp_end), float(vote)


def clock_means(time, value, start, stop, clock):
    """Mean of value over each whole clock period between start and stop."""
    time, value = check_trace(time, value)
    if start < time[0] or stop > time[-1] or stop - start < clock:
        raise MeasureError("window not inside the trace or shorter than a clock")
    edges = np.arange(start, stop - 0.5 * clock, clock)
    grid = np.linspace(0.0, clock, 51)
    return np.array([np.mean(np.interp(edge + grid, time, value)) for edge in edges])


def excursion(time, value, start, stop, clock):
    """Peak-to-peak of the clock-period means of value between start and stop."""
    means = clock_means(time, value, start, stop, clock)
    return float(np.max(means) - np.min(means))
