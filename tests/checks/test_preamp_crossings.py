# ----------------------------------------------------------------------
# test_preamp_crossings.py  Preamp's crossing study and its summary file
# ----------------------------------------------------------------------

import json
import os
import shutil
import sys
import tomllib

import pytest

from conftest import ROOT, edit

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402
import study_summary  # noqa: E402
from crossings import PREAMP, StudyError  # noqa: E402
from study_summary import SummaryError  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "cases", "crossings", "preamp")
CONFIG  = os.path.join("signoff", "ecg_preamp.toml")
LIMITS  = os.path.join("signoff", "ecg_preamp.limits.toml")
ROWS    = os.path.join("benches", "preamp", "rows.toml")

TT = "tt_typ_3v3_27"
SC = "ss_low_3v0_0"
FH = "ff_high_3v0_70"

BENCH_OF = {"a0": "ol", "ugf": "ol", "pm": "ol", "noise": "noise", "noise_int": "noise", "iq": "iq"}


@pytest.fixture
def fixture(tmp_path):
    """A private copy of the preamp's fixture study and its runs."""
    folder = tmp_path / "case"
    shutil.copytree(FIXTURE, folder)
    (folder / "logs").mkdir()
    return folder


def values_file(folder, bench):
    return folder / "runs" / f"ecg_preamp_crossings.sim.{bench}" / "spec" / "values.csv"


def set_value(folder, row, crossing, value):
    path = values_file(folder, BENCH_OF[row])
    lines = path.read_text().splitlines()
    key = f"{row}.{crossing},"
    found = [i for i, line in enumerate(lines) if line.startswith(key)]
    assert len(found) == 1
    fields = lines[found[0]].split(",")
    fields[2] = value
    lines[found[0]] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def report(folder):
    out = folder / "out" / "preamp_crossings.md"
    summary = folder / "out" / "preamp_crossings.json"
    argv = ["report", str(folder / "study.toml"), str(out), "--runs", str(folder / "runs"),
            "--logs", str(folder / "logs"), "--root", str(folder), "--summary", str(summary)]
    code = crossings.main(argv)
    text = out.read_text() if out.exists() else None
    data = study_summary.read_summary(str(summary)) if summary.exists() else None
    return code, text, data


def section(text, number):
    start = text.index(f"\n## {number} ")
    end = text.find("\n## ", start + 1)
    return text[start:end if end > 0 else None]


def table_lines(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Crossing ")]


def summary_row(data, name):
    return next(row for row in data["rows"] if row["name"] == name)


# ---- Study configuration ----------------------------------------------------

def study_of(root):
    parts = crossings.read_signoff(os.path.join(root, CONFIG), root)
    return crossings.study_config(parts, PREAMP)


def test_study_takes_the_preamp_benches_rows_and_corner_parameters():
    config = study_of(ROOT)
    with open(os.path.join(ROOT, LIMITS), "rb") as fh:
        limits = tomllib.load(fh)
    with open(os.path.join(ROOT, ROWS), "rb") as fh:
        own = tomllib.load(fh)

    assert config["name"] == "ecg_preamp_crossings"
    assert [b["name"] for b in config["bench"]] == ["ol", "noise", "iq"]
    assert config["corner"] == crossings.crossings(limits["corner"][0]["params"])
    assert sorted(config["corner"][0]["params"]) == ["cload", "ibias", "vcm"]
    assert len(config["spec"]) == len(PREAMP.rows) * 135

    given = {s["name"]: s for s in limits["spec"] + own["spec"]}
    for row in config["spec"]:
        name, crossing = crossings.split_row(row["name"])
        for key in ("figure", "min", "max", "unit", "cell"):
            assert row.get(key) == given[name].get(key)
        assert row["corners"] == [crossing] and "at" not in row
    assert tomllib.loads(crossings.toml_text(config, CONFIG)) == config


def copy_signoff(tmp_path):
    for path in (CONFIG, LIMITS, ROWS):
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), tmp_path / path)
    return tmp_path


def test_study_follows_a_changed_limit(tmp_path):
    root = copy_signoff(tmp_path)
    edit(root / LIMITS, 'figure = "ol.pm_deg"\nmin    = 60', 'figure = "ol.pm_deg"\nmin    = 62')
    rows = [s for s in study_of(str(root))["spec"] if s["name"].startswith("pm.")]
    assert len(rows) == 135 and all(s["min"] == 62 for s in rows)


def test_study_fails_on_a_corner_without_the_load(tmp_path):
    root = copy_signoff(tmp_path)
    text = (root / LIMITS).read_text()
    (root / LIMITS).write_text(text.replace(", cload = 5e-12}", "}"))
    with pytest.raises(StudyError, match="cload"):
        study_of(str(root))


