# ----------------------------------------------------------------------
# sheetlib.py  Readers, rows and tables of the datasheet's sections
# ----------------------------------------------------------------------

import csv
import fnmatch
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

# the benches' reader of simulator output
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from postlib import parse_raw  # noqa: E402

GENERATOR = "scripts/datasheet.py"
IMG_LINK  = "img"

MISMATCH_FIGURES = ["Samples", "Mean", "Standard deviation (n − 1)", "Worst sample", "Least and greatest", "Limit"]

STRETCH_NOTE = re.compile(r"stretch row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)")


class SheetError(Exception):
    pass


# ---- Numbers ----------------------------------------------------------------

def figure(value):
    """A value at four significant digits; 10 000 and more is printed
    whole and below 0.001 in exponent form."""
    if value == 0:
        return "0"
    if abs(value) >= 9999.5:
        return f"{value:.0f}"
    value = float(f"{value:.4g}")
    magnitude = abs(value)
    if magnitude < 1e-3:
        return f"{value:.3e}"
    decimals = max(0, 3 - math.floor(math.log10(magnitude)))
    return f"{value:.{decimals}f}"


def limit_text(value):
    return f"{value:g}"


def last_digit(text):
    """One unit in the last printed digit of a number; a printed zero
    is exact."""
    mantissa, _, exponent = text.lower().partition("e")
    if float(mantissa) == 0 and not exponent:
        return 0.0
    decimals = len(mantissa.split(".", 1)[1]) if "." in mantissa else 0
    return 10.0 ** (-decimals) * 10.0 ** int(exponent or 0)


# ---- Inputs -----------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    with open(path, errors="replace") as fh:
        return fh.read()


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise SheetError(f"{path}: unreadable TOML ({err})")


def read_config(path, root):
    """The configuration with its included files, specification rows of
    the included files first."""
    top = read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(os.path.join(root, name), read_toml(os.path.join(root, name))) for name in includes]
    parts.append((path, top))
    config = {"corner": [], "spec": [], "bench": [], "fault": [], "cell": []}
    for source, part in parts:
        for key in config:
            for entry in part.get(key, []):
                config[key].append(dict(entry, source=source))
    if not config["corner"]:
        raise SheetError(f"{path}: no [[corner]] in the configuration or its includes")
    return config


def section(data, path, keys):
    for i, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise SheetError(f"{path}: no section {'.'.join(keys[:i + 1])}")
        data = data[key]
    return data


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as err:
        raise SheetError(f"{path}: unreadable JSON ({err})")
    section(report, path, ["verdict"])
    section(report, path, ["figures"])
    for part in ("spec", "faults"):
        section(report, path, ["checks", part, "items"])
    section(report, path, ["checks", "spec", "notes"])
    return report


def read_values(path):
    """Points of every row of values.csv, in file order, as
    (where, value, unit, netlist)."""
    text = read_text(path)
    rows = {}
    reader = csv.reader(text.splitlines())
    head = next(reader, None)
    if head is None or head[:4] != ["row", "where", "value", "unit"]:
        raise SheetError(f"{path}: no header 'row,where,value,unit'")
    for line, fields in enumerate(reader, 2):
        if len(fields) < 4:
            raise SheetError(f"{path}:{line}: {len(fields)} fields where 4 or more were written")
        name, where, value, unit = fields[:4]
        try:
            number = float(value)
        except ValueError:
            raise SheetError(f"{path}:{line}: unparsed value '{value}' of row {name}")
        if not math.isfinite(number):
            raise SheetError(f"{path}:{line}: unparsed value '{value}' of row {name}")
        netlist = fields[4] if len(fields) > 4 else None
        if netlist not in (None, "layout", "schematic"):
            raise SheetError(f"{path}:{line}: netlist '{netlist}' of row {name} is neither layout nor schematic")
        rows.setdefault(name, []).append(Point(where, number, unit, netlist))
    return rows


def read_pending(path):
    rows = {}
    for line in read_text(path).splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        rows[key] = reason.strip()
    return rows


