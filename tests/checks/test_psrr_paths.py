# ----------------------------------------------------------------------
# test_psrr_paths.py  Netlist copies of the PSRR path probe
# ----------------------------------------------------------------------

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "probes"))
import psrr_paths  # noqa: E402
from psrr_paths import PathError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "psrr_paths", "filter.spice")


@pytest.fixture
def text():
    with open(CASE) as fh:
        return fh.read()


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] and line[0] in "XCR"}


# ---- Split by class -------------------------------------------------------------

def test_split_gives_each_class_its_own_supply(text):
    split = psrr_paths.split_copy(text)
    assert ".subckt gmc_lpf4 VDDA_mirror VDDA_follower VDDA_wiring VSS IN OUT IBIAS" in split
    lines = lines_of(split)
    assert lines["X1"][3:5] == ["VDDA_mirror", "VDDA_mirror"]
    assert lines["X5"][1] == "VDDA_follower"
    assert lines["C1"][1] == "VDDA_wiring"
    assert " VDDA " not in split.split(".ends")[0].split("\n", 1)[1]


def test_split_of_an_unknown_element_on_vdda_fails(text):
    with pytest.raises(PathError, match="unclassified line on VDDA"):
        psrr_paths.split_copy(text.replace("C1 VDDA x1 5f", "R1 VDDA x1 1G"))


def test_copy_of_a_filter_with_other_ports_fails(text):
    with pytest.raises(PathError, match="not VDDA VSS IN OUT IBIAS"):
        psrr_paths.split_copy(text.replace("VDDA VSS IN OUT IBIAS", "VDDA VSS IN OUT"))
    with pytest.raises(PathError, match="no subcircuit gmc_lpf4"):
        psrr_paths.split_copy(text.replace("gmc_lpf4", "other"))


# ---- Held nodes ---------------------------------------------------------------------

def test_held_feed_takes_the_mirror_gates_only(text):
    held = psrr_paths.held_copy(text, "feed")
    lines = lines_of(held)
    assert ".subckt gmc_lpf4 VDDA VSS IN OUT IBIAS HELD\n" in held
    assert [lines[k][2] for k in ("X1", "X2", "X6", "X7")] == ["HELD"] * 4
    # the diode's drain stays on feed, fed by the NMOS mirror
    assert lines["X6"][1] == "feed" and lines["C2"][1] == "feed"


def test_held_stage_node_becomes_a_port(text):
    held = psrr_paths.held_copy(text, "x1")
    assert ".subckt gmc_lpf4 VDDA VSS IN OUT IBIAS x1" in held


def test_held_missing_node_fails(text):
    with pytest.raises(PathError, match="no net x9"):
        psrr_paths.held_copy(text, "x9")


# ---- Devices of the hand figure ---------------------------------------------------------

def test_devices_of_x1(text):
    units, diode, follower = psrr_paths.x1_devices(text)
    assert units == [("X2", "X1")] and diode == ["X3"] and follower == ["X4"]


def test_devices_without_a_follower_fail(text):
    with pytest.raises(PathError, match="0 follower fingers"):
        psrr_paths.x1_devices(text.replace("X4 VSS IN s1 s1", "X4 VSS s1 s1 s1"))


def test_unit_without_its_mirror_device_fails(text):
    with pytest.raises(PathError, match="0 mirror devices on n1"):
        psrr_paths.x1_devices(text.replace("X1 n1 feed VDDA", "X1 n3 feed VDDA"))


# ---- Command line -------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert psrr_paths.main([str(tmp_path / "absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_unknown_point_fails(capsys):
    assert psrr_paths.main([CASE, "--points", "ss,hot"]) == 1
    assert "no point hot" in capsys.readouterr().err


def test_db_of_zero_is_minus_infinity():
    assert psrr_paths.db(0) == float("-inf")
    assert psrr_paths.db(0.001) == pytest.approx(-60)


# feed's own wiring to VDDA is left out, and only the NMOS drain on feed
# and the output cascode's side on x1 load it
def test_feed_parts(text):
    mirrors, loads, wiring = psrr_paths.feed_parts(text)
    assert mirrors == ["X7"]
    assert loads == [("X8", "nfet", ["capbd", "cgdo"]), ("X2", "pfet", ["cgdo"])]
    assert wiring == pytest.approx(42e-15)


def test_feed_without_a_diode_fails(text):
    with pytest.raises(PathError, match="no diode unit on feed"):
        psrr_paths.feed_parts(text.replace("X6 feed feed n2", "X6 feed feed n4"))


def test_garbled_wiring_fails(text):
    with pytest.raises(PathError, match="unparsed value '12q'"):
        psrr_paths.feed_parts(text.replace("C3 feed OUT 12f", "C3 feed OUT 12q"))
