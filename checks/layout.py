# ----------------------------------------------------------------------
# layout.py  Cell view for the layout checks: GDS, extraction, params
# ----------------------------------------------------------------------

import os
import re

import klayout.db as db


class CheckError(Exception):
    """An input that a check cannot read; the check then fails."""


# ---- Kit layers as Magic writes them (GDS layer, datatype) -------------------

LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

MOS_MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}

MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}

# Checks that apply to each primitive; the others print as n/a.
APPLY = {
    "pair":      {"centroid", "dummies", "rings"},
    "mirror":    {"centroid", "dummies", "rings"},
    "caparray":  {"centroid", "dummies", "shield"},
    "stage":     {"dummies", "rings"},
    "pseudores": {"dummies", "rings"},
    "guardring": {"rings"},
    "preamp":    {"centroid", "dummies", "rings", "shield"},
    "filter":    {"centroid", "dummies", "rings", "shield"},
}

# Length unit of Magic's extraction, by the lscale of its scale line.
# The sky130A style on a 5 nm internal grid writes 500000.
EXT_UNIT_NM = {"500000": 5.0}

GRID_NM = 5.0


# ---- Parameter dict ---------------------------------------------------------

def read_params(path):
    """Keys and values of a parameter file; braced values become lists."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such parameter file")
    params = {}
    with open(path) as fh:
        for number, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            m = re.fullmatch(r"([A-Za-z_]\w*)\s+(\{[^{}]*\}|[^\s{}]+)", text)
            if not m:
                raise CheckError(f"{path}:{number}: unparsed line '{text}'")
            key, value = m.groups()
            if key in params:
                raise CheckError(f"{path}:{number}: key '{key}' given twice")
            params[key] = value[1:-1].split() if value.startswith("{") else value
    if not params:
        raise CheckError(f"{path}: empty parameter file")
    for key in ("primitive", "cell"):
        if key not in params:
            raise CheckError(f"{path}: no key '{key}'")
    return params


# ---- Magic extraction -------------------------------------------------------

class Device:
    """One extracted device: model, location (nm) and canonical nets. A
    MIM unit has no gate or bulk, and terms holds its top plate first."""

    def __init__(self, model, x_nm, y_nm, bulk, gate, terms):
        self.model = model
        self.x_nm  = x_nm
        self.y_nm  = y_nm
        self.bulk  = bulk
        self.gate  = gate
        self.terms = terms

    @property
    def mim(self):
        return self.model in MIM_MODELS

    @property
    def dummy(self):
        """A MIM unit with both plates on one net, or a MOS finger with
        its gate on its bulk or with its gate and diffusions on one net."""
        if self.mim:
            return self.terms[0] == self.terms[1]
        return self.gate == self.bulk or set(self.terms) == {self.gate}

    @property
    def key(self):
        """Identity of the device that a finger belongs to."""
        return (self.model, self.gate, tuple(sorted(set(self.terms))))

    @property
    def label(self):
        return f"{self.gate}:{'/'.join(sorted(set(self.terms)))}"


def _tokens(line):
    return re.findall(r'"[^"]*"|\S+', line)


def _name(token, where):
    if not (len(token) >= 2 and token[0] == '"' and token[-1] == '"'):
        raise CheckError(f"{where}: expected a quoted node name, read '{token}'")
    return token[1:-1]


def _number(token, where):
    try:
        return int(token)
    except ValueError:
        raise CheckError(f"{where}: expected a number, read '{token}'") from None


def read_ext(path):
    """Devices of a flat .ext file, with nets joined through equiv lines."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such extraction")
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise CheckError(f"{path}: empty extraction")

    unit = None
    raw = []
    alias = {}

    def root(name):
        while alias.get(name, name) != name:
            name = alias[name]
        return name

    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        tok = _tokens(line)
        if not tok:
            continue
        key = tok[0]
        if key == "scale":
            if len(tok) != 4 or tok[3] not in EXT_UNIT_NM:
                raise CheckError(f"{where}: unknown length scale in '{line}'")
            unit = EXT_UNIT_NM[tok[3]]
        elif key == "use":
            raise CheckError(f"{where}: the cell holds subcells; the checks read flat cells only")
        elif key == "equiv":
            if len(tok) != 3:
                raise CheckError(f"{where}: unparsed equiv line")
            a, b = root(_name(tok[1], where)), root(_name(tok[2], where))
            if a != b:
                alias[max(a, b)] = min(a, b)
        elif key == "device":
            raw.append((where, tok))
        elif key in ("tech", "version", "style", "timestamp", "resistclasses",
                     "parameters", "port", "node", "substrate", "cap", "subcap",
                     "merge", "killnode", "attr", "fet", "resist", "distance"):
            continue
        else:
            raise CheckError(f"{where}: unknown line '{key}'")
    if unit is None:
        raise CheckError(f"{path}: no scale line")

    devices = []
    for where, tok in raw:
        if len(tok) < 8:
            raise CheckError(f"{where}: short device line")
        kind, model = tok[1], tok[2]
        x1, y1, x2, y2 = (_number(t, where) for t in tok[3:7])
        rest = tok[7:]
        while rest and "=" in rest[0] and not rest[0].startswith('"'):
            rest = rest[1:]
        if model in MOS_MODELS and kind != "msubckt":
            raise CheckError(f"{where}: {model} extracted as '{kind}', not msubckt")
        if model in MIM_MODELS and kind != "csubckt":
            raise CheckError(f"{where}: {model} extracted as '{kind}', not csubckt")
        if model in MIM_MODELS:
            # substrate, then top and bottom plate as: name, length, attributes
            if len(rest) != 7:
                raise CheckError(f"{where}: unparsed terminals of {model}")
            plates = []
            for k in (1, 4):
                plates.append(root(_name(rest[k], where)))
                _number(rest[k + 1], where)
            devices.append(Device(model, (x1 + x2) / 2 * unit, (y1 + y2) / 2 * unit,
                                  None, None, plates))
            continue
        if model not in MOS_MODELS:
            continue
        # substrate, then gate and each terminal as: name, length, attributes
        if len(rest) < 1 + 3 * 3 or (len(rest) - 1) % 3:
            raise CheckError(f"{where}: unparsed terminals of {model}")
        bulk = root(_name(rest[0], where))
        nodes = []
        for k in range(1, len(rest), 3):
            nodes.append(root(_name(rest[k], where)))
            _number(rest[k + 1], where)
        devices.append(Device(model, (x1 + x2) / 2 * unit, (y1 + y2) / 2 * unit,
                              bulk, nodes[0], nodes[1:]))
    return devices


