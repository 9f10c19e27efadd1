from pathlib import Path

import numpy as np
import pytest
from scipy.stats import binom

from nestrak.bench_calibration import (CLOCK, SLOT, Case, judge, noise_sources, parse_reads)
from nestrak.calibration import (code_at, describe, expected_result, flip_position, miss_bound, read_vcd,
                                 search_flip, sequence_failures, tie_distance, trim_error, window_distance)
from nestrak.deck import pwl_points
from nestrak.record_calibration import summary
from nestrak.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
PARK = 3450.310e-9
REFERENCES = (0.760, 0.824)
# baseline 39 mV above VREFL, ladders at codes 34 and 24
READ = (SLOT + 3e-9, -5e-3, -15e-3, 39e-3)


def events():
    return read_vcd((CASES / "calibration_events.vcd").read_text())


def signals(changes):
    names = {"rst_n": "drst", "cal": "dcal", "park": "dpark", "fast": "dfast", "done": "ddone", "cal_err": "derr"}
    return {name: changes[node] for name, node in names.items()}


def test_events_read_with_their_times():
    changes = events()
    assert changes["dpark"] == [(0.0, "1"), (pytest.approx(PARK), "0")]
    assert changes["dfast"][1][0] - changes["dpark"][1][0] == pytest.approx(41 * CLOCK)
    assert code_at([changes[f"d1_{bit}"] for bit in range(5, -1, -1)], SLOT) == 34
    assert code_at([changes[f"d2_{bit}"] for bit in range(5, -1, -1)], SLOT) == 24
    # the reset state reads 32 on both ladders
    assert code_at([changes[f"d2_{bit}"] for bit in range(5, -1, -1)], 2e-6) == 32


def test_garbled_or_missing_events_fail():
    text = (CASES / "calibration_events.vcd").read_text()
    for broken in (text.replace("$timescale 1 ps $end", ""), text.replace("#4475310", "#44x75310"),
                   text.replace("1%", "1~"), text.replace("#4525310", "#1000"), ""):
        with pytest.raises(MeasureError):
            read_vcd(broken)
    with pytest.raises(MeasureError):
        sequence_failures({key: value for key, value in signals(events()).items() if key != "fast"}, 0.0, SLOT)


def test_good_sequence_passes():
    assert sequence_failures(signals(events()), 0.0, SLOT) == []


def moved(changes, node, time):
    """Copy of the events with the second change of node moved to time."""
    copy = dict(changes)
    copy[node] = [changes[node][0], (time, changes[node][1][1])]
    return copy


def test_short_release_wait_fails():
    changes = moved(events(), "dfast", PARK + CLOCK)
    assert any("FAST falls 25.0 ns" in message for message in sequence_failures(signals(changes), 0.0, SLOT))
    changes = moved(events(), "dfast", PARK + 39 * CLOCK)
    assert sequence_failures(signals(changes), 0.0, SLOT) == ["FAST falls 975.0 ns after PARK"]


def test_done_before_cal_fails_in_both_orders():
    changes = events()
    cal, done = changes["dcal"][1][0], changes["ddone"][1][0]
    swapped = moved(moved(changes, "dcal", done), "ddone", cal)
    assert sequence_failures(signals(swapped), 0.0, SLOT) == ["PARK, FAST, CAL and DONE out of order"]
    early = moved(changes, "dpark", changes["dfast"][1][0] + 1e-9)
    assert "PARK, FAST, CAL and DONE out of order" in sequence_failures(signals(early), 0.0, SLOT)


def test_glitch_and_missing_release_fail():
    changes = events()
    changes["dpark"] = changes["dpark"] + [(PARK + 100e-9, "1"), (PARK + 125e-9, "0")]
    assert any("PARK changes" in message for message in sequence_failures(signals(changes), 0.0, SLOT))
    changes = events()
    changes["drst"] = changes["drst"][:1]
    assert sequence_failures(signals(changes), 0.0, SLOT) == ["0 reset releases in the calibration"]
    changes = events()
    changes["dcal"] = [(0.0, "1"), (30e-9, "0")]
    assert sequence_failures(signals(changes), 0.0, SLOT)[0] == "cal reads 0 at the reset release"


def test_flip_code_known_answers():
    # half a step up during the search: idle baseline 39 mV above VREFL flips at code 39
    position = flip_position(0.799, 0.0, 0.760, 1e-3)
    assert position == pytest.approx(38.5)
    assert search_flip(position) == 39
    assert expected_result(39, 39) == (34, 24, False)
    # an offset that fires the comparator 1.3 mV early lowers the flip code
    assert search_flip(flip_position(0.799, 1.3e-3, 0.760, 1e-3)) == 38
    assert search_flip(flip_position(0.799, -1.3e-3, 0.760, 1e-3)) == 40
    assert search_flip(flip_position(0.801, 0.0, 0.760, 1e-3)) == 41


def test_window_ends():
    assert search_flip(14.5) == 15 and not expected_result(15, 63)[2]
    assert expected_result(15, 63)[:2] == (10, 48)
    assert search_flip(62.5) == 63
    assert search_flip(63.5) == 64
    assert search_flip(-1.5) == 1
    # the error comes from either comparator
    assert expected_result(14, 39) == (9, 24, True)
    assert expected_result(39, 14) == (34, 0, True)
    assert expected_result(64, 39) == (59, 24, True)
    assert expected_result(39, 64) == (34, 49, True)
    assert expected_result(1, 1) == (0, 0, True)


def test_distances():
    assert tie_distance(38.5) == pytest.approx(0.5)
    assert tie_distance(38.98) == pytest.approx(0.02)
    assert window_distance(14.3) == pytest.approx(0.3)
    assert window_distance(62.6) == pytest.approx(0.4)
    assert window_distance(13.9) == pytest.approx(0.1)


