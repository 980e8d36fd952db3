# ----------------------------------------------------------------------
# centroid.py  Finger centroids of common-centroid devices
# ----------------------------------------------------------------------

import math

from . import block
from .layout import APPLY, GRID_NM, CheckError, Result

NAME = "centroid"


# ---- Offsets ----------------------------------------------------------------

def offsets(fingers, centre=None):
    """Common point and each device's centroid offset from it (nm).

    fingers is a list of (device, x_nm, y_nm). The common point is the
    centroid of every finger, so a device of more fingers weighs more,
    or else centre, from which one device alone can be measured.
    """
    if not fingers:
        raise CheckError("no active fingers")
    groups = {}
    for device, x, y in fingers:
        groups.setdefault(device, []).append((x, y))
    if centre is None and len(groups) < 2:
        raise CheckError(f"{len(groups)} device; a common centroid needs two or more")
    if centre is None:
        cx = sum(x for _, x, _ in fingers) / len(fingers)
        cy = sum(y for _, _, y in fingers) / len(fingers)
    else:
        cx, cy = centre
    out = {}
    for device, points in groups.items():
        dx = sum(x for x, _ in points) / len(points) - cx
        dy = sum(y for _, y in points) / len(points) - cy
        out[device] = math.hypot(dx, dy)
    return (cx, cy), out


def unit_centre(units):
    """Centre of every MIM unit, dummies included, or None for no unit."""
    if not units:
        return None
    return (sum(u.x_nm for u in units) / len(units), sum(u.y_nm for u in units) / len(units))


def worst(found):
    """Device of the largest offset; ties go to the first name in order."""
    return max(sorted(found), key=lambda device: found[device])


# ---- Grouping ---------------------------------------------------------------

def by_device(active, bulk_nets):
    """Each finger's own device: model, gate and diffusion nets."""
    return {id(f): f.device.label for f in active}


def by_branch(active, bulk_nets):
    """Fingers joined in series through any diffusion net but a bulk
    net, so that a cascoded branch (M and C of every unit) is one group,
    named by its labelled nets."""
    parent = {id(f): id(f) for f in active}

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    owner = {}
    for f in active:
        for net in set(f.device.terms) - bulk_nets:
            if net in owner:
                parent[root(id(f))] = root(owner[net])
            else:
                owner[net] = id(f)
    names = {}
    for f in active:
        names.setdefault(root(id(f)), set()).update(
            n for n in f.device.terms if not n.endswith("#") and n not in bulk_nets)
    return {id(f): "/".join(sorted(names[root(id(f))])) or "unlabelled" for f in active}


def by_plates(active, bulk_nets):
    """MIM units by the nets of both plates. A group is named by its top
    plate where no other group shares it, else by both plates, so that
    groups whose top plates a block joins (input and feedback capacitors
    on one node) are still judged apart."""
    bottoms = {}
    for u in active:
        bottoms.setdefault(u.device.terms[0], set()).add(u.device.terms[1])
    return {id(u): u.device.terms[0] if len(bottoms[u.device.terms[0]]) == 1
            else "/".join(u.device.terms) for u in active}


# grouping of each primitive, and whether it groups MOS fingers or MIM units
GROUPING = {"pair": (by_device, "fingers"), "mirror": (by_branch, "fingers"),
            "caparray": (by_plates, "units")}


# ---- Blocks -----------------------------------------------------------------

def block_offsets(view):
    """Worst offset of each part of a block, by part name: the fingers
    of a part's rings grouped as the part's primitive groups them, and
    the MIM units of the block's one array. A part whose devices are one
    in the block (two halves in parallel) and a part that is no centroid
    device (a stage) are named in the notes."""
    try:
        _, rings, arrays = block.arrange(view)
    except block.BlockFault as err:
        raise CheckError(f"the parts cannot be found: {err}") from None
    by_part = {}
    for ring in rings:
        by_part.setdefault(ring.part.name, []).extend(ring.fingers)
    found = {}
    notes = []
    plain = []
    for part in view.parts:
        if part.name not in by_part:
            continue
        name = part.name
        fingers = by_part[name]
        primitive = part.params.get("primitive")
        if primitive in APPLY and NAME not in APPLY[primitive]:
            plain.append(name)
            continue
        if GROUPING.get(primitive, (None, None))[1] != "fingers":
            raise CheckError(f"{part.what}: no grouping of fingers for primitive '{primitive}'")
        active = [f for f in fingers if not f.device.dummy]
        group = GROUPING[primitive][0](active, {f.device.bulk for f in fingers})
        if active and len(set(group.values())) == 1:
            notes.append(f"{name} one device")
            continue
        _, offset = offsets([(group[id(f)], f.x_nm, f.y_nm) for f in active])
        device = worst(offset)
        found[name] = (offset[device], device)
    if len(arrays) > 1:
        raise CheckError(f"{len(arrays)} capacitor arrays, whose units are not told apart")
    for part in arrays:
        active = [u for u in view.units if not u.device.dummy]
        group = by_plates(active, set())
        _, offset = offsets([(group[id(u)], u.x_nm, u.y_nm) for u in active], unit_centre(view.units))
        device = worst(offset)
        found[part.name] = (offset[device], device)
    if plain:
        notes.append(f"{', '.join(plain)} {'stage' if len(plain) == 1 else 'stages'}, not judged")
    if not found:
        raise CheckError("no part of two or more devices")
    return found, notes


def worst_part(found):
    """Part of the largest offset; ties go to the first name in order."""
    return max(sorted(found), key=lambda name: found[name][0])


def block_check(view):
    try:
        found, notes = block_offsets(view)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    part = worst_part(found)
    value, device = found[part]
    status = "pass" if value < GRID_NM else "FAIL"
    each = ", ".join(f"{name} {found[name][0]:.2f}" for name in found)
    text = (f"worst offset {value:.2f} nm ({part} {device}) of {len(found)} parts, "
            f"limit below {GRID_NM:g} nm; {each} nm" + "".join(f"; {note}" for note in notes))
    return Result(NAME, view.cell, status, text, value)


# ---- Check ------------------------------------------------------------------

def check(view):
    """Every active device's (or branch's) centroid lies less than one
    grid step from the common point. An offset of a whole step is a
    drawing error on the 5 nm grid, so it fails. An array's common point
    is the centre of all its units, dummies included, so that one group
    is judged too."""
    primitive = view.params["primitive"]
    if primitive in block.BLOCKS:
        return block_check(view)
    if primitive not in GROUPING:
        return Result(NAME, view.cell, "FAIL", f"cannot run: no grouping for primitive '{primitive}'")
    grouping, source = GROUPING[primitive]
    items = getattr(view, source)
    active = [f for f in items if not f.device.dummy]
    bulk_nets = {f.device.bulk for f in items}
    group = grouping(active, bulk_nets)
    fingers = [(group[id(f)], f.x_nm, f.y_nm) for f in active]
    centre = unit_centre(items) if source == "units" else None
    try:
        (cx, cy), found = offsets(fingers, centre)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    name = worst(found)
    value = found[name]
    status = "pass" if value < GRID_NM else "FAIL"
    text = (f"worst offset {value:.2f} nm ({name}) of {len(found)} group{'' if len(found) == 1 else 's'}, "
            f"limit below {GRID_NM:g} nm; common point ({cx:.1f}, {cy:.1f}) nm")
    return Result(NAME, view.cell, status, text, value)
