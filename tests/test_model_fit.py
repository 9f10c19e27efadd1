import numpy as np
import pytest

from nestrak.model_fit import (OpAmp, Parts, Preamp, Tube, comparator_delay, fit_opamp, fit_preamp,
                               hit_response, hit_transfer, peak_error_pct, servo_tau, shaper_transfer)
from nestrak.waveform import MeasureError

PARTS = Parts(cf=0.5e-12, rf=400e3, cpz=4e-12, rpz=50e3, r1=1.1e3, c1=2.1e-12, r2=24e3, r3=700.0, c2=0.53e-12)
OPAMP = OpAmp(a0=200.0, gbw=1e9, fp2=350e6)
PREAMP = Preamp(gm=22e-3, ro=30e3, cin=2e-12, cout=0.5e-12)
TUBE = Tube(capacitance=10e-12, resistance=50.0)
HIT_TIME = np.array([0.0, 300e-9, 301e-9, 303e-9, 304e-9, 2e-6])
HIT_CURRENT = np.array([0.0, 0.0, 1e-15 / 3e-9, 1e-15 / 3e-9, 0.0, 0.0])


def csa_trace(stop=1.6e-6, preamp=PREAMP):
    grid, (output,) = hit_response(HIT_TIME, HIT_CURRENT,
                                   lambda f: [hit_transfer(f, PARTS, OPAMP, preamp, TUBE)[0]], 0.0)
    # uneven steps, as a simulator writes them
    keep = np.unique(np.concatenate([np.arange(0, grid.size, 37), np.nonzero((grid > 295e-9) & (grid < 360e-9))[0]]))
    keep = keep[grid[keep] < stop]
    return grid[keep], 0.42 + output[keep]


def shaper_data():
    frequency = np.logspace(4, 9, 201)
    return frequency, shaper_transfer(frequency, PARTS, OPAMP)


def test_shaper_ideal_limit_is_the_textbook_low_pass():
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    zin = PARTS.rpz / (1 + s * PARTS.rpz * PARTS.cpz) + PARTS.r1
    textbook = -(PARTS.r2 / zin) / (1 + s * PARTS.c2 * (PARTS.r2 * PARTS.r3 / zin + PARTS.r2 + PARTS.r3)
                                    + s ** 2 * PARTS.c1 * PARTS.c2 * PARTS.r2 * PARTS.r3)
    ideal = shaper_transfer(frequency, PARTS, OpAmp(a0=1e9, gbw=1e15, fp2=1e15))
    assert np.max(np.abs(ideal / textbook - 1)) < 1e-5
    assert ideal[0].real == pytest.approx(-24e3 / 51.1e3, rel=1e-3)


def test_hit_charge_gain_and_feedback_pole():
    ideal = Preamp(gm=10.0, ro=1e9, cin=1e-12, cout=0.1e-12)
    grid, (csaout, shout) = hit_response(HIT_TIME, HIT_CURRENT,
                                         lambda f: hit_transfer(f, PARTS, OPAMP, ideal, TUBE), 0.0)
    # 1 fC on 0.5 pF, decaying with 200 ns
    at = np.searchsorted(grid, 404e-9)
    assert csaout[at] == pytest.approx(2e-3 * np.exp(-100e-9 / 200e-9), rel=0.01)
    assert np.min(shout) < -2e-3 and np.max(shout) < 0.1 * -np.min(shout)


def test_opamp_known_parameters():
    frequency, transfer = shaper_data()
    fit = fit_opamp(frequency, transfer, PARTS)
    assert fit.a0 == pytest.approx(OPAMP.a0, rel=0.01)
    assert fit.gbw == pytest.approx(OPAMP.gbw, rel=0.01)
    assert fit.fp2 == pytest.approx(OPAMP.fp2, rel=0.01)
    assert fit.residual < 1e-3


def test_opamp_swapped_sign_fails():
    frequency, transfer = shaper_data()
    with pytest.raises(MeasureError):
        fit_opamp(frequency, -transfer, PARTS)


def test_opamp_truncated_band_fails():
    frequency, transfer = shaper_data()
    keep = frequency < 30e6
    with pytest.raises(MeasureError):
        fit_opamp(frequency[keep], transfer[keep], PARTS)


def test_opamp_garbled_transfer_fails():
    frequency, transfer = shaper_data()
    rng = np.random.default_rng(3)
    with pytest.raises(MeasureError):
        fit_opamp(frequency, rng.permutation(transfer), PARTS)
    with pytest.raises(MeasureError):
        fit_opamp(frequency[::-1], transfer[::-1], PARTS)
    broken = transfer.copy()
    broken[50] = np.inf
    with pytest.raises(MeasureError):
        fit_opamp(frequency, broken, PARTS)


