# ----------------------------------------------------------------------
# sheet_preamp.py  Section 11 of the datasheet, the preamp
# ----------------------------------------------------------------------

import math
import re

from study_summary import SummaryError, read_summary
from sheetlib import (MISMATCH_FIGURES, SheetError, bench_sections, corner_table, figure, image, mismatch_column,
                      port_table, read_ports, reason_lines, section, section_faults, spec_table, status_reasons,
                      table, temperature_lines)

PREAMP            = "ecg_preamp"
PREAMP_RUN_PREFIX = "The figures of section 11 come from the sign-off run of ecg_preamp at commit"

PREAMP_PORTS = {
    "VDDA":  ("supply", "analog supply, shared with the filter"),
    "VSS":   ("ground", "ground of the substrate, guard rings and shields"),
    "INP":   ("input",  "non-inverting input, biased at VCM"),
    "INN":   ("input",  "inverting input"),
    "OUT":   ("output", "output, drives IN of the filter and up to CL"),
    "IBIAS": ("input",  "bias input, sinks the reference current from an external source"),
}

# the preamp's parts, as (cell, devices, function)
PREAMP_PARTS = [
    ("pair_in_preamp",   "M1, M2", "PMOS input pair"),
    ("pair_load_preamp", "M3, M4", "NMOS mirror load"),
    ("pair_m6_preamp",   "M6",     "NMOS second stage"),
    ("mirror_p_preamp",  "M5, M7", "PMOS cascode mirror of IBIAS to the tail and the second stage"),
    ("caparray_preamp",  "CC",     "MIM Miller capacitor"),
    (PREAMP,             "all",    "the preamp, its parts placed and wired"),
]

# corner parameters of the tables, as (key, heading, scale)
PREAMP_PARAMS = [("ibias", "IBIAS (uA)", 1e6), ("vcm", "VCM (V)", 1), ("cload", "CL (pF)", 1e12)]

# the preamp's testbench run that holds its netlist, at tt and 27 C
PREAMP_NETLIST = ("spec", "ol", "tt_temp_27", "cells.spice")


# ---- Sections ---------------------------------------------------------------

def section_preamp(sheet, crossings):
    drawn = laid_out(sheet, PREAMP)
    text = ["## 11 ECG preamp", sheet.run_line]
    text.extend(preamp_description(sheet))
    text.extend(preamp_conditions(sheet))
    text.extend(preamp_layout(sheet, drawn))
    text.extend(preamp_specification(sheet))
    text.extend(preamp_corners(sheet))
    text.extend(preamp_mismatch(sheet))
    text.extend(preamp_crossings(crossings))
    if sheet.config.get("fault"):
        text.append(section_faults(sheet, "### 11.8 Planted faults"))
    return "\n\n".join(text)


def preamp_description(sheet):
    ports = read_ports(sheet.run_file(*PREAMP_NETLIST), PREAMP, PREAMP_PORTS)
    return [
        "### 11.1 Description",
        f"{PREAMP} is the preamp of the ECG front end and drives IN of the filter. It is a two-stage Miller "
        "op-amp with a PMOS input pair on a cascoded tail, an NMOS mirror load, an NMOS second stage fed by a "
        "cascoded PMOS source, and a MIM Miller capacitor from the first-stage output to OUT. Its circuit, "
        "sizing and testbenches are described in the datasheet of the preamp.",
        "The ports are listed below in the order of the subcircuit.",
        port_table(ports, PREAMP_PORTS),
    ]


def preamp_conditions(sheet):
    text = ["### 11.2 Operating conditions",
            "The preamp is specified at the locked corners listed below.",
            corner_table(sheet, PREAMP_PARAMS)]
    text.extend(temperature_lines(sheet))
    text.append("Each testbench sinks IBIAS from the preamp with a current source, holds INP at VCM and loads "
                "OUT with CL. The preamp is run as a unity-gain follower (OUT on INN) unless its testbench "
                "drives INN itself.")
    return text


def laid_out(sheet, cell):
    """Whether the run laid out a cell. The configuration must give it no
    layout exactly where the run's layout-versus-schematic check notes
    it as not laid out."""
    path = sheet.paths["report"]
    noted = False
    for note in section(sheet.report, path, ["checks", "lvs", "notes"]):
        head, _, cells = note.partition(":")
        if head.strip() == "not laid out, so not checked" and cell in cells.replace(",", " ").split():
            noted = True
    unlaid = any(c.get("name") == cell and c.get("layout") == "" for c in sheet.config["cell"])
    if noted != unlaid:
        said = "notes it as not laid out" if noted else "does not note it as not laid out"
        given = "gives it no layout" if unlaid else "gives it a layout"
        raise SheetError(f"{path}: the run {said}, but {sheet.paths['config']} {given} ({cell})")
    return not noted


def area_figure(figures, cell, path):
    key = f"{cell}.area_um2"
    if key not in figures:
        raise SheetError(f"{path}: no lvs figure {key}")
    entry = figures[key]
    value = entry.get("value") if isinstance(entry, dict) else entry
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SheetError(f"{path}: lvs figure {key} reads {value!r}, which is no area")
    return value


