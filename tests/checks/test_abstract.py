# ----------------------------------------------------------------------
# test_abstract.py  Abstract view check on a small generated cell
# ----------------------------------------------------------------------

import os
import shutil

import pytest

from checks import abstract

from conftest import ROOT

CASES  = os.path.join(ROOT, "tests", "cases", "abstract")
LEF    = os.path.join(CASES, "abs.lef")
LAYOUT = os.path.join(CASES, "abs_layout.mag")


def case(name):
    return os.path.join(CASES, name)


def run(view="abs_pass.mag", lef=LEF, layout=LAYOUT):
    return abstract.check(view if os.path.isabs(view) else case(view), lef, layout)


def edited(tmp_path, source, old, new):
    """A copy of a case, or of an edited copy, with one piece of text
    replaced."""
    path = source if os.path.isabs(source) else case(source)
    with open(path) as fh:
        text = fh.read()
    assert text.count(old) == 1
    out = tmp_path / os.path.basename(path)
    out.write_text(text.replace(old, new))
    return str(out)


OUT_LABEL = "rlabel metal2 s 0 1600 650 1700 6 OUT"
OUT_RECT  = "rect 0 1600 650 1700\n"
IN_LABEL  = "rlabel metal4 0 800 200 920 0 IN"
IBIAS_PIN = "rlabel locali 0 2000 200 2067 0 IBIAS\nport 5 nsew signal bidirectional\n"


# ---- Size ----------------------------------------------------------------------

def test_magic_abstract_of_the_case_passes():
    result = run()
    assert result.status == "pass", result.text
    assert result.text == ("20.000 by 16.000 um, pins VDDA VSS IN OUT IBIAS "
                           "as in the LEF and on the layout's port labels")


def test_abstract_one_step_wider_fails():
    result = run("abs_size.mag")
    assert result.status == "FAIL"
    assert result.text == ("cell rectangle (0.000, 0.000; 20.005, 16.000) um "
                           "against the LEF's (0.000, 0.000; 20.000, 16.000) um")


def test_lef_one_step_wider_fails(tmp_path):
    lef = edited(tmp_path, "abs.lef", "SIZE 20.000 BY 16.000", "SIZE 20.005 BY 16.000")
    result = run(lef=lef)
    assert result.status == "FAIL"
    assert result.text.startswith("cell rectangle (0.000, 0.000; 20.000, 16.000) um "
                                  "against the LEF's (0.000, 0.000; 20.005, 16.000) um")


def test_origin_moves_the_cell_rectangle(tmp_path):
    lef = edited(tmp_path, "abs.lef", "ORIGIN 0.000 0.000", "ORIGIN 1.000 0.000")
    result = run(lef=lef)
    assert result.status == "FAIL"
    assert "against the LEF's (-1.000, 0.000; 19.000, 16.000) um" in result.text


def test_shape_beyond_the_cell_rectangle_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag", "<< obsm5 >>\nrect 0 0 4000 3200",
                  "<< obsm5 >>\nrect 0 0 4001 3200")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text == ("the shapes reach (0.000, 0.000; 20.005, 16.000) um, "
                           "beyond the cell rectangle")


def test_cell_that_is_not_a_lef_view_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag", "string LEFview TRUE\n", "")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text == "not a LEF view, the LEFview TRUE property is missing"


def test_cell_without_a_fixed_bbox_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag", "string FIXED_BBOX 0 0 4000 3200\n", "")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text == "no FIXED_BBOX, so the cell has no size"


# ---- Pins against the LEF -------------------------------------------------------

def test_pin_one_step_up_fails():
    result = run("abs_moved.mag")
    assert result.status == "FAIL"
    assert result.text.startswith("pin OUT has met2 (0.000, 8.005; 3.250, 8.505) um "
                                  "where the LEF has met2 (0.000, 8.000; 3.250, 8.500) um")


def test_pin_one_step_down_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag", OUT_RECT, "rect 0 1599 650 1699\n")
    view = edited(tmp_path, view, OUT_LABEL, "rlabel metal2 s 0 1599 650 1699 6 OUT")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text.startswith("pin OUT has met2 (0.000, 7.995; 3.250, 8.495) um")


def test_pin_missing_from_the_abstract_fails():
    result = run("abs_missing.mag")
    assert result.status == "FAIL"
    assert result.text == "pin IBIAS is missing; layout port IBIAS is not in the abstract"


