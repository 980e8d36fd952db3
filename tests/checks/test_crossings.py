# ----------------------------------------------------------------------
# test_crossings.py  Corner-crossing study and its report
# ----------------------------------------------------------------------

import itertools
import os
import shutil
import sys
import tomllib

import pytest

from conftest import ROOT, edit

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402
from crossings import FILTER, Row, StudyError  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIG  = os.path.join("signoff", "gmc_lpf4.toml")
LIMITS  = os.path.join("signoff", "gmc_lpf4.limits.toml")

TT = "tt_typ_3v3_27"
SS = "ss_high_3v0_70"
FF = "ff_low_3v6_0"


# What signoff sim printed for each bench, written here rather than
# committed as logs
PRINTED = {
    "ac": """ac tt_typ_3v3_27: f3db_hz=145, atten_2k_db=62
ac ss_high_3v0_70: f3db_hz=112.5, atten_2k_db=66
ac ff_low_3v6_0: f3db_hz=190, atten_2k_db=56
row f3db.tt_typ_3v3_27, met: 145 Hz (at least 105, at most 200) at tt_typ_3v3_27
row f3db.ss_high_3v0_70, met: 112.5 Hz (at least 105, at most 200) at ss_high_3v0_70
row f3db.ff_low_3v6_0, met: 190 Hz (at least 105, at most 200) at ff_low_3v6_0
row atten_2k.tt_typ_3v3_27, met: 62 dB (at least 45) at tt_typ_3v3_27
row atten_2k.ss_high_3v0_70, met: 66 dB (at least 45) at ss_high_3v0_70
row atten_2k.ff_low_3v6_0, met: 56 dB (at least 45) at ff_low_3v6_0
Not a sign-off. Extracted netlists; runs in build/signoff/gmc_lpf4_crossings.sim.ac/spec
""",
    "iq": """iq tt_typ_3v3_27: iq_na=26.8
iq ss_high_3v0_70: iq_na=26.9
iq ff_low_3v6_0: iq_na=26.7
row iq.tt_typ_3v3_27, met: 26.8 nA (at most 400) at tt_typ_3v3_27
row iq.ss_high_3v0_70, met: 26.9 nA (at most 400) at ss_high_3v0_70
row iq.ff_low_3v6_0, met: 26.7 nA (at most 400) at ff_low_3v6_0
Not a sign-off. Extracted netlists; runs in build/signoff/gmc_lpf4_crossings.sim.iq/spec
""",
}


@pytest.fixture
def fixture(tmp_path):
    """A private copy of the fixture study and its runs."""
    folder = tmp_path / "case"
    shutil.copytree(FIXTURE, folder)
    (folder / "logs").mkdir()
    for bench, text in PRINTED.items():
        (folder / "logs" / f"{bench}.log").write_text(text)
    return folder


def values_file(folder, bench):
    return folder / "runs" / f"gmc_lpf4_crossings.sim.{bench}" / "spec" / "values.csv"


def report(folder):
    out = folder / "out" / "crossings.md"
    argv = ["report", str(folder / "study.toml"), str(out), "--runs", str(folder / "runs"),
            "--logs", str(folder / "logs"), "--root", str(folder)]
    code = crossings.main(argv)
    return code, out.read_text() if out.exists() else None


def failure(capsys, folder):
    code, text = report(folder)
    assert code == 1 and text is None
    return capsys.readouterr().err


def section(text, number):
    start = text.index(f"\n## {number} ")
    end = text.find("\n## ", start + 1)
    return text[start:end if end > 0 else None]


