import numpy as np
import pytest

from nestrak.bench_trim import NOISE_STOP, clock_source, search_end, threshold_report
from nestrak.waveform import MeasureError


def found(flip1=-4.8e-3, flip2=-15.3e-3, th1=0.7941, th2=0.7839):
    return {"flip1": flip1, "th1": th1, "bottom1": 0.7600, "top1": 0.8230, "nominal1": 0.7940,
            "flip2": flip2, "th2": th2, "bottom2": 0.7601, "top2": 0.8231, "nominal2": 0.7840}


def test_known_errors_and_margins():
    report = threshold_report(found())
    assert report["error_th1_mv"] == pytest.approx(0.2)
    assert report["error_th2_mv"] == pytest.approx(-0.3)
    # flip points in threshold terms: 0.7989 and 0.7992
    assert report["untrimmed_th1_mv"] == pytest.approx((0.7940 - 0.7989 + 5e-3) * 1e3)
    assert report["window_low_mv"] == pytest.approx((0.7989 - 15e-3 - 0.7600) * 1e3)
    # comparator two flips at 0.7992 and leaves the smaller margin up
    assert report["window_high_mv"] == pytest.approx((0.8231 - 0.7992) * 1e3)


def test_window_takes_the_worse_comparator_in_both_orders():
    one = threshold_report(found(th1=0.7941, th2=0.7909))
    two = threshold_report(found(th1=0.7971, th2=0.7839))
    assert one["window_high_mv"] == pytest.approx((0.8231 - (0.7909 + 15.3e-3)) * 1e3)
    assert two["window_high_mv"] == pytest.approx((0.8230 - (0.7971 + 4.8e-3)) * 1e3)


def test_flip_at_the_end_of_the_span_fails():
    with pytest.raises(MeasureError):
        threshold_report(found(flip1=-10.99e-3))


def test_missing_value_fails():
    values = found()
    del values["top2"]
    with pytest.raises(MeasureError):
        threshold_report(values)


def test_flip_point_read_on_both_sides():
    from nestrak.bench_trim import read_checks
    answered = {"half": 0.6, "above1": 0.0, "below1": 1.2, "above2": 0.0, "below2": 1.2}
    read_checks(answered)
    # a comparator stuck fired, or one whose read is swapped, fails
    for name, value in (("above1", 1.2), ("below2", 0.0)):
        with pytest.raises(MeasureError):
            read_checks(dict(answered, **{name: value}))
    with pytest.raises(MeasureError):
        read_checks({key: value for key, value in answered.items() if key != "below1"})


def clock_wave(line, time):
    """The B-source's expression evaluated with numpy, as ngspice reads it."""
    expression = line.split(" v = ", 1)[1]
    expression = expression.replace("tanh", "np.tanh").replace("sin", "np.sin")
    expression = expression.replace("u(", "step(")
    return eval(expression, {"np": np, "time": time, "step": lambda x: (x > 0).astype(float)})


def test_clock_rises_once_a_period_until_the_stop():
    time = np.linspace(0, 120e-9, 120001)
    wave = clock_wave(clock_source(1.2, 100e-9), time)
    high = wave > 0.6
    rises = time[1:][high[1:] & ~high[:-1]]
    assert rises == pytest.approx([25e-9, 50e-9, 75e-9], abs=2e-12)
    # low before the first edge, after the last, and at the switching times, so no edge is cut
    assert np.all(wave[time < 24e-9] < 0.01)
    assert np.all(wave[time > 88e-9] < 0.01)
    # edges of about 0.5 ns
    edge = time[(wave > 0.12) & (wave < 1.08) & (time < 30e-9)]
    assert 0.2e-9 < edge[-1] - edge[0] < 0.6e-9


def test_search_must_end_inside_the_noise():
    time = np.linspace(0, 3e-6, 3001)
    park = np.where(time < 1.5e-6, 1.2, 0.0)
    assert search_end(time, park, 0.6) == pytest.approx(1.5e-6, abs=2e-9)
    late = np.where(time < NOISE_STOP + 50e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        search_end(time, late, 0.6)
    # PARK never falling, or a garbled time axis, fails too
    with pytest.raises(MeasureError):
        search_end(time, np.full_like(time, 1.2), 0.6)
    with pytest.raises(MeasureError):
        search_end(time[::-1], park, 0.6)
