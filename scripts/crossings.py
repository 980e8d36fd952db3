# ----------------------------------------------------------------------
# crossings.py  Corner-crossing study of the filter's benches
# ----------------------------------------------------------------------

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import SheetError, figure, limit_text, margin, read_text, read_toml, run_name  # noqa: E402

GENERATOR = "scripts/crossings.py"
STUDY     = "gmc_lpf4_crossings"
CELL      = "gmc_lpf4"

# ---- Crossings --------------------------------------------------------------

PROCESSES    = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES     = ["typ", "low", "high"]
SUPPLIES     = [3.0, 3.3, 3.6]
TEMPERATURES = [0, 27, 70]
PARAMETERS   = ["ibias", "vcm"]

PASSIVE_WORDS = {"typ": "typical", "low": "low", "high": "high"}

# ---- Benches and rows -------------------------------------------------------

# the shortest bench of each block, in the order of the report
BENCHES = ["ac", "iq", "psrr", "stage_ac", "mirror_ratio"]

# rows judged at each crossing, with their limits taken from sign-off
ROWS = ["f3db", "atten_2k", "iq", "psrr_100", "psrr_1k",
        "stage_gain", "stage_headroom", "stage_wells", "mirror_ratio"]

ROW_KEYS    = ["figure", "min", "max", "unit", "about", "cell"]
COPIED      = ["kind", "kit", "vars", "library", "spice", "cell"]
REASON      = "one crossing of the corner study, so each row holds a single corner"
F3DB_ROW    = "f3db"


# the study's errors are the datasheet's, whose readers it shares
StudyError = SheetError


# ---- Inputs -----------------------------------------------------------------

def read_signoff(path, root):
    """The sign-off configuration and the files it includes, as a list
    of (path, table), included files first."""
    top = read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(name, read_toml(os.path.join(root, name))) for name in includes]
    return parts + [(path, top)]


def find_entries(parts, key, name):
    found = [(path, entry) for path, part in parts for entry in part.get(key, []) if entry.get("name") == name]
    if len(found) != 1:
        places = ", ".join(path for path, _ in parts)
        raise StudyError(f"[[{key}]] {name}: {len(found)} entries in {places} where one was expected")
    return found[0]


def locked_parameters(parts):
    """The corner parameters, which every locked corner must share."""
    corners = [entry for _, part in parts for entry in part.get("corner", [])]
    if not corners:
        raise StudyError("no [[corner]] in the sign-off configuration or its includes")
    found = {json.dumps(entry.get("params", {}), sort_keys=True) for entry in corners}
    if len(found) != 1:
        raise StudyError(f"the locked corners differ in their parameters ({', '.join(sorted(found))})")
    params = corners[0].get("params", {})
    if sorted(params) != sorted(PARAMETERS):
        raise StudyError(f"the locked corners set {', '.join(sorted(params)) or 'no parameter'}, "
                         f"where the study takes {', '.join(PARAMETERS)}")
    return params


# ---- Study configuration ----------------------------------------------------

def supply_word(volts):
    return f"{volts:.1f}".replace(".", "v")


def crossing_name(process, passive, volts, temp):
    return f"{process}_{passive}_{supply_word(volts)}_{temp}"


def crossings(params):
    """Every crossing as a [[corner]] entry, in the order of the study."""
    corners = []
    for process, passive, volts, temp in itertools.product(PROCESSES, PASSIVES, SUPPLIES, TEMPERATURES):
        corner = {"name": crossing_name(process, passive, volts, temp), "process": process, "vdd": volts, "temp": temp}
        if passive != "typ":
            corner["res"] = passive
            corner["cap"] = passive
        corner["params"] = dict(params)
        corners.append(corner)
    return corners


def row_name(row, crossing):
    return f"{row}.{crossing}"


def split_row(name):
    row, dot, crossing = name.partition(".")
    if not dot or not row or not crossing:
        raise StudyError(f"row {name} is not named ROW.CROSSING")
    return row, crossing


