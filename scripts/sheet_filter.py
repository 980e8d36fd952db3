# ----------------------------------------------------------------------
# sheet_filter.py  Sections 1 to 10 of the datasheet, the filter
# ----------------------------------------------------------------------

import math
import re

from sheetlib import (MISMATCH_FIGURES, SheetError, at_label, bench_decks, bench_sections, corner_table, figure,
                      find_row, image, limit_text, mismatch_column, port_table, printed, read_columns, read_ports,
                      read_raw, read_text, row_tables, rows_of_figure, save, section, section_faults, spec_table,
                      status_reasons, table, temperature_lines)

CELL       = "gmc_lpf4"
RUN_PREFIX = "The figures and plots of sections 1 to 10 come from the sign-off run of gmc_lpf4 at commit"

# ac response and power-up points, as (corner, temperature)
AC_POINTS      = [("tt", 27), ("ss", 70), ("ff", 0)]
AC_FREQUENCIES = [10, 100, 1000, 2000]
POWERUP_POINTS = [("ss", 0), ("ff", 70)]
POWERUP_NODES  = [("x1", "v(xdut.x1)"), ("x2", "v(xdut.x2)"), ("x3", "v(xdut.x3)"), ("OUT", "v(out)")]
NOISE_TYPICAL  = ("tt", 27)

# tuning points as printed by the tuning testbench
TUNE_POINTS = [(0.5, "f_half"), (1, "f_one"), (2, "f_two"), (4, "f_four")]

PORTS = {
    "VDDA":  ("supply", "analog supply (section 2)"),
    "VSS":   ("ground", "ground of the substrate, guard rings, capacitor bottom plates and shields"),
    "IN":    ("input",  "signal input, biased at VCM"),
    "OUT":   ("output", "output at the last capacitor node, for a gate load"),
    "IBIAS": ("input",  "bias input, sinks the reference current from an external source"),
}

# corner parameters of the tables, as (key, heading, scale)
FILTER_PARAMS = [("ibias", "IBIAS (nA)", 1e9), ("vcm", "VCM (V)", 1)]

# figure groups shown in sections 5 and 9
OWN_SECTION = {"mc", "noise", "dr"}


# ---- Sections ---------------------------------------------------------------

def filter_sections(sheet):
    return [
        sheet.run_line,
        section_description(sheet),
        section_conditions(sheet),
        section_specification(sheet),
        section_corners(sheet),
        section_monte_carlo(sheet),
        section_response(sheet),
        section_tuning(sheet),
        section_powerup(sheet),
        section_noise(sheet),
        section_faults(sheet, "## 10 Planted faults"),
    ]


def section_description(sheet):
    ports = read_ports(sheet.run_file("spec", "ac", "tt_temp_27", "cells.spice"), CELL, PORTS)
    typical = point_value(find_row(sheet.rows, "f3db"), "tt", {"temp": "27"})
    return "\n\n".join([
        "## 1 Description",
        f"{CELL} is a fourth-order low-pass filter for an ECG front end, built from four 2gm-C stages "
        "in weak inversion on the SKY130 5 V devices and MIM capacitors. Each stage is a series NMOS and "
        "PMOS, each with its bulk on the common source S, that carries the stage current through a node X "
        "loaded by a capacitor group to VSS. Its pole lies at I / (2π φt (nN + nP) C). The stages alternate "
        "between a rise and a fall form, so that OUT stays near the DC level of IN. An NMOS and a PMOS "
        "cascode mirror copy IBIAS into the four stages, and the corner frequency follows IBIAS "
        "(section 7).",
        f"The typical corner frequency is {figure(typical)} Hz at tt and 27 °C.",
        "The ports are listed below in the order of the subcircuit.",
        port_table(ports, PORTS),
    ])


def point_value(row, corner, at):
    for point in row.points:
        if point.corner == corner and point.at == at:
            return point.value
    raise SheetError(f"row {row.name}: no value at {corner} {at_label(at)}")


def section_conditions(sheet):
    load = read_load(sheet.run_file("spec", "ac", "tt_temp_27", "run.sp"))
    text = [
        "## 2 Operating conditions",
        "The filter is specified at the locked corners listed below. R and C name the corners "
        "of the resistor and capacitor models.",
        corner_table(sheet, FILTER_PARAMS),
    ]
    text.extend(temperature_lines(sheet))
    text.append(f"IN sits at VCM, and OUT is loaded with {load} to VSS.")
    return "\n\n".join(text)