def table_lines(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Crossing ")]


# ---- Crossing list ----------------------------------------------------------

def test_crossings_are_the_135_combinations():
    params = {"ibias": 1e-08, "vcm": 0.9}
    corners = crossings.crossings(params)
    assert len(corners) == 135
    assert len({c["name"] for c in corners}) == 135

    seen = set()
    for corner in corners:
        passive = corner.get("res", "typ")
        assert corner.get("cap", "typ") == passive
        assert ("res" in corner) == (passive != "typ")
        assert corner["params"] == params
        assert corner["name"] == crossings.crossing_name(corner["process"], passive, corner["vdd"], corner["temp"])
        seen.add((corner["process"], passive, corner["vdd"], corner["temp"]))
    expected = set(itertools.product(["tt", "ss", "ff", "sf", "fs"], ["typ", "low", "high"], [3.0, 3.3, 3.6], [0, 27, 70]))
    assert seen == expected
    assert {TT, SS, FF} <= {c["name"] for c in corners}


# ---- Study configuration ----------------------------------------------------

def study_of(root):
    parts = crossings.read_signoff(os.path.join(root, CONFIG), root)
    return crossings.study_config(parts, FILTER)


def test_study_takes_its_limits_and_tables_from_signoff():
    config = study_of(ROOT)
    with open(os.path.join(ROOT, CONFIG), "rb") as fh:
        signoff = tomllib.load(fh)
    with open(os.path.join(ROOT, LIMITS), "rb") as fh:
        limits = tomllib.load(fh)

    assert config["library"] == signoff["library"] and config["spice"] == signoff["spice"]
    assert (config["kind"], config["kit"]) == (limits["kind"], limits["kit"])
    assert config["bench"] == [b for name in FILTER.benches for b in signoff["bench"] if b["name"] == name]
    assert config["corner"] == crossings.crossings(limits["corner"][0]["params"])
    assert len(config["spec"]) == len(FILTER.rows) * 135

    given = {s["name"]: s for s in signoff["spec"] + limits["spec"]}
    for row in config["spec"]:
        name, crossing = crossings.split_row(row["name"])
        for key in ("figure", "min", "max", "unit", "cell"):
            assert row.get(key) == given[name].get(key)
        assert row["corners"] == [crossing] and "at" not in row
    assert tomllib.loads(crossings.toml_text(config, CONFIG)) == config


def copy_signoff(tmp_path):
    for path in (CONFIG, LIMITS):
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), tmp_path / path)
    return tmp_path


def test_study_follows_a_changed_limit(tmp_path):
    root = copy_signoff(tmp_path)
    edit(root / LIMITS, "min    = 105", "min    = 110")
    rows = [s for s in study_of(str(root))["spec"] if s["name"].startswith("f3db.")]
    assert len(rows) == 135 and all(s["min"] == 110 for s in rows)


def test_study_fails_on_a_missing_row(tmp_path):
    root = copy_signoff(tmp_path)
    edit(root / CONFIG, 'name    = "stage_headroom"', 'name    = "stage_room"')
    with pytest.raises(StudyError, match="stage_headroom"):
        study_of(str(root))


def test_study_fails_on_a_missing_bench(tmp_path):
    root = copy_signoff(tmp_path)
    edit(root / CONFIG, 'name = "mirror_ratio"\ndeck', 'name = "mirror_chain"\ndeck')
    with pytest.raises(StudyError, match="mirror_ratio"):
        study_of(str(root))


# ---- Worst values -----------------------------------------------------------

def row_with(low, high, values):
    row = Row("x", {"figure": "ac.x", "min": low, "max": high, "unit": ""})
    row.values = dict(values)
    return row


@pytest.mark.parametrize("order", [[TT, SS], [SS, TT]])
def test_worst_of_a_min_row_is_the_least(order):
    row = row_with(45, None, {TT: 50.0, SS: 47.0})
    assert crossings.worst(row, order) == (SS, 47.0)


@pytest.mark.parametrize("order", [[TT, SS], [SS, TT]])
def test_worst_of_a_max_row_is_the_greatest(order):
    row = row_with(None, 400, {TT: 30.0, SS: 31.0})
    assert crossings.worst(row, order) == (SS, 31.0)


@pytest.mark.parametrize("order", [[TT, SS, FF], [FF, SS, TT]])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(order):
    row = row_with(105, 200, {TT: 150.0, SS: 112.0, FF: 198.0})
    assert crossings.worst(row, order) == (FF, 198.0)
    row = row_with(105, 200, {TT: 150.0, SS: 106.0, FF: 198.0})
    assert crossings.worst(row, order) == (SS, 106.0)


def test_report_names_the_worst_crossing(fixture):
    edit(values_file(fixture, "ac"), f"f3db.{FF},{FF},190.0", f"f3db.{FF},{FF},180.0")
    code, text = report(fixture)
    assert code == 0
    line = next(l for l in section(text, 2).splitlines() if l.startswith("| f3db "))
    assert "112.5 Hz" in line and SS in line.split("|")[4]


# ---- Misses -----------------------------------------------------------------

def test_fixture_reports_no_miss(fixture):
    code, text = report(fixture)
    assert code == 0
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/crossings.py")
    assert "commit fixture (fixture)" in text
    assert "no row was missed" in section(text, 3)