def test_study_fails_on_a_missing_row(tmp_path):
    root = copy_signoff(tmp_path)
    edit(root / ROWS, 'name   = "noise_int"', 'name   = "noise_check"')
    with pytest.raises(StudyError, match="noise_int"):
        study_of(str(root))


def test_config_picks_the_study_by_the_name_of_the_configuration(tmp_path, capsys):
    out = tmp_path / "study" / "ecg_preamp_crossings.toml"
    assert crossings.main(["config", str(out), "--config", CONFIG, "--root", ROOT]) == 0
    assert tomllib.loads(out.read_text())["name"] == "ecg_preamp_crossings"
    assert json.loads((tmp_path / "study" / "run.json").read_text())["commit"]

    other = tmp_path / "other" / "lib_crossings.toml"
    assert crossings.main(["config", str(other), "--config", "signoff/lib.toml", "--root", ROOT]) == 1
    assert "no study of block 'lib'" in capsys.readouterr().err and not other.exists()


def test_report_of_an_unknown_study_fails(fixture, capsys):
    edit(fixture / "study.toml", 'name = "ecg_preamp_crossings"', 'name = "nokit_crossings"')
    code, text, data = report(fixture)
    assert code == 1 and text is None and data is None
    assert "nokit_crossings" in capsys.readouterr().err


# ---- Report and summary -------------------------------------------------------

def test_fixture_reports_no_miss(fixture):
    code, text, data = report(fixture)
    assert code == 0
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/crossings.py")
    assert "# ecg_preamp corner crossings" in text and "commit fixture (fixture)" in text
    assert "| Load on OUT | 5 pF" in section(text, 1) and "| IBIAS       | 0.5 uA" in section(text, 1)
    assert "no row was missed" in section(text, 3)
    assert [section(text, n).splitlines()[1] for n in (4, 5, 6)] == [
        "## 4 Phase margin over the crossings", "## 5 Unity-gain frequency over the crossings",
        "## 6 Input noise over the crossings"]

    assert data["run"] == {"commit": "fixture", "date": "fixture"} and data["crossings"] == 3
    assert [row["name"] for row in data["rows"]] == PREAMP.rows
    assert data["misses"] == [] and data["stops"] == []
    pm = summary_row(data, "pm")
    assert pm["worst"] == {"crossing": SC, "value": 64.21} and pm["margin"] == pytest.approx(4.21)
    assert pm["least"]["crossing"] == SC and pm["greatest"] == {"crossing": FH, "value": 66.97}


def test_summary_says_first_that_it_is_generated(fixture):
    report(fixture)
    first = (fixture / "out" / "preamp_crossings.json").read_text().splitlines()[0]
    assert first.startswith('{"generated": "Generated by scripts/crossings.py')


# just past and just inside each limit of the rows
LIMIT_CASES = [
    ("a0",        "79.99",  "80.0"),
    ("ugf",       "49.99",  "50.0"),
    ("pm",        "59.99",  "60.0"),
    ("noise",     "4.501",  "4.5"),
    ("noise_int", "2.001",  "2.0"),
    ("iq",        "5.001",  "5.0"),
]


@pytest.mark.parametrize("row, past, inside", LIMIT_CASES)
def test_value_just_past_a_limit_is_a_miss(fixture, row, past, inside):
    set_value(fixture, row, TT, past)
    code, text, data = report(fixture)
    lines = table_lines(section(text, 3))
    assert code == 0 and len(lines) == 1 and TT in lines[0] and f"| {row} " in lines[0] and "missed by" in lines[0]
    assert data["misses"] == [{"row": row, "crossing": TT, "value": float(past)}]
    found = summary_row(data, row)
    assert found["misses"] == 1 and found["margin"] < 0 and found["worst"]["crossing"] == TT


@pytest.mark.parametrize("row, past, inside", LIMIT_CASES)
def test_value_on_a_limit_is_met(fixture, row, past, inside):
    set_value(fixture, row, TT, inside)
    code, text, data = report(fixture)
    assert code == 0 and "no row was missed" in section(text, 3)
    assert data["misses"] == [] and summary_row(data, row)["misses"] == 0


@pytest.mark.parametrize("first, second", [(TT, FH), (FH, TT)])
def test_summary_picks_the_worst_of_unequal_values_either_way(fixture, first, second):
    set_value(fixture, "pm", SC, "66.5")
    set_value(fixture, "pm", first, "61.5")
    set_value(fixture, "pm", second, "62.5")
    set_value(fixture, "iq", first, "4.9")
    set_value(fixture, "iq", second, "4.8")
    set_value(fixture, "iq", SC, "4.7")
    _, _, data = report(fixture)
    pm, iq = summary_row(data, "pm"), summary_row(data, "iq")
    assert pm["worst"] == {"crossing": first, "value": 61.5} and pm["margin"] == pytest.approx(1.5)
    assert pm["least"]["crossing"] == first and pm["greatest"] == {"crossing": SC, "value": 66.5}
    assert iq["worst"] == {"crossing": first, "value": 4.9} and iq["margin"] == pytest.approx(0.1)
    assert iq["least"] == {"crossing": SC, "value": 4.7} and iq["greatest"]["crossing"] == first