def pending_reason(pending, name, check, item):
    """The reason of the pending row that covers NAME:CHECK:ITEM, where
    a row may leave out the item and hold * in the name and item."""
    for key, reason in pending.items():
        parts = key.split(":", 2)
        if len(parts) < 2 or parts[1] != check or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(item, parts[2]):
            return reason
    return None


def read_columns(path, columns):
    """Rows of a whitespace table of numbers, such as ngspice's wrdata."""
    rows = []
    for line, text in enumerate(read_text(path).splitlines(), 1):
        words = text.split()
        if not words:
            continue
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            raise SheetError(f"{path}:{line}: unparsed line '{text.strip()}'")
        if len(numbers) != columns:
            raise SheetError(f"{path}:{line}: {len(numbers)} columns where {columns} were expected")
        rows.append(numbers)
    if len(rows) < 2:
        raise SheetError(f"{path}: fewer than two data lines")
    return rows


def read_raw(path, names):
    """Named vectors of an ngspice ASCII raw file of real values."""
    try:
        vectors = parse_raw(read_text(path), path)
    except ValueError as err:
        raise SheetError(str(err)) from None
    for name in names:
        if name not in vectors:
            raise SheetError(f"{path}: no vector {name}")
    return {name: vectors[name] for name in names}


def printed(path, name):
    """The last 'NAME = NUMBER' line of an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if not found:
        raise SheetError(f"{path}: no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise SheetError(f"{path}: unparsed value '{found[-1]}' of {name}")


def run_name(root, commit, date):
    """Commit and date of the tree that made the run, from git unless
    given."""
    if commit and date:
        return commit, date
    try:
        out = subprocess.run(["git", "-C", root, "log", "-1", "--format=%h %cs"],
                             capture_output=True, text=True, check=True).stdout.split()
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no",
                                "--", ".", ":!doc"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise SheetError(f"git -C {root}: no commit to name the run ({err}); give --commit and --date")
    if len(out) != 2:
        raise SheetError(f"git -C {root}: no commit to name the run; give --commit and --date")
    if dirty.strip() and not commit:
        out[0] += " with uncommitted changes"
    return commit or out[0], date or out[1]


# ---- Points and worst values ------------------------------------------------

class Point:
    """One value of a row at one place of values.csv."""

    def __init__(self, where, value, unit, netlist=None):
        self.where   = where
        self.value   = value
        self.unit    = unit
        self.netlist = netlist
        self.corner, self.at, self.label = parse_where(where)

    @property
    def column(self):
        return at_label(self.at) if self.at else (self.label or "")


def parse_where(where):
    """Corner, points (key to value text) and any other words of a
    place such as 'tt temp=70', 'tt sample 11' or 'tt, sigma of 40
    samples'."""
    words = where.replace(",", " ").split()
    if not words or "=" in words[0] or words[0] == "the":
        return None, {}, where
    at = {}
    rest = []
    for word in words[1:]:
        key, eq, value = word.partition("=")
        if eq:
            at[key] = value
        else:
            rest.append(word)
    return words[0], at, " ".join(rest)


def at_label(at):
    parts = []
    for key, value in at.items():
        if key == "temp":
            parts.append(f"{limit_text(float(value))} °C")
        elif key == "ibias":
            parts.append(f"{limit_text(float(value) * 1e9)} nA")
        elif key == "vdd":
            parts.append(f"{value} V")
        else:
            parts.append(f"{key} {value}")
    return ", ".join(parts)


def where_label(point):
    if point.corner is None:
        return point.where
    extra = at_label(point.at) if point.at else point.label
    return f"{point.corner}, {extra}" if extra else point.corner


