import pytest

from nestrak.results_table import cell, limit_text, netlist_of, read_values, table
from nestrak.waveform import MeasureError

ROWS = [{"name": "enc", "figure": "noise.enc_fc", "max": 0.2, "unit": "fC rms"},
        {"name": "trim_th1", "figure": "trim.error_th1_mv", "min": -1, "max": 1, "unit": "mV"},
        {"name": "model_sensitivity", "figure": "model.sens_mv_per_fc", "min": 4.0, "max": 6.0}]


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_samples_give_their_range_in_either_order(tmp_path):
    values = read_values(write(tmp_path, ["trim_th1,tt sample 1,0.3,mV,schematic",
                                          "trim_th1,tt sample 2,-0.5,mV,schematic",
                                          "trim_th1,ss_cold sample 1,-0.2,mV,schematic",
                                          "trim_th1,ss_cold sample 2,0.7,mV,schematic"]))
    assert cell(values[("trim_th1", "tt")]) == "-0.5 to 0.3 (2)"
    assert cell(values[("trim_th1", "ss_cold")]) == "-0.2 to 0.7 (2)"


def test_rows_limits_and_netlists():
    assert limit_text(ROWS[0]) == "at most 0.2 fC rms"
    assert limit_text(ROWS[1]) == "at least -1, at most 1 mV"
    assert netlist_of(ROWS[0]) == "transistors"
    assert netlist_of(ROWS[2]) == "model"


def test_table_marks_a_corner_not_run(tmp_path):
    values = read_values(write(tmp_path, ["enc,tt,0.1386,fC rms,schematic", "enc,ff_hot,0.1616,fC rms,schematic"]))
    text = table(ROWS[:1], values, "a run")
    assert "0.1386" in text and "0.1616" in text
    assert text.count("not run") == 2


def test_missing_row_or_garbled_file_fails(tmp_path):
    values = read_values(write(tmp_path, ["enc,tt,0.1386,fC rms,schematic"]))
    with pytest.raises(MeasureError):
        table(ROWS, values, "a run")
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, ["enc,tt,not-a-number,fC rms,schematic"]))
    with pytest.raises(MeasureError):
        read_values(tmp_path / "absent.csv")
