# ----------------------------------------------------------------------
# test_datasheet.py  Datasheet generator on small fixture runs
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
            "--preamp-run", str(folder / "preamp" / "run"), "--preamp-config", str(folder / "preamp" / "config.toml"),
            "--preamp-crossings", str(folder / "preamp" / "crossings.json"), "--commit", "fixture", "--date", "fixture", *options]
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
    keep = lambda t: [l for l in t.splitlines() if not l.startswith(datasheet.RUN_PREFIXES)]  # noqa: E731
    assert keep(text) == keep(expected)


def test_fixture_writes_the_expected_datasheet_byte_for_byte(fixture):
    """expected.md was written by the generator before it was split into
    a module for each block, with the preamp's crossing section added
    since, and the whole file must agree with it, run lines and the last
    newline included."""
    code, _ = generate(fixture)
    written = (fixture / "out" / "datasheet.md").read_bytes()
    expected = (fixture / "expected.md").read_bytes()
    assert code == 0 and written == expected
    for heading in (b"## 1 Description", b"## 10 Planted faults", b"## 11 ECG preamp", b"### 11.6 Mismatch",
                    b"### 11.7 Corner crossings"):
        assert b"\n" + heading + b"\n" in written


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
    text = text.split("\n## 11 ", 1)[0]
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
    edit(fixture / "pending", "gmc_lpf4:faults:half_caps_f3db", "gmc_lpf4:faults:half_caps_other")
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


# ---- Preamp section ---------------------------------------------------------

def preamp(folder, *parts):
    return folder.joinpath("preamp", "run", *parts)


def load_report(folder):
    return json.loads(preamp(folder, "report.json").read_text())


def save_report(folder, report):
    preamp(folder, "report.json").write_text(json.dumps(report, indent=1))


def set_row(folder, name, unit, points, netlist="schematic"):
    """The preamp's values of one row, as (where, value), in place of
    the fixture's."""
    path = preamp(folder, "spec", "values.csv")
    lines = [l for l in path.read_text().splitlines() if not l.startswith(f"{name},")]
    lines += [f"{name},{where},{value},{unit},{netlist}" for where, value in points]
    path.write_text("\n".join(lines) + "\n")


def set_note(report, name, text):
    notes = report["checks"]["spec"]["notes"]
    notes[:] = [n for n in notes if not n.startswith(f"stretch row {name},")] + [f"stretch row {name}, {text}"]


def spec_line(text, name):
    """The line of a row in the preamp's specification, spaces squeezed."""
    for line in text.split("\n## 11 ", 1)[1].splitlines():
        if line.startswith(f"| {name} "):
            return " ".join(line.split())
    raise AssertionError(f"no line of row {name} in section 11")


def lines_of(text):
    return [" ".join(l.split()) for l in text.splitlines()]


def make_drawn(folder, area=31250.5):
    """The fixture run as sign-off writes it once the preamp is drawn:
    rows judged on the extraction, nothing pending, the top cell's area
    figure and no note of a cell left out."""
    edit(folder / "preamp" / "config.toml", '[[cell]]\nname   = "ecg_preamp"\nlayout = ""\n', "")
    report = load_report(folder)
    lvs = report["checks"]["lvs"]
    lvs["notes"] = []
    lvs["figures"]["ecg_preamp.area_um2"] = {"value": area, "recorded": True, "scale": None}
    spec = report["checks"]["spec"]
    items = {i["name"]: i for i in spec["items"]}
    kept = []
    for item in spec["items"]:
        name = item["name"]
        if name.endswith("/schematic"):
            continue
        if f"{name}/schematic" in items:
            item = dict(items[f"{name}/schematic"], name=name)
        elif name == "area":
            item = {"name": "area", "status": "pass", "text": f"{area} um2 (at most 50000)"}
        kept.append(item)
    spec["items"] = kept
    spec["notes"] = [n.replace(" on the schematic", "") for n in spec["notes"]]
    report["figures"] = {k.replace(".schematic", ""): v for k, v in report["figures"].items()}
    report["figures"]["spec.area"] = area
    save_report(folder, report)
    path = preamp(folder, "spec", "values.csv")
    path.write_text(path.read_text().replace(",schematic", ",layout") +
                    f"area,the bounding box of ecg_preamp,{area},um2,layout\n")


