import math

import pytest

from nestrak.noise import block_shares, noise_sources, noise_totals
from nestrak.waveform import MeasureError

# An excerpt in the form of ngspice's `print all` of an integrated-noise plot: the device-total
# entries of the OSDI devices hold a wrong value (here 9.9e-04), the sources are right.
TOTALS = """\
inoise_total = 4.2e-01
onoise_total = 4.6904157598e-04
onoise_total_n.xcsa.xinput.nsg13_lv_nmos = 9.9000000000e-04
onoise_total_n.xcsa.xinput.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xcsa.xinput.nsg13_lv_nmos_flicker = 1.0000000000e-04
onoise_total_n.xcsa.xinput.nsg13_lv_nmos_idid = 3.0000000000e-04
onoise_total_n.xshaper.xservo.xpc.nsg13_lv_pmos = 9.9000000000e-04
onoise_total_n.xshaper.xservo.xpc.nsg13_lv_pmos_idid = 2.0000000000e-04
onoise_total_n.xshaper.xamp.xn1.nsg13_lv_nmos = 9.9000000000e-04
onoise_total_n.xshaper.xamp.xn1.nsg13_lv_nmos_idid = 1.0000000000e-04
onoise_total_n.xshaper.xr2.nr1 = 9.9000000000e-04
onoise_total_n.xshaper.xr2.nr1_body thermal noise = 1.0000000000e-04
onoise_total_n.xvbl.xr_low.nr1 = 9.9000000000e-04
onoise_total_n.xvbl.xr_low.nr1_body thermal noise = 1.0000000000e-04
onoise_total_rtube = 2.0000000000e-04
onoise_total_rtube_thermal = 2.0000000000e-04
onoise_total_rload_os = 1.0000000000e-04
onoise_total_rload_os_thermal = 1.0000000000e-04
"""


def test_sources_skip_device_totals():
    pairs = noise_totals(TOTALS)
    names = [name for name, _ in noise_sources(pairs)]
    assert "onoise_total_n.xcsa.xinput.nsg13_lv_nmos" not in names
    assert "onoise_total_n.xshaper.xr2.nr1_body thermal noise" in names
    assert names.count("onoise_total_n.xcsa.xinput.nsg13_lv_nmos_flicker") == 2
    assert "onoise_total_rtube_thermal" in names and "onoise_total_rtube" not in names


def test_block_shares_add_up():
    shares = block_shares(noise_totals(TOTALS))
    total = 22e-8
    assert shares["preamplifier"] == pytest.approx(100 * 10e-8 / total)
    assert shares["servo"] == pytest.approx(100 * 4e-8 / total)
    assert shares["shaper op-amp"] == pytest.approx(100 * 1e-8 / total)
    assert shares["shaper network"] == pytest.approx(100 * 1e-8 / total)
    assert shares["divider"] == pytest.approx(100 * 1e-8 / total)
    assert shares["detector"] == pytest.approx(100 * 4e-8 / total)
    assert shares["bias"] == pytest.approx(100 * 1e-8 / total)
    assert math.isclose(sum(shares.values()), 100)


def test_sources_must_add_up_to_the_total():
    wrong = TOTALS.replace("onoise_total = 4.6904157598e-04", "onoise_total = 7.0000000000e-04")
    with pytest.raises(MeasureError):
        block_shares(noise_totals(wrong))
    with pytest.raises(MeasureError):
        noise_totals("inoise_total = 1e-3\n")


def test_device_total_found_when_a_longer_name_sorts_between():
    # rload2 sorts between rload and rload_thermal, so a prefix search must look past it
    text = """\
onoise_total = 5.0000000000e-04
onoise_total_rload = 9.9000000000e-04
onoise_total_rload2 = 9.9000000000e-04
onoise_total_rload2_thermal = 4.0000000000e-04
onoise_total_rload_thermal = 3.0000000000e-04
"""
    names = [name for name, _ in noise_sources(noise_totals(text))]
    assert names == ["onoise_total_rload2_thermal", "onoise_total_rload_thermal"]
