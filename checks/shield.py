# ----------------------------------------------------------------------
# shield.py  Metal5 shield over every MIM unit and top-plate wire
# ----------------------------------------------------------------------

import re

import klayout.db as db

from . import block
from .layout import CheckError, Result

NAME = "shield"

TOP_PLATE = re.compile(r"T[0-9]+")


# ---- Top-plate wires ----------------------------------------------------------

def labelled_nets(nets, wanted):
    """Nets of the top cell whose labels pass wanted, by label."""
    circuit = nets.l2n.netlist().circuit_by_name(nets.view.cell)
    if circuit is None:
        raise CheckError(f"{nets.view.cell}: the netlist of the GDS holds no circuit of the cell")
    found = {}
    for net in circuit.each_net():
        for name in nets.names(net):
            if wanted(name):
                found.setdefault(name, []).append(net)
    return found


def top_plate_nets(nets):
    """Nets of the top cell that carry a top-plate label, by label."""
    return labelled_nets(nets, TOP_PLATE.fullmatch)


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


# ---- Intent -------------------------------------------------------------------

def cell_intent(view):
    """Shield setting, net and top-plate nets of an array cell; the nets
    are those labelled T1, T2 and so on, one for each group."""
    shield = view.params.get("shield")
    net = view.params.get("net")
    if shield not in ("on", "off"):
        raise CheckError(f"parameter shield '{shield}' is not on or off")
    if shield == "on" and net is None:
        raise CheckError("no parameter 'net'")

    def plates(nets):
        found = top_plate_nets(nets)
        if not found:
            raise CheckError("no net labelled T1, T2 and so on")
        groups = view.params.get("groups")
        if groups is not None:
            if not groups.isdigit():
                raise CheckError(f"parameter groups '{groups}' is not a count")
            missing = [f"T{g}" for g in range(1, int(groups) + 1) if f"T{g}" not in found]
            if missing:
                raise CheckError(f"no net labelled {' or '.join(missing)} of {groups} groups")
        return found, sorted(found, key=group_number)
    return shield, net, plates


def block_intent(view):
    """Shield setting, net and top-plate nets of a block's arrays; the
    nets are the block nets on the arrays' pins T1, T2 and so on."""
    arrays = [p for p in view.parts if p.params.get("primitive") == "caparray"]
    if not arrays:
        return "off", None, None
    settings = set()
    names = []
    for part in arrays:
        shield = part.params.get("shield")
        if shield not in ("on", "off"):
            raise CheckError(f"{part.what}: parameter shield '{shield}' is not on or off")
        if "net" not in part.params:
            raise CheckError(f"{part.what}: no parameter 'net'")
        settings.add((shield, part.net(part.params["net"])))
        pins = sorted((p for p in part.pins if TOP_PLATE.fullmatch(p)), key=group_number)
        if not pins:
            raise CheckError(f"{part.what}: no pin T1, T2 and so on")
        names += [part.pins[p] for p in pins if part.pins[p] not in names]
    if len(settings) != 1:
        raise CheckError(f"the arrays differ in shield or net: {sorted(settings)}")
    shield, net = settings.pop()

    def plates(nets):
        found = labelled_nets(nets, lambda name: name in names)
        missing = [n for n in names if n not in found]
        if missing:
            raise CheckError(f"no net labelled {' or '.join(missing)}, the arrays' top plates")
        return found, names
    return shield, net, plates


# ---- Check ------------------------------------------------------------------

def bare_text(region, what, um):
    b = region.bbox()
    return (f"metal5 leaves {region.area() * um * um:.4f} um2 {what}, within "
            f"({b.left * um:.3f}, {b.bottom * um:.3f}; {b.right * um:.3f}, {b.top * um:.3f}) um")


def check(view):
    """The metal5 shield covers the bounding box of every capm shape and
    every top-plate wire along it, and carries the intended net and no
    other."""
    try:
        if view.params.get("primitive") in block.BLOCKS:
            shield, net, plates = block_intent(view)
            if shield == "off":
                return Result(NAME, view.cell, "n/a", "the block holds no shielded array")
        else:
            shield, net, plates = cell_intent(view)
            if shield == "off":
                return Result(NAME, view.cell, "n/a", "the array is drawn without a shield (shield off)")
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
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
    try:
        found, names = plates(nets)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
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