def test_preamp_rows_carry_worst_value_margin_and_status(fixture):
    _, text = generate(fixture)
    assert spec_line(text, "a0") == ("| a0 | binding | open-loop gain at 1 Hz | ≥ 80 dB | 89.61 dB | ff, 70 °C "
                                     "| 9.610 dB | pending |")
    assert spec_line(text, "offset") == ("| offset | binding | input offset of each mismatch sample | -3 to 3 mV "
                                         "| 1.490 mV | tt, sample 3 | 1.510 mV | pending |")
    assert spec_line(text, "iq_low") == ("| iq_low | stretch | current from VDDA, reference included | ≤ 2 uA "
                                         "| 4.618 uA | ff | -2.618 uA | missed |")
    assert spec_line(text, "area") == "| area | binding | preamp area, 0.05 mm2 | ≤ 50000 um2 | – | | | pending |"
    assert spec_line(text, "noise_int").endswith("| 0.008180 % | ff | 1.992 % | pending |")


def test_preamp_rows_without_a_verdict_give_their_reasons(fixture):
    lines = lines_of(generate(fixture)[1])
    assert "| area | pending | no layout in the fixture run |" in lines
    assert "| chain_noise | not measured | there is no [[bench]] named chain yet |" in lines
    assert "Every value is measured on the SPICE view of ecg_preamp (the schematic)." in " ".join(lines)


def test_preamp_ports_follow_the_subcircuit(fixture):
    edit(preamp(fixture, "spec", "ol", "tt_temp_27", "cells.spice"), "VDDA VSS INP INN OUT IBIAS",
         "INP INN OUT IBIAS VDDA VSS")
    lines = [l.split("|")[1].strip() for l in generate(fixture)[1].split("### 11.1", 1)[1].split("### 11.2")[0]
             .splitlines() if l.startswith("| ")]
    assert lines == ["Port", "INP", "INN", "OUT", "IBIAS", "VDDA", "VSS"]


def test_preamp_parts_give_their_areas(fixture):
    _, text = generate(fixture)
    lines = lines_of(text)
    assert "| pair_m6_preamp | M6 | NMOS second stage | 127.0 |" in lines
    assert "| caparray_preamp | CC | MIM Miller capacitor | 20092 |" in lines
    assert "| ecg_preamp | all | the preamp, its parts placed and wired | not drawn |" in lines
    assert "img/ecg_preamp.png" not in text


def test_preamp_mismatch_rows_give_their_statistics(fixture):
    lines = lines_of(generate(fixture)[1])
    assert "| Worst sample | 1.490 mV (tt, sample 3) | 101.7 dB (tt, sample 2) |" in lines
    assert "| Standard deviation (n − 1) | 1.141 mV | 10.34 dB |" in lines


@pytest.mark.parametrize("name, unit, values, where, worst", [
    ("a0", "dB", (91.65, 89.61), "ff, 70 °C", "89.61 dB"),
    ("a0", "dB", (89.61, 91.65), "ff, 0 °C", "89.61 dB"),
    ("iq", "uA", (4.612, 4.622), "ff, 70 °C", "4.622 uA"),
    ("iq", "uA", (4.622, 4.612), "ff, 0 °C", "4.622 uA"),
])
def test_preamp_worst_value_in_either_order(fixture, name, unit, values, where, worst):
    path = preamp(fixture, "spec", "values.csv")
    points = [(l.split(",")[1], float(l.split(",")[2])) for l in path.read_text().splitlines()
              if l.startswith(f"{name},") and ",ff " not in l]
    set_row(fixture, name, unit, points + [("ff temp=0", values[0]), ("ff temp=70", values[1])])
    assert f"| {worst} | {where} |" in spec_line(generate(fixture)[1], name)