def test_pin_missing_from_the_lef_fails(tmp_path):
    with open(LEF) as fh:
        text = fh.read()
    start, end = text.index("  PIN IBIAS\n"), text.index("  END IBIAS\n") + len("  END IBIAS\n")
    lef = tmp_path / "abs.lef"
    lef.write_text(text[:start] + text[end:])
    result = run(lef=str(lef))
    assert result.status == "FAIL"
    assert result.text == "pin IBIAS is not in the LEF"


def test_pin_on_another_layer_fails(tmp_path):
    lef = edited(tmp_path, "abs.lef", "      LAYER met2 ;\n        RECT 0.000 8.000",
                 "      LAYER met3 ;\n        RECT 0.000 8.000")
    result = run(lef=lef)
    assert result.status == "FAIL"
    assert result.text == ("pin OUT has met2 (0.000, 8.000; 3.250, 8.500) um "
                           "where the LEF has met3 (0.000, 8.000; 3.250, 8.500) um")


def test_pin_rectangle_missing_from_the_abstract_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag",
                  "rlabel metal1 s 400 3000 600 3200 6 VSS\nport 2 nsew ground bidirectional\n", "")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text == ("pin VSS has nothing "
                           "where the LEF has met1 (2.000, 15.000; 3.000, 16.000) um; "
                           "layout label VSS (2.000, 15.000; 3.000, 16.000) um "
                           "lies outside the abstract's pin")


def test_pin_label_without_paint_fails(tmp_path):
    view = edited(tmp_path, "abs_pass.mag", OUT_RECT, "")
    result = run(view)
    assert result.status == "FAIL"
    assert result.text == "pin OUT lies off metal2 paint at (0.000, 8.000; 3.250, 8.500) um"


# ---- Pins against the layout ----------------------------------------------------

def test_port_missing_from_the_layout_fails(tmp_path):
    layout = edited(tmp_path, "abs_layout.mag", IBIAS_PIN, "")
    result = run(layout=layout)
    assert result.status == "FAIL"
    assert result.text == "pin IBIAS is not a port of the layout"


def test_layout_port_missing_from_the_abstract_fails(tmp_path):
    layout = edited(tmp_path, "abs_layout.mag", "rlabel metal1 1000 400 2000 500 0 x1\n",
                    "rlabel metal1 1000 400 2000 500 0 VREF\nport 6 nsew signal bidirectional\n")
    result = run(layout=layout)
    assert result.status == "FAIL"
    assert result.text == "layout port VREF is not in the abstract"


def test_layout_label_on_another_layer_fails(tmp_path):
    layout = edited(tmp_path, "abs_layout.mag", IN_LABEL, "rlabel metal3 0 800 200 920 0 IN")
    result = run(layout=layout)
    assert result.status == "FAIL"
    assert result.text == "pin IN is on met4 where the layout labels it on met3"


def test_layout_label_one_step_off_the_pin_fails(tmp_path):
    layout = edited(tmp_path, "abs_layout.mag", IN_LABEL, "rlabel metal4 0 799 200 919 0 IN")
    result = run(layout=layout)
    assert result.status == "FAIL"
    assert result.text == ("layout label IN (0.000, 3.995; 1.000, 4.595) um "
                           "lies outside the abstract's pin")


def test_layout_with_subcells_and_font_labels_passes(tmp_path):
    layout = edited(tmp_path, "abs_layout.mag", "<< labels >>\n",
                    "use abs_part  xp\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n"
                    "<< labels >>\n")
    layout = edited(tmp_path, layout, IN_LABEL,
                    "flabel metal4 s 0 800 200 920 0 FreeSans 400 0 0 0 IN")
    result = run(layout=layout)
    assert result.status == "pass", result.text


# ---- Unreadable input -----------------------------------------------------------

def test_missing_abstract_fails(tmp_path):
    result = run(str(tmp_path / "gmc_lpf4.mag"))
    assert (result.cell, result.status) == ("gmc_lpf4", "FAIL")
    assert result.text.startswith("cannot run")
    assert "no such Magic cell" in result.text


def test_garbled_abstract_fails():
    result = run("abs_garbled.mag")
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert "abs_garbled.mag:49: unparsed rlabel line" in result.text


def test_missing_lef_fails(tmp_path):
    result = run(lef=str(tmp_path / "abs.lef"))
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert "no such LEF" in result.text


def test_garbled_lef_fails():
    result = run(lef=case("abs_garbled.lef"))
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert "unparsed RECT in a PORT of PIN OUT" in result.text


