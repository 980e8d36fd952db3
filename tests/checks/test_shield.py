# ----------------------------------------------------------------------
# test_shield.py  Shield check on drawn capacitor arrays
# ----------------------------------------------------------------------

import pytest


def test_shield_exactly_on_the_capm_box_passes(case):
    results = case("shield_pass")
    assert results["shield"].status == "pass", results["shield"].text
    assert results["centroid"].status == "pass"


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_shield_one_grid_step_short_fails(case, side):
    result = case(f"shield_short_{side}")["shield"]
    assert result.status == "FAIL"
    # one 5 nm strip along a 38 um or 58 um side
    assert "0.1900 um2" in result.text or "0.2900 um2" in result.text


def test_shield_hole_over_a_unit_fails(case):
    result = case("shield_hole")["shield"]
    assert result.status == "FAIL"
    assert "64.0000 um2" in result.text


def test_shield_on_another_net_fails(case):
    result = case("shield_other_net")["shield"]
    assert result.status == "FAIL"
    assert "on SHLD, intended VSS" in result.text
