# ----------------------------------------------------------------------
# model_table.py  Parameter table of the filter's Verilog-A model
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

NODES  = ["x1", "x2", "x3", "OUT"]
SCALES = [0.5, 1, 4]
UNITS  = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class TableError(Exception):
    pass


# ---- Inputs ----------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as fh:
        return fh.read()


def spice_value(token, where):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", token)
    if not m:
        raise TableError(f"{where}: unparsed value '{token}'")
    suffix = m.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else UNITS.get(suffix[:1])
    if scale is None:
        raise TableError(f"{where}: unknown unit in '{token}'")
    return float(m.group(1)) * scale


def node_wiring(text, cell, nodes, where):
    """Capacitance (F) of the extracted parasitic capacitors on each
    named node of CELL, to any other net."""
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise TableError(f"{where}: no subcircuit {cell}")
    totals = dict.fromkeys(nodes, 0.0)
    seen = set()
    for number, line in enumerate(m.group(0).splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        tokens = line.split()
        if len(tokens) < 4:
            raise TableError(f"{where}: unparsed capacitor line '{line}'")
        value = spice_value(tokens[3], where)
        for net in tokens[1:3]:
            if net in totals:
                totals[net] += value
                seen.add(net)
    missing = [n for n in nodes if n not in seen]
    if missing:
        raise TableError(f"{where}: no wiring capacitance on {', '.join(missing)}")
    return totals


def read_dict(text, where):
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.fullmatch(r"\s*(\w+)\s+(\{[^}]*\}|\S+)\s*", line)
        if not m:
            raise TableError(f"{where}: unparsed line '{line}'")
        values[m.group(1)] = m.group(2).strip("{}").split()
    return values


def number(values, key, where, index=None):
    if key not in values:
        raise TableError(f"{where}: no {key}")
    try:
        words = values[key]
        return float(words[0] if index is None else words[index])
    except (ValueError, IndexError):
        raise TableError(f"{where}: unusable {key} '{' '.join(values[key])}'") from None


def read_n_table(text, where):
    """{(type, temp, i_nA): (vgs, n)} of the sizing's n table."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        tokens = line.split()
        if len(tokens) != 10:
            raise TableError(f"{where}: unparsed line '{line}'")
        try:
            rows[(tokens[0], float(tokens[3]), round(float(tokens[4]), 3))] = (float(tokens[5]), float(tokens[7]))
        except ValueError:
            raise TableError(f"{where}: unparsed line '{line}'") from None
    return rows


# ---- Table ------------------------------------------------------------------------

def table_text(n_path, dict_path, netlist_path, cell):
    design = read_dict(read_text(dict_path), dict_path)
    rows   = read_n_table(read_text(n_path), n_path)
    wiring = node_wiring(read_text(netlist_path), cell, NODES, netlist_path)

    i_stage = number(design, "stage_current", dict_path)
    ibias   = number(design, "ibias", dict_path)
    n_units = [number(design, "nmos_units", dict_path, k) for k in range(4)]
    p_units = [number(design, "pmos_units", dict_path, k) for k in range(3)]
    m_w     = number(design, "mirror_w", dict_path)
    m_l     = number(design, "mirror_l", dict_path) + number(design, "mirror_cas_l", dict_path)
    s_w     = number(design, "stage_nfet_w", dict_path) / number(design, "stage_nfet_l", dict_path)

    temps = sorted({t for _, t, _ in rows})
    if len(temps) != 3:
        raise TableError(f"{n_path}: {len(temps)} temperatures, the model takes 3")
    currents = []
    for scale in SCALES:
        want = scale * i_stage * 1e9
        near = [i for _, _, i in rows if abs(i / want - 1) < 1e-3]
        if not near:
            raise TableError(f"{n_path}: no row at {want:.3f} nA ({scale:g} times the stage current)")
        currents.append(near[0])

    # stage currents per ampere at IBIAS: rise stages through both
    # mirrors, fall stages through the NMOS mirror; VDDA carries the
    # PMOS mirror's input and outputs and both fall followers
    feed = n_units[3] / n_units[0]
    k = [feed * p_units[1] / p_units[0], n_units[1] / n_units[0],
         feed * p_units[2] / p_units[0], n_units[2] / n_units[0]]
    kiq = feed + k[0] + k[2] + k[1] + k[3]

    # IBIAS sits at the VGS of a 4 by 4 device at the same current density
    i_eq = ibias / n_units[0] * (m_l / m_w) * s_w

    lines = [f"// Generated by scripts/model_table.py from {n_path}, {dict_path} and {netlist_path}",
             "// n and VGS of the stage devices at tt, the mirrors' ratios and the nodes' wiring",
             ""]
    define = lambda name, value: lines.append(f"`define {name:<16s} {value}")
    for j, t in enumerate(temps):
        define(f"TABLE_T{j}", f"{t:g}")
    for j, i in enumerate(currents):
        define(f"TABLE_I{j}", f"{i * 1e-9:.6g}")
    lines.append("")
    for kind, name, index in (("nfet", "N_N", 1), ("pfet", "N_P", 1), ("nfet", "VGS_N", 0), ("pfet", "VGS_P", 0)):
        for j, t in enumerate(temps):
            values = []
            for i in currents:
                if (kind, t, i) not in rows:
                    raise TableError(f"{n_path}: no {kind} row at {t:g} C and {i:.3f} nA")
                values.append(f"{rows[(kind, t, i)][index]:.4f}")
            define(f"{name}_T{j}", ", ".join(values))
    lines.append("")
    define("MODEL_IBIAS_NOM", f"{ibias:.6g}")
    define("MODEL_IEQ_NOM", f"{i_eq:.6g}")
    define("MODEL_KIQ", f"{kiq:.6g}")
    for j, value in enumerate(k, 1):
        define(f"MODEL_K{j}", f"{value:.6g}")
    define("CAP_UNITS", f"{number(design, 'cap_units', dict_path):g}")
    define("CAP_UNIT_W", f"{number(design, 'cap_unit_w', dict_path):g}")
    define("CAP_UNIT_L", f"{number(design, 'cap_unit_l', dict_path):g}")
    for j, node in enumerate(NODES, 1):
        define(f"CWIRE_{j}", f"{wiring[node]:.6g}")
    return "\n".join(lines) + "\n"


def wiring_text(netlist_path, cell):
    """The wiring of each stage node, as the sizing reads it."""
    wiring = node_wiring(read_text(netlist_path), cell, NODES, netlist_path)
    lines = [f"# Generated by scripts/model_table.py from {netlist_path}",
             "# wiring capacitance (F) of each stage node of the extracted filter"]
    lines += [f"{node:<4s} {wiring[node]:.6e}" for node in NODES]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="model_table.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("n_table")
    table.add_argument("design")
    table.add_argument("netlist")
    table.add_argument("out")
    table.add_argument("--cell", default="gmc_lpf4")
    wiring = commands.add_parser("wiring")
    wiring.add_argument("netlist")
    wiring.add_argument("out")
    wiring.add_argument("--cell", default="gmc_lpf4")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            text = table_text(args.n_table, args.design, args.netlist, args.cell)
        else:
            text = wiring_text(args.netlist, args.cell)
    except TableError as err:
        print(f"model_table.py: {err}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(args.out + ".tmp", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
