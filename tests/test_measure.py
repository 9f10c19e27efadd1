from pathlib import Path

import numpy as np
import pytest

from nestrak.noise import enc_fc, integrated_rms
from nestrak.spicedata import read_wrdata
from nestrak.waveform import (MeasureError, crossings, fall_min, first_crossing, linearity_pct,
                              negative_peak, pulses, rc_product, tracking_error_pct)

CASES = Path(__file__).parent / "cases"


def pulse():
    t, (v,) = read_wrdata(CASES / "crrc2_pulse.txt", 1)
    return t, v


def test_known_pulse_peak():
    t, v = pulse()
    depth, when = negative_peak(t, v, 0.8, 0, 150e-9)
    assert depth == pytest.approx(0.05, rel=1e-3)
    assert when == pytest.approx(20e-9, abs=0.05e-9)


def test_known_pulse_crossings():
    t, v = pulse()
    # depth 25 mV is crossed where (x/2)^2 exp(2-x) = 0.5
    x = np.linspace(0, 2, 200001)
    lead = x[np.argmin(abs((x / 2) ** 2 * np.exp(2 - x) - 0.5))] * 10e-9
    assert first_crossing(t, v, 0.775, "fall") == pytest.approx(lead, abs=0.02e-9)
    assert first_crossing(t, v, 0.775, "rise") > 20e-9


def test_swapped_thresholds_order():
    t, v = pulse()
    low = first_crossing(t, v, 0.795, "fall")
    high = first_crossing(t, v, 0.785, "fall")
    assert low < high
    # a threshold the pulse never reaches must fail, not return zero
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.70, "fall")


def test_truncated_waveform_fails():
    t, v = pulse()
    cut = t < 15e-9
    with pytest.raises(MeasureError):
        negative_peak(t[cut], v[cut], 0.8, 0, 150e-9)
    digital = np.where((t > 10e-9) & (t < 30e-9), 1.2, 0.0)
    assert len(pulses(t, digital, 0.6)) == 1
    with pytest.raises(MeasureError):
        pulses(t[t < 20e-9], digital[t < 20e-9], 0.6)


def test_pulse_widths_and_edges():
    t = np.linspace(0, 100e-9, 1001)
    digital = np.where((t > 10e-9) & (t < 30e-9), 1.2, 0.0) + np.where((t > 50e-9) & (t < 55e-9), 1.2, 0.0)
    found = pulses(t, digital, 0.6)
    widths = [end - start for start, end in found]
    assert widths == pytest.approx([20e-9, 5e-9], abs=0.2e-9)
    assert crossings(t, digital, 0.6, "rise")[0] < crossings(t, digital, 0.6, "fall")[0]


def test_fall_min_picks_worst_in_both_orders():
    assert fall_min([20, 18, 9, 5, 2]) == pytest.approx(2)
    assert fall_min([20, 12, 9, 5, 3]) == pytest.approx(2)
    assert fall_min([20, 12, 13, 5, 2]) == pytest.approx(-1)
    assert fall_min([20, 12, 9, 5, 6]) == pytest.approx(-1)


def test_linearity():
    q = np.array([5, 10, 20, 50, 100.0])
    assert linearity_pct(q, 5e-3 * q) == pytest.approx(0, abs=1e-9)
    # line 1/3 + q through (1, 1), (2, 3), (3, 3): worst deviation 2/3 of a peak of 3
    assert linearity_pct([1, 2, 3], [1, 3, 3]) == pytest.approx(100 * 2 / 9)
    assert linearity_pct([1, 2, 3], [3, 3, 1]) == pytest.approx(100 * 2 / 9)


def test_white_noise_integration():
    f, (d,) = read_wrdata_noise()
    rms = integrated_rms(f, d, 1e3, 1e9)
    assert rms == pytest.approx(2e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)
    # a factor of 2 in density is a factor of 2 in rms
    assert integrated_rms(f, 2 * d, 1e3, 1e9) == pytest.approx(2 * rms, rel=1e-9)
    assert enc_fc(0.7e-3, 5e-3) == pytest.approx(0.14)


def read_wrdata_noise():
    data = np.loadtxt(CASES / "white_noise.txt")
    return data[:, 0], [data[:, 1]]


def test_noise_band_not_covered_fails():
    f, (d,) = read_wrdata_noise()
    with pytest.raises(MeasureError):
        integrated_rms(f[f > 1e4], d[f > 1e4], 1e3, 1e9)
    with pytest.raises(MeasureError):
        integrated_rms(f, -d, 1e3, 1e9)
    with pytest.raises(MeasureError):
        enc_fc(float("nan"), 5e-3)


def test_garbled_and_missing_input_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.txt", 1)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_file.txt", 1)
    with pytest.raises(MeasureError):
        negative_peak([0, 1e-9, 1e-9, 2e-9], [0.8, 0.7, 0.7, 0.8], 0.8, 0, 2e-9)


def low_pass(frequency, product):
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * product)


def test_rc_product_known_answer():
    frequency = np.array([100e3, 200e3, 300e3])
    assert rc_product(frequency, low_pass(frequency, 50e-9)) == pytest.approx(50e-9, rel=1e-9)
    assert rc_product(frequency, low_pass(frequency, 100e-9)) == pytest.approx(100e-9, rel=1e-9)


def test_rc_product_rejects_wrong_sample():
    frequency = np.array([100e3, 200e3, 300e3])
    # a high-pass leads instead of lagging
    with pytest.raises(MeasureError):
        rc_product(frequency, 1 - low_pass(frequency, 50e-9))
    # two equal poles far from first order over a decade
    wide = np.array([1e6, 10e6])
    with pytest.raises(MeasureError):
        rc_product(wide, low_pass(wide, 50e-9) ** 2)
    with pytest.raises(MeasureError):
        rc_product(frequency[:1], low_pass(frequency[:1], 50e-9))
    with pytest.raises(MeasureError):
        rc_product(frequency, np.array([1, np.nan, 1], dtype=complex))


def test_tracking_error_known_answer_and_sign():
    assert tracking_error_pct(22e-9, 1.1, 20e-9) == pytest.approx(0, abs=1e-9)
    assert tracking_error_pct(23.1e-9, 1.1, 20e-9) == pytest.approx(5)
    assert tracking_error_pct(16.4e-9, 0.82, 21e-9) == pytest.approx(100 * (16.4 / (0.82 * 21) - 1))
    assert tracking_error_pct(16.4e-9, 0.82, 21e-9) < 0
    with pytest.raises(MeasureError):
        tracking_error_pct(20e-9, 0, 20e-9)
    with pytest.raises(MeasureError):
        tracking_error_pct(float("nan"), 1.0, 20e-9)


def test_operating_point_fallback_fails():
    from nestrak.spicedata import check_operating_point
    check_operating_point("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                          "Note: Starting source stepping\nNote: Source stepping completed\n")
    with pytest.raises(MeasureError):
        check_operating_point("Warning: source stepping failed\nNote: Transient op started\n"
                              "Note: Transient op finished successfully\n")
