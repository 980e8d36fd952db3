# ----------------------------------------------------------------------
# test_inputs.py  Missing, empty and garbled inputs fail every check
# ----------------------------------------------------------------------

import os
import shutil

import pytest

from checks.run import run_cell

from conftest import ROOT

BASE    = "centroid_pass"
SUFFIX  = {"gds": ".gds", "ext": ".ext", "params": ".dict"}
FIXTURE = os.path.join(ROOT, "tests", "cases")


def append(path, text):
    with open(path, "a") as fh:
        fh.write(text)


def drop_devices(path):
    with open(path) as fh:
        lines = [line for line in fh if not line.startswith("device")]
    with open(path, "w") as fh:
        fh.writelines(lines)


# Each spoiling is INPUT_HOW: the input, then what is done to it.
SPOIL = {
    "missing":      os.remove,
    "empty":        lambda path: open(path, "w").close(),
    "garbled":      None,
    "unknown_line": lambda path: append(path, "frobnicate 1 2 3\n"),
    "no_device":    drop_devices,
}
GARBLE = {
    "gds":    lambda path: shutil.copy(os.path.join(FIXTURE, "garbled_gds.txt"), path),
    "ext":    lambda path: shutil.copy(os.path.join(FIXTURE, "garbled_ext.txt"), path),
    "params": lambda path: append(path, "net {VSS\n"),
}


def spoil(folder, kind, base):
    what, how = kind.split("_", 1)
    path = os.path.join(folder, base + SUFFIX[what])
    action = GARBLE[what] if how == "garbled" else SPOIL[how]
    action(path)


@pytest.mark.parametrize("kind", ["gds_missing", "gds_empty", "gds_garbled",
                                  "ext_missing", "ext_empty", "ext_garbled",
                                  "ext_unknown_line", "ext_no_device",
                                  "params_missing", "params_empty", "params_garbled"])
@pytest.mark.parametrize("base", [BASE, "shield_pass", "stripe_pass"])
def test_bad_input_fails_every_check(copy_case, kind, base):
    folder = str(copy_case(base))
    spoil(folder, kind, base)
    results = run_cell(base, folder, os.path.join(folder, base + ".dict"))
    assert [r.check for r in results] == ["centroid", "dummies", "rings", "shield"]
    for result in results:
        assert result.status == "FAIL", f"{result.check}: {result.text}"
        assert result.text.startswith("cannot run")


def test_unknown_primitive_fails(copy_case):
    folder = str(copy_case(BASE))
    path = os.path.join(folder, BASE + ".dict")
    with open(path) as fh:
        text = fh.read().replace("primitive pair", "primitive nokit")
    assert "nokit" in text
    with open(path, "w") as fh:
        fh.write(text)
    results = run_cell(BASE, folder, path)
    assert all(r.status == "FAIL" for r in results)
