# ----------------------------------------------------------------------
# test_centroid.py  Centroid check on drawn cases and known offsets
# ----------------------------------------------------------------------

import pytest

from checks import centroid


# ---- Drawn cases ---------------------------------------------------------------

def test_centroid_pass(case):
    result = case("centroid_pass")["centroid"]
    assert (result.status, result.figure) == ("pass", 0.0)


# One A finger of dummy, A, B, B, A, dummy moved by dx: A's centroid moves
# dx/2 and the common point dx/4, so each device lies dx/4 away.
def test_centroid_known_offset(case):
    result = case("centroid_a_10nm")["centroid"]
    assert result.status == "pass"
    assert result.figure == pytest.approx(10 / 4, abs=0.01)


def test_centroid_one_grid_step_fails(case):
    result = case("centroid_a_20nm")["centroid"]
    assert result.status == "FAIL"
    assert result.figure == pytest.approx(20 / 4, abs=0.01)


def test_centroid_three_devices_pass(case):
    result = case("centroid_three_pass")["centroid"]
    assert (result.status, result.figure) == ("pass", 0.0)


# B and C have 4 fingers of 10: one moved by dx puts its device 3 dx/20
# from the common point and the other two dx/10.
@pytest.mark.parametrize("name, device", [("centroid_b_worst", "GB:DB/S"),
                                          ("centroid_c_worst", "GC:DC/S")])
def test_centroid_worst_device(case, name, device):
    result = case(name)["centroid"]
    assert result.status == "pass"
    assert result.figure == pytest.approx(3 * 20 / 20, abs=0.01)
    assert f"({device})" in result.text


# Mirror IN, OUT1, OUT2, OUT1, IN (8, 8 and 4 fingers of M and C): one
# finger moved by dx puts OUT1 dx (1/8 - 1/20) away, OUT2 dx (1/4 - 1/20).
@pytest.mark.parametrize("name, branch, offset", [("mirror_out1_worst", "OUT1", 20 * 0.075),
                                                  ("mirror_out2_worst", "OUT2", 20 * 0.2)])
def test_centroid_mirror_worst_branch(case, name, branch, offset):
    result = case(name)["centroid"]
    assert result.status == "pass"
    assert result.figure == pytest.approx(offset, abs=0.01)
    assert f"({branch})" in result.text


def test_centroid_mirror_pass(case):
    results = case("mirror_pass")
    assert (results["centroid"].status, results["centroid"].figure) == ("pass", 0.0)
    assert results["dummies"].status == "pass"
    assert results["rings"].status == "pass"


def test_centroid_mirror_one_step_fails(case):
    result = case("mirror_out2_25nm")["centroid"]
    assert result.status == "FAIL"
    assert result.figure == pytest.approx(25 * 0.2, abs=0.01)


# ---- One-group array --------------------------------------------------------------

# Four units on B inside twelve dummies: moving one dummy by dx moves the
# common point, the centre of the sixteen units, by dx/16.
def test_centroid_lone_group_pass(case):
    results = case("centroid_lone_pass")
    assert (results["centroid"].status, results["centroid"].figure) == ("pass", 0.0)
    assert "(T1) of 1 group," in results["centroid"].text
    assert results["shield"].status == "pass", results["shield"].text


def test_centroid_lone_group_known_offset(case):
    result = case("centroid_lone_40nm")["centroid"]
    assert result.status == "pass"
    assert result.figure == pytest.approx(40 / 16, abs=0.01)


def test_centroid_lone_group_one_grid_step_fails(case):
    result = case("centroid_lone_80nm")["centroid"]
    assert result.status == "FAIL"
    assert result.figure == pytest.approx(80 / 16, abs=0.01)


# ---- Offsets and the worst -----------------------------------------------------

@pytest.mark.parametrize("moved, other", [("A", "B"), ("B", "A")])
def test_offsets_unequal_both_orders(moved, other):
    fingers = [("A", 0, 0), ("A", 30, 0), ("B", 10, 0), ("B", 20, 0),
               ("C", 5, 0), ("C", 25, 0)]
    fingers = [(d, x + (6 if d == moved and x in (0, 10) else 0), y) for d, x, y in fingers]
    _, found = centroid.offsets(fingers)
    assert centroid.worst(found) == moved
    assert found[moved] == pytest.approx(2.0)
    assert found[other] == pytest.approx(1.0)


