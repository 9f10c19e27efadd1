from pathlib import Path

import numpy as np
import pytest

from nestrak.bench_csa_loop import loop_margin
from nestrak.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def write_loop(path, frequency, gain):
    np.savetxt(path, np.column_stack([frequency, gain.real, frequency, gain.imag]))


def two_pole(frequency, dc):
    s = 1j * frequency
    return dc / ((1 + s / 1e3) * (1 + s / 1e6))


def test_known_margin(tmp_path):
    f = np.logspace(0, 10, 1001)
    write_loop(tmp_path / "loop_csa.dat", f, two_pole(f, 1000))
    margin, crossing = loop_margin(tmp_path / "loop_csa.dat")
    # poles 1 kHz and 1 MHz at a gain of 1000 meet at about 51.8 degrees near 786 kHz
    assert 50 < margin < 53
    assert crossing == pytest.approx(786e3, rel=0.02)


def test_doubled_gain_and_swapped_sign(tmp_path):
    f = np.logspace(0, 10, 1001)
    write_loop(tmp_path / "double.dat", f, two_pole(f, 2000))
    write_loop(tmp_path / "inverted.dat", f, -two_pole(f, 1000))
    assert loop_margin(tmp_path / "double.dat")[0] < 45
    assert loop_margin(tmp_path / "inverted.dat")[0] < -120


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop_margin(tmp_path / "absent.dat")
    with pytest.raises(MeasureError):
        loop_margin(CASES / "garbled.txt")
    f = np.logspace(0, 10, 1001)
    np.savetxt(tmp_path / "one_column.dat", np.column_stack([f, two_pole(f, 1000).real]))
    with pytest.raises(MeasureError):
        loop_margin(tmp_path / "one_column.dat")
