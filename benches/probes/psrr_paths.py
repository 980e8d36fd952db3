# ----------------------------------------------------------------------
# psrr_paths.py  VDDA ripple paths of the extracted filter by split and hold
# ----------------------------------------------------------------------

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys

CELL    = "gmc_lpf4"
CLASSES = ["mirror", "follower", "wiring"]
HOLDS   = ["feed", "x1", "x2", "x3"]
POINTS  = {"ss": ("ss", 3.0, "high", 0), "ff": ("ff", 3.6, "low", 0), "tt": ("tt", 3.3, "typical", 27)}
RESCAP  = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
           "low": ("low", "res_low__cap_low")}
DIODE   = "ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"


class PathError(Exception):
    pass


# ---- Netlist copies -------------------------------------------------------------

def subcircuit(text):
    m = re.search(rf"^\.subckt\s+{CELL}\b([^\n]*)\n.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise PathError(f"no subcircuit {CELL}")
    if m.group(1).split() != ["VDDA", "VSS", "IN", "OUT", "IBIAS"]:
        raise PathError(f"{CELL} has ports {m.group(1).strip()}, not VDDA VSS IN OUT IBIAS")
    return m


def device_class(tokens):
    """Class of a line that touches VDDA: a PMOS device is the mirror's
    (its only PMOS on VDDA), an NMOS device a fall follower or its dummy,
    a capacitor wiring."""
    if tokens[0][:1] in "Cc":
        return "wiring"
    if "sky130_fd_pr__pfet_g5v0d10v5" in tokens:
        return "mirror"
    if "sky130_fd_pr__nfet_g5v0d10v5" in tokens:
        return "follower"
    raise PathError(f"unclassified line on VDDA: '{' '.join(tokens)}'")


def split_copy(text):
    """The filter with VDDA split into one port for each class."""
    m = subcircuit(text)
    lines = []
    for line in m.group(0).splitlines():
        tokens = line.split()
        if line.lower().startswith(".subckt"):
            line = f".subckt {CELL} " + " ".join(f"VDDA_{c}" for c in CLASSES) + " VSS IN OUT IBIAS"
        elif tokens and tokens[0][:1] in "XxCc" and "VDDA" in tokens:
            name = f"VDDA_{device_class(tokens)}"
            line = " ".join(name if t == "VDDA" else t for t in tokens)
        elif "VDDA" in tokens and not line.lower().startswith(".ends"):
            raise PathError(f"unclassified line on VDDA: '{line}'")
        lines.append(line)
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


def held_copy(text, node):
    """The filter with NODE brought out as a sixth port, so that a bench
    can hold it. feed is cut from the PMOS mirror's gates only, which
    then take the port, and the mirror's diode stays on the NMOS feed."""
    m = subcircuit(text)
    lines, found = [], False
    for line in m.group(0).splitlines():
        tokens = line.split()
        if line.lower().startswith(".subckt"):
            line += " HELD" if node == "feed" else f" {node}"
        elif node == "feed" and tokens and "sky130_fd_pr__pfet_g5v0d10v5" in tokens and tokens[2] == "feed":
            tokens[2] = "HELD"
            line, found = " ".join(tokens), True
        elif node != "feed" and node in tokens[1:]:
            found = True
        lines.append(line)
    if not found:
        raise PathError(f"no net {node} in {CELL}")
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


# ---- ngspice runs -------------------------------------------------------------------

def kit_models(corner, rc):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathError("PDK_ROOT is not set")
    kit = os.path.join(root, "sky130A", "libs.tech")
    par, rescap = RESCAP[rc]
    files = [f"combined/continuous/parameters_fet_{corner}.spice", f"combined/continuous/parameters_res_{par}.spice",
             f"combined/continuous/parameters_cap_{par}.spice", "combined/continuous/models_global.spice",
             "combined/continuous/models_fet.spice", "combined/continuous/models_bjt.spice",
             "combined/continuous/models_diodes.spice", "combined/continuous/models_resistors.spice",
             "combined/continuous/models_capacitors.spice", f"combined/corners/{corner}.spice",
             f"combined/corners/{corner}/specialized_cells.spice", f"combined/rescap/{rescap}.spice",
             f"combined/rescap/{rescap}__lin.spice", DIODE]
    text = (".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            ".param process_mc_factor=1\n.param mismatch_factor=1\n")
    for name in files:
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise PathError(f"{path}: no such kit file")
        text += f".include {path}\n"
    return text


def run(folder, header, netlist, body):
    if shutil.which("ngspice") is None:
        raise PathError("ngspice is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "cell.spice"), "w") as fh:
        fh.write(netlist)
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write("* psrr_paths run\n" + header + ".include cell.spice\n" + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": folder})
    out = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as fh:
        fh.write(out)
    errors = [line for line in out.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or errors:
        raise PathError(f"{folder}: ngspice failed: {errors[0] if errors else done.returncode}")
    return printed(out, folder)


def printed(out, where):
    values = {}
    for line in out.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise PathError(f"{where}: unparsed value in '{line.strip()}'") from None
    return values


def phasors(nodes):
    """Control lines that print the real and imaginary parts of each
    node at 100 Hz and 1 kHz."""
    text = ".control\nac dec 20 10 2000\n"
    for name, vector in nodes:
        text += f"let re_{name} = real({vector})\nlet im_{name} = imag({vector})\n"
        for freq, hz in (("100", 100), ("1k", 1000)):
            text += f"meas ac re_{name}_{freq} find re_{name} at={hz}\nmeas ac im_{name}_{freq} find im_{name} at={hz}\n"
    return text + ".endc\n.end\n"


NODES = [("out", "v(out)"), ("x1", "v(xdut.x1)"), ("x3", "v(xdut.x3)")]

SOURCES = "Vr     vdd_r 0   dc {vdd}\nIref   vdd_r ibias {ibias}\nVin    in 0      dc {vcm} ac 0\nCl     out 0     1p\n"


def phasor(values, node, freq, where):
    try:
        return values[f"re_{node}_{freq}"] + 1j * values[f"im_{node}_{freq}"]
    except KeyError:
        raise PathError(f"{where}: no phasor of {node} at {freq}") from None


def db(z):
    return 20 * math.log10(abs(z)) if abs(z) > 0 else float("-inf")


def split_point(text, point, work):
    corner, vdd, rc, temp = POINTS[point]
    header = kit_models(corner, rc) + f".temp {temp}\n.param vdd={vdd} ibias=1e-08 vcm=0.9\n"
    netlist = split_copy(text)
    shares = {}
    for source in CLASSES:
        body = "".join(f"V{c}  vdd_{c} 0 dc {{vdd}} ac {1 if c == source else 0}\n" for c in CLASSES)
        body += SOURCES + "XDUT   " + " ".join(f"vdd_{c}" for c in CLASSES) + " 0 in out ibias  gmc_lpf4\n"
        folder = os.path.join(work, f"split_{point}_{source}")
        shares[source] = run(folder, header, netlist, body + phasors(NODES))
    return {f: {n: {c: phasor(shares[c], n, f, work) for c in CLASSES} for n in ("out", "x1", "x3")}
            for f in ("100", "1k")}


def hold_point(text, point, node, work):
    corner, vdd, rc, temp = POINTS[point]
    header = kit_models(corner, rc) + f".temp {temp}\n.param vdd={vdd} ibias=1e-08 vcm=0.9\n"
    base = "Vdd    vdda 0   dc {vdd} ac 1\nIref   vdda ibias {ibias}\nVin    in 0  dc {vcm} ac 0\nCl     out 0  1p\n"
    level = run(os.path.join(work, f"op_{point}_{node}"), header, text,
                base + "XDUT   vdda 0 in out ibias  gmc_lpf4\n.control\nop\n"
                f"let level = {'v(vdda) - ' if node == 'feed' else ''}v(xdut.{node})\nprint level\n.endc\n.end\n")
    if "level" not in level:
        raise PathError(f"{work}: no operating point of {node}")
    # feed tracks VDDA exactly; a stage node is held at its level
    hold = (f"Vheld  vdda held dc {level['level']} ac 0\n" if node == "feed"
            else f"Vheld  held 0   dc {level['level']} ac 0\n")
    body = base + "XDUT   vdda 0 in out ibias held  gmc_lpf4\n" + hold
    values = run(os.path.join(work, f"hold_{point}_{node}"), header, held_copy(text, node), body + phasors(NODES[:1]))
    return {f: phasor(values, "out", f, work) for f in ("100", "1k")}


# ---- Hand figure of the mirror's path -------------------------------------------

def x1_devices(text):
    """Names of the PMOS mirror's units into x1, as (cascode, mirror)
    pairs, and of stage 1's NMOS diode and PMOS follower fingers."""
    body = subcircuit(text).group(0).splitlines()
    devices = [line.split() for line in body if line[:1] in "Xx" and "_g5v0d10v5" in line]
    pmos = [d for d in devices if "sky130_fd_pr__pfet_g5v0d10v5" in d]
    nmos = [d for d in devices if "sky130_fd_pr__nfet_g5v0d10v5" in d]
    units = []
    for cas in (d for d in pmos if d[2] == "feed" and "x1" in (d[1], d[3])):
        inner = cas[3] if cas[1] == "x1" else cas[1]
        mirror = [d for d in pmos if d[2] == "feed" and inner in (d[1], d[3]) and d is not cas]
        if len(mirror) != 1:
            raise PathError(f"the unit of cascode {cas[0]} has {len(mirror)} mirror devices on {inner}")
        units.append((cas[0], mirror[0][0]))
    diode = [d[0] for d in nmos if d[1:3] == ["x1", "x1"] or (d[2] == "x1" and d[3] == "x1")]
    follower = [d[0] for d in pmos if d[2] == "IN" and "s1" in (d[1], d[3])]
    if not units or not diode or not follower:
        raise PathError(f"x1 has {len(units)} mirror units, {len(diode)} diode and {len(follower)} follower fingers")
    return units, diode, follower


def feed_parts(text):
    """The mirror devices under the PMOS mirror's diode cascodes, the
    device capacitances of feed to nets other than VDDA, as (device,
    kind, parameters), and the extracted wiring from feed to every net
    but VDDA."""
    body = subcircuit(text).group(0).splitlines()
    devices = [line.split() for line in body if line[:1] in "Xx" and "_g5v0d10v5" in line]
    pmos = [d for d in devices if "sky130_fd_pr__pfet_g5v0d10v5" in d]
    nmos = [d for d in devices if "sky130_fd_pr__nfet_g5v0d10v5" in d]
    mirrors, inner = [], set()
    for cas in (d for d in pmos if d[2] == "feed" and "feed" in (d[1], d[3])):
        node = cas[3] if cas[1] == "feed" else cas[1]
        inner.add(node)
        mirrors += [d[0] for d in pmos if d[2] == "feed" and node in (d[1], d[3]) and d is not cas]
    # each mirror device's drain, between it and its cascode
    for m in (d for d in pmos if d[2] == "feed" and "VDDA" in (d[1], d[3])):
        inner.add(m[3] if m[1] == "VDDA" else m[1])

    # the NMOS mirror's drains on feed: junction and overlap; the PMOS
    # output cascodes' gates: overlap to x1 and x3
    loads = []
    for d in nmos:
        if "feed" in (d[1], d[3]):
            side = "d" if d[1] == "feed" else "s"
            loads.append((d[0], "nfet", [f"capb{side}", f"cg{side}o"]))
    for d in pmos:
        if d[2] == "feed" and "feed" not in (d[1], d[3]):
            for side, node in (("d", d[1]), ("s", d[3])):
                if node not in inner and node != "VDDA":
                    loads.append((d[0], "pfet", [f"cg{side}o"]))
    wiring = 0.0
    for line in body:
        tokens = line.split()
        if tokens and tokens[0][:1] in "Cc" and "feed" in tokens[1:3] and "VDDA" not in tokens[1:3]:
            wiring += spice_value(tokens[3])
    if not mirrors:
        raise PathError("no diode unit on feed")
    return mirrors, loads, wiring


def spice_value(token):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", token)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}.get(m.group(2).lower() if m else None)
    if not m or scale is None:
        raise PathError(f"unparsed value '{token}'")
    return float(m.group(1)) * scale


def device(name, kind):
    return f"@m.xdut.{name.lower()}.msky130_fd_pr__{kind}_g5v0d10v5"


def hand(text, point, work):
    """x1 ripple over VDDA ripple at 1 Hz with feed held on VDDA, from
    the mirror's output conductance over the stage's conductance at the
    operating point, and from the bench."""
    corner, vdd, rc, temp = POINTS[point]
    # ngspice's default gmin of 1 pS across each drain junction of the
    # mirror's outputs would add 4 pS from VDDA to x1, 10 % to 20 % of
    # the mirror's own output conductance, so both runs take 1 fS
    header = (kit_models(corner, rc) + ".option gmin=1e-15\n"
              f".temp {temp}\n.param vdd={vdd} ibias=1e-08 vcm=0.9\n")
    units, diode, follower = x1_devices(text)
    feed_mirrors, feed_loads, feed_wiring = feed_parts(text)
    base = "Vdd    vdda 0   dc {vdd} ac 1\nIref   vdda ibias {ibias}\nVin    in 0  dc {vcm} ac 0\nCl     out 0  1p\n"
    probe = []
    for k, (cas, mirror) in enumerate(units):
        for tag, name in (("c", cas), ("m", mirror)):
            for par in ("gm", "gds", "gmbs"):
                probe.append((f"{tag}{k}_{par}", f"{device(name, 'pfet')}[{par}]"))
    for k, name in enumerate(diode):
        probe += [(f"n{k}_gm", f"{device(name, 'nfet')}[gm]"), (f"n{k}_gds", f"{device(name, 'nfet')}[gds]")]
    for k, name in enumerate(follower):
        probe += [(f"p{k}_gm", f"{device(name, 'pfet')}[gm]"), (f"p{k}_gds", f"{device(name, 'pfet')}[gds]")]
    probe += [(f"f{k}_gm", f"{device(name, 'pfet')}[gm]") for k, name in enumerate(feed_mirrors)]
    probe += [(f"l{k}_{par}", f"{device(name, kind)}[{par}]")
              for k, (name, kind, pars) in enumerate(feed_loads) for par in pars]
    ops = "".join(f"let {n} = abs({e})\nprint {n}\n" for n, e in probe)
    level = run(os.path.join(work, f"hand_op_{point}"), header, text,
                base + "XDUT   vdda 0 in out ibias  gmc_lpf4\n.control\nop\nlet level = v(vdda) - v(xdut.feed)\n"
                "print level\n" + ops + "ac lin 1 1k 1k\nlet feed_ripple = mag(v(xdut.feed) - v(vdda))\n"
                "print feed_ripple\n.endc\n.end\n")
    missing = [n for n, _ in probe if n not in level] + [n for n in ("level", "feed_ripple") if n not in level]
    if missing:
        raise PathError(f"{work}: no operating point of {', '.join(missing)}")

    g_out = 0.0
    for k in range(len(units)):
        c = {p: level[f"c{k}_{p}"] for p in ("gm", "gds", "gmbs")}
        m = {p: level[f"m{k}_{p}"] for p in ("gm", "gds", "gmbs")}
        g_out += m["gds"] * c["gds"] / (c["gm"] + c["gmbs"] + c["gds"] + m["gds"])
    g_diode = sum(level[f"n{k}_gm"] + level[f"n{k}_gds"] for k in range(len(diode)))
    g_follower = sum(level[f"p{k}_gm"] + level[f"p{k}_gds"] for k in range(len(follower)))
    g_stage = 1 / (1 / g_diode + 1 / g_follower)

    body = base + "XDUT   vdda 0 in out ibias held  gmc_lpf4\n" + f"Vheld  vdda held dc {level['level']} ac 0\n"
    body += (".control\nac lin 1 1 1\nlet x1_ripple = mag(v(xdut.x1))\nprint x1_ripple\n.endc\n.end\n")
    bench = run(os.path.join(work, f"hand_ac_{point}"), header, held_copy(text, "feed"), body)
    if "x1_ripple" not in bench:
        raise PathError(f"{work}: no x1 ripple")
    g_diode = sum(level[f"f{k}_gm"] for k in range(len(feed_mirrors)))
    c_devices = sum(level[f"l{k}_{par}"] for k, (_, _, pars) in enumerate(feed_loads) for par in pars)
    feed_hand = 2 * math.pi * 1e3 * (feed_wiring + c_devices) / g_diode
    return (g_out, g_stage, g_out / g_stage, bench["x1_ripple"], feed_wiring, c_devices, g_diode, feed_hand,
            level["feed_ripple"])


# ---- Report -----------------------------------------------------------------------------

def report(text, points, work):
    lines = ["point  freq  path      to x1 (dB)  to x3 (dB)  to OUT (dB)"]
    for point in points:
        shares = split_point(text, point, work)
        for f in ("100", "1k"):
            for c in CLASSES + ["all"]:
                pick = (lambda n: sum(shares[f][n].values())) if c == "all" else (lambda n: shares[f][n][c])
                lines.append(f"{point:<6} {f:<5} {c:<9} {db(pick('x1')):10.1f}  {db(pick('x3')):10.1f}  "
                             f"{db(pick('out')):10.1f}")
        for node in HOLDS:
            held = hold_point(text, point, node, work)
            lines.append(f"{point:<6} held {node:<5}  OUT {db(held['100']):.1f} dB at 100 Hz, "
                         f"{db(held['1k']):.1f} dB at 1 kHz")
        g_out, g_stage, ratio, bench, wiring, c_devices, g_diode, feed_hand, feed_bench = hand(text, point, work)
        lines.append(f"{point:<6} hand  mirror output {g_out:.4g} S, stage {g_stage:.4g} S, x1/VDDA {db(ratio):.2f} dB; "
                     f"bench at 1 Hz, feed held {db(bench):.2f} dB ({100 * (ratio / bench - 1):+.1f} %)")
        lines.append(f"{point:<6} hand  feed wiring {1e15 * wiring:.1f} fF, devices {1e15 * c_devices:.1f} fF, "
                     f"diode {g_diode:.4g} S, feed - VDDA at 1 kHz "
                     f"{db(feed_hand):.2f} dB; bench {db(feed_bench):.2f} dB ({100 * (feed_hand / feed_bench - 1):+.1f} %)")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="psrr_paths.py")
    parser.add_argument("netlist", help="the extracted filter (signoff extract) or its SPICE views")
    parser.add_argument("--points", default="ss,ff")
    parser.add_argument("--work", default="build/psrr_paths")
    args = parser.parse_args(argv)
    try:
        if not os.path.isfile(args.netlist):
            raise PathError(f"{args.netlist}: no such file")
        with open(args.netlist) as fh:
            text = fh.read()
        points = args.points.split(",")
        bad = [p for p in points if p not in POINTS]
        if bad:
            raise PathError(f"no point {', '.join(bad)}; the points are {', '.join(POINTS)}")
        print(report(text, points, os.path.abspath(args.work)))
    except PathError as err:
        print(f"psrr_paths.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
