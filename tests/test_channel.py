import numpy as np
import pytest

from nestrak.channel import ends_on, excursion, hit_report, hits_ok, small_hit_ok
from nestrak.waveform import MeasureError

STEP = 0.1e-9
TIME = np.arange(0, 3e-6, STEP)


def square(*windows):
    value = np.zeros_like(TIME)
    for start, stop in windows:
        value[(TIME >= start) & (TIME < stop)] = 1.2
    return value


def hit(charge, width, on_cmp2=True, resets=1):
    return {"charge_fc": charge, "time_diff": [(0.0, width, on_cmp2)], "resets": [(0, 1)] * resets, "ready": 150e-9}


def test_time_diff_ended_by_comparator_two_or_the_time_out():
    cmp2 = square((100e-9, 200e-9))
    assert ends_on(TIME, cmp2, 0.6, 100.8e-9)
    # the time-out ends a pulse 35 ns after it began, with comparator two still low
    assert not ends_on(TIME, cmp2, 0.6, 135e-9 - 40e-9)
    assert not ends_on(TIME, cmp2, 0.6, 105e-9)


def test_report_of_one_measured_and_one_timed_out_hit():
    hits = [(1.0e-6, 5e-15), (2.0e-6, 3e-15)]
    done = square((0.5e-6, 3e-6))
    time_diff = square((1.010e-6, 1.014e-6), (2.015e-6, 2.050e-6))
    cmp2 = square((1.0135e-6, 1.030e-6))
    reset = square((1.015e-6, 1.105e-6), (2.051e-6, 2.141e-6))
    busy = square((1.010e-6, 1.160e-6), (2.015e-6, 2.200e-6))
    report, early = hit_report(TIME, time_diff, reset, busy, done, cmp2, 0.6, hits)
    assert early == []
    first, second = report
    assert first["time_diff"][0][1] - first["time_diff"][0][0] == pytest.approx(4e-9, abs=0.2e-9)
    assert first["time_diff"][0][2] and not second["time_diff"][0][2]
    assert first["ready"] == pytest.approx(160e-9, abs=0.2e-9)
    assert small_hit_ok(second) and not small_hit_ok(first)


def test_pulse_before_the_first_hit_is_early():
    hits = [(1.0e-6, 5e-15)]
    time_diff = square((0.7e-6, 0.71e-6), (1.010e-6, 1.014e-6))
    report, early = hit_report(TIME, time_diff, square((1.015e-6, 1.1e-6)), square((1.01e-6, 1.16e-6)),
                               square((0.5e-6, 3e-6)), square((1.0135e-6, 1.03e-6)), 0.6, hits)
    assert len(early) == 1
    assert hits_ok(report, early, 0) == 0


def test_report_without_done_fails():
    with pytest.raises(MeasureError):
        hit_report(TIME, square(), square(), square(), square(), square(), 0.6, [(1e-6, 5e-15)])


def test_hits_counted_only_when_widths_fall_with_charge():
    falling = [hit(5, 4.3e-9), hit(20, 1.2e-9), hit(50, 0.7e-9), hit(100, 0.5e-9)]
    assert hits_ok(falling, [], 0) == 4
    # 20 fC wider than 5 fC: both break the order, the other two still fall
    assert hits_ok([hit(5, 4.3e-9), hit(20, 5.0e-9), hit(50, 0.7e-9), hit(100, 0.5e-9)], [], 0) == 2
    # the same fault the other way round
    assert hits_ok([hit(5, 4.3e-9), hit(20, 1.2e-9), hit(50, 0.4e-9), hit(100, 0.5e-9)], [], 0) == 2
    assert hits_ok(falling, [], 1) == 0


def test_timed_out_or_twice_reset_hit_is_not_counted():
    assert hits_ok([hit(5, 35e-9, on_cmp2=False), hit(20, 1.2e-9), hit(50, 0.7e-9), hit(100, 0.5e-9)], [], 0) == 3
    assert hits_ok([hit(5, 4.3e-9), hit(20, 1.2e-9, resets=2), hit(50, 0.7e-9), hit(100, 0.5e-9)], [], 0) == 3
    assert not small_hit_ok(hit(3, 35e-9, on_cmp2=False, resets=0))


def test_excursion_sees_a_step_and_not_a_clock_ripple():
    clock = 25e-9
    ripple = 1e-3 * np.sin(2 * np.pi * TIME / clock)
    step = np.where(TIME > 1.5e-6, 0.2e-3, 0.0)
    assert excursion(TIME, 0.8 + ripple, 1e-6, 2e-6, clock) == pytest.approx(0, abs=2e-5)
    assert excursion(TIME, 0.8 + ripple + step, 1e-6, 2e-6, clock) == pytest.approx(0.2e-3, abs=2e-5)
    assert excursion(TIME, 0.8 - 2 * step, 1e-6, 2e-6, clock) == pytest.approx(0.4e-3, abs=2e-5)


def test_excursion_outside_the_trace_fails():
    with pytest.raises(MeasureError):
        excursion(TIME, np.zeros_like(TIME), 2e-6, 4e-6, 25e-9)