def study_config(parts):
    """The study as one configuration: the copied tables, the crossings,
    the benches and one row for each figure at each crossing."""
    config = {"name": STUDY}
    for key in COPIED:
        found = [part[key] for _, part in parts if key in part]
        if len(found) > 1:
            raise StudyError(f"{key} is set in more than one file of the sign-off configuration")
        if found:
            config[key] = found[0]
    for key in ("kind", "kit", "library"):
        if key not in config:
            raise StudyError(f"the sign-off configuration sets no {key}")

    config["corner"] = crossings(locked_parameters(parts))
    config["bench"] = [find_entries(parts, "bench", name)[1] for name in BENCHES]

    config["spec"] = []
    for name in ROWS:
        path, entry = find_entries(parts, "spec", name)
        if entry.get("min") is None and entry.get("max") is None:
            raise StudyError(f"{path}: row {name} has no limit")
        if entry.get("stretch"):
            raise StudyError(f"{path}: row {name} is a stretch row")
        bench = entry.get("figure", "").rpartition(".")[0]
        if bench not in BENCHES:
            raise StudyError(f"{path}: row {name} is measured by bench '{bench}', which the study does not run")
        # One row for each crossing, because signoff gives a row no value
        # at all once one of its runs fails, and a failed crossing must
        # not hide the figures of the others.
        for corner in config["corner"]:
            row = {"name": row_name(name, corner["name"])}
            row |= {key: entry[key] for key in ROW_KEYS if key in entry}
            row |= {"corners": [corner["name"]], "reason": REASON}
            config["spec"].append(row)
    return config


# ---- TOML writer ------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise StudyError(f"{value} can't be written to TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise StudyError(f"{value!r} can't be written to TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_table(header, table):
    lines = [header] if header else []
    width = max((len(toml_key(k)) for k in table), default=0)
    lines += [f"{toml_key(k):<{width}} = {toml_value(v)}" for k, v in table.items()]
    return "\n".join(lines)


def toml_text(config, source):
    """The configuration as TOML, read back to be sure that it says
    what was meant."""
    head = [f"# Generated by {GENERATOR} from {source}; a study, not a sign-off configuration",
            toml_table("", {k: v for k, v in config.items() if not isinstance(v, (dict, list))})]
    blocks = []
    for key, value in config.items():
        if isinstance(value, dict):
            blocks.append(toml_table(f"[{key}]", value))
        elif isinstance(value, list):
            blocks += [toml_table(f"[[{key}]]", entry) for entry in value]
    text = "\n\n".join(head + blocks) + "\n"
    if tomllib.loads(text) != config:
        raise StudyError("the written TOML does not read back as the study configuration")
    return text


# ---- Run values -------------------------------------------------------------