def test_preamp_known_parameters():
    time, output = csa_trace()
    fit = fit_preamp(time, output, HIT_TIME, HIT_CURRENT, PARTS, OPAMP, PREAMP.gm, TUBE)
    assert fit.gm == PREAMP.gm
    assert fit.ro == pytest.approx(PREAMP.ro, rel=0.02)
    assert fit.cin == pytest.approx(PREAMP.cin, rel=0.05)
    assert fit.cout == pytest.approx(PREAMP.cout, rel=0.05)
    assert fit.residual < 0.002


def test_preamp_swapped_sign_fails():
    time, output = csa_trace()
    with pytest.raises(MeasureError):
        fit_preamp(time, 0.84 - output, HIT_TIME, HIT_CURRENT, PARTS, OPAMP, PREAMP.gm, TUBE)


def test_preamp_truncated_trace_fails():
    time, output = csa_trace(stop=600e-9)
    with pytest.raises(MeasureError):
        fit_preamp(time, output, HIT_TIME, HIT_CURRENT, PARTS, OPAMP, PREAMP.gm, TUBE)
    time, output = csa_trace()
    late = time > 290e-9
    with pytest.raises(MeasureError):
        fit_preamp(time[late], output[late], HIT_TIME, HIT_CURRENT, PARTS, OPAMP, PREAMP.gm, TUBE)


def test_preamp_garbled_input_fails():
    time, output = csa_trace()
    broken = output.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError):
        fit_preamp(time, broken, HIT_TIME, HIT_CURRENT, PARTS, OPAMP, PREAMP.gm, TUBE)
    with pytest.raises(MeasureError):
        fit_preamp(time, output, HIT_TIME, np.zeros_like(HIT_CURRENT), PARTS, OPAMP, PREAMP.gm, TUBE)
    with pytest.raises(MeasureError):
        fit_preamp(time, output, HIT_TIME, HIT_CURRENT, PARTS, OPAMP, -PREAMP.gm, TUBE)


def integrator(tau, frequency=np.logspace(3, 8, 101)):
    s = 2j * np.pi * frequency
    # a far pole keeps it from being ideal
    return frequency, 1 / (s * tau * PARTS.r2) / (1 + s / (2 * np.pi * 50e6))


def test_servo_known_time_constants():
    assert servo_tau(*integrator(5e-6), PARTS.r2) == pytest.approx(5e-6, rel=0.01)
    assert servo_tau(*integrator(0.15e-6), PARTS.r2) == pytest.approx(0.15e-6, rel=0.01)


def test_servo_positive_feedback_fails():
    frequency, admittance = integrator(5e-6)
    with pytest.raises(MeasureError):
        servo_tau(frequency, -admittance, PARTS.r2)


def test_servo_truncated_or_garbled_fails():
    frequency, admittance = integrator(5e-6)
    with pytest.raises(MeasureError):
        servo_tau(frequency[frequency > 1e5], admittance[frequency > 1e5], PARTS.r2)
    broken = admittance.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        servo_tau(frequency, broken, PARTS.r2)
    with pytest.raises(MeasureError):
        servo_tau(frequency[::-1], admittance[::-1], PARTS.r2)


def comparator_case(delay):
    time = np.linspace(0, 100e-9, 2001)
    shout = 0.8 - 2e6 * np.clip(time - 20e-9, 0, None)   # 2 mV/ns from 20 ns
    threshold = np.full_like(time, 0.79)                   # crossed at 25 ns
    output = np.where(time > 25e-9 + delay, 1.2, 0.0)
    output = np.convolve(output, np.ones(5) / 5, mode="same")
    output[-3:] = 1.2
    return time, shout, threshold, output


def test_comparator_known_delay():
    time, shout, threshold, output = comparator_case(3e-9)
    assert comparator_delay(time, shout, threshold, output, 0.6, 0.0) == pytest.approx(3e-9, abs=0.05e-9)
    time, shout, threshold, output = comparator_case(6e-9)
    assert comparator_delay(time, shout, threshold, output, 0.6, 0.0) == pytest.approx(6e-9, abs=0.05e-9)


def test_comparator_missing_edge_fails():
    time, shout, threshold, output = comparator_case(3e-9)
    with pytest.raises(MeasureError):
        comparator_delay(time, shout, threshold, np.zeros_like(output), 0.6, 0.0)
    with pytest.raises(MeasureError):
        comparator_delay(time, shout, threshold, np.full_like(output, 1.2), 0.6, 0.0)
    with pytest.raises(MeasureError):
        comparator_delay(time, np.full_like(shout, 0.8), threshold, output, 0.6, 0.0)
    with pytest.raises(MeasureError):
        comparator_delay(time[:400], shout[:400], threshold[:400], output[:400], 0.6, 0.0)


def test_peak_error():
    assert peak_error_pct(0.105, 0.100) == pytest.approx(5.0)
    assert peak_error_pct(0.050, 0.100) == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        peak_error_pct(0.1, -0.1)
