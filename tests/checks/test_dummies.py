# ----------------------------------------------------------------------
# test_dummies.py  Dummy check on drawn rows
# ----------------------------------------------------------------------

import pytest

from checks.layout import Device


def test_dummies_pass(case):
    assert case("dummies_pass")["dummies"].status == "pass"


def test_dummies_active_end_fails(case):
    result = case("dummies_active_end")["dummies"]
    assert result.status == "FAIL"
    assert "gate GA" in result.text


def test_dummies_floating_end_fails(case):
    assert case("dummies_floating_end")["dummies"].status == "FAIL"


def test_dummies_two_rows_of_pair(case):
    assert case("centroid_three_pass")["dummies"].status == "pass"


# ---- Dummy rule on single devices -------------------------------------------

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.mark.parametrize("gate, terms, bulk, dummy", [
    ("WELL", ["A", "WELL"], "WELL", True),
    ("A",    ["A", "A"],    "WELL", True),
    ("A",    ["A"],         "WELL", True),
    ("A",    ["A", "WELL"], "WELL", False),
    ("A",    ["WELL", "A"], "WELL", False),
    ("g1",   ["g1", "A"],   "WELL", False),
    ("A",    ["B", "B"],    "WELL", False),
])
def test_dummy_rule(gate, terms, bulk, dummy):
    assert Device(PFET, 0, 0, bulk, gate, terms).dummy is dummy
