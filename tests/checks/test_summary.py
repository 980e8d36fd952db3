# ----------------------------------------------------------------------
# test_summary.py  The summary line of make test
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import summary  # noqa: E402


def write(folder, name, text):
    with open(os.path.join(folder, name + ".count"), "w") as fh:
        fh.write(text)


def test_summary_adds_parts(tmp_path, capsys):
    write(tmp_path, "a", "3 0\n")
    write(tmp_path, "b", "4 0 1\n")
    assert summary.main([str(tmp_path), "a", "b"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "7 passed, 0 failed"


def test_summary_missing_part_fails(tmp_path, capsys):
    write(tmp_path, "a", "3 0\n")
    assert summary.main([str(tmp_path), "a", "b"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "3 passed, 1 failed"


def test_summary_garbled_part_fails(tmp_path):
    write(tmp_path, "a", "three 0\n")
    assert summary.main([str(tmp_path), "a"]) == 1


def test_summary_failed_part_fails(tmp_path):
    write(tmp_path, "a", "3 2\n")
    assert summary.main([str(tmp_path), "a"]) == 1