def test_missing_layout_fails(tmp_path):
    result = run(layout=str(tmp_path / "abs_layout.mag"))
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert "no such Magic cell" in result.text


SPOIL = {
    "empty":       ("abs_pass.mag", None, "", "empty Magic cell"),
    "not_magic":   ("abs_pass.mag", "magic\n", "VERSION 5.7 ;\n", "not a Magic cell"),
    "cut_short":   ("abs_pass.mag", "<< end >>\n", "", "ends before '<< end >>'"),
    "rect":        ("abs_pass.mag", "rect 0 0 4000 3200\n<< labels", "rect 0 0 4000\n<< labels",
                    "unparsed rect line"),
    "unknown":     ("abs_pass.mag", "<< labels >>\n", "<< labels >>\npolygon 0 0 1 1\n", "unknown line"),
    "port_first":  ("abs_pass.mag", "<< labels >>\n", "<< labels >>\nport 9 nsew signal bidirectional\n",
                    "port line before any label"),
    "magscale":    ("abs_pass.mag", "magscale 1 2", "magscale 1 3", "gives no whole nm"),
    "tech":        ("abs_pass.mag", "tech sky130A", "tech nokit", "tech nokit, expected sky130A"),
    "fixed_bbox":  ("abs_pass.mag", "FIXED_BBOX 0 0 4000 3200", "FIXED_BBOX 0 0 4000", "unparsed FIXED_BBOX"),
    "layout_text": ("abs_layout.mag", IN_LABEL, "rlabel metal4 0 800 200 920 0", "rlabel without text"),
    "transform":   ("abs_layout.mag", "<< labels >>\n", "use abs_part xp\ntransform 1 0 0\n<< labels >>\n",
                    "unparsed transform line"),
}


@pytest.mark.parametrize("kind", sorted(SPOIL))
def test_spoiled_file_fails(tmp_path, kind):
    name, old, new, message = SPOIL[kind]
    if old is None:
        path = tmp_path / name
        path.write_text(new)
        path = str(path)
    else:
        path = edited(tmp_path, name, old, new)
    result = run(layout=path) if name == "abs_layout.mag" else run(path)
    assert result.status == "FAIL"
    assert result.text.startswith("cannot run")
    assert message in result.text


def test_layout_without_port_labels_fails(tmp_path):
    with open(LAYOUT) as fh:
        lines = fh.read().split("\n")
    layout = tmp_path / "abs_layout.mag"
    layout.write_text("\n".join(line for line in lines if not line.startswith(("rlabel", "port"))))
    result = run(layout=str(layout))
    assert result.status == "FAIL"
    assert result.text.endswith("abs_layout.mag: no port labels")


# ---- Command line ---------------------------------------------------------------

def folders(tmp_path, views):
    """Abstract, LEF and layout folders that hold each view under the
    name of its cell."""
    for folder in ("abstract", "lef", "mag"):
        (tmp_path / folder).mkdir()
    paths = []
    for cell, view in views.items():
        shutil.copy(case(view), tmp_path / "abstract" / f"{cell}.mag")
        shutil.copy(LEF, tmp_path / "lef" / f"{cell}.lef")
        shutil.copy(LAYOUT, tmp_path / "mag" / f"{cell}.mag")
        paths.append(str(tmp_path / "abstract" / f"{cell}.mag"))
    return paths + ["--lef", str(tmp_path / "lef"), "--layout", str(tmp_path / "mag")]


def test_command_line_counts_and_exit(tmp_path, capsys):
    count = tmp_path / "abstract.count"
    argv = folders(tmp_path, {"cell_a": "abs_pass.mag", "cell_b": "abs_moved.mag"})
    code = abstract.main(argv + ["--count", str(count)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert count.read_text() == "1 1\n"
    assert lines[0].startswith("abstract  cell_a               pass  20.000 by 16.000 um")
    assert lines[1].startswith("abstract  cell_b               FAIL  pin OUT has met2")
    assert lines[2] == "abstract: 1 passed, 1 failed"


def test_command_line_passes(tmp_path):
    assert abstract.main(folders(tmp_path, {"cell_a": "abs_pass.mag"})) == 0


def test_command_line_fails_on_a_missing_lef(tmp_path):
    argv = folders(tmp_path, {"cell_a": "abs_pass.mag"})
    os.remove(tmp_path / "lef" / "cell_a.lef")
    assert abstract.main(argv) == 1
