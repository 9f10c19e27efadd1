import numpy as np
import pytest

from nestrak.overrange import overrange_ok, report, worst
from nestrak.waveform import MeasureError

STEP = 0.05e-9
TIME = np.arange(0, 3.5e-6, STEP)
LEVEL = 0.6
HITS = [(300e-9, 10e-15), (800e-9, 200e-15), (1800e-9, 10e-15), (2300e-9, 1000e-15), (3300e-9, 10e-15)]


def square(*windows):
    value = np.zeros_like(TIME)
    for start, stop in windows:
        value[(TIME >= start) & (TIME < stop)] = 1.2
    return value


def traces(width_after=(3.0e-9, 3.0e-9), fire_after=(8.0e-9, 8.0e-9), late_lead=0.5e-9, extra_pulse=False):
    """Isolated 10 fC hit firing 8 ns after arrival with a 3 ns TIME_DIFF, then over-range hits firing 2 ns after."""
    cal = square((0, 50e-9))
    fire = [300e-9 + 8e-9, 802e-9, 1800e-9 + fire_after[0], 2302e-9, 3300e-9 + fire_after[1]]
    widths = [3.0e-9, 1.3e-9, width_after[0], 1.3e-9, width_after[1]]
    leads = [0.4e-9, 0.4e-9, 0.4e-9, late_lead, 0.4e-9]
    cmp1 = square(*[(f, f + 30e-9) for f in fire])
    pulses = [(f + lead, f + lead + w) for f, lead, w in zip(fire, leads, widths)]
    if extra_pulse:
        pulses.append((2600e-9, 2625e-9))
    time_diff = square(*pulses)
    reset = square(*[(end + 1e-9, end + 91e-9) for _, end in pulses[:5]])
    busy = square(*[(start, start + 150e-9) for start, _ in pulses[:5]])
    return time_diff, reset, cmp1, busy, cal


def test_worst_keeps_the_sign_of_the_largest_in_either_order():
    assert worst([0.2, -0.4]) == -0.4
    assert worst([-0.4, 0.2]) == -0.4
    assert worst([0.3, -0.1]) == 0.3
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


def test_overrange_hit_needs_one_pulse_close_to_comparator_one_and_one_reset():
    good = {"fire": 1e-6, "time_diff": [(1.0005e-6, 1.002e-6)], "resets": [(1.003e-6, 1.09e-6)]}
    assert overrange_ok(good)
    assert not overrange_ok({**good, "time_diff": [(1.0015e-6, 1.003e-6)]})
    assert not overrange_ok({**good, "time_diff": [(0.9995e-6, 1.001e-6)]})
    assert not overrange_ok({**good, "time_diff": good["time_diff"] * 2})
    assert not overrange_ok({**good, "resets": []})
    assert not overrange_ok({**good, "fire": None})


def test_report_of_a_clean_run():
    found, figures = report(TIME, *traces(), LEVEL, HITS)
    assert figures["overrange_ok"] == 2
    assert figures["stray_pulses"] == 0
    assert figures["follow_width_shift_ns"] == pytest.approx(0.0, abs=0.06)
    assert figures["follow_fire_shift_ns"] == pytest.approx(0.0, abs=0.06)
    assert found[3]["ready"] == pytest.approx(152.5e-9, abs=0.5e-9)


def test_follow_up_shifts_are_the_largest_with_their_sign():
    _, figures = report(TIME, *traces(width_after=(3.2e-9, 2.6e-9), fire_after=(8.3e-9, 9.0e-9)), LEVEL, HITS)
    assert figures["follow_width_shift_ns"] == pytest.approx(-0.4, abs=0.06)
    assert figures["follow_fire_shift_ns"] == pytest.approx(1.0, abs=0.06)


def test_late_pulse_and_second_pulse_are_counted_as_misses():
    _, figures = report(TIME, *traces(late_lead=1.5e-9), LEVEL, HITS)
    assert figures["overrange_ok"] == 1
    _, figures = report(TIME, *traces(extra_pulse=True), LEVEL, HITS)
    assert figures["overrange_ok"] == 1


def test_missing_small_hit_or_truncated_trace_fails():
    with pytest.raises(MeasureError):
        report(TIME, *traces(), LEVEL, HITS[1:])
    time_diff, reset, cmp1, busy, cal = traces()
    busy[-10:] = 1.2
    with pytest.raises(MeasureError):
        report(TIME, time_diff, reset, cmp1, busy, cal, LEVEL, HITS)
