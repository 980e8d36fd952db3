# ----------------------------------------------------------------------
# test_datasheet.py  Datasheet generator on a small fixture run
# ----------------------------------------------------------------------

import json
import os
import shutil
import sys

import pytest

from conftest import ROOT, edit, write_raw

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402
from datasheet import Point, SheetError  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "cases", "datasheet")


# The run's simulator output is written here rather than committed: the
# power-up levels (x1, x2, x3, OUT) rise linearly and settle at the
# given time, and each tuning log prints the corner at 0.5 to 4 times IBIAS.
POWERUP = {"ss_temp_0":  (15e-3, [2.487, 0.8987, 2.486, 0.8975]),
           "ff_temp_70": (10e-3, [2.100, 0.9041, 2.099, 0.9029])}
TUNING  = {"tt": [73.51, 144.6, 287.5, 574.8], "ss": [65.67, 129.0, 256.3, 512.4],
           "ff": [82.84, 163.2, 324.5, 648.7]}
LEVELS  = ["v(xdut.x1)", "v(xdut.x2)", "v(xdut.x3)", "v(out)"]


def write_run_output(run):
    for point, (settle, levels) in POWERUP.items():
        folder = run / "spec" / "powerup" / point
        folder.mkdir(parents=True, exist_ok=True)
        times = [k * 5e-3 for k in range(7)]
        write_raw(folder / "op.raw", None, {"v(vdda)": [3.3], **{n: [v] for n, v in zip(LEVELS, levels)}})
        write_raw(folder / "tran.raw", times,
                  {n: [v * min(1.0, t / settle) for t in times] for n, v in zip(LEVELS, levels)})
    for corner, corners in TUNING.items():
        folder = run / "spec" / "tune" / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = []
        for name, value in zip(["f_half", "f_one", "f_two", "f_four"], corners):
            lines += ["g_10                =  -1.116531e-01", f"{name:<20s}=  {value:.6e}"]
        (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def fixture(tmp_path):
    """A private copy of the fixture run and its configuration."""
    folder = tmp_path / "case"
    shutil.copytree(FIXTURE, folder)
    write_run_output(folder / "run")
    return folder


def generate(folder, *options):
    out = folder / "out" / "datasheet.md"
    argv = ["write", str(folder / "run"), str(out), "--root", str(folder),
            "--config", str(folder / "config.toml"), "--pending", str(folder / "pending"),
            "--commit", "fixture", "--date", "fixture", *options]
    code = datasheet.main(argv)
    return code, out.read_text() if out.exists() else None


def failure(capsys, folder, *options):
    code, text = generate(folder, *options)
    assert code == 1 and text is None
    return capsys.readouterr().err


def points(*values):
    return [Point(f"tt temp={i}", v, "") for i, v in enumerate(values)]


# ---- Expected datasheet -----------------------------------------------------

def test_fixture_writes_the_expected_datasheet(fixture):
    code, text = generate(fixture)
    assert code == 0
    expected = (fixture / "expected.md").read_text()
    keep = lambda t: [l for l in t.splitlines() if not l.startswith(datasheet.RUN_PREFIX)]  # noqa: E731
    assert keep(text) == keep(expected)


def test_specification_table_holds_worst_values_and_margins(fixture):
    _, text = generate(fixture)
    lines = [" ".join(l.split()) for l in text.splitlines()]
    assert ("| f3db | binding | cascade -3 dB frequency | 105 to 200 Hz | 193.0 Hz | ff, 0 °C | 7.000 Hz | met |"
            in lines)
    assert "| psrr_100 | binding | PSRR at 100 Hz | ≥ 40 dB | 43.93 dB | ss | 3.930 dB | met |" in lines
    assert ("| mc_f3db | binding | f-3dB of each mismatch sample against the typical value | -10 to 10 % "
            "| -2.580 % | tt, sample 3 | 7.420 % | met |") in lines
    assert "| dr_amp | stretch | input amplitude at 1 % THD, 20 Hz | none | 11.00 to 13.20 mV | | | measured |" in lines


def test_stretch_rows_follow_binding_rows(fixture):
    _, text = generate(fixture)
    kinds = [l.split("|")[2].strip() for l in text.splitlines() if l.startswith("| ") and
             l.split("|")[2].strip() in ("binding", "stretch")]
    assert kinds == sorted(kinds) and kinds.count("stretch") == 4


def test_corner_tables_hold_every_point(fixture):
    _, text = generate(fixture)
    lines = [" ".join(l.split()) for l in text.splitlines()]
    assert "| Corner | 0 °C | 27 °C | 70 °C |" in lines
    assert "| ff | 193.0 | 163.0 | 144.6 |" in lines
    assert "| ss | 0.3545 | 0.03850 |" in lines
    assert "| ff | 82.84 | 163.2 | 324.5 | 648.7 |" in lines
    assert "| x1 | 2.487 | 15 | 2.100 | 10 |" in lines


# ---- Missing and garbled inputs ---------------------------------------------

def test_missing_report_section_fails(fixture, capsys):
    report = json.loads((fixture / "run" / "report.json").read_text())
    del report["checks"]["faults"]
    (fixture / "run" / "report.json").write_text(json.dumps(report))
    assert "no section checks.faults" in failure(capsys, fixture)


def test_garbled_report_fails(fixture, capsys):
    (fixture / "run" / "report.json").write_text('{"verdict": "OPEN",')
    assert "report.json: unreadable JSON" in failure(capsys, fixture)


def test_row_missing_from_values_fails(fixture, capsys):
    path = fixture / "run" / "spec" / "values.csv"
    path.write_text("".join(l for l in path.read_text().splitlines(True) if not l.startswith("iq,")))
    assert "values.csv: no value of row iq" in failure(capsys, fixture)


def test_row_missing_from_report_fails(fixture, capsys):
    report = json.loads((fixture / "run" / "report.json").read_text())
    report["checks"]["spec"]["notes"] = [n for n in report["checks"]["spec"]["notes"] if "tune_lin" not in n]
    (fixture / "run" / "report.json").write_text(json.dumps(report))
    assert "no item or stretch note of row tune_lin" in failure(capsys, fixture)


def test_unparsed_value_fails(fixture, capsys):
    edit(fixture / "run" / "spec" / "values.csv", "iq,tt temp=70,26.82,", "iq,tt temp=70,26.8.2,")
    assert "values.csv:12: unparsed value '26.8.2' of row iq" in failure(capsys, fixture)


def test_missing_ac_response_fails(fixture, capsys):
    os.remove(fixture / "run" / "spec" / "ac" / "ss_temp_70" / "ac.txt")
    assert os.path.join("spec", "ac", "ss_temp_70", "ac.txt") + ": no such file" in failure(capsys, fixture)


def test_garbled_tran_raw_fails(fixture, capsys):
    edit(fixture / "run" / "spec" / "powerup" / "ff_temp_70" / "tran.raw", "No. Points: 7", "No. Points: 8")
    assert "tran.raw: 42 values where 8 points of 5 were written" in failure(capsys, fixture)


def test_missing_tuning_line_fails(fixture, capsys):
    edit(fixture / "run" / "spec" / "tune" / "ss" / "run.log", "f_four", "f_for")
    assert os.path.join("tune", "ss", "run.log") + ": no line 'f_four = ...'" in failure(capsys, fixture)


def test_missing_noise_spectrum_fails(fixture, capsys):
    shutil.rmtree(fixture / "run" / "spec" / "noise")
    message = failure(capsys, fixture)
    assert os.path.join("spec", "noise", "tt_temp_27", "noise.txt") + ": no such file" in message


def test_noise_spectrum_of_the_worst_corner_is_read(fixture, capsys):
    os.remove(fixture / "run" / "spec" / "noise" / "ss_temp_70" / "noise.txt")
    message = failure(capsys, fixture)
    assert os.path.join("spec", "noise", "ss_temp_70", "noise.txt") + ": no such file" in message


def test_missing_pending_row_of_an_uncaught_fault_fails(fixture, capsys):
    (fixture / "pending").write_text("")
    assert "no row gmc_lpf4:faults:half_caps_f3db" in failure(capsys, fixture)


# ---- Worst value ------------------------------------------------------------

@pytest.mark.parametrize("values", [(43.9, 44.7), (44.7, 43.9)])
def test_worst_of_a_min_row_is_the_least(values):
    assert datasheet.worst(points(*values), 40, None).value == 43.9


@pytest.mark.parametrize("values", [(26.75, 26.84), (26.84, 26.75)])
def test_worst_of_a_max_row_is_the_greatest(values):
    assert datasheet.worst(points(*values), None, 400).value == 26.84


@pytest.mark.parametrize("values", [(114.0, 193.0), (193.0, 114.0)])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(values):
    assert datasheet.worst(points(*values), 105, 200).value == 193.0


@pytest.mark.parametrize("values", [(-12.0, 9.5), (9.5, -12.0)])
def test_worst_of_a_two_sided_row_is_furthest_past_a_limit(values):
    assert datasheet.worst(points(*values), -10, 10).value == -12.0


def test_margin_just_past_each_limit_is_negative():
    assert datasheet.margin(200.001, 105, 200) < 0 < datasheet.margin(199.999, 105, 200)
    assert datasheet.margin(104.999, 105, 200) < 0 < datasheet.margin(105.001, 105, 200)
    assert datasheet.margin(39.999, 40, None) < 0 < datasheet.margin(40.001, 40, None)


def test_worst_that_disagrees_with_the_report_fails(fixture, capsys):
    report = json.loads((fixture / "run" / "report.json").read_text())
    report["figures"]["spec.f3db"] = 114.0
    (fixture / "run" / "report.json").write_text(json.dumps(report))
    assert "row f3db: worst value 193 at ff temp=0 differs from spec.f3db = 114" in failure(capsys, fixture)


def test_status_that_disagrees_with_the_limit_fails(fixture, capsys):
    report = json.loads((fixture / "run" / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "iq":
            item["status"] = "fail"
    (fixture / "run" / "report.json").write_text(json.dumps(report))
    assert "row iq: worst value 26.84 at ff temp=70 is within its limit" in failure(capsys, fixture)


# ---- Figures ----------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (114.3745, "114.4"), (-4.559933, "-4.560"), (0.00072432, "7.243e-04"), (9.99996, "10.00"),
    (70122.518, "70123"), (0.0, "0"), (26.850543608, "26.85"),
])
def test_figures_keep_four_significant_digits(value, text):
    assert datasheet.figure(value) == text


@pytest.mark.parametrize("text, step", [("114.4", 0.1), ("7.243e-04", 1e-7), ("70123", 1.0), ("0", 0.0)])
def test_last_digit(text, step):
    assert datasheet.last_digit(text) == pytest.approx(step, rel=1e-12)


# ---- Comparison -------------------------------------------------------------

def sheets(tmp_path, committed, built):
    head = f"{datasheet.RUN_PREFIX} abc1234 (2026-01-01).\n"
    old, new = tmp_path / "old.md", tmp_path / "new.md"
    old.write_text(f"{head}| f3db | {committed} Hz | ss, 70 °C |\n")
    new.write_text(f"{head}| f3db | {built} Hz | ss, 70 °C |\n")
    return str(old), str(new)


def test_figure_two_units_off_fails(tmp_path):
    problems = datasheet.compare(*sheets(tmp_path, "114.4", "114.6"))
    assert problems and "reads 114.4 where" in problems[0]


def test_figure_within_rounding_passes(tmp_path):
    assert datasheet.compare(*sheets(tmp_path, "114.4", "114.5")) == []
    assert datasheet.compare(*sheets(tmp_path, "9.999", "10.00")) == []


def test_exact_zero_against_a_small_figure_fails(tmp_path):
    assert datasheet.compare(*sheets(tmp_path, "0", "3.256e-05"))


def test_run_line_is_not_compared(tmp_path):
    old, new = sheets(tmp_path, "114.4", "114.4")
    with open(new, "w") as fh:
        fh.write(f"{datasheet.RUN_PREFIX} 0f0f0f0 (2027-02-02).\n| f3db | 114.4 Hz | ss, 70 °C |\n")
    assert datasheet.compare(old, new) == []


def test_changed_text_fails(tmp_path):
    old, new = sheets(tmp_path, "114.4", "114.4")
    edit_text = open(new).read().replace("ss, 70", "ff, 0")
    with open(new, "w") as fh:
        fh.write(edit_text)
    assert datasheet.compare(old, new)


def test_missing_built_datasheet_fails_with_a_count(tmp_path, capsys):
    old, _ = sheets(tmp_path, "114.4", "114.4")
    count = tmp_path / "sheet.count"
    code = datasheet.main(["compare", old, str(tmp_path / "none.md"), "--count", str(count)])
    assert code == 1 and count.read_text() == "0 1\n"
    assert "none.md: no such file" in capsys.readouterr().err


def test_agreeing_datasheets_count_one_pass(tmp_path):
    count = tmp_path / "sheet.count"
    assert datasheet.main(["compare", *sheets(tmp_path, "114.4", "114.4"), "--count", str(count)]) == 0
    assert count.read_text() == "1 0\n"
