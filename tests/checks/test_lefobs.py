# ----------------------------------------------------------------------
# test_lefobs.py  Obstruction check on small LEF abstracts
# ----------------------------------------------------------------------

import os

import pytest

from checks import lefobs

from conftest import ROOT

LEF = os.path.join(ROOT, "tests", "cases", "lef")


def case(name):
    return os.path.join(LEF, name + ".lef")


def edited(tmp_path, old, new, name="obs_pass"):
    """A copy of a case with one piece of text replaced."""
    with open(case(name)) as fh:
        text = fh.read()
    assert old in text
    path = tmp_path / f"{name}.lef"
    path.write_text(text.replace(old, new, 1))
    return str(path)


# ---- Coverage -----------------------------------------------------------------

def test_pins_cut_back_by_the_access_distance_pass():
    result = lefobs.check(case("obs_pass"))
    assert result.status == "pass", result.text
    assert result.text == "li1 met1 met2 met3 met4 met5 cover 20.00 by 20.00 um but 6 pins"


def test_hole_away_from_pins_fails():
    result = lefobs.check(case("obs_hole"))
    assert result.status == "FAIL"
    assert result.text.startswith("met2 leaves 1.0000 um2")
    assert "(14.000, 2.000; 15.000, 3.000) um" in result.text


def test_missing_layer_fails():
    result = lefobs.check(case("obs_no_met4"))
    assert result.status == "FAIL"
    assert result.text == "met4 has no OBS"


def test_hole_just_within_the_access_distance_passes():
    result = lefobs.check(case("obs_within"))
    assert result.status == "pass", result.text


def test_hole_one_step_past_the_access_distance_fails():
    result = lefobs.check(case("obs_past"))
    assert result.status == "FAIL"
    assert "met3 leaves 0.0025 um2" in result.text
    assert "(1.600, 0.000; 1.605, 0.500) um" in result.text


def test_every_failing_layer_is_named_in_stack_order(tmp_path):
    met4 = ("      LAYER met4 ;\n"
            "        RECT 0.000 1.600 20.000 20.000 ;\n"
            "        RECT 1.600 0.000 20.000 1.600 ;\n")
    result = lefobs.check(edited(tmp_path, met4, "", name="obs_hole"))
    assert result.status == "FAIL"
    assert result.text.startswith("met2 leaves")
    assert result.text.endswith("; met4 has no OBS")


def test_origin_moves_the_cell_rectangle(tmp_path):
    result = lefobs.check(edited(tmp_path, "ORIGIN 0.000 0.000", "ORIGIN 1.000 0.000"))
    assert result.status == "FAIL"
    assert result.text.startswith("li1 leaves")
    assert "(-1.000, 0.000; 0.000, 20.000) um" in result.text


# ---- Unreadable input -----------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = lefobs.check(str(tmp_path / "gmc_lpf4.lef"))
    assert (result.cell, result.status) == ("gmc_lpf4", "FAIL")
    assert result.text.startswith("cannot run")


def test_garbled_file_fails():
    result = lefobs.check(case("garbled"))
    assert result.status == "FAIL"
    assert "unparsed RECT in OBS" in result.text


POLYGON = "POLYGON 0.000 0.000 20.000 0.000 20.000 20.000 0.000 20.000 ;"

SPOIL = {
    "empty":     ("", "empty LEF"),
    "no_macro":  ("VERSION 5.7 ;\nEND LIBRARY\n", "0 MACROs"),
    "no_size":   (("  SIZE 20.000 BY 20.000 ;\n", ""), "has no SIZE"),
    "polygon":   (("RECT 0.000 0.000 20.000 20.000 ;", POLYGON), "unknown statement 'POLYGON' in OBS"),
    "port_word": (("    PORT\n", "    PORT\n      CLASS CORE ;\n"), "unknown statement 'CLASS' in a PORT"),
    "cut_short": (("  END\nEND lef_pass\nEND LIBRARY\n", ""), "ends inside"),
    "two_cells": (("END LIBRARY\n", "MACRO other\n  SIZE 1 BY 1 ;\nEND other\n"), "2 MACROs"),
}


@pytest.mark.parametrize("kind", sorted(SPOIL))
def test_spoiled_file_fails(tmp_path, kind):
    change, message = SPOIL[kind]
    if isinstance(change, tuple):
        path = edited(tmp_path, *change)
    else:
        path = tmp_path / "spoiled.lef"
        path.write_text(change)
    result = lefobs.check(str(path))
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert message in result.text


# ---- Command line ---------------------------------------------------------------

def test_command_line_counts_and_exit(tmp_path, capsys):
    count = tmp_path / "lefobs.count"
    code = lefobs.main([case("obs_pass"), case("obs_hole"), "--count", str(count)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert count.read_text() == "1 1\n"
    assert lines[0].startswith("lefobs    lef_pass             pass  li1 met1")
    assert lines[1].startswith("lefobs    lef_hole             FAIL  met2")


def test_command_line_passes(capsys):
    assert lefobs.main([case("obs_pass")]) == 0
