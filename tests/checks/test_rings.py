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


# ---- Tap stripes ------------------------------------------------------------------

STRIPE = "the tap stripe at (-0.785, -2.055; 7.285, -1.645) um in the n-tap ring"


@pytest.mark.parametrize("name, says", [
    ("stripe_pass",        "n-tap loop on VDDA with 1 tap stripe; closed, contacted on four sides, holding 8 fingers"),
    ("stripe_dnw",         "deep n-well on VDDA, p-well on S with 1 tap stripe; closed, contacted on four sides, "
                           "holding 28 fingers"),
    ("stripe_mirror",      "n-tap loop on VDDA with 1 tap stripe; closed, contacted on four sides, holding 36 fingers"),
    ("stripe_one_contact", "n-tap loop on VDDA with 1 tap stripe;"),
    ("stripe_one_end",     "n-tap loop on VDDA with 1 tap stripe;"),
])
def test_stripes_pass(case, name, says):
    result = case(name)["rings"]
    assert result.status == "pass", result.text
    assert result.text.startswith(says)


@pytest.mark.parametrize("name, says", [
    ("stripe_bare",      f"{STRIPE} has no contact"),
    ("stripe_other_net", f"{STRIPE} is on VSS, intended VDDA"),
    ("stripe_apart",     f"{STRIPE} is labelled VDDA but not joined to the ring"),
    ("stripe_p_tap",     "the p-tap at (-0.785, -2.055; 7.285, -1.645) um belongs to no ring"),
])
def test_stripes_fail(case, name, says):
    results = case(name)
    assert results["rings"].status == "FAIL"
    assert results["rings"].text == says
    assert results["dummies"].status == "pass"


# ---- Pseudo-resistor: an n-tap ring on WELL inside a p-tap ring on VSS -------------

def test_pseudores_rings_pass(case):
    results = case("pseudores_pass")
    assert results["rings"].status == "pass", results["rings"].text
    assert results["rings"].text.startswith("p-tap loop on VSS; n-tap loop on WELL; closed")
    assert results["dummies"].status == "pass", results["dummies"].text
    assert results["centroid"].status == "n/a"


@pytest.mark.parametrize("name, says", [
    ("pseudores_rings_swapped", "the p-tap ring is on WELL, intended VSS"),
    ("pseudores_outer_open",    "the p-tap ring is not a closed loop"),
])
def test_pseudores_rings_fail(case, name, says):
    result = case(name)["rings"]
    assert result.status == "FAIL"
    assert says in result.text