def preamp_layout(sheet, drawn):
    path = sheet.paths["report"]
    figures = section(sheet.report, path, ["checks", "lvs", "figures"])
    body = []
    for cell, devices, function in PREAMP_PARTS:
        if cell == PREAMP and not drawn:
            if f"{cell}.area_um2" in figures:
                raise SheetError(f"{path}: lvs figure {cell}.area_um2 of a cell that the run did not lay out")
            body.append([cell, devices, function, "not drawn"])
            continue
        body.append([cell, devices, function, figure(area_figure(figures, cell, path))])
    if drawn:
        text = ["### 11.3 Layout",
                f"The layout of {PREAMP}, as make plots draws it from the built cell, is shown below.",
                image(PREAMP, f"layout of {PREAMP}")]
    else:
        text = ["### 11.3 Layout",
                f"{PREAMP} is not drawn yet. Its parts are drawn and checked as cells of their own, and sign-off "
                "holds the preamp's rows on its SPICE view until the preamp is drawn."]
    text.append("The area of each part, the bounding box that the layout-versus-schematic check of the run "
                "gives, is listed below.")
    text.append(table(["Cell", "Devices", "Function", "Area (um2)"], body))
    return text


def netlist_line(rows):
    measured = [r for r in rows if r.points]
    schematic = [r.name for r in measured if r.netlist == "schematic"]
    if not schematic:
        return f"Every value is measured on the extraction of the layout of {PREAMP}."
    if len(schematic) == len(measured):
        return f"Every value is measured on the SPICE view of {PREAMP} (the schematic)."
    names = ", ".join(schematic[:-1]) + f" and {schematic[-1]}" if len(schematic) > 1 else schematic[0]
    return (f"The rows {names} are measured on the SPICE view of {PREAMP} (the schematic), and the others on "
            "the extraction of its layout.")


def preamp_specification(sheet):
    verdict = section(sheet.report, sheet.paths["report"], ["verdict"])
    text = ["### 11.4 Specification",
            "Every row of the preamp's locked limits and of its sign-off configuration, the project's own rows "
            "included, is listed below with its worst value, margin and status as in section 3. "
            f"{netlist_line(sheet.rows)} The verdict of the run is {verdict}.",
            spec_table(sheet.rows)]
    text.extend(status_reasons(sheet.rows))
    return text


def preamp_corners(sheet):
    rows = [r for r in sheet.rows if r.points and not r.sampled and r.group != "layout"]
    text = ["### 11.5 Results at every corner",
            "Each row of the preamp is listed below at every corner and point at which it is run, grouped by "
            "testbench, with a dash where a row is not run. The mismatch rows are given in section 11.6, "
            "and the area in section 11.3."]
    text.extend(bench_sections(sheet, rows, "####", "11.5"))
    return text


def preamp_mismatch(sheet):
    rows = [r for r in sheet.rows if r.points and r.sampled]
    if not rows:
        return []
    columns = [mismatch_column(r)[2] for r in rows]
    body = [[name] + [column[i] for column in columns] for i, name in enumerate(MISMATCH_FIGURES)]
    text = ["### 11.6 Mismatch",
            "The statistics of the mismatch samples of each row are listed below. Each sample is one run of "
            "the testbench with its own fixed seed.",
            table(["Figure"] + [r.name for r in rows], body)]
    text.extend(reason_lines([r for r in rows if r.corners]))
    return text


# ---- Corner crossings -----------------------------------------------------------

RC_WORDS = {"typ": "R and C typical", "low": "R and C low", "high": "R and C high"}


def crossing_label(name, where):
    """ss_high_3v0_70 as 'ss, R and C high, 3.0 V, 70 °C'."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(typ|low|high)_(\d)v(\d)_(\d+)", name)
    if not m:
        raise SheetError(f"{where}: unparsed crossing '{name}'")
    process, rc, volts, tenths, temp = m.groups()
    return f"{process}, {RC_WORDS[rc]}, {volts}.{tenths} V, {temp} °C"


def crossing_unit(unit):
    return {"deg": "°", "uVrms": "µVrms", "uA": "µA"}.get(unit, unit)


def preamp_crossings(path):
    try:
        summary = read_summary(path)
    except SummaryError as err:
        raise SheetError(str(err)) from None
    run = summary["run"]
    body = []
    for row in summary["rows"]:
        unit = crossing_unit(row["unit"])
        worst = row["worst"]
        if worst is None:
            body.append([row["name"], row["limit"].replace(row["unit"], unit), "no value", "", "", "", "0"])
            continue
        body.append([row["name"], row["limit"].replace(row["unit"], unit),
                     f"{figure(worst['value'])} {unit}", crossing_label(worst["crossing"], path),
                     f"{figure(row['margin'])} {unit}",
                     f"{figure(row['least']['value'])} to {figure(row['greatest']['value'])} {unit}",
                     str(row["misses"])])
    benches = list(dict.fromkeys(row["figure"].split(".")[0] for row in summary["rows"]))
    named = ", ".join(benches[:-1]) + f" and {benches[-1]}" if len(benches) > 1 else benches[0]
    text = ["### 11.7 Corner crossings",
            f"The preamp's testbenches {named} were run once outside CI at {summary['crossings']} crossings "
            "of process, R and C corner, VDDA and temperature, in the study "
            f"of commit {run['commit']} ({run['date']}) that make preamp-crossings writes to "
            "doc/preamp_crossings.md. The worst value of each row over the crossings is listed below with its "
            "margin to the limit, the range of its values and the count of crossings that miss the limit.",
            table(["Row", "Limit", "Worst", "Crossing", "Margin", "Range", "Misses"], body)]
    misses, stops = summary["misses"], summary["stops"]
    units = {row["name"]: row["unit"] for row in summary["rows"]}
    if not misses and not stops:
        text.append("Every row meets its limit at every crossing.")
    for entry in misses:
        unit = crossing_unit(units[entry["row"]])
        text.append(f"Row {entry['row']} misses at {crossing_label(entry['crossing'], path)} with "
                    f"{figure(entry['value'])} {unit}.")
    for entry in stops:
        text.append(f"Row {entry['row']} has no value at {crossing_label(entry['crossing'], path)}: "
                    f"{entry['reason']}.")
    return text