def test_trim_error_sign():
    assert trim_error(0.794, 0.3e-3, 0.799, 5e-3) == pytest.approx(0.3e-3)
    assert trim_error(0.794, -0.3e-3, 0.799, 5e-3) == pytest.approx(-0.3e-3)
    assert trim_error(0.784, 0.0, 0.799, 15e-3) == pytest.approx(0.0)
    assert trim_error(0.784, 0.0, 0.799, 5e-3) == pytest.approx(-10e-3)


def test_describe_known_sample():
    values = describe([4.0, 1.0, 3.0, 2.0], percentiles=(50,))
    assert values["mean"] == pytest.approx(2.5)
    assert values["sigma"] == pytest.approx(np.sqrt(5 / 3))
    assert (values["min"], values["max"], values["p50"]) == (1.0, 4.0, 2.5)
    for broken in ([1.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(MeasureError):
            describe(broken)


def test_miss_bound():
    assert miss_bound(0, 1000) == pytest.approx(1 - 0.05 ** (1 / 1000))
    bound = miss_bound(3, 1000)
    assert binom.cdf(3, 1000, bound) == pytest.approx(0.05)
    assert 0.007 < bound < 0.009
    assert miss_bound(5, 5) == 1.0
    for misses, trials in ((4, 3), (-1, 3), (0, 0)):
        with pytest.raises(MeasureError):
            miss_bound(misses, trials)


def test_judge_clean_calibration():
    result = judge(Case(0.0, 0.0, 0.0, 0.0, 0), 0, REFERENCES, READ, events())
    assert result["failures"] == []
    assert (result["code1"], result["code2"], result["cal_err"]) == (34, 24, 0)
    assert result["error1"] == pytest.approx(0.0, abs=1e-12)
    assert result["untrimmed2"] == pytest.approx(0.0, abs=1e-12)


def test_judge_offsets_and_flags():
    # comparator one fires 1.3 mV early: flip 38 calls for code 33, so code 34 fails
    result = judge(Case(1.3e-3, 0.0, 0.0, 0.0, 0), 0, REFERENCES, READ, events())
    assert result["error1"] == pytest.approx(1.3e-3)
    assert result["untrimmed1"] == pytest.approx(1.3e-3)
    assert any("codes (34, 24)" in message for message in result["failures"])
    # flip 14 on either comparator calls for CAL_ERR, which these events never raise
    for offsets in ((25e-3, 0.0), (0.0, 25e-3)):
        result = judge(Case(*offsets, 0.0, 0.0, 0), 0, REFERENCES, READ, events())
        assert any(message.startswith("CAL_ERR 0") for message in result["failures"])
    # with noise the codes are not checked, and CAL_ERR only away from the window's edges
    result = judge(Case(1.3e-3, 0.0, 0.0, 0.25e-3, 0), 0, REFERENCES, READ, events())
    assert result["failures"] == []


def test_parse_reads():
    output = "read 0 2.1E-09 -0.005 -0.015 0.039\nread 1 3E-09 -0.004 -0.016 0.038\nreferences 0.76 0.824\n"
    low, high, reads = parse_reads(output, 2)
    assert (low, high) == (0.76, 0.824)
    assert reads[0] == (pytest.approx(SLOT + 2.1e-9), -0.005, -0.015, 0.039)
    assert reads[1] == (pytest.approx(2 * SLOT + 3e-9), -0.004, -0.016, 0.038)
    for broken in (output.replace("read 1", "read 2"), output.replace("-0.015", "nan-"),
                   output.replace("3E-09", "6E-09"), output.replace("2.1E-09", "-1E-10"),
                   output.replace("references 0.76 0.824\n", "")):
        with pytest.raises(MeasureError):
            parse_reads(broken, 2)


def test_noise_held_at_each_rising_edge():
    case = Case(0.0, 0.0, 0.0, 0.5e-3, 7)
    lines = noise_sources([case, Case(0.0, 0.0, 0.0, 0.0, 8)])
    time, value = pwl_points(lines[0], "vnoise1")
    periods = int(round(SLOT / CLOCK))
    # the first rising edge comes one period into the run
    edges = (np.arange(periods) + 1) * CLOCK
    held = np.interp(edges, time, value)
    expected = np.random.default_rng([7, 500]).normal(0.0, 0.5e-3, (2, periods))[0]
    assert np.allclose(held, expected, atol=1e-9)
    # the second calibration is noise-free
    assert np.all(np.interp(edges + SLOT, time, value) == 0.0)


def test_summary_counts_misses_and_flags():
    rows = []
    for seed, (error1, error2, raised) in enumerate([(0.2, -0.4, 0), (1.2, 0.1, 0), (-0.1, -1.05, 0),
                                                     (5.0, 9.0, 1)]):
        rows.append({"untrimmed1_mv": 1.0 + seed, "untrimmed2_mv": -1.0 - seed, "error1_mv": error1,
                     "error2_mv": error2, "cal_err": raised, "expected_err": raised,
                     "failures": "CAL_ERR 1" if raised else ""})
    report = summary(rows)
    assert (report["misses1"], report["misses2"], report["trims"]) == (1, 1, 6)
    assert (report["cal_err"], report["failures"]) == (1, 1)
    # the calibration with CAL_ERR gives no trimmed threshold
    assert report["error1"]["max"] == pytest.approx(1.2)
    assert report["error2"]["min"] == pytest.approx(-1.05)
    assert report["untrimmed1"]["max"] == pytest.approx(4.0)
