from pathlib import Path

import numpy as np
import pytest

from nestrak.bench_model import read_card
from nestrak.noise import cumulative_rms
from nestrak.spicedata import read_wrdata
from nestrak.waveform import MeasureError, interval, line_through_origin

CASES = Path(__file__).parent / "cases"


def test_line_through_origin_known_answer():
    charge = np.arange(1, 101, dtype=float)
    peak = 5e-3 * charge
    peak[49] += 5e-3     # 1 mV high at 50 fC
    slope, deviation = line_through_origin(charge, peak, 5, 100)
    assert slope * 1e3 == pytest.approx(5.0, rel=1e-3)
    assert deviation[49] == pytest.approx(100 * 5e-3 / 0.5, rel=0.01)
    assert np.max(np.abs(np.delete(deviation, 49))) < 0.02


def test_line_through_origin_sees_an_offset():
    charge = np.arange(1, 101, dtype=float)
    # an offset that a free line would absorb leaves 2 mV at the low end against 0.5 V
    slope, deviation = line_through_origin(charge, 5e-3 * charge + 2e-3, 5, 100)
    assert deviation[0] > 0.3
    assert deviation[-1] < 0


def test_line_through_origin_garbled_fails():
    charge = np.arange(1, 101, dtype=float)
    with pytest.raises(MeasureError):
        line_through_origin(charge, 5e-3 * charge[:-1], 5, 100)
    with pytest.raises(MeasureError):
        line_through_origin(charge[:4], 5e-3 * charge[:4], 5, 100)
    broken = 5e-3 * charge
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        line_through_origin(charge, broken, 5, 100)
    with pytest.raises(MeasureError):
        line_through_origin(charge, -5e-3 * charge, 5, 100)


def comparators(first_at, second_at):
    time = np.linspace(0, 100e-9, 1001)
    return time, np.where(time > first_at, 1.2, 0.0), np.where(time > second_at, 1.2, 0.0)


def test_interval_known_and_swapped():
    time, first, second = comparators(30e-9, 34e-9)
    assert interval(time, first, second, 0.6, 10e-9) == pytest.approx(4e-9, abs=0.11e-9)
    time, first, second = comparators(30e-9, 31e-9)
    assert interval(time, first, second, 0.6, 10e-9) == pytest.approx(1e-9, abs=0.11e-9)
    with pytest.raises(MeasureError):
        interval(time, second, first, 0.6, 10e-9)


def test_interval_missing_edge_fails():
    time, first, second = comparators(30e-9, 34e-9)
    with pytest.raises(MeasureError):
        interval(time, first, np.zeros_like(second), 0.6, 10e-9)
    with pytest.raises(MeasureError):
        interval(time[:320], first[:320], second[:320], 0.6, 10e-9)


def test_cumulative_rms_of_white_noise():
    frequency, (density,) = read_wrdata(CASES / "white_noise.txt", 1)
    rms = cumulative_rms(frequency, density)
    assert rms[0] == 0
    assert rms[-1] == pytest.approx(2e-9 * np.sqrt(1e9 - 1e3), rel=1e-3)
    middle = np.argmin(np.abs(frequency - 1e6))
    assert rms[middle] == pytest.approx(2e-9 * np.sqrt(frequency[middle] - 1e3), rel=1e-3)
    assert np.all(np.diff(rms) >= 0)


def test_cumulative_rms_garbled_fails():
    frequency, (density,) = read_wrdata(CASES / "white_noise.txt", 1)
    with pytest.raises(MeasureError):
        cumulative_rms(frequency[::-1], density[::-1])
    with pytest.raises(MeasureError):
        cumulative_rms(frequency, -density)
    with pytest.raises(MeasureError):
        cumulative_rms(frequency[:1], density[:1])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.txt", 1)


def test_model_card(tmp_path):
    card = tmp_path / "card.txt"
    card.write_text(".model channel nestrak vin=4.24e-01 cf=5.0e-13\n")
    assert read_card(card) == ".model channel nestrak vin=4.24e-01 cf=5.0e-13"
    card.write_text("vin=4.24e-01\n")
    with pytest.raises(MeasureError):
        read_card(card)
    with pytest.raises(MeasureError):
        read_card(tmp_path / "missing.txt")