@pytest.mark.parametrize("value, said, status, left", [
    (2.001, "missed", "missed", "-0.001000 uA"),
    (1.999, "met", "met", "0.001000 uA"),
])
def test_preamp_value_at_the_limit(fixture, value, said, status, left):
    set_row(fixture, "iq_low", "uA", [("tt", 1.5), ("ss", 1.6), ("ff", value)])
    report = load_report(fixture)
    report["figures"]["spec.iq_low.schematic"] = value
    set_note(report, "iq_low", f"{said} on the schematic: {value} uA (at most 2) at ff")
    save_report(fixture, report)
    assert spec_line(generate(fixture)[1], "iq_low").endswith(f"| {value} uA | ff | {left} | {status} |")


def test_preamp_value_past_a_limit_that_sign_off_calls_met_fails(fixture, capsys):
    set_row(fixture, "iq_low", "uA", [("tt", 1.5), ("ss", 1.6), ("ff", 2.001)])
    report = load_report(fixture)
    report["figures"]["spec.iq_low.schematic"] = 2.001
    set_note(report, "iq_low", "met on the schematic: 2.001 uA (at most 2) at ff")
    save_report(fixture, report)
    assert "row iq_low: worst value 2.001 at ff is past its limit" in failure(capsys, fixture)


def test_drawn_preamp_gives_its_layout_and_area(fixture):
    make_drawn(fixture)
    _, text = generate(fixture)
    lines = lines_of(text)
    assert "![layout of ecg_preamp](img/ecg_preamp.png)" in lines
    assert "| ecg_preamp | all | the preamp, its parts placed and wired | 31250 |" in lines
    assert spec_line(text, "a0").endswith("| 89.61 dB | ff, 70 °C | 9.610 dB | met |")
    assert spec_line(text, "area").endswith("| 31250 um2 | the bounding box of ecg_preamp | 18750 um2 | met |")
    assert "Every value is measured on the extraction of the layout of ecg_preamp." in " ".join(lines)


def test_drawn_preamp_just_past_a_limit_reads_missed(fixture):
    make_drawn(fixture)
    set_row(fixture, "a0", "dB", [("tt temp=0", 94.33), ("ff temp=70", 79.999)], netlist="layout")
    report = load_report(fixture)
    report["figures"]["spec.a0"] = 79.999
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "a0":
            item["status"] = "fail"
    save_report(fixture, report)
    assert spec_line(generate(fixture)[1], "a0").endswith("| 80.00 dB | ff, 70 °C | -0.001000 dB | missed |")


def test_missing_preamp_report_fails(fixture, capsys):
    os.remove(preamp(fixture, "report.json"))
    assert os.path.join("preamp", "run", "report.json") + ": no such file" in failure(capsys, fixture)


def test_missing_area_of_a_part_fails(fixture, capsys):
    report = load_report(fixture)
    del report["checks"]["lvs"]["figures"]["pair_m6_preamp.area_um2"]
    save_report(fixture, report)
    assert "report.json: no lvs figure pair_m6_preamp.area_um2" in failure(capsys, fixture)


@pytest.mark.parametrize("value", [0, None, "127.0"])
def test_area_that_is_no_number_fails(fixture, capsys, value):
    report = load_report(fixture)
    report["checks"]["lvs"]["figures"]["pair_m6_preamp.area_um2"]["value"] = value
    save_report(fixture, report)
    assert f"lvs figure pair_m6_preamp.area_um2 reads {value!r}, which is no area" in failure(capsys, fixture)


def test_missing_area_of_the_drawn_preamp_fails(fixture, capsys):
    make_drawn(fixture)
    report = load_report(fixture)
    del report["checks"]["lvs"]["figures"]["ecg_preamp.area_um2"]
    save_report(fixture, report)
    assert "report.json: no lvs figure ecg_preamp.area_um2" in failure(capsys, fixture)