def margin(value, low, high):
    """Distance to the nearer limit, negative outside the limits."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(points, low, high):
    """The point that the limits judge: least margin, first in file
    order on a tie."""
    if low is None and high is None:
        raise SheetError("a row without a limit has no worst value")
    best = None
    for point in points:
        if best is None or margin(point.value, low, high) < margin(best.value, low, high):
            best = point
    return best


# ---- Rows -------------------------------------------------------------------

class Row:
    def __init__(self, spec):
        self.name    = spec["name"]
        self.figure  = spec["figure"]
        self.low     = spec.get("min")
        self.high    = spec.get("max")
        self.unit    = spec.get("unit", "")
        self.about   = spec.get("about", "")
        self.stretch = bool(spec.get("stretch", False))
        self.sampled = bool(spec.get("samples")) and not spec.get("statistic")
        self.corners = spec.get("corners")
        self.reason  = spec.get("reason")
        self.source  = spec["source"]
        self.group   = self.figure.split(".", 1)[0] if "." in self.figure else self.figure
        if self.figure.endswith(".area_um2"):
            self.group = "layout"
        self.points  = []
        self.netlist = None
        self.status  = None
        self.why     = None
        self.worst   = None

    @property
    def limited(self):
        return self.low is not None or self.high is not None

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{limit_text(self.low)} to {limit_text(self.high)}{unit}"
        if self.low is not None:
            return f"≥ {limit_text(self.low)}{unit}"
        if self.high is not None:
            return f"≤ {limit_text(self.high)}{unit}"
        return "none"

    def with_unit(self, value):
        return f"{figure(value)} {self.unit}" if self.unit else figure(value)


class Status:
    """Sign-off's word on one row."""

    def __init__(self, verdict, netlist, pending, text):
        self.verdict = verdict
        self.netlist = netlist
        self.pending = pending
        self.text    = text


def report_statuses(report, path):
    """Sign-off's word on each row: its item, judged by the item of the
    schematic while the cell has no layout, and the notes of its
    stretch rows."""
    items = {i.get("name"): i for i in section(report, path, ["checks", "spec", "items"])}
    statuses = {}
    for name, item in items.items():
        if not isinstance(name, str) or "/" in name:
            continue
        schematic = items.get(f"{name}/schematic")
        judged = schematic or item
        verdict = "met" if judged.get("status") == "pass" else "missed"
        statuses[name] = Status(verdict, "schematic" if schematic else None, bool(item.get("pending")),
                                item.get("text", ""))
    for note in section(report, path, ["checks", "spec", "notes"]):
        m = STRETCH_NOTE.match(note)
        if m:
            statuses[m.group(1)] = Status(m.group(2), "schematic" if m.group(3) else None, False, m.group(4))
    return statuses


def build_rows(sheet, values):
    paths = sheet.paths
    statuses = report_statuses(sheet.report, paths["report"])
    figures = section(sheet.report, paths["report"], ["figures"])
    rows = []
    for spec in sheet.config["spec"]:
        row = Row(spec)
        rows.append(row)
        if row.name not in statuses:
            raise SheetError(f"{paths['report']}: no item or stretch note of row {row.name}")
        status = statuses[row.name]
        row.netlist = status.netlist
        row.status = "pending" if status.pending else status.verdict
        if status.pending:
            row.why = pending_reason(sheet.pending, sheet.name, "spec", row.name)
            if row.why is None:
                raise SheetError(f"{paths['pending']}: no row {sheet.name}:spec:{row.name} for the pending "
                                 f"row of {paths['report']}")
        elif status.verdict == "not measured":
            row.why = status.text
        if status.verdict == "not measured" and row.name in values:
            raise SheetError(f"row {row.name}: {paths['report']} gives it as not measured, but "
                             f"{paths['values']} holds its values")
        row.points = [p for p in values.get(row.name, [])
                      if (p.netlist == "schematic") == (row.netlist == "schematic")]
        if not row.points:
            if may_lack_values(status):
                continue
            on = " on the schematic" if row.netlist == "schematic" else ""
            raise SheetError(f"{paths['values']}: no value of row {row.name}{on}")
        for point in row.points:
            if point.unit != row.unit:
                raise SheetError(f"{paths['values']}: row {row.name} in '{point.unit}' where "
                                 f"{row.source} gives '{row.unit}'")
        if not row.limited:
            continue
        row.worst = worst(row.points, row.low, row.high)
        check_worst(row, status.verdict, figures, paths["report"])
    return sorted(rows, key=lambda r: r.stretch)


