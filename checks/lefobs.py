# ----------------------------------------------------------------------
# lefobs.py  Obstructions of a LEF abstract over the whole cell
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

from .layout import CheckError, Result, tally

NAME = "lefobs"

# ---- Routing layers ---------------------------------------------------------

# The access distance around a pin is twice the layer's minimum spacing.
# It holds the cut that Magic 8.3.629 made around a pin with lef write
# -hide in a probe cell (0.17, 0.28, 0.28, 0.4, 0.4 and 1.6 um, li1 to met5).
SPACING_NM = {
    "li1":  170,
    "met1": 140,
    "met2": 140,
    "met3": 300,
    "met4": 300,
    "met5": 1600,
}

ACCESS_NM = {layer: 2 * spacing for layer, spacing in SPACING_NM.items()}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)")


# ---- LEF reader -------------------------------------------------------------

class Macro:
    """One MACRO of a LEF file: its rectangle and its shapes in nm."""

    def __init__(self, name):
        self.name       = name
        self.origin     = (0, 0)
        self.size       = None
        self.pins       = []
        self.pin_shapes = {}
        self.obs        = {}

    @property
    def ports(self):
        """The PORT rectangles of every pin, by layer."""
        shapes = {}
        for layers in self.pin_shapes.values():
            for layer, boxes in layers.items():
                shapes.setdefault(layer, []).extend(boxes)
        return shapes

    @property
    def box(self):
        """The cell rectangle. Magic writes ORIGIN as the negated lower
        left corner and leaves the RECT coordinates unshifted."""
        x, y = self.origin
        width, height = self.size
        return db.Box(-x, -y, width - x, height - y)


class Reader:
    """Tokens of a LEF file with their line numbers."""

    def __init__(self, path):
        self.path  = path
        self.items = []
        self.at    = 0
        with open(path, errors="replace") as fh:
            for number, line in enumerate(fh, 1):
                for token in line.split("#", 1)[0].split():
                    self.items.append((token, number))

    def where(self):
        index = min(self.at, len(self.items) - 1)
        return f"{self.path}:{self.items[index][1]}"

    def more(self):
        return self.at < len(self.items)

    def take(self):
        if not self.more():
            raise CheckError(f"{self.path}: the file ends inside a statement or block")
        token = self.items[self.at][0]
        self.at += 1
        return token

    def statement(self):
        """The words up to the next ';', which is consumed."""
        words = []
        while True:
            token = self.take()
            if token == ";":
                return words
            words.append(token)

    def nm(self, token):
        if not NUMBER.fullmatch(token):
            raise CheckError(f"{self.where()}: expected a number in um, read '{token}'")
        return round(float(token) * 1000)


def read_geometry(reader, shapes, block):
    """LAYER and RECT statements of an OBS or PORT block, up to its END."""
    layer = None
    while True:
        where = reader.where()
        word = reader.take()
        if word == "END":
            return
        if word == "LAYER":
            words = reader.statement()
            if len(words) != 1:
                raise CheckError(f"{where}: unparsed LAYER statement in {block}")
            layer = words[0]
        elif word == "RECT":
            words = reader.statement()
            if len(words) != 4:
                raise CheckError(f"{where}: unparsed RECT in {block}")
            if layer is None:
                raise CheckError(f"{where}: RECT before any LAYER in {block}")
            x1, y1, x2, y2 = (reader.nm(w) for w in words)
            shapes.setdefault(layer, []).append(db.Box(x1, y1, x2, y2))
        else:
            raise CheckError(f"{where}: unknown statement '{word}' in {block}")


def read_pin(reader, macro):
    name = reader.take()
    macro.pins.append(name)
    shapes = macro.pin_shapes.setdefault(name, {})
    while True:
        where = reader.where()
        word = reader.take()
        if word == "END":
            if reader.take() != name:
                raise CheckError(f"{where}: PIN {name} closed by another name")
            return
        if word == "PORT":
            read_geometry(reader, shapes, f"a PORT of PIN {name}")
        else:
            reader.statement()


