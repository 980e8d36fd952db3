# ----------------------------------------------------------------------
# postlib.py  Shared helpers of the benches' post scripts
# ----------------------------------------------------------------------

import math
import os
import re
import sys

K_OVER_Q = 8.617333262e-5
TABLE = os.path.join("sizing", "n_table.txt")


def fail(message):
    """Stops the post script, so that sign-off fails its run."""
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def run_dir():
    """The run folder of the bench that sign-off gives in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    return folder


def read(path):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    with open(path) as fh:
        return fh.read()


def printed(log, name):
    """The value of a line 'NAME = NUMBER' that ngspice printed."""
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not m:
        fail(f"no {name} in run.log")
    return float(m.group(1))


def parse_raw(text, where):
    """Vectors of an ngspice ASCII raw file of real values, by name. A
    file that is not one raises ValueError with where in its message."""
    head, sep, body = text.partition("\nValues:\n")
    nv = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not sep or not nv or not npts or "Variables:" not in head:
        raise ValueError(f"{where}: not an ASCII raw file")
    count, points = int(nv.group(1)), int(npts.group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t\S+.*$", head.split("Variables:", 1)[1], re.M)
    if len(names) != count:
        raise ValueError(f"{where}: {len(names)} variable names for {count} variables")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{where}: {len(tokens)} values where {points} points of {count} were written")
    try:
        values = [float(t) for t in tokens]
    except ValueError as err:
        raise ValueError(f"{where}: unparsed value ({err})") from None
    rows = [values[p * (count + 1) + 1:(p + 1) * (count + 1)] for p in range(points)]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def raw_file(path):
    """Vectors of an ASCII raw file, or a failure that names the file."""
    try:
        return parse_raw(read(path), path)
    except ValueError as err:
        fail(str(err))


def at_time(vectors, name, when, where="tran.raw"):
    """A vector's value at the first point at or after a time. A run that
    ends before the time fails."""
    for needed in ("time", name):
        if needed not in vectors:
            fail(f"no {needed} in {where}")
    times = vectors["time"]
    for i, t in enumerate(times):
        if t >= when - 1e-9:
            return vectors[name][i]
    fail(f"{where} ends at {times[-1]:.4g} s, before {when:.4g} s")


def settled(vectors, name, where="op.raw"):
    """A vector's value at the operating point."""
    if name not in vectors:
        fail(f"no {name} in {where}")
    return vectors[name][0]


def fets(cells, cell):
    """(name, drain, gate, source, model) of each g5v0d10v5 device
    directly inside a cell of a flat netlist."""
    m = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not m:
        fail(f"no subcircuit {cell} in cells.spice")
    found = []
    for line in m.group(1).splitlines():
        tok = line.split()
        if len(tok) < 6 or not tok[0].upper().startswith("X"):
            continue
        if re.fullmatch(r"sky130_fd_pr__[np]fet_g5v0d10v5", tok[5]):
            found.append((tok[0], tok[1], tok[2], tok[3], tok[5]))
    return found


def drain_current(name, model):
    """Probe name of a device's drain current under XDUT, as
    .options savecurrents writes it."""
    return f"i(@m.xdut.{name.lower()}.m{model}[id])"


def param(run_sp, name):
    """The value of '.param NAME=NUMBER' or '.temp NUMBER' in run.sp."""
    pattern = r"^\.temp\s+([-+0-9.eE]+)\s*$" if name == "temp" else rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$"
    m = re.search(pattern, run_sp, re.M)
    if not m:
        fail(f"no {name} in run.sp")
    return float(m.group(1))


def n_sum(table, temp, current):
    """nN + nP at a temperature and current, interpolated in ln I
    between the table's currents."""
    rows = {}
    for line in table.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        tok = line.split()
        if len(tok) != 10:
            fail(f"unparsed n table line '{line}'")
        kind, t, i_na, n = tok[0], float(tok[3]), float(tok[4]), float(tok[7])
        if t == temp:
            rows.setdefault(kind, []).append((i_na * 1e-9, n))
    total = 0.0
    for kind in ("nfet", "pfet"):
        points = sorted(rows.get(kind, []))
        if len(points) < 2:
            fail(f"the n table holds no {kind} rows at {temp} C")
        # a stage current scatters a few percent about the table's
        # lowest current, so the end segments reach 10 % beyond it
        if not points[0][0] / 1.1 <= current <= points[-1][0] * 1.1:
            fail(f"{current:.4g} A lies outside the n table's currents")
        segments = list(zip(points, points[1:]))
        (i1, n1), (i2, n2) = next((seg for seg in segments if current <= seg[1][0]), segments[-1])
        x = math.log(current / i1) / math.log(i2 / i1)
        total += n1 + x * (n2 - n1)
    return total
