import numpy as np

from .waveform import MeasureError, first_crossing, pulses

IN_RANGE_FC = 100.0
# TIME_DIFF must rise this soon after comparator one
LEAD = 1e-9


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def windows(hits, stop):
    """Each hit's (start, charge in fC, end), the end being the next hit or the trace's end."""
    ends = [start for start, _ in hits[1:]] + [stop]
    return [(start, charge * 1e15, end) for (start, charge), end in zip(hits, ends)]


def hit_events(time, time_diff, reset, cmp1, busy, level, start, end):
    """TIME_DIFF pulses, resets, comparator one's first rise and the ready time of one hit's window."""
    inside = lambda found: [pulse for pulse in found if start <= pulse[0] < end]
    fired = [pulse for pulse in pulses(time, cmp1, level) if start <= pulse[0] < end]
    busy_here = inside(pulses(time, busy, level))
    if busy_here and busy_here[-1][1] > end:
        raise MeasureError(f"hit at {start} not ready before the next")
    return {
        "time_diff": inside(pulses(time, time_diff, level)),
        "resets": inside(pulses(time, reset, level)),
        "fire": fired[0][0] if fired else None,
        "ready": busy_here[-1][1] - start if busy_here else None,
    }


def overrange_ok(events):
    """Exactly one TIME_DIFF pulse, rising within LEAD of comparator one, and exactly one reset."""
    if events["fire"] is None or len(events["time_diff"]) != 1 or len(events["resets"]) != 1:
        return False
    lead = events["time_diff"][0][0] - events["fire"]
    return 0.0 <= lead <= LEAD


def follow_up_shifts(reference, follow_ups):
    """Worst TIME_DIFF width and comparator-one time shifts of the follow-up hits against the reference hit."""
    for events in [reference, *follow_ups]:
        if events["fire"] is None or len(events["time_diff"]) != 1:
            raise MeasureError("a 10 fC hit did not give exactly one TIME_DIFF pulse")
    width = lambda events: events["time_diff"][0][1] - events["time_diff"][0][0]
    return (worst([width(events) - width(reference) for events in follow_ups]),
            worst([(events["fire"] - events["start"]) - (reference["fire"] - reference["start"])
                   for events in follow_ups]))


def stray_pulses(time, time_diff, level, armed_at, first_hit):
    """TIME_DIFF pulses after the one-shot is armed and before the first hit."""
    return sum(1 for rise, _ in pulses(time, time_diff, level) if armed_at <= rise < first_hit)


def report(time, time_diff, reset, cmp1, busy, cal, level, hits):
    armed_at = first_crossing(time, cal, level, "fall")
    if not hits or hits[0][0] <= armed_at:
        raise MeasureError("no hit after CAL falls")
    found = []
    for start, charge, end in windows(hits, time[-1]):
        events = hit_events(time, time_diff, reset, cmp1, busy, level, start, end)
        events.update(start=start, charge=charge)
        found.append(events)
    over = [events for events in found if events["charge"] > IN_RANGE_FC]
    small = [events for events in found if events["charge"] <= IN_RANGE_FC]
    if not over or len(small) < 2 or small[0]["start"] > over[0]["start"]:
        raise MeasureError("the deck needs an isolated small hit, then over-range hits each followed by one")
    width_shift, fire_shift = follow_up_shifts(small[0], small[1:])
    return found, {
        "overrange_ok": sum(overrange_ok(events) for events in over),
        "stray_pulses": stray_pulses(time, time_diff, level, armed_at, hits[0][0]),
        "follow_width_shift_ns": width_shift * 1e9,
        "follow_fire_shift_ns": fire_shift * 1e9,
    }