def read_load(path):
    m = re.search(r"^Cl\s+out\s+0\s+(\S+)\s*$", read_text(path), re.M | re.I)
    if not m:
        raise SheetError(f"{path}: no load Cl on OUT")
    value = m.group(1)
    m = re.fullmatch(r"([0-9.]+)([pfn])", value.lower())
    if not m:
        raise SheetError(f"{path}: unparsed load '{value}'")
    return f"{m.group(1)} {m.group(2)}F"


def section_specification(sheet):
    verdict = section(sheet.report, sheet.paths["report"], ["verdict"])
    text = [
        "## 3 Specification",
        "Every row of the locked limits and of the sign-off configuration is listed below with its worst "
        "value over the corners, temperatures and samples at which it is run. The worst value is the one "
        "that lies nearest its limit or furthest past it, and a row with two limits takes the nearer one. "
        "The margin is the distance from the worst value to that limit, negative where the limit is missed. "
        "A row without a limit is printed with the range of its values. Binding rows come first, then the "
        "stretch rows, which are printed and gate nothing. The status is the one that sign-off gave, and "
        f"the verdict of the run is {verdict}.",
        spec_table(sheet.rows),
    ]
    text.extend(status_reasons(sheet.rows))
    return "\n\n".join(text)


def section_corners(sheet):
    text = ["## 4 Results at every corner",
            "Each row is listed below at every corner and point at which it is run, grouped by testbench, "
            "with a dash where a row is not run. Row mc_f3db is given in section 5, and the noise and "
            "dynamic-range rows in section 9."]
    text.extend(bench_sections(sheet, [r for r in sheet.rows if r.group not in OWN_SECTION], "###", "4"))
    return "\n\n".join(text)


def section_monte_carlo(sheet):
    row = find_row(sheet.rows, "mc_f3db")
    mean, sigma, cells = mismatch_column(row)
    if sheet.img:
        plot_monte_carlo(sheet, row, mean, sigma)
    body = [[name, cell] for name, cell in zip(MISMATCH_FIGURES, cells)]
    return "\n\n".join([
        "## 5 Mismatch",
        f"Each of the {len(row.points)} mismatch samples of row mc_f3db is the distance of the sample's f-3dB "
        "from the typical value of the same netlist, which the testbench finds in the same run with "
        "mismatch switched off. The histogram of the samples is shown below.",
        image("datasheet_mc", "f-3dB of the mismatch samples"),
        "The statistics of the samples are listed below.",
        table(["Figure", "Value"], body),
    ])


def gain_at(rows, frequency, path):
    """Gain at a frequency, interpolated in log frequency."""
    for (f0, g0), (f1, g1) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            if f1 == f0:
                return g0
            t = (math.log10(frequency) - math.log10(f0)) / (math.log10(f1) - math.log10(f0))
            return g0 + t * (g1 - g0)
    raise SheetError(f"{path}: {frequency:g} Hz lies outside {rows[0][0]:g} Hz to {rows[-1][0]:g} Hz")


def section_response(sheet):
    curves = []
    for corner, temp in AC_POINTS:
        path = sheet.run_file("spec", "ac", f"{corner}_temp_{temp}", "ac.txt")
        curves.append((corner, temp, path, read_columns(path, 2)))
    if sheet.img:
        plot_response(sheet, curves)
    head = ["Corner", "Temperature (°C)"] + [hertz(f) for f in AC_FREQUENCIES]
    body = [[corner, str(temp)] + [figure(gain_at(rows, f, path)) for f in AC_FREQUENCIES]
            for corner, temp, path, rows in curves]
    return "\n\n".join([
        "## 6 Frequency response",
        "The gain from IN to OUT at tt and 27 °C and at the two corner edges (ss at 70 °C and ff at "
        "0 °C) is shown below, as written by the ac testbench (benches/ac.sp).",
        image("datasheet_ac", "gain from IN to OUT"),
        "The gain at some frequencies, interpolated in log frequency between the points of each run, is "
        "listed below in dB.",
        table(head, body),
    ])


def hertz(frequency):
    return f"{limit_text(frequency / 1000)} kHz" if frequency >= 1000 else f"{limit_text(frequency)} Hz"


