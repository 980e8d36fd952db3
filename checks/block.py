# ----------------------------------------------------------------------
# block.py  Parts of a flattened block and the rings that hold them
# ----------------------------------------------------------------------

import os
from collections import Counter

import klayout.db as db

from .layout import MIM_MODELS, MOS_MODELS, CheckError, read_params

# Net of the outer p-tap ring of each block primitive, in whose hole
# every part's ring lies
BLOCKS = {
    "preamp": "VSS",
}

RING_TAPS = {"ptap": "p", "ntap": "n"}

TAP_NAMES = {"p": "p-tap", "n": "n-tap"}


class BlockFault(Exception):
    """A block whose taps cannot be sorted into its parts' rings."""


# ---- Schematic --------------------------------------------------------------

def read_subckt(path, cell):
    """Pins and instances (name, nets, model, parameters) of one subckt."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such schematic")
    with open(path) as fh:
        text = fh.read()
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    pins = None
    instances = []
    for number, line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if pins is None:
            if key == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                pins = tokens[2:]
            continue
        if key == ".ends":
            break
        if key[0] != "x":
            raise CheckError(f"{path}:{number}: unparsed line '{line.strip()}' in subckt {cell}")
        values = {}
        while len(tokens) > 2 and "=" in tokens[-1]:
            name, _, value = tokens.pop().partition("=")
            values[name.lower()] = value
        if len(tokens) < 3:
            raise CheckError(f"{path}:{number}: instance '{tokens[0]}' without nets or model")
        instances.append((tokens[0], tokens[1:-1], tokens[-1], values))
    else:
        if pins is None:
            raise CheckError(f"{path}: no subckt {cell}")
        raise CheckError(f"{path}: subckt {cell} has no .ends")
    if not pins:
        raise CheckError(f"{path}: subckt {cell} has no pins")
    return pins, instances


def size_nm(value, where):
    try:
        nm = float(value) * 1000.0
    except ValueError:
        raise CheckError(f"{where}: unparsed size '{value}'") from None
    if nm <= 0:
        raise CheckError(f"{where}: size '{value}' is not positive")
    return round(nm)


def shape(model, values, where):
    """Sorted sides in nm of a device's gate or plate."""
    if "w" not in values or "l" not in values:
        raise CheckError(f"{where}: {model} without W and L")
    return (model, tuple(sorted((size_nm(values["w"], where), size_nm(values["l"], where)))))


# ---- Parts ------------------------------------------------------------------

class Part:
    """One instance of a block: its cell, parameters, the block net on
    each of its pins, and the shapes of its MOS fingers and MIM units."""

    def __init__(self, name, cell, params, pins, fingers, units):
        self.name    = name
        self.cell    = cell
        self.params  = params
        self.pins    = pins
        self.fingers = fingers
        self.units   = units

    @property
    def what(self):
        return f"{self.name} ({self.cell})"

    def net(self, pin):
        if pin not in self.pins:
            raise CheckError(f"{self.what}: '{pin}' is not a pin of {self.cell}")
        return self.pins[pin]


def read_parts(cell, spice_dir, params_dir):
    """Every part of a block, from its schematic and each part's own
    schematic and parameter file."""
    if spice_dir is None:
        raise CheckError(f"{cell}: no schematic folder for the parts of a block")
    _, instances = read_subckt(os.path.join(spice_dir, cell + ".spice"), cell)
    if not instances:
        raise CheckError(f"{cell}: the schematic holds no parts")
    parts = []
    for name, nets, model, _ in instances:
        params = read_params(os.path.join(params_dir, model + ".dict"))
        if params["cell"] != model:
            raise CheckError(f"{model}.dict: cell '{params['cell']}', expected '{model}'")
        path = os.path.join(spice_dir, model + ".spice")
        pins, devices = read_subckt(path, model)
        if len(pins) != len(nets):
            raise CheckError(f"{cell}: instance {name} has {len(nets)} nets for the "
                             f"{len(pins)} pins of {model}")
        fingers = Counter()
        units = Counter()
        for device, _, device_model, values in devices:
            where = f"{path}: {device}"
            if device_model in MOS_MODELS:
                fingers[shape(device_model, values, where)] += 1
            elif device_model in MIM_MODELS:
                units[shape(device_model, values, where)] += 1
            else:
                raise CheckError(f"{where}: model {device_model} is not a device of the kit's "
                                 f"layout checks, so the part cannot be judged")
        parts.append(Part(name, model, params, dict(zip(pins, nets)), fingers, units))
    return parts


