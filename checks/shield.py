# ----------------------------------------------------------------------
# shield.py  Metal5 shield over every MIM unit, on its net
# ----------------------------------------------------------------------

import klayout.db as db

from .layout import Result

NAME = "shield"


# ---- Check ------------------------------------------------------------------

def check(view):
    """The metal5 shield covers the bounding box of every capm shape and
    carries the intended net and no other."""
    shield = view.params.get("shield")
    if shield == "off":
        return Result(NAME, view.cell, "n/a", "the array is drawn without a shield (shield off)")
    if shield != "on":
        return Result(NAME, view.cell, "FAIL", f"cannot run: parameter shield '{shield}' is not on or off")
    net = view.params.get("net")
    if net is None:
        return Result(NAME, view.cell, "FAIL", "cannot run: no parameter 'net'")
    capm = view.region["capm"]
    if capm.is_empty():
        return Result(NAME, view.cell, "FAIL", "cannot run: the layout holds no capm")
    box = capm.bbox()
    uncovered = db.Region(box) - view.region["met5"]
    um = view.dbu_nm / 1000.0
    if not uncovered.is_empty():
        b = uncovered.bbox()
        return Result(NAME, view.cell, "FAIL",
                      f"metal5 leaves {uncovered.area() * um * um:.4f} um2 of the capm box "
                      f"uncovered, within ({b.left * um:.3f}, {b.bottom * um:.3f}; "
                      f"{b.right * um:.3f}, {b.top * um:.3f}) um")
    nets = view.nets()
    shield_net = nets.on("met5", box.center())
    names = nets.names(shield_net)
    if names != [net]:
        found = " and ".join(names) if names else "an unlabelled net"
        return Result(NAME, view.cell, "FAIL", f"the shield is on {found}, intended {net}")
    return Result(NAME, view.cell, "pass",
                  f"metal5 on {net} covers the capm box of {box.width() * um:.2f} by "
                  f"{box.height() * um:.2f} um")
