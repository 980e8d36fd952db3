# ----------------------------------------------------------------------
# abstract.py  Magic abstract view against its LEF and layout
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

from .layout import CheckError, Result, tally
from .lefobs import read_lef, um

NAME = "abstract"

# ---- Layers -----------------------------------------------------------------

# LEF names of Magic's sky130A routing layers
LEF_LAYERS = {
    "locali": "li1",
    "metal1": "met1",
    "metal2": "met2",
    "metal3": "met3",
    "metal4": "met4",
    "metal5": "met5",
}

# kit and its lambda
TECH      = "sky130A"
LAMBDA_NM = 10

INTEGER = re.compile(r"-?\d+")


# ---- Magic cell reader ------------------------------------------------------

class Label:
    """One label of a .mag file; port is its index, or None."""

    def __init__(self, text, layer, box):
        self.text  = text
        self.layer = layer
        self.box   = box
        self.port  = None


class MagCell:
    """Paint, labels and properties of one .mag file, in nm."""

    def __init__(self, path):
        self.path       = path
        self.tech       = None
        self.scale      = (1, 1)
        self.paint      = {}
        self.labels     = []
        self.properties = {}

    @property
    def ports(self):
        return [label for label in self.labels if label.port is not None]


class MagReader:
    """Lines of a .mag file, taken one at a time with their numbers."""

    def __init__(self, path):
        self.path   = path
        self.number = 0

    def where(self):
        return f"{self.path}:{self.number}"

    def integers(self, words, count, what):
        if len(words) < count or not all(INTEGER.fullmatch(w) for w in words[:count]):
            raise CheckError(f"{self.where()}: unparsed {what} line")
        return [int(w) for w in words[:count]]


def read_label(reader, words):
    """An rlabel or flabel line. A sticky label carries an 's' after its
    layer, and an flabel its font name, size, rotation and offset
    between the position and the text."""
    kind, layer, rest = words[0], words[1], words[2:]
    if rest[:1] == ["s"]:
        rest = rest[1:]
    x1, y1, x2, y2, _ = reader.integers(rest, 5, kind)
    if kind == "flabel":
        reader.integers(rest[6:], 4, kind)
        rest = rest[10:]
    else:
        rest = rest[5:]
    if not rest:
        raise CheckError(f"{reader.where()}: {kind} without text")
    return Label(" ".join(rest), layer, (x1, y1, x2, y2))


