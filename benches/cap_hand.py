# ----------------------------------------------------------------------
# cap_hand.py  Array groups against the kit model's hand value
# ----------------------------------------------------------------------
# Runs after each run of caparray_cap.sp in $SIGNOFF_DIR. For every top
# pin of both arrays, the hand value is the unit count times the kit's
# continuous MIM model on the drawn W and L (area capacitance with its
# edge term dw), plus the wiring capacitance to VSS that the extraction
# reports. Prints the worst distance of a measured group from it.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from postlib import fail, printed, read, run_dir  # noqa: E402

ARRAYS = {"caparray_filter": ["f1", "f2", "f3", "f4"], "caparray_small": ["s1", "s2"]}


def model_params(run_sp):
    """sw_cap_mim_ca and sw_cap_mim_dw of the corner's parameter file."""
    files = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", run_sp, re.M)
    if len(files) != 1:
        fail(f"found {len(files)} capacitor parameter files in run.sp")
    text = read(files[0])
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", run_sp, re.M)
    if not factor:
        fail("no corner_factor in run.sp")
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text)
        if not m:
            fail(f"unparsed {name} in {files[0]}")
        values[name] = float(m.group(1)) + float(factor.group(1)) * float(m.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"]


def subckt(cells, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", cells, re.M | re.S)
    if not m:
        fail(f"no subcircuit {name} in cells.spice")
    return m.group(1).split(), m.group(2)


def hand_values(cells, name, ca, dw):
    """Hand capacitance (pF) of each top pin of one array, in port order."""
    ports, body = subckt(cells, name)
    pins = [p for p in ports if re.fullmatch(r"T\d+", p)]
    unit_c = {p: 0.0 for p in pins}
    wiring = {p: 0.0 for p in pins}
    for line in body.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper().startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in tok:
            size = dict(t.lower().split("=") for t in tok if "=" in t)
            w, l = float(size["w"]), float(size["l"])
            if tok[1] in unit_c:
                unit_c[tok[1]] += ca * (w + dw * 1e6) * (l + dw * 1e6)
        elif tok[0].upper().startswith("C") and len(tok) >= 4:
            a, b, value = tok[1], tok[2], float(tok[3])
            for p, q in ((a, b), (b, a)):
                if p in wiring and q == "VSS":
                    wiring[p] += value
    if not pins or any(v == 0 for v in unit_c.values()):
        fail(f"{name}: a top pin without MIM units")
    return [(unit_c[p] + wiring[p]) * 1e12 for p in pins]


def main():
    folder = run_dir()
    run_sp = read(os.path.join(folder, "run.sp"))
    cells = read(os.path.join(folder, "cells.spice"))
    log = read(os.path.join(folder, "run.log"))
    ca, dw = model_params(run_sp)
    worst = 0.0
    for name, figures in ARRAYS.items():
        hands = hand_values(cells, name, ca, dw)
        if len(hands) != len(figures):
            fail(f"{name}: {len(hands)} top pins, {len(figures)} measured")
        for fig, hand in zip(figures, hands):
            worst = max(worst, 100 * abs(printed(log, f"c_{fig}") / hand - 1))
            print(f"hand_{fig} = {hand:.6g}")
    print(f"hand_err = {worst:.6g}")


if __name__ == "__main__":
    main()
