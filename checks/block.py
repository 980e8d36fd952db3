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
    "filter": "VSS",
}

# tap that holds the fingers of each ring type, and their device type
RING_TAPS    = {"ptap": "p", "ntap": "n", "dnw": "p"}
RING_DEVICES = {"ptap": "nfet", "ntap": "pfet", "dnw": "nfet"}

# dnw rings are sorted first, so that a p-tap ring takes a loop outside
# every n-tap loop and an n-tap ring the loops that are left
RING_ORDER = {"dnw": 0, "ptap": 1, "ntap": 2}

TAP_NAMES = {"p": "p-tap", "n": "n-tap"}


class BlockFault(Exception):
    """A block whose taps cannot be sorted into its parts' rings."""


# ---- Ring specifications ----------------------------------------------------

def ring_specs(params):
    """Rings that a cell's parameters ask for: (type, net, nwell_net). A
    stage holds a dnw ring and an n-tap ring, every one on S, and a
    pseudo-resistor an n-tap ring on WELL and a p-tap ring on VSS."""
    if params.get("primitive") == "stage":
        return [("dnw", "S", "S"), ("ntap", "S", None)]
    if params.get("primitive") == "pseudores":
        return [("ntap", "WELL", None), ("ptap", "VSS", None)]
    ring = params.get("ring")
    if ring not in RING_TAPS:
        raise CheckError(f"parameter ring '{ring}' is not ptap, ntap or dnw")
    if "net" not in params:
        raise CheckError("no parameter 'net'")
    nwell = params.get("nwell_net") if ring == "dnw" else None
    if ring == "dnw" and nwell is None:
        raise CheckError("no parameter 'nwell_net' for a dnw ring")
    return [(ring, params["net"], nwell)]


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
    """One ring of a part: its type, its tap loops (the loop that holds
    the fingers first, then for dnw the n-tap loop around it), its nets,
    the fingers inside it and the tap stripes in its hole."""

    def __init__(self, part, ring, loops, net, nwell_net, fingers):
        self.part      = part
        self.ring      = ring
        self.loops     = loops
        self.net       = net
        self.nwell_net = nwell_net
        self.fingers   = fingers
        self.stripes   = []

    @property
    def kind(self):
        return RING_TAPS[self.ring]

    @property
    def polygon(self):
        return self.loops[0]

    @property
    def name(self):
        if self.ring == "dnw":
            return f"dnw ring of {self.part.what}"
        return self.what

    @property
    def what(self):
        if self.ring == "dnw":
            return f"p-tap loop of the dnw ring of {self.part.what}"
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


def part_rings(part):
    """Each ring that a part asks for, with the shapes of the fingers
    that it must hold, in the order in which rings are sorted."""
    try:
        specs = ring_specs(part.params)
    except CheckError as err:
        raise CheckError(f"{part.what}: {err}") from None
    out = []
    for ring, net_pin, nwell_pin in specs:
        device = RING_DEVICES[ring]
        shapes = Counter({k: n for k, n in part.fingers.items() if MOS_MODELS[k[0]] == device})
        net = part.net(net_pin)
        nwell = part.net(nwell_pin) if nwell_pin is not None else None
        out.append((ring, net, nwell, shapes))
    held = sum((shapes for *_, shapes in out), Counter())
    if held != part.fingers:
        raise CheckError(f"{part.what}: no ring of its parameters holds its "
                         f"{' and '.join(sorted({MOS_MODELS[k[0]] for k in part.fingers - held}))} fingers")
    return out


def arrange(view):
    """The outer tap loop and each part's rings with their fingers.

    The outer loop is the one tap whose box holds every other tap and
    every finger. Each finger belongs to the smallest other tap box that
    holds it, and each ring that a part asks for takes the unclaimed tap
    of its type whose fingers have the part's shapes, one for one; a dnw
    ring takes a p-tap inside an n-tap box and the smallest unclaimed
    n-tap around it that holds no finger. A drawn loop that is open
    still holds its fingers by its box. A tap left inside the box of a
    ring's loop of its own type is a tap stripe of that ring. Returns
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
    n_boxes = [q.bbox() for k, q in inner if k == "n"]

    held = {id(q): [] for _, q in inner}
    for finger in view.fingers:
        around = [q for _, q in inner if finger.box.inside(q.bbox())]
        if not around:
            raise BlockFault(f"the {MOS_MODELS[finger.device.model]} finger at "
                             f"{um_box(view, finger.box)} lies in no part's ring")
        smallest = min(around, key=lambda q: q.bbox().area())
        held[id(smallest)].append(finger)

    # each part's rings
    wanted = [(part, *spec) for part in parts if part.fingers for spec in part_rings(part)]
    wanted.sort(key=lambda w: RING_ORDER[w[1]])
    rings = []
    claimed = set()

    def free(kind):
        return [q for k, q in inner if k == kind and id(q) not in claimed]

    for part, ring, net, nwell, shapes in wanted:
        tap = RING_TAPS[ring]
        found = [q for q in free(tap) if Counter(finger_shape(view, f) for f in held[id(q)]) == shapes
                 and (tap == "n" or any(q.bbox().inside(b) for b in n_boxes) == (ring == "dnw"))]
        if not found:
            raise BlockFault(f"no {TAP_NAMES[tap]} loop{' inside an n-tap loop' if ring == 'dnw' else ''} "
                             f"holds the {sum(shapes.values())} {RING_DEVICES[ring]} fingers of {part.what}")

        # Of alike parts, each takes the loop on its own net, or else one
        # on no net that another ring of its type asks for, so that a
        # loop on a wrong net is judged as the part's own.
        others = {w[2] for w in wanted if w[1] == ring and w[2] != net}
        found.sort(key=lambda q: (tap_names(view, q) != [net], bool(set(tap_names(view, q)) & others)))
        loops = [found[0]]
        claimed.add(id(found[0]))
        if ring == "dnw":
            around = [q for q in free("n") if found[0].bbox().inside(q.bbox()) and not held[id(q)]]
            if not around:
                raise BlockFault(f"no n-tap loop lies around the p-tap loop of the dnw ring of {part.what}")
            loops.append(min(around, key=lambda q: q.bbox().area()))
            claimed.add(id(loops[1]))
        rings.append(Ring(part, ring, loops, net, nwell, held[id(found[0])]))

    # tap stripes, then every tap claimed
    for k, q in inner:
        if id(q) in claimed:
            continue
        around = [r for r in rings if r.kind == k and q.bbox().inside(r.polygon.bbox())]
        if around:
            min(around, key=lambda r: r.polygon.bbox().area()).stripes.append(q)
            claimed.add(id(q))
    for k, q in inner:
        if id(q) not in claimed:
            raise BlockFault(f"the {TAP_NAMES[k]} at {um_box(view, q.bbox())} belongs to no part's ring")

    arrays = [p for p in parts if p.units]
    shapes = Counter(finger_shape(view, u) for u in view.units)
    wanted_units = sum((p.units for p in arrays), Counter())
    if shapes != wanted_units:
        raise BlockFault(f"{len(view.units)} MIM units in the layout where the parts hold "
                         f"{sum(wanted_units.values())} of their sizes")
    return outer_polygon, rings, arrays
