# ----------------------------------------------------------------------
# test_rings.py  Ring check on drawn rings and rows
# ----------------------------------------------------------------------

import pytest


@pytest.mark.parametrize("name", ["rings_ptap_pass", "rings_ntap_pass", "rings_dnw_pass",
                                  "rings_dnw_rail", "centroid_pass", "dummies_pass"])
def test_rings_pass(case, name):
    result = case(name)["rings"]
    assert result.status == "pass", result.text


@pytest.mark.parametrize("name, says", [
    ("rings_ptap_gap",  "not a closed loop"),
    ("rings_wrong_net", "on VDDA, intended VSS"),
    ("rings_left_open", "no contact on its left side"),
    ("rings_dnw_on_x",  "deep n-well is on X"),
])
def test_rings_fail(case, name, says):
    result = case(name)["rings"]
    assert result.status == "FAIL"
    assert says in result.text