def test_offsets_need_two_devices():
    with pytest.raises(centroid.CheckError):
        centroid.offsets([("A", 0, 0), ("A", 10, 0)])


@pytest.mark.parametrize("moved, other", [("A", "B"), ("B", "A")])
def test_offsets_from_a_given_centre_both_orders(moved, other):
    fingers = [("A", 0, 0), ("A", 20, 0), ("B", 10, -5), ("B", 10, 5)]
    fingers = [(d, x + (6 if d == moved and x <= 10 and y <= 0 else 0), y) for d, x, y in fingers]
    point, found = centroid.offsets(fingers, (10, 0))
    assert point == (10, 0)
    assert centroid.worst(found) == moved
    assert found[moved] == pytest.approx(3.0)
    assert found[other] == pytest.approx(0.0)


def test_offsets_one_device_from_a_given_centre():
    _, found = centroid.offsets([("A", 0, 0), ("A", 10, 0)], (5, 0))
    assert found == {"A": pytest.approx(0.0)}


def test_offsets_given_centre_without_fingers_fails():
    with pytest.raises(centroid.CheckError):
        centroid.offsets([], (5, 0))


# ---- Interleaved groups with bottoms of their own ------------------------------------

# T2 and T4 of two units on the centre's diagonals, T1 and T3 of six
# around them, 36 units with the ring. Moving the lower-left dummy by dx
# moves the common point by dx/36; moving a T2 unit by dx puts T2
# 17 dx/36 off.
def test_centroid_groups_pass(case):
    result = case("groups_pass")["centroid"]
    assert (result.status, result.figure) == ("pass", 0.0)
    assert "of 4 groups," in result.text


@pytest.mark.parametrize("name, status, offset", [("groups_dummy_175nm", "pass", 175 / 36),
                                                  ("groups_dummy_180nm", "FAIL", 180 / 36),
                                                  ("groups_cf_10nm", "pass", 10 * 17 / 36),
                                                  ("groups_cf_15nm", "FAIL", 15 * 17 / 36)])
def test_centroid_groups_at_the_limit(case, name, status, offset):
    result = case(name)["centroid"]
    assert result.status == status
    assert result.figure == pytest.approx(offset, abs=0.01)


def test_centroid_groups_names_the_moved_group(case):
    assert "(T2)" in case("groups_cf_15nm")["centroid"].text


# ---- Groups by both plates ----------------------------------------------------------

class Unit:
    def __init__(self, top, bottom, x, y):
        self.device = type("Device", (), {"terms": [top, bottom]})()
        self.x_nm = x
        self.y_nm = y


def test_plates_one_top_for_each_group_names_the_top():
    units = [Unit("T1", "A", 0, 0), Unit("T2", "A", 10, 0)]
    group = centroid.by_plates(units, set())
    assert sorted(group.values()) == ["T1", "T2"]


# Input and feedback capacitors on one top plate: the two bottoms keep
# the groups apart, so a feedback pair off the centre is found.
@pytest.mark.parametrize("moved, other", [("INP/VREF", "INP/ELP"), ("INP/ELP", "INP/VREF")])
def test_plates_shared_top_judged_apart_both_orders(moved, other):
    units = [Unit("INP", "ELP", 0, 0), Unit("INP", "ELP", 30, 0),
             Unit("INP", "VREF", 10, 0), Unit("INP", "VREF", 20, 0)]
    group = centroid.by_plates(units, set())
    shift = {id(u): 6 if group[id(u)] == moved and u.x_nm in (0, 10) else 0 for u in units}
    _, found = centroid.offsets([(group[id(u)], u.x_nm + shift[id(u)], u.y_nm) for u in units], (15, 0))
    assert set(found) == {"INP/ELP", "INP/VREF"}
    assert centroid.worst(found) == moved
    assert found[moved] == pytest.approx(3.0)
    assert found[other] == pytest.approx(0.0)