@pytest.mark.parametrize("value, missed", [("200.01", True), ("199.99", False), ("104.99", True), ("105.0", False)])
def test_f3db_just_past_a_limit_is_a_miss(fixture, value, missed):
    edit(values_file(fixture, "ac"), f"f3db.{SS},{SS},112.5", f"f3db.{SS},{SS},{value}")
    code, text = report(fixture)
    assert code == 0
    lines = table_lines(section(text, 3))
    assert bool(lines) == missed
    if missed:
        assert len(lines) == 1 and SS in lines[0] and "f3db" in lines[0] and "105 to 200 Hz" in lines[0]


@pytest.mark.parametrize("value, missed", [("400.01", True), ("399.99", False)])
def test_iq_just_past_its_limit_is_a_miss(fixture, value, missed):
    edit(values_file(fixture, "iq"), f"iq.{TT},{TT},26.8", f"iq.{TT},{TT},{value}")
    code, text = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and bool(lines) == missed
    if missed:
        assert "≤ 400 nA" in lines[0] and "missed by" in lines[0]


def test_atten_just_past_its_limit_is_a_miss(fixture):
    edit(values_file(fixture, "ac"), f"atten_2k.{FF},{FF},56.0", f"atten_2k.{FF},{FF},44.99")
    code, text = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and len(lines) == 1 and FF in lines[0] and "≥ 45 dB" in lines[0]


# ---- Blocks that stopped working ----------------------------------------------

def test_missing_values_file_fails(fixture, capsys):
    os.remove(values_file(fixture, "iq"))
    assert "no such file" in failure(capsys, fixture)


def test_unparsed_value_fails(fixture, capsys):
    edit(values_file(fixture, "ac"), "62.0", "62.O")
    assert "unparsed value '62.O'" in failure(capsys, fixture)


def test_garbled_header_fails(fixture, capsys):
    edit(values_file(fixture, "iq"), "row,where", "row;where")
    assert "no header" in failure(capsys, fixture)


def test_value_at_another_crossing_fails(fixture, capsys):
    edit(values_file(fixture, "iq"), f"iq.{TT},{TT},", f"iq.{TT},{SS},")
    assert "has a value at" in failure(capsys, fixture)


def test_missing_row_is_a_stopped_crossing(fixture):
    path = values_file(fixture, "iq")
    path.write_text("\n".join(l for l in path.read_text().splitlines() if not l.startswith("iq.")) + "\n")
    code, text = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and len(lines) == 3
    assert all("no figure" in line and "iq" in line for line in lines)


def test_crossing_without_a_figure_is_listed_with_its_reason(fixture):
    path = values_file(fixture, "ac")
    path.write_text("\n".join(l for l in path.read_text().splitlines() if f",{SS}," not in l) + "\n")
    reason = f"1 of 1 runs gave no value: at {SS}, no line 'f3db_hz = number' was printed (only: none)"
    with open(fixture / "logs" / "ac.log", "a") as fh:
        fh.write(f"row f3db.{SS}, not measured: {reason}\n")
    code, text = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and len(lines) == 2
    assert all(SS in line and "no figure" in line for line in lines)
    assert any(reason in line for line in lines)
    assert any(f"no value in {path}" in line for line in lines)
    assert "-" in section(text, 4)


def test_missing_log_still_lists_the_crossing(fixture):
    edit(values_file(fixture, "ac"), f"f3db.{TT},{TT},145.0,Hz,layout\n", "")
    os.remove(fixture / "logs" / "ac.log")
    code, text = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and len(lines) == 1 and TT in lines[0] and "no figure" in lines[0]


def test_schematic_value_fails(fixture, capsys):
    edit(values_file(fixture, "iq"), "26.8,nA,layout", "26.8,nA,schematic")
    assert "schematic" in failure(capsys, fixture)


def test_missing_run_name_fails(fixture, capsys):
    os.remove(fixture / "run.json")
    assert "run.json: no such file" in failure(capsys, fixture)


def test_garbled_run_name_fails(fixture, capsys):
    (fixture / "run.json").write_text('{"commit": "fixture"}')
    assert "no commit and date" in failure(capsys, fixture)


def test_value_of_another_row_fails(fixture, capsys):
    with open(values_file(fixture, "iq"), "a") as fh:
        fh.write(f"iq_total.{TT},{TT},26.8,nA,layout\n")
    assert "not a row of the study" in failure(capsys, fixture)
