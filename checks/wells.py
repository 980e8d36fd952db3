# ----------------------------------------------------------------------
# wells.py  Well junctions of a cell against an operating point
# ----------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

from .layout import CellView, CheckError, hull

NAME = "wells"

# The substrate is tapped to VSS outside the cells, at 0 V.
SUBSTRATE = "substrate"


# ---- Well nets from the layout ----------------------------------------------

def _inside_point(polygon):
    """A point inside a polygon: the centre of its first convex part."""
    region = db.Region(polygon)
    parts = region.decompose_convex()
    for shape in parts.each():
        return shape.bbox().center()
    raise CheckError(f"an empty polygon at {polygon.bbox()}")


def tap_net(view, polygon, what):
    nets = view.nets()
    names = nets.names(nets.on("tap", _inside_point(polygon)))
    if len(names) != 1:
        found = " and ".join(names) if names else "no labelled net"
        raise CheckError(f"{view.cell}: the {what} at {polygon.bbox()} is on {found}")
    return names[0]


def junctions(view):
    """(name, anode net, cathode net) of every well junction: p-well to
    its deep n-well, deep n-well to substrate, n-well to substrate. A
    well's net is the net of the tap that lies on it."""
    deep = view.region["dnwell"]
    out = []
    deep_taps = []
    for n in view.taps("n"):
        net = tap_net(view, n, "n-tap")
        filled = hull(n)
        if (filled & deep).is_empty():
            out.append(("n-well/substrate", SUBSTRATE, net))
        else:
            deep_taps.append((filled, net))
            out.append(("deep n-well/substrate", SUBSTRATE, net))
    for p in view.taps("p"):
        area = db.Region(p)
        if (area - deep).is_empty():
            owners = [net for filled, net in deep_taps if (area - filled).is_empty()]
            if len(owners) != 1:
                raise CheckError(f"{view.cell}: the p-tap at {p.bbox()} lies in "
                                 f"{len(owners)} deep n-well rings")
            out.append(("p-well/deep n-well", tap_net(view, p, "p-tap"), owners[0]))
    if not out:
        raise CheckError(f"{view.cell}: no well taps in the layout")
    return out


# ---- Operating point ----------------------------------------------------------

def read_op(text, prefix):
    """Voltages of a cell's ports printed as 'prefix_port = value'."""
    volts = {}
    for line in text.splitlines():
        m = re.fullmatch(rf"\s*{prefix}_(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            continue
        try:
            volts[m.group(1).upper()] = float(m.group(2))
        except ValueError:
            raise CheckError(f"unparsed operating point line '{line.strip()}'") from None
    if not volts:
        raise CheckError(f"no operating point of '{prefix}' in the run")
    return volts


def forward(found, volts):
    """Largest forward bias (V) of the junctions and its name; a
    junction whose two wells share a net reads 0 V. Net names are
    matched without case, as SPICE matches them, so that the layout's
    tail is the run's TAIL."""
    worst = None
    for name, anode, cathode in found:
        va = 0.0 if anode == SUBSTRATE else volts.get(anode.upper())
        vc = 0.0 if cathode == SUBSTRATE else volts.get(cathode.upper())
        if va is None or vc is None:
            missing = anode if va is None else cathode
            raise CheckError(f"no voltage of well net {missing} in the operating point")
        bias = 0.0 if anode == cathode else va - vc
        if worst is None or bias > worst[0]:
            worst = (bias, f"{name} ({anode} to {cathode})")
    return worst


# ---- Sign-off post script --------------------------------------------------------

def main(argv):
    """python -m checks.wells PREFIX=CELL ...: prints wells_fwd, the
    largest forward bias in V over the named cells, from run.log of
    $SIGNOFF_DIR and the exported layouts in build/check."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not argv:
        print("usage: SIGNOFF_DIR=... python -m checks.wells PREFIX=CELL ...", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, "run.log")) as fh:
            text = fh.read()
        worst = None
        for item in argv:
            prefix, cell = item.split("=", 1)
            folder_check = os.path.join("build", "check")
            for ext in ("ext", "gds"):
                path = os.path.join(folder_check, f"{cell}.{ext}")
                if not os.path.isfile(path):
                    raise CheckError(f"{path}: no such file; `make {path}` writes it")
            view = CellView(cell, folder_check, os.path.join("params", cell + ".dict"))
            bias, name = forward(junctions(view), read_op(text, prefix))
            print(f"{NAME} {cell}: worst {name} at {bias:+.4f} V")
            worst = bias if worst is None else max(worst, bias)
    except (CheckError, OSError, ValueError) as err:
        print(f"checks.wells: {err}", file=sys.stderr)
        return 1
    print(f"wells_fwd = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
