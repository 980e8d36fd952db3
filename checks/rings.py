# ----------------------------------------------------------------------
# rings.py  Guard rings: closed tap loops on their nets, and their wells
# ----------------------------------------------------------------------

import klayout.db as db

from . import block
from .layout import CheckError, MOS_MODELS, Result, hull

NAME = "rings"

# The top supply rail: a deep n-well may sit on it instead of on its
# p-well's net, since it then lies above every other node.
TOP_RAIL = "VDDA"


class RingFault(Exception):
    """A ring that is drawn but wrong."""


# ---- Ring specifications ----------------------------------------------------

def specs(params):
    """Rings that a cell's parameters ask for: (type, net, nwell_net). A
    stage holds a dnw ring and an n-tap ring, every one on S."""
    if params.get("primitive") == "stage":
        return [("dnw", "S", "S"), ("ntap", "S", None)]
    ring = params.get("ring")
    if ring not in ("ptap", "ntap", "dnw"):
        raise CheckError(f"parameter ring '{ring}' is not ptap, ntap or dnw")
    if "net" not in params:
        raise CheckError("no parameter 'net'")
    nwell = params.get("nwell_net") if ring == "dnw" else None
    if ring == "dnw" and nwell is None:
        raise CheckError("no parameter 'nwell_net' for a dnw ring")
    return [(ring, params["net"], nwell)]


# ---- Loop geometry ----------------------------------------------------------

def hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def closed(polygon, what):
    """A tap or well polygon must be a closed loop: one hole."""
    if polygon.holes() != 1:
        raise RingFault(f"the {what} is not a closed loop ({polygon.holes()} holes)")
    return polygon


def one(polygons, what):
    if len(polygons) != 1:
        raise RingFault(f"{len(polygons)} {what} shapes where one loop is drawn")
    return polygons[0]


class Taps:
    """The p-tap and n-tap polygons of a cell, each claimed by one ring."""

    def __init__(self, view):
        self.pool = {"p": view.taps("p"), "n": view.taps("n")}
        self.claimed = set()

    def claim(self, kind, what, test):
        found = [q for q in self.pool[kind] if id(q) not in self.claimed and test(q)]
        polygon = one(found, what)
        self.claimed.add(id(polygon))
        return polygon

    def inside_n(self, polygon):
        return any(covers(hull(n), hull(polygon)) for n in self.pool["n"])

    def left(self):
        return [q for kind in ("p", "n") for q in self.pool[kind] if id(q) not in self.claimed]


def sides(polygon):
    """The four sides of a rectangular loop as boxes."""
    outer = polygon.bbox()
    inner = hole(polygon).bbox()
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


# ---- One tap loop -----------------------------------------------------------

def tap_loop(view, polygon, what, net):
    """Checks a tap loop: closed, contacted on every side up to metal1,
    and labelled with exactly the intended net. Returns the polygon."""
    closed(polygon, what)
    licon = view.region["licon"]
    for side, box in sides(polygon).items():
        if (licon & db.Region(box) & db.Region(polygon)).is_empty():
            raise RingFault(f"the {what} has no contact on its {side} side")
    nets = view.nets()
    bottom = db.Region(sides(polygon)["bottom"]) & db.Region(polygon)
    probe = nets.on("tap", next(bottom.each()).bbox().center())
    if probe is None:
        raise RingFault(f"the {what} is on no net")
    if not nets.has(probe, "met1"):
        raise RingFault(f"the {what} is not contacted up to metal1")
    names = nets.names(probe)
    if names != [net]:
        found = " and ".join(names) if names else "an unlabelled net"
        raise RingFault(f"the {what} is on {found}, intended {net}")
    return polygon


def holds(view, polygon, what, kind):
    """Every finger of the device kind lies in the loop's hole."""
    inside = hole(polygon)
    fingers = [f for f in view.fingers if MOS_MODELS[f.device.model] == kind]
    for finger in fingers:
        if not covers(inside, db.Region(finger.box)):
            raise RingFault(f"the {kind} finger at {finger.box} is not in the hole of the {what}")
    return fingers


def bulks(fingers, net, what):
    for finger in fingers:
        if finger.device.bulk != net:
            raise RingFault(f"a device inside the {what} has its bulk on "
                            f"{finger.device.bulk}, not {net}")


def covers(outer, inner):
    return (inner - outer).is_empty()


# ---- Ring types -------------------------------------------------------------

# Each returns a description and the fingers that the ring holds.

def ptap_ring(view, taps, net):
    polygon = taps.claim("p", "p-tap ring", lambda q: not taps.inside_n(q))
    tap_loop(view, polygon, "p-tap ring", net)
    fingers = holds(view, polygon, "p-tap ring", "nfet")
    bulks(fingers, net, "p-tap ring")
    return f"p-tap loop on {net}", fingers


def ntap_ring(view, taps, net):
    polygon = taps.claim("n", "n-tap ring", lambda q: True)
    tap_loop(view, polygon, "n-tap ring", net)
    if not covers(view.region["nwell"], hull(polygon)):
        raise RingFault("the n-well does not cover the n-tap ring and its hole")
    fingers = holds(view, polygon, "n-tap ring", "pfet")
    bulks(fingers, net, "n-tap ring")
    return f"n-tap loop on {net}", fingers