# ---- GDS --------------------------------------------------------------------

def read_gds(path, cell):
    """The layout and its top cell, which must be the named cell."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: empty GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CheckError(f"{path}: unreadable GDS ({str(err).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise CheckError(f"{path}: top cells {[t.name for t in tops]}, expected '{cell}'")
    return layout, tops[0]


# ---- Polygons ---------------------------------------------------------------

def hull(polygon):
    """A polygon with its holes filled, as a region."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


# ---- Cell view --------------------------------------------------------------

class Finger:
    """A gate rectangle of the GDS with the extracted device on it."""

    def __init__(self, device, box, dbu_nm):
        self.device = device
        self.box    = box
        self.x_nm   = (box.left + box.right) / 2 * dbu_nm
        self.y_nm   = (box.bottom + box.top) / 2 * dbu_nm


class CellView:
    """A cell's parameters, GDS regions, fingers and nets, and the parts
    of a block once they are read."""

    def __init__(self, cell, folder, params_path):
        self.cell    = cell
        self.params  = read_params(params_path)
        if self.params["cell"] != cell:
            raise CheckError(f"{params_path}: cell '{self.params['cell']}', expected '{cell}'")
        self.devices = read_ext(os.path.join(folder, cell + ".ext"))
        self.layout, self.top = read_gds(os.path.join(folder, cell + ".gds"), cell)
        self.dbu_nm = self.layout.dbu * 1000.0
        self.region = {name: self._region(*ld) for name, ld in LAYERS.items()}
        self.gates  = (self.region["diff"] & self.region["poly"]).merged()
        self.fingers = self._match([d for d in self.devices if not d.mim], self.gates, "gate")
        self.units   = self._match([d for d in self.devices if d.mim], self.region["capm"], "MIM unit")
        self.parts   = None
        self._nets = None

    def _region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def point(self, x_nm, y_nm):
        return db.Point(round(x_nm / self.dbu_nm), round(y_nm / self.dbu_nm))

    def _match(self, devices, region, what):
        """Pairs every rectangle of the region with exactly one device."""
        polygons = list(region.each())
        owner = {}
        for device in devices:
            spot = db.Region(db.Box(self.point(device.x_nm, device.y_nm),
                                    self.point(device.x_nm, device.y_nm)).enlarged(1, 1))
            hits = [i for i, p in enumerate(polygons) if not (db.Region(p) & spot).is_empty()]
            if len(hits) != 1:
                raise CheckError(f"{self.cell}: device {device.model} at "
                                 f"({device.x_nm:.1f}, {device.y_nm:.1f}) nm lies on "
                                 f"{len(hits)} {what}s of the GDS")
            if hits[0] in owner:
                raise CheckError(f"{self.cell}: two devices on the {what} at {polygons[hits[0]].bbox()}")
            owner[hits[0]] = device
        out = []
        for i, polygon in enumerate(polygons):
            if i not in owner:
                raise CheckError(f"{self.cell}: the {what} at {polygon.bbox()} has no extracted device")
            if not polygon.is_box():
                raise CheckError(f"{self.cell}: the {what} at {polygon.bbox()} is not a rectangle")
            out.append(Finger(owner[i], polygon.bbox(), self.dbu_nm))
        return out

    def taps(self, kind):
        """Polygons of p-tap ("p") or n-tap ("n"): tap under its implant."""
        implant = {"p": "psdm", "n": "nsdm"}[kind]
        return list((self.region["tap"] & self.region[implant]).each())

    # ---- Nets from the GDS, named by its labels

    def nets(self):
        if self._nets is None:
            self._nets = Nets(self)
        return self._nets