def section_tuning(sheet):
    row = find_row(sheet.rows, "tune_lin")
    corners = {c["name"]: c for c in sheet.config["corner"]}
    lines = []
    for point in row.points:
        log = sheet.run_file("spec", "tune", point.where.replace(" ", "_").replace("=", "_"), "run.log")
        ibias = corners[point.corner]["params"]["ibias"]
        lines.append((point.corner, [(k * ibias, printed(log, name)) for k, name in TUNE_POINTS]))
    if sheet.img:
        plot_tuning(sheet, lines)
    first = lines[0][1]
    head = ["Corner"] + [f"{limit_text(i * 1e9)} nA" for i, _ in first]
    body = [[corner] + [figure(f) for _, f in points] for corner, points in lines]
    return "\n\n".join([
        "## 7 Tuning",
        "The corner frequency follows IBIAS, because every stage current is a mirrored copy of it. The "
        "tuning testbench (benches/tune.sp) finds f-3dB at 0.5, 1, 2 and 4 times IBIAS at the temperature "
        "of each corner, as shown below with a line proportional to IBIAS through the nominal point.",
        image("datasheet_tune", "f-3dB against IBIAS"),
        "The corner frequency at each IBIAS, read from the log of each run, is listed below in Hz. Its "
        "worst departure from proportional is row tune_lin (section 4).",
        table(head, body),
    ])


def settle_time(times, levels, settled, band):
    """First output time from which a level stays within a band of its
    settled value."""
    start = None
    for t, v in zip(times, levels):
        if abs(v - settled) <= band:
            start = t if start is None else start
        else:
            start = None
    return start


def section_powerup(sheet):
    row = find_row(sheet.rows, "filter_powerup_x")
    if row.high is None or row.unit != "mV":
        raise SheetError("row filter_powerup_x: no limit in mV to settle within")
    band = row.high * 1e-3
    names = [probe for _, probe in POWERUP_NODES]
    traces = []
    for corner, temp in POWERUP_POINTS:
        folder = ("spec", "powerup", f"{corner}_temp_{temp}")
        tran = read_raw(sheet.run_file(*folder, "tran.raw"), ["time"] + names)
        op = read_raw(sheet.run_file(*folder, "op.raw"), names)
        traces.append((corner, temp, tran, op))
    if sheet.img:
        plot_powerup(sheet, traces)
    head = ["Node"]
    for corner, temp, _, _ in traces:
        head += [f"{corner}, {temp} °C, settled (V)", f"{corner}, {temp} °C, within {limit_text(row.high)} mV at (ms)"]
    body = []
    for node, probe in POWERUP_NODES:
        line = [node]
        for corner, temp, tran, op in traces:
            settled = op[probe][0]
            start = settle_time(tran["time"], tran[probe], settled, band)
            line += [figure(settled), limit_text(round(start * 1e3, 6)) if start is not None else "not settled"]
        body.append(line)
    step = min(b - a for a, b in zip(traces[0][2]["time"], traces[0][2]["time"][1:]))
    return "\n\n".join([
        "## 8 Power-up",
        "The power-up testbench (benches/powerup.sp) ramps VDDA from 0 V to the supply of the corner in "
        "100 us, with IBIAS drawn by a PMOS mirror of real compliance, and IN at VCM. The levels of the four "
        "stage nodes X (x1, x2, x3 and OUT) at ss, 0 °C and at ff, 70 °C are shown below.",
        image("datasheet_powerup", "stage levels after the VDDA ramp"),
        f"The settled level of each node and the first output time from which it stays within "
        f"{limit_text(row.high)} mV of it (the limit of row filter_powerup_x) are listed below. The "
        f"testbench writes a point every {limit_text(round(step * 1e3, 6))} ms.",
        table(head, body),
    ])


