from pathlib import Path

import numpy as np
import pytest

from nestrak.model_parts import (FREQUENCY, collect_parts, find_devices, input_device, part_values,
                                 parts_deck, subckt_lines)
from nestrak.spicedata import echoed
from nestrak.waveform import MeasureError

SHAPER = (Path(__file__).parent.parent / "circuits" / "shaper.sp").read_text()

# the feedback pair as an extraction writes it, nodes in the other order and a parameter continued
CORE = """* csa_core, extracted
.subckt csa_core ING INF OUT VDD VSS
X1 input_drain ING VSS VSS sg13_lv_nmos w=0.00048 ng=25 l=0.13u
X7 VSS REP_OUT rep_drain VSS sg13_lv_nmos w=1.92e-05 ng=1 l=0.13u
X65 OUT INF cap_cmim l=18.21u
+ w=18.21u
X140 INF OUT VSS rhigh l=0.123m w=0.5u
X190 reset_b INF VSS rhigh l=3.25u w=1u
Cw1 INF OUT 1.7e-15
.ends csa_core
"""


def admittance(part, device):
    values = {"cf": 0.5e-12, "rf": 400e3, "cpz": 0.5e-12, "rpz": 400e3, "r1": 1.1e3, "c1": 2.1e-12,
              "r2": 24e3, "r3": 700.0, "c2": 0.53e-12}
    if device == "cap_cmim":
        return 2j * np.pi * FREQUENCY * values[part]
    return complex(1 / values[part], 0.0)


def probes_and_admittances():
    _, probes = parts_deck(collect_parts(CORE, SHAPER))
    return probes, [admittance(part, device) for part, device, _ in probes]


def test_devices_found_in_either_order():
    lines = subckt_lines(CORE, "csa_core")
    assert find_devices(lines, "cap_cmim", ("INF", "OUT")) == [("X65", ["OUT", "INF"], "l=18.21u w=18.21u")]
    assert [name for name, _, _ in find_devices(lines, "rhigh", ("OUT", "INF"))] == ["X140"]
    assert find_devices(lines, "rppd", ("INF", "OUT")) == []


def test_parts_of_the_project_shaper():
    collected = collect_parts(CORE, SHAPER)
    assert len(collected["cpz"]) == 8 and len(collected["rpz"]) == 8
    assert collected["r2"] == [("rppd", "w=1u l=92u", 0.8)]
    assert collected["c1"] == [("cap_cmim", "w=37.4u l=37.4u", 0.8)]
    lines, probes = parts_deck(collected)
    assert "xrf_0 a_rf_0 b_rf_0 0 rhigh l=0.123m w=0.5u" in lines.splitlines()
    assert "xcf_0 a_cf_0 b_cf_0 cap_cmim l=18.21u w=18.21u" in lines.splitlines()
    assert len(probes) == 2 + 16 + 5


def test_part_values_known_answers():
    probes, admittances = probes_and_admittances()
    parts = part_values(probes, admittances)
    assert parts.cf == pytest.approx(0.5e-12, rel=1e-9)
    assert parts.rf == pytest.approx(400e3, rel=1e-9)
    assert parts.cpz == pytest.approx(4e-12, rel=1e-9)
    assert parts.rpz == pytest.approx(50e3, rel=1e-9)
    assert parts.r3 == pytest.approx(700.0, rel=1e-9)
    assert parts.c2 == pytest.approx(0.53e-12, rel=1e-9)


def test_part_of_the_wrong_kind_fails():
    probes, admittances = probes_and_admittances()
    swapped = [value * 1j if device == "rhigh" else value for (_, device, _), value in zip(probes, admittances)]
    with pytest.raises(MeasureError):
        part_values(probes, swapped)
    with pytest.raises(MeasureError):
        part_values(probes, [-value for value in admittances])
    broken = list(admittances)
    broken[3] = complex(np.nan, 0)
    with pytest.raises(MeasureError):
        part_values(probes, broken)
    with pytest.raises(MeasureError):
        part_values(probes[:-1], admittances[:-1])


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(MeasureError):
        collect_parts(CORE.replace("X65 OUT INF", "X65 OUT n1"), SHAPER)
    with pytest.raises(MeasureError):
        collect_parts(CORE.replace(".ends csa_core", ""), SHAPER)
    with pytest.raises(MeasureError):
        collect_parts(CORE.replace("l=0.123m", "l 0.123m"), SHAPER)
    with pytest.raises(MeasureError):
        collect_parts(CORE, SHAPER.replace(".subckt shaper", ".subckt other"))


def test_input_device():
    assert input_device(CORE) == "x1"
    with pytest.raises(MeasureError):
        input_device(CORE.replace("input_drain ING", "input_drain INX"))
    with pytest.raises(MeasureError):
        input_device(CORE.replace("VSS REP_OUT rep_drain", "VSS ING rep_drain"))


def test_echoed_value():
    log = "Doing analysis\ninput_gm = 2.1869e-02\nshout_minus_vbl_mv = 0.1\n"
    assert echoed(log, "input_gm") == pytest.approx(21.869e-3)
    with pytest.raises(MeasureError):
        echoed(log, "input_gn")
    with pytest.raises(MeasureError):
        echoed(log + "input_gm = 3e-2\n", "input_gm")
    with pytest.raises(MeasureError):
        echoed("input_gm = nan\n", "input_gm")
    with pytest.raises(MeasureError):
        echoed("input_gm = 2.1e-02x\n", "input_gm")