class Row:
    """One figure of the study, with its limits and its value at each
    crossing."""

    def __init__(self, name, spec):
        self.name   = name
        self.figure = spec["figure"]
        self.bench  = self.figure.rpartition(".")[0]
        self.low    = spec.get("min")
        self.high   = spec.get("max")
        self.unit   = spec.get("unit", "")
        self.about  = spec.get("about", "")
        self.cell   = spec.get("cell", "")
        self.values = {}

    def same(self, spec):
        return (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")) == \
               (self.figure, self.low, self.high, self.unit)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{limit_text(self.low)} to {limit_text(self.high)}{unit}"
        if self.low is not None:
            return f"≥ {limit_text(self.low)}{unit}"
        return f"≤ {limit_text(self.high)}{unit}"

    def margin(self, value):
        return margin(value, self.low, self.high)

    def with_unit(self, value):
        return f"{figure(value)} {self.unit}" if self.unit else figure(value)


def study_rows(config, path):
    """The figures of a study configuration, in its order, and its
    crossings."""
    corners = [entry["name"] for entry in config.get("corner", [])]
    if not corners:
        raise StudyError(f"{path}: no [[corner]]")
    rows = {}
    for spec in config.get("spec", []):
        name, crossing = split_row(spec["name"])
        if crossing not in corners or spec.get("corners") != [crossing]:
            raise StudyError(f"{path}: row {spec['name']} is not run at crossing {crossing} alone")
        row = rows.setdefault(name, Row(name, spec))
        if not row.same(spec):
            raise StudyError(f"{path}: row {spec['name']} differs in its figure or limits from the other crossings")
    if not rows:
        raise StudyError(f"{path}: no [[spec]] row")
    return list(rows.values()), corners


def read_values(path):
    """Values of values.csv by row name, as a list of (crossing,
    value, unit)."""
    found = {}
    reader = csv.reader(read_text(path).splitlines())
    head = next(reader, None)
    if head is None or head[:5] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyError(f"{path}: no header 'row,where,value,unit,netlist'")
    for line, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise StudyError(f"{path}:{line}: {len(fields)} fields where 5 were written")
        name, where, value, unit, netlist = fields
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise StudyError(f"{path}:{line}: unparsed value '{value}' of row {name}")
        if netlist != "layout":
            raise StudyError(f"{path}:{line}: row {name} was run on the {netlist} netlist, not the extracted one")
        found.setdefault(name, []).append((where, number, unit))
    return found


def read_faults(path):
    """Why each row printed nothing, as signoff sim gave it; an absent
    log gives no reasons."""
    if not os.path.isfile(path):
        return {}
    faults = {}
    for line in read_text(path).splitlines():
        m = re.match(r"row (\S+), not measured: (.*)$", line)
        if m:
            faults[m.group(1)] = m.group(2).strip()
    return faults


class Stop:
    """A crossing where a bench gave no figure for a row."""

    def __init__(self, row, crossing, reason):
        self.row      = row
        self.crossing = crossing
        self.reason   = reason


def fill(rows, corners, runs, logs, study):
    """Values of every row at every crossing from the runs, and the
    crossings where a row has none."""
    stops = []
    for bench in dict.fromkeys(row.bench for row in rows):
        path = os.path.join(runs, f"{study}.sim.{bench}", "spec", "values.csv")
        values = read_values(path)
        faults = read_faults(os.path.join(logs, f"{bench}.log"))
        mine = {row.name: row for row in rows if row.bench == bench}
        for name, points in values.items():
            row, crossing = split_row(name)
            if row not in mine or crossing not in corners:
                raise StudyError(f"{path}: row {name} is not a row of the study")
            for where, number, unit in points:
                if where != crossing:
                    raise StudyError(f"{path}: row {name} has a value at '{where}'")
                if unit != mine[row].unit:
                    raise StudyError(f"{path}: row {name} in '{unit}' where the study gives '{mine[row].unit}'")
                held = mine[row].values.get(crossing)
                if held is None or mine[row].margin(number) < mine[row].margin(held):
                    mine[row].values[crossing] = number
        for row in mine.values():
            for crossing in corners:
                if crossing not in row.values:
                    reason = faults.get(row_name(row.name, crossing), f"no value in {path}")
                    stops.append(Stop(row, crossing, reason))
    return stops


# ---- Worst values -----------------------------------------------------------

def worst(row, corners):
    """(crossing, value) of least margin, first in crossing order on a
    tie, or None where no crossing gave a value."""
    found = None
    for crossing in corners:
        if crossing not in row.values:
            continue
        value = row.values[crossing]
        if found is None or row.margin(value) < row.margin(found[1]):
            found = (crossing, value)
    return found


def extreme(row, corners, pick):
    points = [(row.values[c], c) for c in corners if c in row.values]
    if not points:
        return None
    value = pick(v for v, _ in points)
    return next((c, v) for v, c in points if v == value)


def misses(rows, corners):
    return [(row, crossing, row.values[crossing]) for crossing in corners for row in rows
            if crossing in row.values and row.margin(row.values[crossing]) < 0]


# ---- Run name -----------------------------------------------------------------

def run_file(study):
    return os.path.join(os.path.dirname(os.path.abspath(study)), "run.json")


def write_run(out, root):
    """Commit and date of the tree, kept beside the study configuration
    because the report is written after the runs."""
    commit, date = run_name(root, None, None)
    with open(run_file(out), "w") as fh:
        json.dump({"commit": commit, "date": date}, fh)


def run_of(args):
    if args.commit and args.date:
        return args.commit, args.date
    path = run_file(args.study)
    try:
        run = json.loads(read_text(path))
        return args.commit or run["commit"], args.date or run["date"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise StudyError(f"{path}: no commit and date of the run")


# ---- Report -----------------------------------------------------------------

def table(head, lines):
    cells = [head] + lines
    widths = [max(len(str(line[i])) for line in cells) for i in range(len(head))]
    text = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(line, widths)) + " |" for line in cells]
    text.insert(1, "|" + "|".join("-" * (w + 2) for w in widths) + "|")
    return "\n".join(text)


def volts_text(volts):
    return f"{volts:.1f} V"


