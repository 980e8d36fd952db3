# ----------------------------------------------------------------------
# test_dummies.py  Dummy check on drawn rows
# ----------------------------------------------------------------------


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