def section_noise(sheet):
    title = "## 9 Noise and dynamic range"
    typical = sheet.run_file("spec", "noise", f"{NOISE_TYPICAL[0]}_temp_{NOISE_TYPICAL[1]}", "noise.txt")
    spectra = [(NOISE_TYPICAL, read_columns(typical, 2))]
    out = rows_of_figure(sheet.rows, "noise.noise_out_uvrms")
    if not out:
        raise SheetError("no row of figure noise.noise_out_uvrms in the configuration")
    greatest = max(out[0].points, key=lambda p: p.value)
    temp = greatest.at.get("temp")
    if temp is None:
        raise SheetError(f"row {out[0].name}: no temperature at {greatest.where}")
    point = (greatest.corner, int(float(temp)))
    if point != NOISE_TYPICAL:
        path = sheet.run_file("spec", "noise", f"{point[0]}_temp_{temp}", "noise.txt")
        spectra.append((point, read_columns(path, 2)))
    if sheet.img:
        plot_noise(sheet, spectra)
    rows = [r for r in sheet.rows if r.group in ("noise", "dr")]
    dr = [r for r in rows if r.group == "dr"]
    if not dr:
        raise SheetError("no row of the dr testbench in the configuration")
    shown = " and at ".join(f"{c}, {t} °C" for (c, t), _ in spectra)
    text = [title,
            f"The output noise density at {shown} is shown below, as written by the noise testbench "
            f"({bench_decks(sheet.config).get('noise', 'noise')}).",
            image("datasheet_noise", "output noise density")]
    text.extend(row_tables(sheet, rows))
    return "\n\n".join(text)


# ---- Plots ------------------------------------------------------------------

def plot_monte_carlo(sheet, row, mean, sigma):
    plt = sheet.plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=120)
    ax.hist([p.value for p in row.points], bins=16, color="0.55", edgecolor="0.2")
    for limit in (row.low, row.high):
        if limit is not None:
            ax.axvline(limit, color="firebrick", linewidth=1.0, linestyle="--")
    ax.axvline(mean, color="black", linewidth=0.8)
    ax.set_xlabel(f"f-3dB against typical ({row.unit})")
    ax.set_ylabel("samples")
    ax.set_title(f"{CELL}, {len(row.points)} samples at tt, mean {figure(mean)} {row.unit}, "
                 f"sigma {figure(sigma)} {row.unit}", fontsize=9)
    ax.grid(True, linewidth=0.3)
    save(sheet, fig, "datasheet_mc")


def plot_response(sheet, curves):
    plt = sheet.plt
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=120)
    for corner, temp, _, rows in curves:
        ax.semilogx([r[0] for r in rows], [r[1] for r in rows], linewidth=1.4, label=f"{corner}, {temp} C")
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain IN to OUT (dB)")
    ax.set_title(f"{CELL}, 1 pF on OUT")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower left")
    save(sheet, fig, "datasheet_ac")


def plot_tuning(sheet, lines):
    plt = sheet.plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    for corner, points in lines:
        currents = [i * 1e9 for i, _ in points]
        ax.loglog(currents, [f for _, f in points], marker="o", linewidth=1.2, label=corner)
    corner, points = lines[0]
    current, frequency = points[[k for k, _ in TUNE_POINTS].index(1)]
    ideal = [frequency * i / current for i, _ in points]
    ax.loglog([i * 1e9 for i, _ in points], ideal, color="0.3", linestyle=":", label=f"proportional ({corner})")
    ax.set_xticks([i * 1e9 for i, _ in points], [limit_text(i * 1e9) for i, _ in points])
    ax.set_yticks([50, 100, 200, 500, 1000], ["50", "100", "200", "500", "1000"])
    ax.minorticks_off()
    ax.set_xlabel("IBIAS (nA)")
    ax.set_ylabel("f-3dB (Hz)")
    ax.set_title(f"{CELL}, f-3dB against IBIAS at each corner")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    save(sheet, fig, "datasheet_tune")


def plot_powerup(sheet, traces):
    plt = sheet.plt
    fig, axes = plt.subplots(1, len(traces), figsize=(8.0, 3.6), dpi=120, sharey=True)
    for ax, (corner, temp, tran, _) in zip(axes, traces):
        times = [t * 1e3 for t in tran["time"]]
        for node, probe in POWERUP_NODES:
            ax.plot(times, tran[probe], marker=".", linewidth=1.1, label=node)
        ax.set_title(f"{corner}, {temp} C", fontsize=9)
        ax.set_xlabel("time after the ramp starts (ms)")
        ax.grid(True, linewidth=0.3)
    axes[0].set_ylabel("level (V)")
    axes[0].legend(fontsize=8)
    save(sheet, fig, "datasheet_powerup")


def plot_noise(sheet, spectra):
    plt = sheet.plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    for (corner, temp), rows in spectra:
        ax.loglog([r[0] for r in rows], [r[1] * 1e6 for r in rows], linewidth=1.2, label=f"{corner}, {temp} C")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (uV/sqrt(Hz))")
    ax.set_title(f"{CELL}, output noise density")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    save(sheet, fig, "datasheet_noise")