def count_text(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


class Study:
    def __init__(self, args):
        self.path    = args.study
        self.config  = read_toml(args.study)
        self.name    = self.config.get("name", os.path.splitext(os.path.basename(args.study))[0])
        self.rows, self.corners = study_rows(self.config, args.study)
        self.stops   = fill(self.rows, self.corners, args.runs, args.logs, self.name)
        self.misses  = misses(self.rows, self.corners)
        self.params  = self.config["corner"][0].get("params", {})
        commit, date = run_of(args)
        self.run_text = f"commit {commit} ({date})"
        self.seconds = args.seconds
        self.cores   = args.cores


def section_crossings(study):
    count = len(study.corners)
    benches = list(dict.fromkeys(row.bench for row in study.rows))
    runs = count * len(benches)
    lines = [
        "## 1 Crossings",
        f"{CELL} is signed off at five locked corners, which tie the slow transistors to 3.0 V with high R and C "
        "and the fast transistors to 3.6 V with low R and C. "
        "In this study the shortest bench of each block is run at each combination of the conditions below, "
        f"{count} crossings in all, on the extracted netlists.",
        "The conditions of the crossings are listed below.",
        table(["Condition", "Values"], [
            ["Process", ", ".join(PROCESSES)],
            ["R and C", ", ".join(PASSIVE_WORDS[p] for p in PASSIVES) + " (moved together, as the kit's corners are)"],
            ["VDDA", ", ".join(f"{v:.1f}" for v in SUPPLIES) + " V"],
            ["Temperature", ", ".join(str(t) for t in TEMPERATURES) + " °C"],
            ["IBIAS", f"{limit_text(float(study.params['ibias']) * 1e9)} nA"],
            ["VCM", f"{limit_text(float(study.params['vcm']))} V"],
        ]),
        "A crossing is named by its process, its R and C corner, its supply and its temperature "
        f"({crossing_name('ss', 'high', 3.0, 70)} is ss with high R and C at 3.0 V and 70 °C).",
        "The benches and the rows held at each crossing are listed below. "
        "The limits are those of the locked specification table and of the sign-off configuration. "
        "A row is held at each crossing, also where sign-off holds it at fewer corners or temperatures.",
    ]
    body = []
    for bench in benches:
        mine = [row for row in study.rows if row.bench == bench]
        given = sum(len(row.values) for row in mine)
        body.append([bench, mine[0].cell, ", ".join(row.name for row in mine), f"{given} of {len(mine) * count}"])
    lines.append(table(["Bench", "Block", "Rows", "Values given"], body))
    timing = ""
    if study.seconds is not None:
        timing = f" The runs took {study.seconds / 60:.1f} min"
        timing += f" on {count_text(study.cores, 'core')}, with one ngspice thread a run." if study.cores else "."
    lines.append(f"The {runs} runs ({count_text(len(benches), 'bench', 'benches')} at {count} crossings) were made by `signoff sim` "
                 f"from {study.run_text}.{timing}")
    return "\n\n".join(lines)


def section_worst(study):
    lines = [
        "## 2 Worst values",
        "The worst value of each row over the crossings is listed below with its crossing. "
        "The worst value is the one that lies nearest its limit or furthest past it, and a row with two limits takes the nearer one. "
        "The margin is the distance from the worst value to that limit, negative where the limit is missed.",
    ]
    body = []
    for row in study.rows:
        found = worst(row, study.corners)
        low = extreme(row, study.corners, min)
        high = extreme(row, study.corners, max)
        missed = sum(1 for r, _, _ in study.misses if r is row)
        if found is None:
            body.append([row.name, row.limit(), "none", "", "", "", "", "0"])
            continue
        body.append([row.name, row.limit(), row.with_unit(found[1]), found[0], row.with_unit(row.margin(found[1])),
                     f"{row.with_unit(low[1])} ({low[0]})", f"{row.with_unit(high[1])} ({high[0]})", str(missed)])
    lines.append(table(["Row", "Limit", "Worst", "Crossing", "Margin", "Least", "Greatest", "Misses"], body))
    return "\n\n".join(lines)


def section_misses(study):
    lines = ["## 3 Misses and failed crossings"]
    count = len(study.corners)
    if not study.misses and not study.stops:
        benches = len({row.bench for row in study.rows})
        lines.append(f"All {count_text(benches, 'bench', 'benches')} gave their figures at all {count} crossings, "
                     "and no row was missed.")
        return "\n\n".join(lines)
    crossings = {c for _, c, _ in study.misses} | {s.crossing for s in study.stops}
    lines.append(f"At {count_text(len(crossings), 'crossing')} of {count} a block missed a row or its bench gave no figure. "
                 f"They are listed below, {count_text(len(study.misses), 'miss', 'misses')} and "
                 f"{count_text(len(study.stops), 'figure')} not given, in crossing order.")
    order = {c: i for i, c in enumerate(study.corners)}
    entries = [(order[c], r.name, [c, r.cell, r.name, r.with_unit(v), r.limit(), f"missed by {r.with_unit(-r.margin(v))}"])
               for r, c, v in study.misses]
    entries += [(order[s.crossing], s.row.name, [s.crossing, s.row.cell, s.row.name, "none", s.row.limit(),
                 "no figure: " + s.reason.replace("|", "/")]) for s in study.stops]
    body = [line for _, _, line in sorted(entries, key=lambda e: (e[0], ROWS.index(e[1]) if e[1] in ROWS else 99))]
    lines.append(table(["Crossing", "Block", "Row", "Value", "Limit", "Outcome"], body))
    return "\n\n".join(lines)


# the row that each block's grid shows, with its section's title
GRIDS = [
    (F3DB_ROW,         "f-3dB over the crossings",          "The corner frequency"),
    ("stage_headroom", "Stage headroom over the crossings", "The room that the rise stage leaves its mirror output"),
    ("mirror_ratio",   "Mirror ratio over the crossings",   "The worst output current of the chained mirrors against its ratio"),
]


def section_grid(study, number, name, title, subject):
    rows = [row for row in study.rows if row.name == name]
    if not rows:
        return ""
    row = rows[0]
    lines = [
        f"## {number} {title}",
        f"{subject} ({row.figure}) at each crossing is listed below in {row.unit}, "
        "one line for each process and R and C corner. A value past its limit is marked with an asterisk, and a dash marks a crossing without a figure.",
    ]
    head = ["Process", "R and C"] + [f"{v:.1f} V, {t} °C" for v in SUPPLIES for t in TEMPERATURES]
    body = []
    for process, passive in itertools.product(PROCESSES, PASSIVES):
        line = [process, PASSIVE_WORDS[passive]]
        for volts, temp in itertools.product(SUPPLIES, TEMPERATURES):
            crossing = crossing_name(process, passive, volts, temp)
            value = row.values.get(crossing)
            line.append("-" if value is None else figure(value) + "*" * (row.margin(value) < 0))
        body.append(line)
    lines.append(table(head, body))
    return "\n\n".join(lines)


def section_grids(study):
    parts = []
    for name, title, subject in GRIDS:
        part = section_grid(study, 4 + len(parts), name, title, subject)
        if part:
            parts.append(part)
    return "\n\n".join(parts)


def write_report(study):
    parts = [
        f"<!-- Generated by {GENERATOR} from the crossing runs of signoff sim; edit the generator, not this file -->",
        f"# {CELL} corner crossings",
        f"The figures of this report come from the crossing runs of {study.run_text}.",
        section_crossings(study),
        section_worst(study),
        section_misses(study),
        section_grids(study),
    ]
    return "\n\n".join(part for part in parts if part) + "\n"


# ---- Command line -----------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("config")
    make.add_argument("out", help="study configuration to write (build/crossings/gmc_lpf4_crossings.toml)")
    make.add_argument("--config", default="signoff/gmc_lpf4.toml")
    make.add_argument("--root", default=".")

    report = commands.add_parser("report")
    report.add_argument("study", help="study configuration that the runs used")
    report.add_argument("out", help="Markdown file to write")
    report.add_argument("--runs", default="build/signoff", help="folder of the signoff sim runs")
    report.add_argument("--logs", default="build/crossings", help="folder of the printed output of each bench's signoff sim")
    report.add_argument("--root", default=".")
    report.add_argument("--commit")
    report.add_argument("--date")
    report.add_argument("--seconds", type=int)
    report.add_argument("--cores", type=int)

    names = commands.add_parser("benches")
    names.add_argument("study", help="study configuration whose benches are printed")

    args = parser.parse_args(argv)
    try:
        if args.command == "benches":
            config = read_toml(args.study)
            benches = [entry.get("name", "") for entry in config.get("bench", [])]
            if not benches or not all(benches):
                raise StudyError(f"{args.study}: no named [[bench]]")
            print(" ".join(benches))
            return 0
        if args.command == "config":
            parts = read_signoff(os.path.join(args.root, args.config), args.root)
            text = toml_text(study_config(parts), args.config)
            os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
            write_run(args.out, args.root)
        else:
            study = Study(args)
            text = write_report(study)
    except StudyError as err:
        print(f"crossings.py: {err}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as fh:
        fh.write(text)
    if args.command == "report":
        print(f"crossings: {len(study.corners)} crossings, {count_text(len(study.misses), 'miss', 'misses')}, "
              f"{count_text(len(study.stops), 'figure')} not given; {args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
