# ----------------------------------------------------------------------
# rings.py  Guard rings: closed tap loops on their nets, and their wells
# ----------------------------------------------------------------------

import klayout.db as db

from .layout import CheckError, MOS_MODELS, Result

NAME = "rings"

# The top supply rail: a deep n-well may sit on it instead of on its
# p-well's net, since it then lies above every other node.
TOP_RAIL = "VDDA"


class RingFault(Exception):
    """A ring that is drawn but wrong."""


# ---- Ring specifications ----------------------------------------------------

def specs(params):
    """Rings that a cell's parameters ask for: (type, net, nwell_net)."""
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

def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def loops(region, what):
    """The one polygon of a tap or well layer, which must be a closed loop."""
    polygons = list(region.each())
    if len(polygons) != 1:
        raise RingFault(f"{len(polygons)} {what} shapes where one loop is drawn")
    polygon = polygons[0]
    if polygon.holes() != 1:
        raise RingFault(f"the {what} is not a closed loop ({polygon.holes()} holes)")
    return polygon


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

def tap_loop(view, tap, what, net):
    """Checks a tap loop: closed, contacted on every side up to metal1,
    and labelled with exactly the intended net. Returns the polygon."""
    polygon = loops(tap, what)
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

def ptap_ring(view, net):
    tap = view.region["tap"] & view.region["psdm"]
    polygon = tap_loop(view, tap, "p-tap ring", net)
    fingers = holds(view, polygon, "p-tap ring", "nfet")
    bulks(fingers, net, "p-tap ring")
    return f"p-tap loop on {net}", fingers


def ntap_ring(view, net):
    tap = view.region["tap"] & view.region["nsdm"]
    polygon = tap_loop(view, tap, "n-tap ring", net)
    if not covers(view.region["nwell"], hull(polygon)):
        raise RingFault("the n-well does not cover the n-tap ring and its hole")
    fingers = holds(view, polygon, "n-tap ring", "pfet")
    bulks(fingers, net, "n-tap ring")
    return f"n-tap loop on {net}", fingers


def dnw_ring(view, net, nwell_net):
    ptap = tap_loop(view, view.region["tap"] & view.region["psdm"], "inner p-tap ring", net)
    ntap = tap_loop(view, view.region["tap"] & view.region["nsdm"], "n-tap ring", nwell_net)
    well = loops(view.region["nwell"], "n-well ring")
    deep = view.region["dnwell"]
    if deep.is_empty():
        raise RingFault("no deep n-well")
    if not covers(hole(ntap), hull(ptap)):
        raise RingFault("the inner p-tap ring is not inside the n-tap ring")
    if not covers(db.Region(well), db.Region(ntap)):
        raise RingFault("the n-tap ring is not on the n-well ring")
    if not covers(deep, hull(ptap)):
        raise RingFault("the deep n-well does not cover the p-tap ring and its hole")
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
    "ptap": lambda view, net, nwell: ptap_ring(view, net),
    "ntap": lambda view, net, nwell: ntap_ring(view, net),
    "dnw":  dnw_ring,
}


# ---- Check ------------------------------------------------------------------

def check(view):
    """Every ring of the cell's parameters is a closed, contacted tap loop
    on its net, with its wells, and every finger lies in a ring's hole."""
    try:
        rings = specs(view.params)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    done = []
    held = set()
    try:
        for ring, net, nwell in rings:
            text, fingers = DRAW[ring](view, net, nwell)
            done.append(text)
            held.update(id(f) for f in fingers)
        for finger in view.fingers:
            if id(finger) not in held:
                raise RingFault(f"the finger at {finger.box} lies in no ring of its type")
    except RingFault as err:
        return Result(NAME, view.cell, "FAIL", str(err))
    return Result(NAME, view.cell, "pass",
                  f"{'; '.join(done)}; closed, contacted on four sides, "
                  f"holding {len(view.fingers)} fingers")