# ---- Rings of the parts -----------------------------------------------------

class Ring:
    """A part's tap loop and the fingers that lie inside it."""

    def __init__(self, part, kind, polygon, net, fingers):
        self.part    = part
        self.kind    = kind
        self.polygon = polygon
        self.net     = net
        self.fingers = fingers

    @property
    def what(self):
        return f"{TAP_NAMES[self.kind]} ring of {self.part.what}"


def finger_shape(view, finger):
    sides = sorted((round(finger.box.width() * view.dbu_nm), round(finger.box.height() * view.dbu_nm)))
    return (finger.device.model, tuple(sides))


def um_box(view, box):
    um = view.dbu_nm / 1000.0
    return f"({box.left * um:.3f}, {box.bottom * um:.3f}; {box.right * um:.3f}, {box.top * um:.3f}) um"


def tap_names(view, polygon):
    """Labels of the net of a tap polygon."""
    nets = view.nets()
    for piece in db.Region(polygon).decompose_convex().each():
        return nets.names(nets.on("tap", piece.bbox().center()))
    return []


def arrange(view):
    """The outer tap loop and each part's ring with its fingers.

    The outer loop is the one tap whose box holds every other tap and
    every finger. Each finger belongs to the smallest other tap box that
    holds it, and each part that asks for a ring takes the unclaimed tap
    of its type whose fingers have the part's shapes, one for one; a
    drawn loop that is open still holds its fingers by its box. Returns
    (outer polygon, rings, parts with MIM units)."""
    parts = view.parts
    if parts is None:
        raise CheckError(f"{view.cell}: the parts of the block were not read")
    taps = [(k, q) for k in ("p", "n") for q in view.taps(k)]
    if not taps:
        raise BlockFault("no tap in the layout")

    everything = [q.bbox() for _, q in taps] + [f.box for f in view.fingers]
    outer = [(k, q) for k, q in taps if all(b.inside(q.bbox()) for b in everything)]
    if len(outer) != 1 or outer[0][0] != "p":
        raise BlockFault("no p-tap loop encloses every other tap and finger")
    outer_polygon = outer[0][1]
    inner = [(k, q) for k, q in taps if q is not outer_polygon]

    held = {id(q): [] for _, q in inner}
    for finger in view.fingers:
        around = [q for _, q in inner if finger.box.inside(q.bbox())]
        if not around:
            raise BlockFault(f"the {MOS_MODELS[finger.device.model]} finger at "
                             f"{um_box(view, finger.box)} lies in no part's ring")
        smallest = min(around, key=lambda q: q.bbox().area())
        held[id(smallest)].append(finger)

    rings = []
    claimed = set()
    for part in parts:
        if not part.fingers:
            continue
        ring = part.params.get("ring")
        if ring not in RING_TAPS:
            raise CheckError(f"{part.what}: ring '{ring}' of a part is not ptap or ntap")
        if "net" not in part.params:
            raise CheckError(f"{part.what}: no parameter 'net'")
        tap = RING_TAPS[ring]
        net = part.net(part.params["net"])
        found = [q for k, q in inner if k == tap and id(q) not in claimed
                 and Counter(finger_shape(view, f) for f in held[id(q)]) == part.fingers]
        if not found:
            raise BlockFault(f"no {TAP_NAMES[tap]} loop holds the {sum(part.fingers.values())} "
                             f"fingers of {part.what}")
        # of two alike parts, the one whose loop is on the part's net
        found.sort(key=lambda q: tap_names(view, q) != [net])
        claimed.add(id(found[0]))
        rings.append(Ring(part, tap, found[0], net, held[id(found[0])]))

    for k, q in inner:
        if id(q) not in claimed:
            raise BlockFault(f"the {TAP_NAMES[k]} at {um_box(view, q.bbox())} belongs to no part's ring")

    arrays = [p for p in parts if p.units]
    shapes = Counter(finger_shape(view, u) for u in view.units)
    wanted = sum((p.units for p in arrays), Counter())
    if shapes != wanted:
        raise BlockFault(f"{len(view.units)} MIM units in the layout where the parts hold "
                         f"{sum(wanted.values())} of their sizes")
    return outer_polygon, rings, arrays