def test_preamp_left_out_of_the_run_but_drawn_in_the_configuration_fails(fixture, capsys):
    edit(fixture / "preamp" / "config.toml", 'layout = ""', 'layout = "build/mag/ecg_preamp.mag"')
    assert "the run notes it as not laid out, but" in failure(capsys, fixture)


def test_unparsed_preamp_value_fails(fixture, capsys):
    edit(preamp(fixture, "spec", "values.csv"), "iq,ff temp=0,4.622,", "iq,ff temp=0,4.6x22,")
    assert "values.csv:19: unparsed value '4.6x22' of row iq" in failure(capsys, fixture)


def test_short_preamp_values_line_fails(fixture, capsys):
    edit(preamp(fixture, "spec", "values.csv"), "iq,ff temp=0,4.622,uA,schematic", "iq,ff temp=0")
    assert "values.csv:19: 2 fields where 4 or more were written" in failure(capsys, fixture)


def test_unknown_netlist_of_a_value_fails(fixture, capsys):
    edit(preamp(fixture, "spec", "values.csv"), "iq,ff temp=0,4.622,uA,schematic", "iq,ff temp=0,4.622,uA,schem")
    assert "values.csv:19: netlist 'schem' of row iq" in failure(capsys, fixture)


def test_preamp_row_missing_from_values_fails(fixture, capsys):
    set_row(fixture, "pm", "deg", [])
    assert "values.csv: no value of row pm on the schematic" in failure(capsys, fixture)


def test_pending_preamp_row_without_a_reason_fails(fixture, capsys):
    edit(fixture / "pending", "ecg_preamp:spec:area", "ecg_preamp:spec:areas")
    assert "no row ecg_preamp:spec:area for the pending row" in failure(capsys, fixture)


def test_row_not_measured_that_holds_values_fails(fixture, capsys):
    set_row(fixture, "chain_noise", "uVrms", [("tt", 3.1)])
    message = failure(capsys, fixture)
    assert "row chain_noise: " in message and "gives it as not measured" in message


def test_preamp_netlist_without_a_port_fails(fixture, capsys):
    edit(preamp(fixture, "spec", "ol", "tt_temp_27", "cells.spice"), "OUT IBIAS\n", "OUT\n")
    assert "ports VDDA VSS INP INN OUT where" in failure(capsys, fixture)


def test_datasheet_without_the_preamp_run_is_refused(fixture):
    out = fixture / "out" / "datasheet.md"
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["write", str(fixture / "run"), str(out), "--root", str(fixture),
                        "--config", str(fixture / "config.toml"), "--pending", str(fixture / "pending")])
    assert stop.value.code == 2 and not out.exists()


@pytest.mark.parametrize("key, found", [
    ("ecg_preamp:spec:a0", True), ("ecg_*:spec:a0", True), ("ecg_preamp:spec", True),
    ("ecg_preamp:spec:a*", True), ("ecg_preamp:lvs:a0", False), ("gmc_lpf4:spec:a0", False),
    ("ecg_preamp:spec:a01", False),
])
def test_pending_row_covers_its_items(key, found):
    assert (datasheet.pending_reason({key: "reason"}, "ecg_preamp", "spec", "a0") == "reason") == found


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


def test_preamp_section_left_out_fails(fixture, tmp_path):
    _, text = generate(fixture)
    old, new = tmp_path / "old.md", tmp_path / "new.md"
    old.write_text(text.split("\n## 11 ", 1)[0] + "\n")
    new.write_text(text)
    assert datasheet.compare(str(old), str(new))


def test_preamp_figure_two_units_off_fails(fixture, tmp_path):
    _, text = generate(fixture)
    old, new = tmp_path / "old.md", tmp_path / "new.md"
    old.write_text(text.replace("| 4.618 uA ", "| 4.620 uA ", 1))
    new.write_text(text)
    assert any("reads 4.620 where" in p for p in datasheet.compare(str(old), str(new)))


