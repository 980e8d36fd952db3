# ----------------------------------------------------------------------
# test_dummies.py  Dummy check on drawn rows and array rings
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from checks import dummies
from checks.layout import CheckError, Device, Finger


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


# ---- Dummy ring of an array -------------------------------------------------------------

def test_ring_pass(case):
    result = case("groups_pass")["dummies"]
    assert (result.status, result.figure) == ("pass", 0)
    assert result.text == "ring of 20 dummy units on VSS around 4 by 4 units, 16 of them active"


def test_ring_untied_unit_fails(case):
    result = case("groups_untied_ring")["dummies"]
    assert (result.status, result.figure) == ("FAIL", 1)
    assert "ring unit at (14000, 7150) nm has plates" in result.text


def test_ring_missing_unit_fails(case):
    result = case("groups_ring_gap")["dummies"]
    assert result.status == "FAIL"
    assert result.text == "cannot run: 35 units do not fill a grid of 6 rows and 6 columns"


def test_ring_without_net_fails(copy_case):
    from checks.run import run_cell

    folder = str(copy_case("groups_pass"))
    path = f"{folder}/groups_pass.dict"
    with open(path) as fh:
        text = fh.read().replace("net VSS\n", "")
    with open(path, "w") as fh:
        fh.write(text)
    result = run_cell("groups_pass", folder, path, only={"dummies"})[0]
    assert (result.status, result.text) == ("FAIL", "cannot run: no parameter 'net'")


# Units of 1000 by 1000 at a pitch of 3000 (dbu of 1 nm); plates maps
# (row, column) to plates other than the ring net's.
def units_grid(rows, cols, plates=None, skip=()):
    out = []
    for i in range(rows):
        for j in range(cols):
            if (i, j) in skip:
                continue
            top, bottom = (plates or {}).get((i, j), ("VSS", "VSS"))
            box = db.Box(3000 * j, 3000 * i, 3000 * j + 1000, 3000 * i + 1000)
            out.append(Finger(Device("sky130_fd_pr__cap_mim_m3_1", 0, 0, None, None, [top, bottom]),
                              box, 1.0))
    return out


def test_ring_faults_inner_active_pass():
    faults, size, active = dummies.ring_faults(units_grid(3, 4, {(1, 1): ("T1", "A"), (1, 2): ("T2", "A")}), "VSS")
    assert (faults, size, active) == ([], (3, 4), 2)


@pytest.mark.parametrize("spot", [(0, 1), (2, 3)])
def test_ring_faults_active_ring_unit_either_side(spot):
    faults, _, _ = dummies.ring_faults(units_grid(3, 4, {spot: ("T1", "A")}), "VSS")
    assert len(faults) == 1 and "plates T1 and A" in faults[0]


def test_ring_faults_other_net_fails():
    faults, _, _ = dummies.ring_faults(units_grid(3, 3), "VDDA")
    assert len(faults) == 8


@pytest.mark.parametrize("rows, cols", [(2, 3), (3, 2)])
def test_ring_faults_too_few_rows_or_columns(rows, cols):
    with pytest.raises(CheckError, match="holds no unit inside a ring"):
        dummies.ring_faults(units_grid(rows, cols), "VSS")


def test_ring_faults_no_units():
    with pytest.raises(CheckError, match="no MIM unit"):
        dummies.ring_faults([], "VSS")


# Centres less than half a unit apart are one line, so a unit moved by
# a few nm stays in its column; half a unit or more starts a new one.
@pytest.mark.parametrize("values, step, count", [([0, 400, 3000], 500, 2), ([0, 500, 3000], 500, 3),
                                                 ([3000, 500, 0], 500, 3)])
def test_lines_split_at_the_step(values, step, count):
    _, found = dummies.lines(values, step)
    assert found == count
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
