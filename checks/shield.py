# ----------------------------------------------------------------------
# shield.py  Metal5 shield over every MIM unit and top-plate wire
# ----------------------------------------------------------------------

import re

import klayout.db as db

from .layout import CheckError, Result

NAME = "shield"

TOP_PLATE = re.compile(r"T[0-9]+")


# ---- Top-plate wires ----------------------------------------------------------

def top_plate_nets(nets):
    """Nets of the top cell that carry a top-plate label, by label."""
    circuit = nets.l2n.netlist().circuit_by_name(nets.view.cell)
    if circuit is None:
        raise CheckError(f"{nets.view.cell}: the netlist of the GDS holds no circuit of the cell")
    found = {}
    for net in circuit.each_net():
        for name in nets.names(net):
            if TOP_PLATE.fullmatch(name):
                found.setdefault(name, []).append(net)
    return found


def wires_along(view, nets, found, box):
    """Metal3 and metal4 of the top-plate nets within the y-span of box."""
    cell = view.top.bbox()
    span = db.Region(db.Box(cell.left, box.bottom, cell.right, box.top))
    wires = db.Region()
    for name in found:
        for net in found[name]:
            for layer in ("met3", "met4"):
                wires += nets.l2n.shapes_of_net(net, nets.layer[layer], True)
    return (wires & span).merged()


def group_number(name):
    return int(name[1:])


# ---- Check ------------------------------------------------------------------

def bare_text(region, what, um):
    b = region.bbox()
    return (f"metal5 leaves {region.area() * um * um:.4f} um2 {what}, within "
            f"({b.left * um:.3f}, {b.bottom * um:.3f}; {b.right * um:.3f}, {b.top * um:.3f}) um")


def check(view):
    """The metal5 shield covers the bounding box of every capm shape and
    every top-plate wire along it, and carries the intended net and no
    other."""
    shield = view.params.get("shield")
    if shield == "off":
        return Result(NAME, view.cell, "n/a", "the array is drawn without a shield (shield off)")
    if shield != "on":
        return Result(NAME, view.cell, "FAIL", f"cannot run: parameter shield '{shield}' is not on or off")
    net = view.params.get("net")
    if net is None:
        return Result(NAME, view.cell, "FAIL", "cannot run: no parameter 'net'")
    capm = view.region["capm"]
    if capm.is_empty():
        return Result(NAME, view.cell, "FAIL", "cannot run: the layout holds no capm")
    box = capm.bbox()
    uncovered = db.Region(box) - view.region["met5"]
    um = view.dbu_nm / 1000.0
    if not uncovered.is_empty():
        return Result(NAME, view.cell, "FAIL", bare_text(uncovered, "of the capm box uncovered", um))

    # top-plate wires along the array
    nets = view.nets()
    found = top_plate_nets(nets)
    if not found:
        return Result(NAME, view.cell, "FAIL", "cannot run: no net labelled T1, T2 and so on")
    groups = view.params.get("groups")
    if groups is not None:
        if not groups.isdigit():
            return Result(NAME, view.cell, "FAIL", f"cannot run: parameter groups '{groups}' is not a count")
        missing = [f"T{g}" for g in range(1, int(groups) + 1) if f"T{g}" not in found]
        if missing:
            return Result(NAME, view.cell, "FAIL",
                          f"cannot run: no net labelled {' or '.join(missing)} of {groups} groups")
    names = sorted(found, key=group_number)
    bare = wires_along(view, nets, found, box) - view.region["met5"]
    if not bare.is_empty():
        return Result(NAME, view.cell, "FAIL",
                      bare_text(bare, "of the top-plate wires uncovered along the array", um))

    shield_net = nets.on("met5", box.center())
    labels = nets.names(shield_net)
    if labels != [net]:
        found_net = " and ".join(labels) if labels else "an unlabelled net"
        return Result(NAME, view.cell, "FAIL", f"the shield is on {found_net}, intended {net}")
    return Result(NAME, view.cell, "pass",
                  f"metal5 on {net} covers the capm box of {box.width() * um:.2f} by "
                  f"{box.height() * um:.2f} um and the top-plate wires of "
                  f"{', '.join(names)} along it")