def test_preamp_run_line_is_not_compared(fixture, tmp_path):
    _, text = generate(fixture)
    old, new = tmp_path / "old.md", tmp_path / "new.md"
    old.write_text(text)
    new.write_text(text.replace(f"{datasheet.PREAMP_RUN_PREFIX} fixture (fixture).",
                                f"{datasheet.PREAMP_RUN_PREFIX} 0f0f0f0 (2027-02-02)."))
    assert new.read_text() != text and datasheet.compare(str(old), str(new)) == []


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


# ---- Preamp's planted faults -----------------------------------------------------------------

def plant_fault(folder, status="pass"):
    """The preamp's configuration with one [[fault]] and its verdict in the run."""
    with open(folder / "preamp" / "config.toml", "a") as fh:
        fh.write('\n[[fault]]\nname  = "miller_out"\npatch = "tests/faults/miller_out.patch"\n'
                 'build = "make cells WLK_CELLS=ecg_preamp"\nfails = "spec:pm"\n')
    report = load_report(folder)
    report["checks"]["faults"] = {"status": status, "items": [
        {"name": "miller_out", "status": status, "text": "caught by spec:pm: -38.0608 deg (at least 60)"}]}
    save_report(folder, report)


def test_preamp_without_faults_has_no_fault_section(fixture):
    _, text = generate(fixture)
    assert "### 11.8" not in text


def test_preamp_fault_is_listed_with_its_verdict(fixture):
    plant_fault(fixture)
    _, text = generate(fixture)
    assert "### 11.8 Planted faults" in text
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert ("| miller_out | tests/faults/miller_out.patch | spec:pm | caught | "
            "caught by spec:pm: -38.0608 deg (at least 60) |") in lines


def test_preamp_fault_missing_from_the_run_fails(fixture, capsys):
    plant_fault(fixture)
    report = load_report(fixture)
    report["checks"]["faults"]["items"] = []
    save_report(fixture, report)
    assert "no item of fault miller_out" in failure(capsys, fixture)


def test_preamp_fault_not_caught_without_a_pending_row_fails(fixture, capsys):
    plant_fault(fixture, status="fail")
    assert "faults:miller_out for the fault that was not caught" in failure(capsys, fixture)


# ---- Preamp's corner crossings ----------------------------------------------------

def test_crossings_give_worst_margin_and_misses(fixture):
    _, text = generate(fixture)
    lines = [" ".join(l.split()) for l in text.splitlines()]
    assert ("| a0 | ≥ 80 dB | 88.50 dB | ss, R and C high, 3.6 V, 70 °C | 8.500 dB | 88.50 to 97.25 dB | 0 |"
            in lines)
    assert "| iq | ≤ 5 µA | 5.125 µA | ff, R and C low, 3.6 V, 0 °C | -0.1250 µA | 4.375 to 5.125 µA | 1 |" in lines
    assert "Row iq misses at ff, R and C low, 3.6 V, 0 °C with 5.125 µA." in lines
    assert "Row iq has no value at sf, R and C typical, 3.3 V, 27 °C: the iq run stopped." in lines
    assert "at 3 crossings" in text and "study of commit fixture (fixture)" in text


def test_crossings_without_a_summary_fail(fixture, capsys):
    (fixture / "preamp" / "crossings.json").unlink()
    assert "crossings.json: no such file" in failure(capsys, fixture)


def test_crossings_with_a_garbled_crossing_fail(fixture, capsys):
    edit(fixture / "preamp" / "crossings.json", '"ss_high_3v6_70"', '"ss_high_36_70"')
    assert "unparsed crossing 'ss_high_36_70'" in failure(capsys, fixture)


# a worst value that is not the worst of the row is refused by the reader
def test_crossings_with_a_wrong_margin_fail(fixture, capsys):
    edit(fixture / "preamp" / "crossings.json", '"margin": 8.5', '"margin": 9.5')
    assert "margin 9.5 is not that of the worst value" in failure(capsys, fixture)
