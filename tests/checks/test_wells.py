# ----------------------------------------------------------------------
# test_wells.py  Well check on drawn fall stages and operating points
# ----------------------------------------------------------------------

import os

import pytest

from checks import wells
from checks.layout import CellView, CheckError

from conftest import CASES, ROOT

OPS = os.path.join(ROOT, "tests", "cases", "wells")


def view(name):
    return CellView(name, os.path.join(CASES, "check"), os.path.join(CASES, "params", name + ".dict"))


def op(name):
    with open(os.path.join(OPS, name)) as fh:
        return wells.read_op(fh.read(), "fall")


def test_wells_pass():
    bias, name = wells.forward(wells.junctions(view("wells_fall_pass")), op("op_fall.txt"))
    assert bias == 0.0
    assert "S to S" in name


# the p-well on S sits S - X = 1.7373 - 0.90014 V above a deep n-well on X
def test_wells_dnw_on_x_fails():
    bias, name = wells.forward(wells.junctions(view("wells_fall_dnw_on_x")), op("op_fall.txt"))
    assert bias == pytest.approx(1.7373 - 0.90014, abs=1e-6)
    assert name.startswith("p-well/deep n-well (S to X)")


# S at -0.01 V puts the substrate 0.01 V above every well on S
def test_wells_ten_millivolts_forward_fails():
    bias, name = wells.forward(wells.junctions(view("wells_fall_pass")), op("op_fall_forward.txt"))
    assert bias == pytest.approx(0.01, abs=1e-9)
    assert bias > 0


def test_wells_unlabelled_well_fails():
    with pytest.raises(CheckError):
        wells.junctions(view("wells_fall_no_net"))


def test_wells_missing_voltage_fails():
    with pytest.raises(CheckError):
        wells.forward(wells.junctions(view("wells_fall_pass")), op("op_fall_no_s.txt"))


def test_wells_unparsed_operating_point_fails():
    with pytest.raises(CheckError):
        op("op_fall_garbled.txt")


def test_wells_no_operating_point_fails():
    with pytest.raises(CheckError):
        wells.read_op("nothing here\n", "fall")


@pytest.mark.parametrize("order", [0, 1])
def test_wells_worst_in_both_orders(order):
    found = [("a", "P", "N"), ("b", wells.SUBSTRATE, "N")]
    if order:
        found.reverse()
    bias, name = wells.forward(found, {"P": 0.3, "N": 0.1})
    assert (bias, name) == (pytest.approx(0.2), "a (P to N)")


# the post names the missing export and the make target that writes it
def test_wells_post_names_missing_export(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("fall_s = 1.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    assert wells.main(["fall=stage_fall_filter"]) == 1
    err = capsys.readouterr().err
    assert "build/check/stage_fall_filter.ext: no such file" in err
    assert "`make build/check/stage_fall_filter.ext` writes it" in err
