import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and words[5] in merge_fingers.MODELS:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_merge_with_areas_summed_by_side():
    lines = (ROOT / "tests" / "cases" / "fingers.spice").read_text().splitlines()
    merged = merge_fingers.merge(lines)
    found = devices(merged)
    assert sorted(found) == ["X0", "X3"]
    nets, values = found["X0"]
    assert nets == ["A", "B", "C", "VSS"]
    assert float(values["w"]) == pytest.approx(12e-6)
    assert values["ng"] == "3"
    # the swapped finger's source area belongs to the merged drain side
    assert float(values["ad"]) == pytest.approx((1 + 4 + 5) * 1e-12)
    assert float(values["as"]) == pytest.approx((2 + 3 + 6) * 1e-12)
    assert float(values["pd"]) == pytest.approx((10 + 40 + 50) * 1e-6)
    assert values["l"] == "0.5u"
    assert found["X3"][1]["ng"] == "1"
    assert any(line.startswith("X4 ") for line in merged) and "Cw0 A C 1e-15" in merged


def test_garbled_or_multi_finger_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 A B C VSS sg13_lv_nmos w=4u l=0.5u ad=1p as=1p pd=1u ps"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 A B C VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=1p as=1p pd=1u ps=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 A B C VSS sg13_lv_nmos w=4u l=0.5u ad=1p as=1p pd=1u"])
