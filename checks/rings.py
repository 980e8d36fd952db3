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
    """The p-tap and n-tap polygons of a cell, each claimed by one ring
    as its loop or as a tap stripe in its hole."""

    def __init__(self, view):
        self.pool = {"p": view.taps("p"), "n": view.taps("n")}
        self.claimed = set()

    def claim(self, kind, what, test):
        """The one loop among the unclaimed taps that pass test; a tap
        inside the box of another is a stripe and not a loop."""
        found = [q for q in self.pool[kind] if id(q) not in self.claimed and test(q)]
        loops = [q for q in found if not any(o is not q and q.bbox().inside(o.bbox()) for o in found)]
        polygon = one(loops, what)
        self.claimed.add(id(polygon))
        return polygon

    def stripes(self, kind, polygon):
        """Every unclaimed tap of the kind wholly in the loop's hole."""
        inside = hole(polygon)
        found = [q for q in self.pool[kind] if id(q) not in self.claimed and covers(inside, db.Region(q))]
        self.claimed.update(id(q) for q in found)
        return found

    def inside_n(self, polygon):
        return any(covers(hull(n), hull(polygon)) for n in self.pool["n"])

    def left(self):
        return [(kind, q) for kind in ("p", "n") for q in self.pool[kind] if id(q) not in self.claimed]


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

def inner_point(polygon):
    """A point inside a polygon: the centre of its first convex part."""
    for piece in db.Region(polygon).decompose_convex().each():
        return piece.bbox().center()
    raise CheckError(f"an empty polygon at {polygon.bbox()}")


def net_text(names):
    return " and ".join(names) if names else "an unlabelled net"


def tap_loop(view, polygon, what, net):
    """Checks a tap loop: closed, contacted on every side up to metal1,
    and labelled with exactly the intended net. Returns its net."""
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
        raise RingFault(f"the {what} is on {net_text(names)}, intended {net}")
    return probe


def tap_stripes(view, stripes, what, loop_net, net):
    """Each tap stripe in a ring's hole is contacted and on the net of
    the ring's loop. Returns their number."""
    nets = view.nets()
    licon = view.region["licon"]
    for polygon in stripes:
        name = f"tap stripe at {block.um_box(view, polygon.bbox())} in the {what}"
        if (licon & db.Region(polygon)).is_empty():
            raise RingFault(f"the {name} has no contact")
        probe = nets.on("tap", inner_point(polygon))
        if probe is None or probe.cluster_id != loop_net.cluster_id:
            names = nets.names(probe)
            if names == [net]:
                raise RingFault(f"the {name} is labelled {net} but not joined to the ring")
            raise RingFault(f"the {name} is on {net_text(names)}, intended {net}")
    return len(stripes)


def with_stripes(text, count):
    if not count:
        return text
    return f"{text} with {count} tap stripe{'' if count == 1 else 's'}"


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
    joined = tap_loop(view, polygon, "p-tap ring", net)
    count = tap_stripes(view, taps.stripes("p", polygon), "p-tap ring", joined, net)
    fingers = holds(view, polygon, "p-tap ring", "nfet")
    bulks(fingers, net, "p-tap ring")
    return with_stripes(f"p-tap loop on {net}", count), fingers


def ntap_ring(view, taps, net):
    polygon = taps.claim("n", "n-tap ring", lambda q: True)
    joined = tap_loop(view, polygon, "n-tap ring", net)
    if not covers(view.region["nwell"], hull(polygon)):
        raise RingFault("the n-well does not cover the n-tap ring and its hole")
    count = tap_stripes(view, taps.stripes("n", polygon), "n-tap ring", joined, net)
    fingers = holds(view, polygon, "n-tap ring", "pfet")
    bulks(fingers, net, "n-tap ring")
    return with_stripes(f"n-tap loop on {net}", count), fingers


def dnw_wells(view, ptap, ntap, net, nwell_net, what=""):
    """The wells of a dnw ring around its inner p-tap and n-tap loops."""
    of = f" of {what}" if what else ""
    wells = [w for w in view.region["nwell"].each() if covers(db.Region(w), db.Region(ntap))]
    if not wells:
        raise RingFault(f"the n-tap ring{of} is not on the n-well ring")
    well = closed(one(wells, f"n-well ring{of}"), f"n-well ring{of}")
    deeps = [d for d in view.region["dnwell"].each() if covers(db.Region(d), hull(ptap))]
    if not deeps:
        raise RingFault(f"the deep n-well{of} does not cover the p-tap ring and its hole")
    deep = db.Region(one(deeps, f"deep n-well{of}"))
    if not covers(hole(ntap), hull(ptap)):
        raise RingFault(f"the inner p-tap ring{of} is not inside the n-tap ring")
    if not covers(hull(well), deep) or not covers(deep, hole(well)):
        raise RingFault(f"the deep n-well edge{of} does not lie under the n-well ring")
    if not (view.region["nwell"] & hull(ptap)).is_empty():
        raise RingFault(f"n-well inside the isolated p-well{of}")
    if nwell_net != net and nwell_net != TOP_RAIL:
        raise RingFault(f"the deep n-well{of} is on {nwell_net}, neither its p-well's "
                        f"net {net} nor the top rail {TOP_RAIL}")


