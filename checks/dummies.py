# ----------------------------------------------------------------------
# dummies.py  Dummy fingers at both ends of every device row
# ----------------------------------------------------------------------

from .layout import Result

NAME = "dummies"


# ---- Rows -------------------------------------------------------------------

def rows(view):
    """Fingers of each diffusion, in order along the row."""
    out = []
    for diff in view.region["diff"].each():
        inside = [f for f in view.fingers if diff.inside(f.box.center())]
        if not inside:
            continue
        xs = [f.x_nm for f in inside]
        ys = [f.y_nm for f in inside]
        along_x = (max(xs) - min(xs)) >= (max(ys) - min(ys))
        inside.sort(key=lambda f: (f.x_nm, f.y_nm) if along_x else (f.y_nm, f.x_nm))
        out.append(inside)
    return out


def ends(row):
    """The first and the last finger (one finger is both)."""
    return [row[0], row[-1]] if len(row) > 1 else [row[0]]


# ---- Check ------------------------------------------------------------------

def check(view):
    """Each row starts and ends with a dummy: its gate on its bulk net."""
    found = rows(view)
    if not found:
        return Result(NAME, view.cell, "FAIL", "cannot run: no device row in the layout")
    bad = []
    for row in found:
        for finger in ends(row):
            device = finger.device
            if not device.dummy:
                bad.append(f"end finger at ({finger.x_nm:.0f}, {finger.y_nm:.0f}) nm "
                           f"has gate {device.gate}, bulk {device.bulk}")
    if bad:
        return Result(NAME, view.cell, "FAIL", "; ".join(bad), len(bad))
    count = sum(len(r) for r in found)
    return Result(NAME, view.cell, "pass",
                  f"{len(found)} rows of {count} fingers, every row end a tied dummy", 0)