def dnw_ring(view, taps, net, nwell_net):
    ptap = taps.claim("p", "inner p-tap ring", taps.inside_n)
    ntap = taps.claim("n", "n-tap ring", lambda q: covers(hull(q), hull(ptap)))
    tap_loop(view, ptap, "inner p-tap ring", net)
    tap_loop(view, ntap, "n-tap ring", nwell_net)
    wells = [w for w in view.region["nwell"].each() if covers(db.Region(w), db.Region(ntap))]
    if not wells:
        raise RingFault("the n-tap ring is not on the n-well ring")
    well = closed(one(wells, "n-well ring"), "n-well ring")
    deeps = [d for d in view.region["dnwell"].each() if covers(db.Region(d), hull(ptap))]
    if not deeps:
        raise RingFault("the deep n-well does not cover the p-tap ring and its hole")
    deep = db.Region(one(deeps, "deep n-well"))
    if not covers(hole(ntap), hull(ptap)):
        raise RingFault("the inner p-tap ring is not inside the n-tap ring")
    if not covers(hull(well), deep) or not covers(deep, hole(well)):
        raise RingFault("the deep n-well edge does not lie under the n-well ring")
    if not (view.region["nwell"] & hull(ptap)).is_empty():
        raise RingFault("n-well inside the isolated p-well")
    if nwell_net != net and nwell_net != TOP_RAIL:
        raise RingFault(f"the deep n-well is on {nwell_net}, neither its p-well's "
                        f"net {net} nor the top rail {TOP_RAIL}")
    fingers = holds(view, ptap, "inner p-tap ring", "nfet")
    bulks(fingers, net, "inner p-tap ring")
    return f"deep n-well on {nwell_net}, p-well on {net}", fingers


DRAW = {
    "ptap": lambda view, taps, net, nwell: ptap_ring(view, taps, net),
    "ntap": lambda view, taps, net, nwell: ntap_ring(view, taps, net),
    "dnw":  dnw_ring,
}

# dnw rings claim their taps first, so that an n-tap ring takes what is left
ORDER = {"dnw": 0, "ptap": 1, "ntap": 2}


# ---- Blocks -----------------------------------------------------------------

def block_rings(view):
    """The outer loop of a block on its net, around every part's ring,
    and each part's ring on the block net of the part's own ring net,
    holding the part's fingers with their bulks on that net."""
    net = block.BLOCKS[view.params["primitive"]]
    outer, found, _ = block.arrange(view)
    what = "outer p-tap ring"
    tap_loop(view, outer, what, net)
    if not (view.region["nwell"] & db.Region(outer)).is_empty():
        raise RingFault(f"the {what} lies on n-well")
    inside = hole(outer)
    for part_ring in found:
        if not covers(inside, hull(part_ring.polygon)):
            raise RingFault(f"the {part_ring.what} is not in the hole of the {what}")
    for finger in view.fingers:
        if not covers(inside, db.Region(finger.box)):
            raise RingFault(f"the finger at {finger.box} is not in the hole of the {what}")

    done = []
    for part_ring in found:
        tap_loop(view, part_ring.polygon, part_ring.what, part_ring.net)
        if part_ring.kind == "n" and not covers(view.region["nwell"], hull(part_ring.polygon)):
            raise RingFault(f"the n-well does not cover the {part_ring.what} and its hole")
        inside = hole(part_ring.polygon)
        for finger in part_ring.fingers:
            if not covers(inside, db.Region(finger.box)):
                raise RingFault(f"the finger at {finger.box} is not in the hole of the {part_ring.what}")
        bulks(part_ring.fingers, part_ring.net, part_ring.what)
        done.append(f"{part_ring.part.name} {block.TAP_NAMES[part_ring.kind]} loop on {part_ring.net}")
    return [f"outer p-tap loop on {net}", ", ".join(done)]


# ---- Check ------------------------------------------------------------------

def check(view):
    """Every ring of the cell's parameters is a closed, contacted tap loop
    on its net, with its wells, and every finger lies in a ring's hole."""
    if view.params.get("primitive") in block.BLOCKS:
        try:
            done = block_rings(view)
        except (RingFault, block.BlockFault) as err:
            return Result(NAME, view.cell, "FAIL", str(err))
        except CheckError as err:
            return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
        return Result(NAME, view.cell, "pass",
                      f"{'; '.join(done)}; closed, contacted on four sides, "
                      f"holding {len(view.fingers)} fingers")
    try:
        rings = specs(view.params)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    done = []
    held = set()
    taps = Taps(view)
    try:
        for ring, net, nwell in sorted(rings, key=lambda r: ORDER[r[0]]):
            text, fingers = DRAW[ring](view, taps, net, nwell)
            done.append(text)
            held.update(id(f) for f in fingers)
        for q in taps.left():
            raise RingFault(f"the tap at {q.bbox()} belongs to no ring")
        for finger in view.fingers:
            if id(finger) not in held:
                raise RingFault(f"the finger at {finger.box} lies in no ring of its type")
    except RingFault as err:
        return Result(NAME, view.cell, "FAIL", str(err))
    return Result(NAME, view.cell, "pass",
                  f"{'; '.join(done)}; closed, contacted on four sides, "
                  f"holding {len(view.fingers)} fingers")
