# ----------------------------------------------------------------------
# preamp_model.py  Parameter table of the preamp's Verilog-A model
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_table import TableError, number, read_dict, read_text, spice_value  # noqa: E402

TEMPS = [0, 27, 70]
CELL  = "ecg_preamp"
DECK  = "models/preamp_fit.sp"
LOAD  = 5e-12
VDD   = 3.3
VCM   = 0.9
LEVELS = ["n1_level", "dm_level", "vos_sys", "vsg_ref", "iq", "vsg_up"]

# MIM unit at the kit's typical parameters, as the model reads them
CAMIMC = 2.00e-15
CPMIMC = 0.19e-15
DWC    = -0.025


# ---- Extracted netlist ------------------------------------------------------------

def subcircuit(text, cell, where):
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise TableError(f"{where}: no subcircuit {cell}")
    return m.group(0)


def mim_unit(w, l):
    return CAMIMC * (w + DWC) * (l + DWC) + CPMIMC * 2 * ((w + DWC) + (l + DWC))


def miller(text, where):
    """MIM units and their side between n1 and OUT, and the extracted
    wiring capacitance between the two nets."""
    body = subcircuit(text, CELL, where)
    units, sides, wire = 0, set(), 0.0
    for line in body.splitlines()[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("+"):
            continue
        nets = set(tokens[1:3]) if len(tokens) >= 3 else set()
        if tokens[0][:1] in ("X", "x") and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            if nets != {"n1", "OUT"}:
                continue
            size = dict(t.split("=", 1) for t in tokens if "=" in t)
            if "w" not in size or "l" not in size:
                raise TableError(f"{where}: a MIM unit without w and l: '{line}'")
            sides.add((spice_value(size["w"], where), spice_value(size["l"], where)))
            units += 1
        elif tokens[0][:1] in ("C", "c"):
            if len(tokens) < 4:
                raise TableError(f"{where}: unparsed capacitor line '{line}'")
            if nets == {"n1", "OUT"}:
                wire += spice_value(tokens[3], where)
    if units == 0:
        raise TableError(f"{where}: no MIM unit between n1 and OUT")
    if len(sides) != 1:
        raise TableError(f"{where}: the Miller units differ in size: {sorted(sides)}")
    w, l = sides.pop()
    return units, w, l, wire


# ---- ngspice runs -----------------------------------------------------------------

def kit_models(corner="tt"):
    """The kit's continuous models at a corner, typical R and C, as the
    sizing includes them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    kit = os.path.join(root, "sky130A", "libs.tech", "combined")
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{corner}.spice",
             f"corners/{corner}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    text = (".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            ".param process_mc_factor=1\n.param mismatch_factor=1\n")
    for name in files:
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise TableError(f"{path}: no such kit file")
        text += f".include {path}\n"
    return text


def printed(out, name, where):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", out, re.M)
    if len(found) != 1:
        raise TableError(f"{where}: '{name}' printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise TableError(f"{where}: unparsed value of {name} '{found[0]}'") from None


def run_temp(netlist, ibias, temp, folder):
    """Levels and the AC node voltages of the extracted preamp at tt."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(DECK, os.path.join(folder, "fit.sp"))
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(kit_models())
        fh.write(f".temp {temp}\n.param vdd={VDD} ibias={ibias:g} vcm={VCM} cload={LOAD:g}\n")
        fh.write(f".include {os.path.abspath(netlist)}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as fh:
        fh.write(out)
    if done.returncode != 0:
        raise TableError(f"{folder}: ngspice failed with code {done.returncode}")
    errors = [line for line in out.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise TableError(f"{folder}: {errors[0].strip()}")
    levels = {name: printed(out, name, folder) for name in LEVELS}
    return levels, read_response(os.path.join(folder, "fit.txt"))


def read_response(path):
    """Frequencies and the phasors of vid, n1, dm and OUT from wrdata."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise TableError(f"{path}: unparsed data ({err})") from None
    if data.shape[1] != 12 or data.shape[0] < 20:
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not 12 columns of the four nodes")
    freq = data[:, 0]
    nodes = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    return freq, nodes


# ---- Fit --------------------------------------------------------------------------

def solve(columns, rhs):
    """Real least squares of sum(x_k columns_k) = rhs over complex
    points, each point weighted by its right-hand side."""
    weight = 1 / np.abs(rhs)
    a = np.array(columns).T * weight[:, None]
    b = rhs * weight
    a = np.vstack([a.real, a.imag])
    b = np.concatenate([b.real, b.imag])
    scale = np.max(np.abs(a), axis=0)
    if np.any(scale == 0):
        raise TableError("fit: a column of the fit is zero")
    x, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    return x / scale


def fit(freq, nodes, cc, load):
    """Small-signal elements of the model from the node voltages: the
    output node with CC known, the load mirror's node, then n1."""
    vid, v1, vm, vo = nodes
    s = 2j * math.pi * freq
    g2, c_out, gm2 = solve([vo, s * vo, v1], s * cc * (v1 - vo))
    ratio_g, ratio_c = solve([np.ones_like(s), s], vid / vm)
    mirror = 1 + 1 / (1 + s * ratio_c / ratio_g)
    half, g1, c1 = solve([vid * mirror, v1, s * v1], -s * cc * (v1 - vo))
    elements = {"gm1": 2 * half, "g1": g1, "c1": c1, "gm_load": ratio_g * half,
                "c_load": ratio_c * half, "gm2": gm2, "g2": g2, "c2": c_out - load}
    bad = [k for k, v in elements.items() if not v > 0]
    if bad:
        raise TableError(f"fit: {', '.join(bad)} not positive ({elements})")
    return elements


def response(e, cc, load, freq):
    """OUT over INP - INN of the model's small-signal circuit."""
    s = 2j * math.pi * np.asarray(freq)
    y2 = e["g2"] + s * (e["c2"] + load + cc)
    y1 = e["g1"] + s * (e["c1"] + cc)
    mirror = 1 + e["gm_load"] / (e["gm_load"] + s * e["c_load"])
    v1 = -(e["gm1"] / 2 * mirror) / (y1 + s * cc * (e["gm2"] - s * cc) / y2)
    return -(e["gm2"] - s * cc) * v1 / y2


def figures(freq, gain):
    """a0 at 1 Hz, unity-gain frequency and phase margin of a response
    that falls through unity once."""
    mag = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    a0 = 20 * math.log10(np.interp(0.0, np.log10(freq), mag))
    above = np.nonzero(mag >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(freq) or np.any(mag[:above[-1]] < 1):
        raise TableError("figures: the gain does not fall through unity once in the range")
    k = above[-1]
    t = math.log(mag[k]) / math.log(mag[k] / mag[k + 1])
    ugf = freq[k] * (freq[k + 1] / freq[k]) ** t
    pm = 180 + phase[k] + t * (phase[k + 1] - phase[k])
    return a0, ugf, pm


# ---- Table ------------------------------------------------------------------------

def table_text(dict_path, netlist_path, work):
    design = read_dict(read_text(dict_path), dict_path)
    ibias    = number(design, "ibias", dict_path)
    i_pair   = number(design, "i_pair", dict_path)
    i_second = number(design, "i_second", dict_path)
    grid     = [number(design, "cap_grid", dict_path, k) for k in range(2)]
    unit_w   = number(design, "cap_unit_w", dict_path)
    unit_l   = number(design, "cap_unit_l", dict_path)

    units, w, l, wire = miller(read_text(netlist_path), netlist_path)
    if units != grid[0] * grid[1] or (w, l) != (unit_w, unit_l):
        raise TableError(f"{netlist_path}: {units} Miller units of {w:g} by {l:g} um, "
                         f"{dict_path} gives {grid[0] * grid[1]:g} of {unit_w:g} by {unit_l:g} um")
    cc = units * mim_unit(w, l) + wire

    rows, notes = {}, []
    for temp in TEMPS:
        levels, (freq, nodes) = run_temp(netlist_path, ibias, temp, os.path.join(work, f"t{temp}"))
        e = fit(freq, nodes, cc, LOAD)
        e.update(levels)
        rows[temp] = e
        measured = figures(freq, nodes[3] / nodes[0])
        modelled = figures(freq, response(e, cc, LOAD, freq))
        deviation = np.abs(20 * np.log10(np.abs(response(e, cc, LOAD, freq) / (nodes[3] / nodes[0]))))
        below = deviation[freq <= measured[1]]
        notes.append(f"// {temp:>2} C  extracted a0 {measured[0]:.2f} dB, ugf {measured[1] / 1e3:.2f} kHz, "
                     f"pm {measured[2]:.2f} deg; model {modelled[0]:.2f} dB, {modelled[1] / 1e3:.2f} kHz, "
                     f"{modelled[2]:.2f} deg; largest gain error below ugf {below.max():.3f} dB")

    def row(name, key, scale=1.0, digits=5):
        values = ", ".join(f"{rows[t][key] * scale:.{digits}g}" for t in TEMPS)
        return f"`define {name:<14} {values}"

    lines = [f"// Generated by scripts/preamp_model.py from {dict_path}, {DECK} and {netlist_path}",
             "// elements fitted to the extracted preamp at tt, 5 pF on OUT, and its levels",
             *notes,
             "",
             *(f"`define {f'TABLE_T{k}':<14} {t}" for k, t in enumerate(TEMPS)),
             "",
             f"`define IBIAS_NOM      {ibias:g}",
             f"`define I_TAIL         {2 * i_pair:g}",
             f"`define I_SECOND       {i_second:g}",
             f"`define CC_UNITS       {units:g}",
             f"`define CAP_UNIT_W     {w:g}",
             f"`define CAP_UNIT_L     {l:g}",
             f"`define CC_WIRE        {wire:.5g}",
             f"`define VOUT_Q         {VCM:g}",
             "",
             row("GM1_T", "gm1"), row("G1_T", "g1"), row("C1_T", "c1"),
             row("GM_LOAD_T", "gm_load"), row("C_LOAD_T", "c_load"),
             row("GM2_T", "gm2"), row("G2_T", "g2"), row("C2_T", "c2"),
             "",
             row("V1_T", "n1_level"), row("VDM_T", "dm_level"), row("VOS_T", "vos_sys", digits=4),
             row("VSG_T", "vsg_ref"),
             f"`define {'NUT_T':<14} " + ", ".join(
                 f"{(rows[t]['vsg_up'] - rows[t]['vsg_ref']) / math.log(1.1):.5g}" for t in TEMPS),
             f"`define {'KIQ_T':<14} " + ", ".join(f"{rows[t]['iq'] / ibias:.5g}" for t in TEMPS),
             ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="preamp_model.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("design")
    table.add_argument("netlist")
    table.add_argument("out")
    table.add_argument("--work", default="build/models/preamp_fit")
    args = parser.parse_args(argv)
    try:
        text = table_text(args.design, args.netlist, args.work)
    except TableError as err:
        print(f"preamp_model.py: {err}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(args.out + ".tmp", args.out)
    print("\n".join(line for line in text.splitlines() if line.startswith("// ") and " C " in line))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