class Nets:
    """Connectivity of tap, diffusion, poly and metal1 to metal3."""

    STACK = [("tap", "licon"), ("sd", "licon"), ("poly", "licon"),
             ("li", "licon"), ("li", "mcon"), ("met1", "mcon"), ("met1", "via"),
             ("met2", "via"), ("met2", "via2"), ("met3", "via2"),
             ("met3", "via3_m3"), ("met4", "via3_m3"), ("capm", "via3_cap"),
             ("met4", "via3_cap"), ("met4", "via4"), ("met5", "via4")]

    def __init__(self, view):
        layout, top = view.layout, view.top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layer = {}
        for name in ("tap", "diff", "poly", "licon", "li", "mcon", "met1", "via",
                     "met2", "via2", "met3", "via3", "capm", "met4", "via4", "met5"):
            layer[name] = self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
        # a via3 over capm is a MIM top-plate contact, elsewhere it joins
        # metal3 to metal4
        derived = {"sd": layer["diff"] - layer["poly"],
                   "via3_cap": layer["via3"] & layer["capm"],
                   "via3_m3": layer["via3"] - layer["capm"]}
        for name, region in derived.items():
            layer[name] = region
            self.l2n.register(region, name)
        texts = {}
        for name, ld in LABELS.items():
            texts[name] = self.l2n.make_text_layer(layout.layer(*ld), name + "_text")
        for a, b in self.STACK:
            self.l2n.connect(layer[a])
            self.l2n.connect(layer[b])
            self.l2n.connect(layer[a], layer[b])
        for name, text in texts.items():
            self.l2n.connect(layer[name], text)
        self.l2n.extract_netlist()
        self.layer = layer
        self.view = view

        # label strings of each net, found by probing under each label
        self.labels = {}
        for name, ld in LABELS.items():
            index = layout.find_layer(*ld)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                net = self.l2n.probe_net(layer[name], shape.text.trans.disp)
                if net is None:
                    raise CheckError(f"{view.cell}: label '{shape.text.string}' "
                                     f"lies on no {name} shape")
                self.labels.setdefault(net.cluster_id, set()).add(shape.text.string)

    def on(self, layer_name, point):
        """Net at a point of a layer, or None."""
        return self.l2n.probe_net(self.layer[layer_name], point)

    def names(self, net):
        return sorted(self.labels.get(net.cluster_id, set())) if net is not None else []

    def has(self, net, layer_name):
        shapes = self.l2n.shapes_of_net(net, self.layer[layer_name], True)
        return not shapes.is_empty()


# ---- Results ----------------------------------------------------------------

class Result:
    """Outcome of one check on one cell: pass, fail or n/a, and its text."""

    def __init__(self, check, cell, status, text, figure=None):
        self.check  = check
        self.cell   = cell
        self.status = status
        self.text   = text
        self.figure = figure

    def line(self):
        return f"{self.check:<9} {self.cell:<20} {self.status:<5} {self.text}"


def tally(results, label, count_path=None):
    """Prints each result's line and the count, writes 'passed failed'
    to the count file, and returns the exit status: 1 when any failed."""
    passed = failed = 0
    for result in results:
        print(result.line())
        if result.status == "FAIL":
            failed += 1
        elif result.status == "pass":
            passed += 1
    print(f"{label}: {passed} passed, {failed} failed")
    if count_path:
        with open(count_path, "w") as fh:
            fh.write(f"{passed} {failed}\n")
    return 1 if failed else 0