def read_macro(reader):
    macro = Macro(reader.take())
    while True:
        where = reader.where()
        word = reader.take()
        if word == "END":
            if reader.take() != macro.name:
                raise CheckError(f"{where}: MACRO {macro.name} closed by another name")
            return macro
        if word == "PIN":
            read_pin(reader, macro)
        elif word == "OBS":
            read_geometry(reader, macro.obs, "OBS")
        elif word == "ORIGIN":
            words = reader.statement()
            if len(words) != 2:
                raise CheckError(f"{where}: unparsed ORIGIN")
            macro.origin = tuple(reader.nm(w) for w in words)
        elif word == "SIZE":
            words = reader.statement()
            if len(words) != 3 or words[1] != "BY":
                raise CheckError(f"{where}: unparsed SIZE")
            macro.size = (reader.nm(words[0]), reader.nm(words[2]))
        else:
            reader.statement()


def read_lef(path):
    """The one MACRO of a LEF file written by Magic."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such LEF")
    reader = Reader(path)
    if not reader.more():
        raise CheckError(f"{path}: empty LEF")

    macros = []
    while reader.more():
        where = reader.where()
        word = reader.take()
        if word == "MACRO":
            macros.append(read_macro(reader))
        elif word == "END":
            if reader.take() != "LIBRARY":
                raise CheckError(f"{where}: unparsed END outside a MACRO")
        else:
            reader.statement()

    if len(macros) != 1:
        raise CheckError(f"{path}: {len(macros)} MACROs, expected one")
    macro = macros[0]
    if macro.size is None:
        raise CheckError(f"{path}: MACRO {macro.name} has no SIZE")
    if min(macro.size) <= 0:
        raise CheckError(f"{path}: MACRO {macro.name} has an empty SIZE")
    return macro


# ---- Check ------------------------------------------------------------------

def region(boxes):
    out = db.Region()
    for box in boxes:
        out.insert(box)
    return out.merged()


def um(value):
    return f"{value / 1000:.3f}"


def open_area(macro, layer):
    """The part of the cell that no OBS or PIN rectangle of the layer
    covers and that lies beyond the access distance of every pin."""
    pins = macro.ports.get(layer, [])
    access = ACCESS_NM[layer]
    covered = region(macro.obs[layer] + pins)
    reach = region(box.enlarged(access, access) for box in pins)
    return (db.Region(macro.box) - covered - reach).merged()


def check(path):
    """Every routing layer is obstructed over the whole cell rectangle,
    apart from its pins and their access."""
    cell = os.path.splitext(os.path.basename(path))[0]
    try:
        macro = read_lef(path)
    except CheckError as err:
        return Result(NAME, cell, "FAIL", f"cannot run: {err}")

    faults = []
    for layer in SPACING_NM:
        if not macro.obs.get(layer):
            faults.append(f"{layer} has no OBS")
            continue
        loose = open_area(macro, layer)
        if not loose.is_empty():
            b = loose.bbox()
            faults.append(f"{layer} leaves {loose.area() / 1e6:.4f} um2 uncovered beyond "
                          f"pin access, within ({um(b.left)}, {um(b.bottom)}; "
                          f"{um(b.right)}, {um(b.top)}) um")
    if faults:
        return Result(NAME, macro.name, "FAIL", "; ".join(faults))

    width, height = macro.size
    count = len(macro.pins)
    return Result(NAME, macro.name, "pass",
                  f"{' '.join(SPACING_NM)} cover {width / 1000:.2f} by {height / 1000:.2f} um "
                  f"but {count} pin{'' if count == 1 else 's'}")


# ---- Command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.lefobs")
    parser.add_argument("files", nargs="+", help="LEF files written by Magic")
    parser.add_argument("--count", help="file that takes 'passed failed'")
    args = parser.parse_args(argv)

    return tally([check(path) for path in args.files], NAME, args.count)


if __name__ == "__main__":
    sys.exit(main())
