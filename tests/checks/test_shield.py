# ----------------------------------------------------------------------
# test_shield.py  Shield check on drawn capacitor arrays
# ----------------------------------------------------------------------

import os

import pytest


def test_shield_exactly_on_the_capm_box_and_wires_passes(case):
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


# ---- Top-plate wires --------------------------------------------------------------

def test_shield_over_the_drawn_array_passes(case):
    result = case("shield_drawn")["shield"]
    assert result.status == "pass", result.text
    assert result.text.endswith("covers the capm box of 38.00 by 58.00 um "
                                "and the top-plate wires of T1, T2 along it")


def test_shield_track_one_grid_step_out_fails(case):
    result = case("shield_track_out")["shield"]
    assert result.status == "FAIL"
    # a 5 nm strip of the outer track, 0 um to 45 um up the capm box
    assert "0.2250 um2 of the top-plate wires" in result.text
    assert "(-7.300, 0.000; -7.295, 45.000) um" in result.text


def test_shield_over_interleaved_groups_passes(case):
    result = case("groups_pass")["shield"]
    assert result.status == "pass", result.text
    assert result.text.endswith("top-plate wires of T1, T2, T3, T4 along it")


def test_shield_without_top_plate_labels_fails(case):
    result = case("shield_unlabelled")["shield"]
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run: no net labelled T1")


def test_shield_group_without_its_net_fails(copy_case):
    from checks.run import run_cell

    folder = str(copy_case("shield_pass"))
    path = os.path.join(folder, "shield_pass.dict")
    with open(path, "a") as fh:
        fh.write("groups 3\n")
    result = run_cell("shield_pass", folder, path, only={"shield"})[0]
    assert result.status == "FAIL"
    assert result.text == "cannot run: no net labelled T3 of 3 groups"