@pytest.mark.parametrize("order", [[TT, SC, FH], [FH, SC, TT]])
def test_least_and_greatest_do_not_hang_on_the_order(order):
    row = crossings.Row("x", {"figure": "ol.x", "min": 60, "unit": "deg"})
    row.values = {TT: 66.0, SC: 64.0, FH: 67.0}
    assert crossings.extreme(row, order, min) == (SC, 64.0)
    assert crossings.extreme(row, order, max) == (FH, 67.0)
    assert crossings.worst(row, order) == (SC, 64.0)


def test_crossing_without_a_figure_is_a_stop_in_the_summary(fixture):
    path = values_file(fixture, "iq")
    path.write_text("\n".join(l for l in path.read_text().splitlines() if not l.startswith(f"iq.{FH},")) + "\n")
    code, text, data = report(fixture)
    assert code == 0 and len(table_lines(section(text, 3))) == 1
    assert [(s["row"], s["crossing"]) for s in data["stops"]] == [("iq", FH)]
    assert summary_row(data, "iq")["values"] == 2


def test_missing_values_file_writes_no_summary(fixture, capsys):
    os.remove(values_file(fixture, "noise"))
    code, text, data = report(fixture)
    assert code == 1 and text is None and data is None
    assert "no such file" in capsys.readouterr().err


def test_unparsed_value_writes_no_summary(fixture, capsys):
    set_value(fixture, "ugf", SC, "1O8.9")
    code, text, data = report(fixture)
    assert code == 1 and data is None
    assert "unparsed value '1O8.9'" in capsys.readouterr().err


# ---- Summary reader -------------------------------------------------------------

@pytest.fixture
def written(fixture):
    """The fixture's summary as written, and its path."""
    report(fixture)
    path = fixture / "out" / "preamp_crossings.json"
    return path, json.loads(path.read_text())


def rewrite(path, data):
    path.write_text(json.dumps(data))


def test_reader_returns_what_was_written(written):
    path, data = written
    assert study_summary.read_summary(str(path)) == data


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SummaryError, match="no such file"):
        study_summary.read_summary(str(tmp_path / "preamp_crossings.json"))


def test_reader_fails_on_garbled_json(written):
    path, _ = written
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SummaryError, match="unreadable JSON"):
        study_summary.read_summary(str(path))


@pytest.mark.parametrize("key", ["generated", "run", "crossings", "rows", "misses", "stops"])
def test_reader_fails_on_a_missing_field(written, key):
    path, data = written
    del data[key]
    rewrite(path, data)
    with pytest.raises(SummaryError, match=f"no field '{key}'"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_a_value_that_is_not_a_number(written):
    path, data = written
    data["rows"][0]["worst"]["value"] = "89.6"
    rewrite(path, data)
    with pytest.raises(SummaryError, match="not a finite number"):
        study_summary.read_summary(str(path))
    path.write_text(path.read_text().replace('"89.6"', "NaN"))
    with pytest.raises(SummaryError, match="not a finite number"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_a_margin_that_is_not_the_worst_values(written):
    path, data = written
    summary_row(data, "pm")["margin"] = 5.21
    rewrite(path, data)
    with pytest.raises(SummaryError, match="is not that of the worst value"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_a_worst_value_that_is_not_the_worst(written):
    path, data = written
    row = summary_row(data, "pm")
    row["worst"] = dict(row["greatest"])
    row["margin"] = row["worst"]["value"] - 60
    rewrite(path, data)
    with pytest.raises(SummaryError, match="nearer a limit than the worst"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_a_miss_past_the_limit_that_is_not_listed(written):
    path, data = written
    row = summary_row(data, "iq")
    row["worst"] = row["greatest"] = {"crossing": TT, "value": 5.001}
    row["margin"] = 5 - 5.001
    rewrite(path, data)
    with pytest.raises(SummaryError, match="with 0 misses"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_a_listed_miss_that_meets_its_limit(written):
    path, data = written
    data["misses"] = [{"row": "iq", "crossing": TT, "value": 4.999}]
    rewrite(path, data)
    with pytest.raises(SummaryError, match="meets its limit"):
        study_summary.read_summary(str(path))


def test_reader_fails_on_values_that_do_not_cover_the_crossings(written):
    path, data = written
    summary_row(data, "noise")["values"] = 2
    rewrite(path, data)
    with pytest.raises(SummaryError, match="2 values and 0 stops at 3 crossings"):
        study_summary.read_summary(str(path))