def may_lack_values(status):
    """A row that may stand without values: pending and not held on the
    schematic, or a stretch row that sign-off did not measure."""
    return (status.pending and status.netlist is None) or status.verdict == "not measured"


def check_worst(row, verdict, figures, path):
    """The worst value and its verdict must be those of sign-off."""
    met = margin(row.worst.value, row.low, row.high) >= 0
    if met != (verdict == "met"):
        raise SheetError(f"row {row.name}: worst value {row.worst.value:g} at {row.worst.where} is "
                         f"{'within' if met else 'past'} its limit, but {path} gives {verdict}")
    key = f"spec.{row.name}.schematic" if row.netlist == "schematic" else f"spec.{row.name}"
    if key not in figures:
        raise SheetError(f"{path}: no figure {key}")
    if not math.isclose(figures[key], row.worst.value, rel_tol=1e-9, abs_tol=1e-15):
        raise SheetError(f"row {row.name}: worst value {row.worst.value:g} at {row.worst.where} "
                         f"differs from {key} = {figures[key]:g} of {path}")


def find_row(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise SheetError(f"no row {name} in the configuration")


def rows_of_figure(rows, figure_name):
    return [r for r in rows if r.figure == figure_name]


# ---- Markdown ---------------------------------------------------------------

def table(head, body):
    widths = [max(len(str(line[i])) for line in [head] + body) for i in range(len(head))]
    lines = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(head, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    for line in body:
        lines.append("| " + " | ".join(str(c).ljust(w) for c, w in zip(line, widths)) + " |")
    return "\n".join(lines)


def image(name, text):
    return f"![{text}]({IMG_LINK}/{name}.png)"


def corner_order(config):
    return [c["name"] for c in config["corner"]]


# ---- Parts of sections ------------------------------------------------------

def read_ports(path, cell, described):
    """Ports of a subcircuit in their order, each of them described."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", read_text(path), re.M | re.I)
    if not m:
        raise SheetError(f"{path}: no subcircuit {cell}")
    ports = m.group(1).split()
    unknown = [p for p in ports if p not in described]
    if unknown or sorted(ports) != sorted(described):
        raise SheetError(f"{path}: ports {' '.join(ports)} where {' '.join(described)} are described")
    return ports


def port_table(ports, described):
    return table(["Port", "Type", "Description"], [[p, described[p][0], described[p][1]] for p in ports])


def corner_table(sheet, params):
    """The locked corners with some of their parameters, given as (key,
    heading, scale)."""
    body = []
    for c in sheet.config["corner"]:
        values = c.get("params", {})
        for key, _, _ in params:
            if key not in values:
                raise SheetError(f"{c['source']}: corner {c['name']} has no parameter {key}")
        body.append([c["name"], c["process"], limit_text(c["vdd"]), limit_text(c["temp"]),
                     c.get("res", "typical"), c.get("cap", "typical")] +
                    [limit_text(values[key] * scale) for key, _, scale in params])
    head = ["Corner", "Process", "VDDA (V)", "Temperature (°C)", "R", "C"] + [h for _, h, _ in params]
    return table(head, body)


def temperature_lines(sheet):
    temps = sorted({float(t) for spec in sheet.config["spec"]
                    for t in as_list(spec.get("at", {}).get("temp", []))})
    if not temps:
        return []
    listed = limit_text(temps[-1])
    if len(temps) > 1:
        listed = ", ".join(limit_text(t) for t in temps[:-1]) + f" or {listed}"
    return [f"A row that names temperature points ({listed} °C) is run at each of its points at each "
            "of its corners. The other rows are run at the temperature of the corner."]


def as_list(value):
    return value if isinstance(value, list) else [value]


def spec_table(rows):
    """Worst value, margin and status of each row; a row without a limit
    gives the range of its values, and one without values a dash."""
    body = []
    for row in rows:
        kind = "stretch" if row.stretch else "binding"
        if row.worst is not None:
            body.append([row.name, kind, row.about, row.limit(), row.with_unit(row.worst.value),
                         where_label(row.worst), row.with_unit(margin(row.worst.value, row.low, row.high)),
                         row.status])
        elif row.points:
            values = [p.value for p in row.points]
            spread = (row.with_unit(values[0]) if len(values) == 1 else
                      f"{figure(min(values))} to {row.with_unit(max(values))}")
            body.append([row.name, kind, row.about, row.limit(), spread, "", "", row.status])
        else:
            body.append([row.name, kind, row.about, row.limit(), "–", "", "", row.status])
    return table(["Row", "Kind", "Parameter", "Limit", "Worst", "Where", "Margin", "Status"], body)


def status_reasons(rows):
    """The pending rows with the reasons of the pending list, and the
    rows that sign-off did not measure with its note."""
    listed = [r for r in rows if r.why is not None]
    if not listed:
        return []
    return ["The rows that are pending or were not measured are listed below, each with the reason on the "
            "pending list or the note of the run.",
            table(["Row", "Status", "Reason"], [[r.name, r.status, r.why] for r in listed])]


def bench_decks(config):
    return {b["name"]: b.get("deck") or b.get("command", "") for b in config["bench"]}


def row_tables(sheet, rows):
    """Tables of some rows: rows at a corner alone share a table with
    the corners as lines; a row with points gets one of its own."""
    corners = corner_order(sheet.config)
    plain = [r for r in rows if all(not p.at for p in r.points)]
    pointed = [r for r in rows if r not in plain]
    text = []
    if plain:
        head = ["Corner"] + [plain_head(r) for r in plain]
        body = []
        for corner in corners:
            line = [corner] + [" ".join(figure(p.value) for p in r.points if p.corner == corner) or "–"
                               for r in plain]
            if any(cell != "–" for cell in line[1:]):
                body.append(line)
        text.append("The rows run at the temperature of each corner are listed below.")
        text.append(table(head, body))
        text.extend(reason_lines([r for r in plain if r.corners]))
    for r in pointed:
        columns = []
        for p in r.points:
            if p.column not in columns:
                columns.append(p.column)
        body = []
        for corner in corners:
            cells = {p.column: figure(p.value) for p in r.points if p.corner == corner}
            if cells:
                body.append([corner] + [cells.get(c, "–") for c in columns])
        unit = f" in {r.unit}" if r.unit else ""
        text.append(f"Row {r.name}, {r.about}, is listed below{unit}.")
        text.append(table(["Corner"] + columns, body))
        text.extend(reason_lines([r] if r.corners else []))
    return text


def plain_head(row):
    labels = {p.label for p in row.points}
    label = f", {labels.pop()}" if len(labels) == 1 and "" not in labels else ""
    return f"{row.name}{label} ({row.unit})" if row.unit else f"{row.name}{label}"


def reason_lines(rows):
    """One sentence for each set of rows that share their corners and
    reason."""
    sets = []
    for row in rows:
        key = (tuple(row.corners), row.reason)
        for entry in sets:
            if entry[0] == key:
                entry[1].append(row.name)
                break
        else:
            sets.append((key, [row.name]))
    text = []
    for (corners, reason), names in sets:
        listed = ", ".join(corners)
        because = f", because {reason}" if reason else ""
        if len(names) == 1:
            text.append(f"Row {names[0]} is run at {listed} only{because}.")
        else:
            text.append(f"Rows {', '.join(names[:-1])} and {names[-1]} are run at {listed} only{because}.")
    return text


def bench_sections(sheet, rows, level, number):
    """One numbered subsection of tables for each testbench of some rows,
    in the order of their first rows."""
    decks = bench_decks(sheet.config)
    groups = []
    for row in rows:
        if row.group not in groups:
            groups.append(row.group)
    text = []
    for count, group in enumerate(groups, 1):
        members = [r for r in rows if r.group == group]
        if group == "layout":
            text.append(f"{level} {number}.{count} Layout")
            text.append("The rows measured on the layout are listed below.")
            text.append(table(["Row", "Value", "Where"],
                              [[r.name, r.with_unit(r.points[0].value), r.points[0].where] for r in members]))
            continue
        deck = decks.get(group)
        title = f"{group} ({deck})" if deck else group
        text.append(f"{level} {number}.{count} Testbench {title}")
        text.extend(row_tables(sheet, members))
    return text


def mismatch_column(row):
    """Mean, standard deviation and the cells of MISMATCH_FIGURES of a
    row's samples."""
    values = [p.value for p in row.points]
    if len(values) < 2:
        raise SheetError(f"row {row.name}: {len(values)} samples, too few for a standard deviation")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    worst_text = f"{row.with_unit(row.worst.value)} ({where_label(row.worst)})" if row.worst else "none"
    cells = [str(len(values)), row.with_unit(mean), row.with_unit(sigma), worst_text,
             f"{figure(min(values))} and {row.with_unit(max(values))}", row.limit()]
    return mean, sigma, cells


def section_faults(sheet, heading):
    items = {i.get("name"): i for i in section(sheet.report, sheet.paths["report"], ["checks", "faults", "items"])}
    body = []
    pending = []
    for fault in sheet.config["fault"]:
        name = fault.get("name") or os.path.splitext(os.path.basename(fault["patch"]))[0]
        if name not in items:
            raise SheetError(f"{sheet.paths['report']}: no item of fault {name}")
        item = items[name]
        expected = fault.get("fails") or f"its command, which says '{fault.get('says', '')}'"
        caught = item.get("status") == "pass"
        if not caught:
            reason = pending_reason(sheet.pending, sheet.name, "faults", name)
            if reason is None:
                raise SheetError(f"{sheet.paths['pending']}: no row {sheet.name}:faults:{name} for the fault "
                                 "that was not caught")
            pending.append([name, reason])
        verdict = "caught" if caught else "not caught, pending"
        body.append([name, fault["patch"], expected, verdict, item.get("text", "")])
    text = [heading,
            "Each planted fault is a patch of the drawing code that a copy of the project is built with, and "
            "must fail the check that it names. The faults and the verdicts of the run are listed below.",
            table(["Fault", "Patch", "Must fail", "Verdict", "Result"], body)]
    if pending:
        text.append("The faults that were not caught stand on the pending list with the reasons listed below.")
        text.append(table(["Fault", "Reason on the pending list"], pending))
    return "\n\n".join(text)


# ---- Plots ------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError as err:
        raise SheetError(f"matplotlib is not importable ({err}); the plots need it (make datasheet installs it)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(sheet, fig, name):
    path = os.path.join(sheet.img, f"{name}.png")
    os.makedirs(sheet.img, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": GENERATOR,
                                "Description": f"Generated by {GENERATOR} from {sheet.run_text}"})
    sheet.plt.close(fig)


# ---- Runs -------------------------------------------------------------------

class Sheet:
    """One sign-off run with its configuration, pending list and rows."""

    def __init__(self, run, config, pending, root, cell, prefix, commit=None, date=None, img=None):
        self.root    = root
        self.run     = run
        self.img     = img
        self.paths   = {
            "report":  os.path.join(run, "report.json"),
            "values":  os.path.join(run, "spec", "values.csv"),
            "config":  config,
            "pending": pending,
        }
        self.config  = read_config(config, root)
        self.report  = read_report(self.paths["report"])
        self.name    = self.report.get("name", cell)
        self.pending = read_pending(pending)
        values       = read_values(self.paths["values"])
        self.rows    = build_rows(self, values)
        commit, date = run_name(root, commit, date)
        self.run_text = f"the sign-off run of {cell} at commit {commit} ({date})"
        self.run_line = f"{prefix} {commit} ({date})."
        self.plt     = pyplot() if img else None

    def run_file(self, *parts):
        return os.path.join(self.run, *parts)
