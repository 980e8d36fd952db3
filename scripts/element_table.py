# ----------------------------------------------------------------------
# element_table.py  Measured resistance of the pseudo-resistor element
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_table import TableError, read_text, spice_value  # noqa: E402
from preamp_model import kit_models, printed  # noqa: E402

CELL    = "pseudores_afe"
DEVICE  = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS   = ["A", "B", "WELL", "VSS"]
DECK    = "sizing/element.sp"
DECAY   = "sizing/element_decay.sp"
DIODE   = "sky130_fd_pr__model__parasitic__diode_ps2nw"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS   = [0, 27, 70]
NWELL   = (64, 20)

VSTEP      = 1e-3
VWELL      = 0.9
GMIN       = 1e-15
GMIN_SMALL = 1e-16
MOVE       = 0.10

# decay of the cross-check
CHOLD = 10e-12
SPAN  = 2.0

COLUMNS = ["corner", "temp_C", "r_pos_ohm", "r_neg_ohm", "r_pos_g16", "r_neg_g16", "move_%",
           "leak_A", "leak_g16", "leak_move_%", "set_by"]


# ---- Inputs ------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(text, where, cell=CELL):
    """Ports of the extracted cell in their order and its devices, each
    with its nets, sizes and whether it is a dummy (gate on the well, or
    drain on source); every device must carry junction areas."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)]
    if len(starts) != 1:
        raise TableError(f"{where}: {len(starts)} subcircuits {cell}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        body.append(line)
    else:
        raise TableError(f"{where}: subcircuit {cell} has no .ends")

    ports = lines[starts[0]].split()[2:]
    if sorted(p.upper() for p in ports) != sorted(PORTS):
        raise TableError(f"{where}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    devices = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0][:1] not in "Xx":
            continue
        if DEVICE not in tokens:
            raise TableError(f"{where}: a device other than {DEVICE}: '{line}'")
        model = tokens.index(DEVICE)
        if model != 5:
            raise TableError(f"{where}: unparsed device line '{line}'")
        sizes = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise TableError(f"{where}: unparsed device line '{line}'")
            key, value = token.split("=", 1)
            sizes[key.lower()] = spice_value(value, where)
        missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if not sizes.get(k, 0) > 0]
        if missing:
            raise TableError(f"{where}: {tokens[0]} has no {', '.join(missing)}")
        devices.append({"name": tokens[0], "nets": tokens[1:5], "dummy": tokens[2] == tokens[4] or tokens[1] == tokens[3],
                        **sizes})
    if not [d for d in devices if not d["dummy"]]:
        raise TableError(f"{where}: no {DEVICE} in {cell} but dummies")
    return ports, devices


def drawn_well(path):
    """Area (um2) and perimeter (um) of the cell's merged n-well."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise TableError(f"{path}: unreadable GDS ({err})") from None
    if len(layout.top_cells()) != 1:
        raise TableError(f"{path}: {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    if well.is_empty():
        raise TableError(f"{path}: no n-well ({NWELL[0]}/{NWELL[1]})")
    um = layout.dbu
    return well.area() * um * um, well.perimeter() * um


# ---- ngspice runs -----------------------------------------------------------------

def run_text(netlist, ports, corner, temp, gmin, well=None):
    """run.sp of one point: models, diode, temperature, gmin, the pair
    wrapped with the deck's port order, and the parameters."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    diode = os.path.join(root, "sky130A", "libs.tech", "ngspice", "parasitics", f"{DIODE}.model.spice")
    if not os.path.isfile(diode):
        raise TableError(f"{diode}: no such kit file")
    local = {p: p.lower() for p in PORTS}
    text = kit_models(corner)
    text += (f".include {diode}\n"
             f".param {DIODE}__ajunction_mult=1\n.param {DIODE}__pjunction_mult=1\n"
             f".temp {temp}\n.option gmin={gmin:g}\n"
             f".param vstep={VSTEP:g} vwell={VWELL:g}\n")
    if well:
        text += f".param well_area={well[0]:.4f} well_perim={well[1]:.4f}\n"
    text += (f".include {os.path.abspath(netlist)}\n"
             f".subckt element a b well vss\n"
             f"X1 {' '.join(local[p.upper()] for p in ports)} {CELL}\n"
             f".ends\n")
    return text


def run_deck(deck, folder, text):
    """ngspice in batch mode on a copy of deck beside run.sp; its output."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    if not os.path.isfile(deck):
        raise TableError(f"{deck}: no such file")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    name = os.path.basename(deck)
    shutil.copy(deck, os.path.join(folder, name))
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as fh:
        fh.write(out)
    if done.returncode != 0:
        raise TableError(f"{folder}: ngspice failed with code {done.returncode}")
    errors = [line for line in out.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise TableError(f"{folder}: {errors[0].strip()}")
    return out


def currents(out, where):
    """Currents of the two signs and of the well diode, each positive."""
    found = {name: printed(out, name, where) for name in ("i_pos", "i_neg", "i_well")}
    for name, value in found.items():
        if not value > 0:
            raise TableError(f"{where}: {name} is {value:g}, not a positive current")
    return found


# ---- Figures ------------------------------------------------------------------------

def figures(main, small):
    """Resistances and leakage at gmin and at the smaller gmin, and the
    marks of the figures that gmin and not the device sets."""
    row = {"r_pos": VSTEP / main["i_pos"], "r_neg": VSTEP / main["i_neg"],
           "r_pos_g16": VSTEP / small["i_pos"], "r_neg_g16": VSTEP / small["i_neg"],
           "leak": main["i_well"], "leak_g16": small["i_well"]}
    row["move"] = max(abs(row["r_pos_g16"] / row["r_pos"] - 1), abs(row["r_neg_g16"] / row["r_neg"] - 1))
    row["leak_move"] = abs(row["leak_g16"] / row["leak"] - 1)
    row["r_gmin"] = row["move"] > MOVE
    row["leak_gmin"] = row["leak_move"] > MOVE
    marks = [name for name in ("r", "leak") if row[f"{name}_gmin"]]
    row["set_by"] = "gmin:" + ",".join(marks) if marks else "device"
    return row


def point(netlist, ports, corner, temp, well, work, deck=DECK):
    """Figures of one corner point from its runs at the two gmin values."""
    runs = {}
    for tag, gmin in (("main", GMIN), ("small", GMIN_SMALL)):
        folder = os.path.join(work, f"{corner}_{temp}_{tag}")
        out = run_deck(deck, folder, run_text(netlist, ports, corner, temp, gmin, well))
        runs[tag] = currents(out, folder)
    return {"corner": corner, "temp": temp, **figures(runs["main"], runs["small"])}


def extreme(rows, pick):
    """Least or greatest resistance over both signs, with its point."""
    values = [(row[f"r_{sign}"], row["corner"], row["temp"], sign) for row in rows for sign in ("pos", "neg")]
    return pick(values, key=lambda v: v[0])


def where_text(value):
    r, corner, temp, sign = value
    return f"{r:.4g} Ohm ({corner}, {temp} C, {'+' if sign == 'pos' else '-'}1 mV)"


# ---- Table --------------------------------------------------------------------------

def table_text(rows, sources, devices, well):
    active = [d for d in devices if not d["dummy"]]
    dummies = len(devices) - len(active)
    sizes = sorted({(d["w"], d["l"]) for d in active})
    size_text = ", ".join(f"w {w:g} um l {l:g} um" for w, l in sizes)
    lines = [f"# Generated by scripts/element_table.py from {', '.join(sources)}, not by hand",
             f"# {CELL}: {len(active)} devices of pfet_g5v0d10v5 ({size_text}) and "
             f"{dummies} {'dummy' if dummies == 1 else 'dummies'}, with their extracted junction areas; "
             f"n-well {well[0]:.2f} um2, perimeter {well[1]:.2f} um",
             f"# A and WELL {VWELL:g} V above VSS, B {VSTEP * 1e3:g} mV above A (r_pos) and below (r_neg); "
             f"leak is the n-well diode at {VWELL:g} V",
             f"# gmin {GMIN:g} S, and {GMIN_SMALL:g} S in the _g16 columns; set_by gmin marks a figure "
             f"that moves by more than {100 * MOVE:g} % between the two",
             "#" + "  ".join(f"{c:>11}" if k > 1 else f"{c:<6}" for k, c in enumerate(COLUMNS))]
    for row in rows:
        cells = [f"{row['corner']:<7}", f"{row['temp']:>6}"]
        cells += [f"{row[k]:>11.4e}" for k in ("r_pos", "r_neg", "r_pos_g16", "r_neg_g16")]
        cells += [f"{100 * row['move']:>11.1f}", f"{row['leak']:>11.4e}", f"{row['leak_g16']:>11.4e}",
                  f"{100 * row['leak_move']:>11.1f}", f"{row['set_by']:>11}"]
        lines.append("  ".join(cells))

    device_set = [row for row in rows if not row["r_gmin"]]
    gmin_set = [f"{row['corner']} {row['temp']} C" for row in rows if row["r_gmin"]]
    leaks = sorted(rows, key=lambda row: row["leak"])
    count = len(active)
    lines += ["",
              f"# least {where_text(extreme(rows, min))}, greatest {where_text(extreme(rows, max))}"]
    if device_set:
        least = extreme(device_set, min)
        greatest = extreme(device_set, max)
        lines.append(f"# set by the device: least {where_text(least)}, greatest {where_text(greatest)}; "
                     f"per device {least[0] / count:.4g} to {greatest[0] / count:.4g} Ohm")
    else:
        lines.append("# set by the device: no point")
    lines.append(f"# set by gmin: {', '.join(gmin_set) if gmin_set else 'no point'}")
    lines.append(f"# leak {leaks[0]['leak']:.4g} A ({leaks[0]['corner']}, {leaks[0]['temp']} C) to "
                 f"{leaks[-1]['leak']:.4g} A ({leaks[-1]['corner']}, {leaks[-1]['temp']} C)")
    return "\n".join(lines) + "\n"


def read_table(text, where):
    """Rows of a written table by corner and temperature."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        cells = line.split()
        if len(cells) != len(COLUMNS):
            raise TableError(f"{where}: unparsed row '{line}'")
        try:
            row = {"corner": cells[0], "temp": int(cells[1]), "set_by": cells[-1]}
            for key, cell in zip(("r_pos", "r_neg", "r_pos_g16", "r_neg_g16"), cells[2:6]):
                row[key] = float(cell)
        except ValueError:
            raise TableError(f"{where}: unparsed row '{line}'") from None
        rows[(row["corner"], row["temp"])] = row
    if not rows:
        raise TableError(f"{where}: no rows")
    return rows


def write_table(netlist, gds, out, work, deck=DECK):
    ports, devices = element(read_text(netlist), netlist)
    well = drawn_well(gds)
    rows = [point(netlist, ports, corner, temp, well, work, deck) for corner in CORNERS for temp in TEMPS]
    text = table_text(rows, [deck, netlist, gds], devices, well)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(out + ".tmp", out)
    return text


# ---- Cross-check by decay ---------------------------------------------------------------

def decay(netlist, corner, temp, sign, r_guess, work, deck=DECAY):
    """Resistance from the decay of CHOLD on B through the pair after a
    kick of one step toward sign, read at 0.1 and SPAN time constants
    of r_guess."""
    ports, _ = element(read_text(netlist), netlist)
    tau = r_guess * CHOLD
    times = (0.1 * tau, SPAN * tau)
    text = run_text(netlist, ports, corner, temp, GMIN)
    text += (f".param chold={CHOLD:g} vkick={sign * VSTEP:g} tkick={tau * 1e-6:g} "
             f"tstep={tau / 400:g} tstop={1.05 * SPAN * tau:g} t1={times[0]:g} t2={times[1]:g}\n")
    out = run_deck(deck, os.path.join(work, f"decay_{corner}_{temp}_{'pos' if sign > 0 else 'neg'}"), text)
    v1, v2 = (printed(out, name, work) for name in ("v_first", "v_second"))
    if not (v1 * sign > 0 and v2 * sign > 0 and abs(v2) < abs(v1)):
        raise TableError(f"{work}: no decay toward A, {v1:g} V then {v2:g} V")
    return (times[1] - times[0]) / (CHOLD * math.log(v1 / v2))


def decay_check(netlist, table, corner, temp, work):
    rows = read_table(read_text(table), table)
    if (corner, temp) not in rows:
        raise TableError(f"{table}: no row {corner} {temp} C")
    row = rows[(corner, temp)]
    found = {}
    for sign, name in ((1, "pos"), (-1, "neg")):
        found[name] = decay(netlist, corner, temp, sign, row[f"r_{name}"], work)
    return row, found


# ---- Command line ---------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="element_table.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("netlist")
    table.add_argument("gds")
    table.add_argument("out")
    table.add_argument("--work", default="build/sizing/element")
    check = commands.add_parser("decay")
    check.add_argument("netlist")
    check.add_argument("table")
    check.add_argument("--corner", default="ff")
    check.add_argument("--temp", type=int, default=70)
    check.add_argument("--work", default="build/sizing/element")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            text = write_table(args.netlist, args.gds, args.out, args.work)
            print("\n".join(text.rstrip("\n").split("\n\n")[-1].splitlines()))
        else:
            row, found = decay_check(args.netlist, args.table, args.corner, args.temp, args.work)
            for name in ("pos", "neg"):
                table_r = row[f"r_{name}"]
                print(f"{args.corner} {args.temp} C {name}: decay {found[name]:.4g} Ohm, table {table_r:.4g} Ohm, "
                      f"{100 * (found[name] / table_r - 1):+.1f} %")
    except TableError as err:
        print(f"element_table.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