def read_mag(path):
    """A .mag file as Magic writes it, from 'magic' to '<< end >>'."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such Magic cell")
    with open(path, errors="replace") as fh:
        text = fh.read()
    if not text.strip():
        raise CheckError(f"{path}: empty Magic cell")
    lines = text.split("\n")
    if lines[0].strip() != "magic":
        raise CheckError(f"{path}:1: not a Magic cell, the first line reads '{lines[0].strip()[:40]}'")

    cell = MagCell(path)
    reader = MagReader(path)
    section = None
    ended = False
    for reader.number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        header = re.fullmatch(r"<<\s*(\S+)\s*>>", line.strip())

        if header:
            section = header.group(1)
            if section == "end":
                ended = True
                break
        elif kind == "tech" and len(words) == 2:
            cell.tech = words[1]
        elif kind == "magscale":
            numerator, denominator = reader.integers(words[1:], 2, "magscale")
            if numerator <= 0 or denominator <= 0:
                raise CheckError(f"{reader.where()}: magscale {numerator} {denominator}")
            cell.scale = (numerator, denominator)
        elif kind == "timestamp":
            reader.integers(words[1:], 1, "timestamp")
        elif kind in ("use", "transform", "box", "array"):
            counts = {"use": 0, "transform": 6, "box": 4, "array": 6}
            if len(words) < 2:
                raise CheckError(f"{reader.where()}: unparsed {kind} line")
            reader.integers(words[1:], counts[kind], kind)
        elif kind == "rect" and section not in (None, "labels", "properties"):
            cell.paint.setdefault(section, []).append(tuple(reader.integers(words[1:], 4, "rect")))
        elif kind in ("rlabel", "flabel") and section == "labels" and len(words) > 2:
            cell.labels.append(read_label(reader, words))
        elif kind == "port" and section == "labels":
            if not cell.labels:
                raise CheckError(f"{reader.where()}: port line before any label")
            cell.labels[-1].port = reader.integers(words[1:], 1, "port")[0]
        elif kind == "string" and section == "properties" and len(words) >= 2:
            cell.properties[words[1]] = " ".join(words[2:])
        else:
            raise CheckError(f"{reader.where()}: unknown line '{line.strip()[:40]}'")

    if not ended:
        raise CheckError(f"{path}: the file ends before '<< end >>'")
    if cell.tech != TECH:
        raise CheckError(f"{path}: tech {cell.tech}, expected {TECH}")
    return to_nm(cell)


def to_nm(cell):
    """The cell's coordinates in nm, from its magscale and the kit's
    lambda of 10 nm."""
    numerator, denominator = cell.scale
    if (LAMBDA_NM * numerator) % denominator:
        raise CheckError(f"{cell.path}: magscale {numerator} {denominator} gives no whole nm")
    unit = LAMBDA_NM * numerator // denominator

    def scaled(box):
        return tuple(unit * v for v in box)

    cell.paint = {layer: [scaled(b) for b in boxes] for layer, boxes in cell.paint.items()}
    for label in cell.labels:
        label.box = scaled(label.box)
    if "FIXED_BBOX" in cell.properties:
        words = cell.properties["FIXED_BBOX"].split()
        if len(words) != 4 or not all(INTEGER.fullmatch(w) for w in words):
            raise CheckError(f"{cell.path}: unparsed FIXED_BBOX '{cell.properties['FIXED_BBOX']}'")
        cell.properties["FIXED_BBOX"] = scaled(int(w) for w in words)
    return cell


# ---- Check ------------------------------------------------------------------

def as_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def text_of(box):
    x1, y1, x2, y2 = box
    return f"({um(x1)}, {um(y1)}; {um(x2)}, {um(y2)}) um"


def shapes_text(shapes):
    return ", ".join(f"{layer} {text_of(box)}" for layer, box in sorted(shapes)) or "nothing"


def covered(box, boxes):
    """Whether the boxes together cover the box."""
    rest = db.Region(db.Box(*box))
    for other in boxes:
        rest -= db.Region(db.Box(*other))
    return rest.is_empty()


def pin_shapes(cell):
    """{pin: {(LEF layer, box)}} of the port labels of a Magic cell."""
    pins = {}
    for label in cell.ports:
        layer = LEF_LAYERS.get(label.layer, label.layer)
        pins.setdefault(label.text, set()).add((layer, label.box))
    return pins


def size_faults(view, macro):
    faults = []
    if view.properties.get("LEFview") != "TRUE":
        faults.append("not a LEF view, the LEFview TRUE property is missing")
    cell_box = as_tuple(macro.box)
    fixed = view.properties.get("FIXED_BBOX")
    if fixed is None:
        faults.append("no FIXED_BBOX, so the cell has no size")
        return faults
    if fixed != cell_box:
        faults.append(f"cell rectangle {text_of(fixed)} against the LEF's {text_of(cell_box)}")

    boxes = [b for shapes in view.paint.values() for b in shapes] + [label.box for label in view.labels]
    if boxes:
        reach = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                 max(b[2] for b in boxes), max(b[3] for b in boxes))
        x1, y1, x2, y2 = fixed
        if reach[0] < x1 or reach[1] < y1 or reach[2] > x2 or reach[3] > y2:
            faults.append(f"the shapes reach {text_of(reach)}, beyond the cell rectangle")
    return faults


def lef_faults(view, macro):
    faults = []
    pins = pin_shapes(view)
    lef = {name: {(layer, as_tuple(b)) for layer, boxes in layers.items() for b in boxes}
           for name, layers in macro.pin_shapes.items()}

    for name in macro.pin_shapes:
        if name not in pins:
            faults.append(f"pin {name} is missing")
        elif pins[name] != lef[name]:
            faults.append(f"pin {name} has {shapes_text(pins[name] - lef[name])} "
                          f"where the LEF has {shapes_text(lef[name] - pins[name])}")
    for name in sorted(set(pins) - set(lef)):
        faults.append(f"pin {name} is not in the LEF")

    for label in view.ports:
        if not covered(label.box, view.paint.get(label.layer, [])):
            faults.append(f"pin {label.text} lies off {label.layer} paint at {text_of(label.box)}")
    return faults


def layout_faults(view, layout):
    faults = []
    pins = pin_shapes(view)
    ports = {}
    for label in layout.ports:
        ports.setdefault(label.text, []).append(label)

    for name in pins:
        if name not in ports:
            faults.append(f"pin {name} is not a port of the layout")
    for name, labels in ports.items():
        if name not in pins:
            faults.append(f"layout port {name} is not in the abstract")
            continue
        layers = {layer for layer, _ in pins[name]}
        for label in labels:
            layer = LEF_LAYERS.get(label.layer, label.layer)
            boxes = [box for pin_layer, box in pins[name] if pin_layer == layer]
            if layer not in layers:
                faults.append(f"pin {name} is on {' '.join(sorted(layers))} "
                              f"where the layout labels it on {layer}")
            elif not covered(label.box, boxes):
                faults.append(f"layout label {name} {text_of(label.box)} lies outside "
                              f"the abstract's pin")
    return faults


def check(abstract, lef, layout):
    """The abstract's size and pins equal the LEF's, and its pins are
    the layout's ports on the same layers and over their labels."""
    cell = os.path.splitext(os.path.basename(abstract))[0]
    try:
        view = read_mag(abstract)
        macro = read_lef(lef)
        source = read_mag(layout)
        if not source.ports:
            raise CheckError(f"{layout}: no port labels")
    except CheckError as err:
        return Result(NAME, cell, "FAIL", f"cannot run: {err}")

    faults = size_faults(view, macro) + lef_faults(view, macro) + layout_faults(view, source)
    if faults:
        return Result(NAME, cell, "FAIL", "; ".join(faults))

    width, height = macro.size
    return Result(NAME, cell, "pass",
                  f"{um(width)} by {um(height)} um, pins {' '.join(macro.pin_shapes)} "
                  f"as in the LEF and on the layout's port labels")


# ---- Command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.abstract")
    parser.add_argument("files", nargs="+", help="abstract views written by Magic's lef read")
    parser.add_argument("--lef", required=True, help="folder of the LEF of each cell")
    parser.add_argument("--layout", required=True, help="folder of the .mag layout of each cell")
    parser.add_argument("--count", help="file that takes 'passed failed'")
    args = parser.parse_args(argv)

    results = []
    for path in args.files:
        cell = os.path.splitext(os.path.basename(path))[0]
        results.append(check(path, os.path.join(args.lef, cell + ".lef"),
                             os.path.join(args.layout, cell + ".mag")))
    return tally(results, NAME, args.count)


if __name__ == "__main__":
    sys.exit(main())