def dnw_ring(view, taps, net, nwell_net):
    ptap = taps.claim("p", "inner p-tap ring", taps.inside_n)
    ntap = taps.claim("n", "n-tap ring", lambda q: covers(hull(q), hull(ptap)))
    joined = tap_loop(view, ptap, "inner p-tap ring", net)
    tap_loop(view, ntap, "n-tap ring", nwell_net)
    dnw_wells(view, ptap, ntap, net, nwell_net)
    count = tap_stripes(view, taps.stripes("p", ptap), "inner p-tap ring", joined, net)
    fingers = holds(view, ptap, "inner p-tap ring", "nfet")
    bulks(fingers, net, "inner p-tap ring")
    return with_stripes(f"deep n-well on {nwell_net}, p-well on {net}", count), fingers


DRAW = {
    "ptap": lambda view, taps, net, nwell: ptap_ring(view, taps, net),
    "ntap": lambda view, taps, net, nwell: ntap_ring(view, taps, net),
    "dnw":  dnw_ring,
}


# ---- Blocks -----------------------------------------------------------------

def part_ring(view, ring):
    """One ring of a block's part: its loops on the block nets, its
    wells, its fingers and its tap stripes. Returns a description."""
    joined = tap_loop(view, ring.polygon, ring.what, ring.net)
    if ring.ring == "ntap" and not covers(view.region["nwell"], hull(ring.polygon)):
        raise RingFault(f"the n-well does not cover the {ring.what} and its hole")
    if ring.ring == "dnw":
        tap_loop(view, ring.loops[1], f"n-tap loop of the dnw ring of {ring.part.what}", ring.nwell_net)
        dnw_wells(view, ring.polygon, ring.loops[1], ring.net, ring.nwell_net, ring.part.what)
    inside = hole(ring.polygon)
    for finger in ring.fingers:
        if not covers(inside, db.Region(finger.box)):
            raise RingFault(f"the finger at {block.um_box(view, finger.box)} is not in the hole "
                            f"of the {ring.what}")
    for stripe in ring.stripes:
        if not covers(inside, db.Region(stripe)):
            raise RingFault(f"the tap at {block.um_box(view, stripe.bbox())} is not in the hole "
                            f"of the {ring.what}")
    count = tap_stripes(view, ring.stripes, ring.what, joined, ring.net)
    bulks(ring.fingers, ring.net, ring.what)
    if ring.ring == "dnw" and ring.nwell_net == ring.net:
        text = f"dnw ring on {ring.net}"
    elif ring.ring == "dnw":
        text = f"p-well on {ring.net} in deep n-well on {ring.nwell_net}"
    else:
        text = f"{block.TAP_NAMES[ring.kind]} loop on {ring.net}"
    return with_stripes(text, count)


def block_rings(view):
    """The outer loop of a block on its net, around every part's ring,
    and each part's rings on the block nets of the part's own ring nets,
    holding the part's fingers with their bulks on that net."""
    net = block.BLOCKS[view.params["primitive"]]
    outer, found, _ = block.arrange(view)
    what = "outer p-tap ring"
    tap_loop(view, outer, what, net)
    if not (view.region["nwell"] & db.Region(outer)).is_empty():
        raise RingFault(f"the {what} lies on n-well")
    inside = hole(outer)
    for ring in found:
        if not covers(inside, hull(ring.loops[-1])):
            raise RingFault(f"the {ring.name} is not in the hole of the {what}")
    for finger in view.fingers:
        if not covers(inside, db.Region(finger.box)):
            raise RingFault(f"the finger at {block.um_box(view, finger.box)} is not in the hole of the {what}")

    done = {}
    for ring in found:
        done.setdefault(ring.part.name, []).append(part_ring(view, ring))
    parts = [p.name for p in view.parts if p.name in done]
    return [f"outer p-tap loop on {net}", ", ".join(f"{name} {' and '.join(done[name])}" for name in parts)]


# ---- Check ------------------------------------------------------------------

def check(view):
    """Every ring of the cell's parameters is a closed, contacted tap loop
    on its net, with its wells and its tap stripes, and every finger lies
    in a ring's hole."""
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
        rings = block.ring_specs(view.params)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    done = []
    held = set()
    taps = Taps(view)
    try:
        for ring, net, nwell in sorted(rings, key=lambda r: block.RING_ORDER[r[0]]):
            text, fingers = DRAW[ring](view, taps, net, nwell)
            done.append(text)
            held.update(id(f) for f in fingers)
        for kind, q in taps.left():
            raise RingFault(f"the {block.TAP_NAMES[kind]} at {block.um_box(view, q.bbox())} belongs to no ring")
        for finger in view.fingers:
            if id(finger) not in held:
                raise RingFault(f"the finger at {finger.box} lies in no ring of its type")
    except RingFault as err:
        return Result(NAME, view.cell, "FAIL", str(err))
    return Result(NAME, view.cell, "pass",
                  f"{'; '.join(done)}; closed, contacted on four sides, "
                  f"holding {len(view.fingers)} fingers")
