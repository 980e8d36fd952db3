# ----------------------------------------------------------------------
# test_inputs.py  Missing, empty and garbled inputs fail every check
# ----------------------------------------------------------------------

import os
import shutil

import pytest

from checks.run import run_cell

ROOT  = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BASE  = "centroid_pass"


def spoil(folder, kind):
    gds = os.path.join(folder, BASE + ".gds")
    ext = os.path.join(folder, BASE + ".ext")
    params = os.path.join(folder, BASE + ".dict")
    fixture = os.path.join(ROOT, "tests", "cases")
    if kind == "gds_missing":
        os.remove(gds)
    elif kind == "gds_empty":
        open(gds, "w").close()
    elif kind == "gds_garbled":
        shutil.copy(os.path.join(fixture, "garbled_gds.txt"), gds)
    elif kind == "ext_missing":
        os.remove(ext)
    elif kind == "ext_empty":
        open(ext, "w").close()
    elif kind == "ext_garbled":
        shutil.copy(os.path.join(fixture, "garbled_ext.txt"), ext)
    elif kind == "ext_unknown_line":
        with open(ext, "a") as fh:
            fh.write("frobnicate 1 2 3\n")
    elif kind == "ext_no_device":
        with open(ext) as fh:
            lines = [l for l in fh if not l.startswith("device")]
        with open(ext, "w") as fh:
            fh.writelines(lines)
    elif kind == "params_missing":
        os.remove(params)
    elif kind == "params_empty":
        open(params, "w").close()
    elif kind == "params_garbled":
        with open(params, "a") as fh:
            fh.write("net {VSS\n")


@pytest.mark.parametrize("kind", ["gds_missing", "gds_empty", "gds_garbled",
                                  "ext_missing", "ext_empty", "ext_garbled",
                                  "ext_unknown_line", "ext_no_device",
                                  "params_missing", "params_empty", "params_garbled"])
def test_bad_input_fails_every_check(copy_case, kind):
    folder = str(copy_case(BASE))
    spoil(folder, kind)
    results = run_cell(BASE, folder, os.path.join(folder, BASE + ".dict"))
    assert [r.check for r in results] == ["centroid", "dummies", "rings"]
    for result in results:
        assert result.status == "FAIL", f"{result.check}: {result.text}"
        assert result.text.startswith("cannot run")


def test_unknown_primitive_fails(copy_case):
    folder = str(copy_case(BASE))
    path = os.path.join(folder, BASE + ".dict")
    with open(path) as fh:
        text = fh.read().replace("primitive pair", "primitive nokit")
    with open(path, "w") as fh:
        fh.write(text)
    results = run_cell(BASE, folder, path)
    assert all(r.status == "FAIL" for r in results)
