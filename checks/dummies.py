# ----------------------------------------------------------------------
# dummies.py  Dummy fingers at both ends of every device row
# ----------------------------------------------------------------------

from .layout import CheckError, Result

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


# ---- Array ring -------------------------------------------------------------

def lines(values, step):
    """Index of every value among clusters of values less than step
    apart, and the number of clusters."""
    index = {}
    count = 0
    last = None
    for v in sorted(set(values)):
        if last is not None and v - last >= step:
            count += 1
        index[v] = count
        last = v
    return index, count + 1


def ring_faults(units, net):
    """Faults of an array's dummy ring: the units must fill a grid of at
    least three rows and columns, and every unit of its outer rows and
    columns must be a dummy with both plates on net. Returns the faults,
    the rows and columns, and the count of active units."""
    if not units:
        raise CheckError("no MIM unit in the layout")
    step = min(min(u.box.width(), u.box.height()) for u in units) / 2
    columns, ncol = lines([u.box.center().x for u in units], step)
    rows_at, nrow = lines([u.box.center().y for u in units], step)
    if len(units) != ncol * nrow:
        raise CheckError(f"{len(units)} units do not fill a grid of {nrow} rows and {ncol} columns")
    if nrow < 3 or ncol < 3:
        raise CheckError(f"a grid of {nrow} rows and {ncol} columns holds no unit inside a ring")
    faults = []
    for u in units:
        i, j = rows_at[u.box.center().y], columns[u.box.center().x]
        if i in (0, nrow - 1) or j in (0, ncol - 1):
            if u.device.terms != [net, net]:
                faults.append(f"ring unit at ({u.x_nm:.0f}, {u.y_nm:.0f}) nm has plates "
                              f"{u.device.terms[0]} and {u.device.terms[1]}")
    active = sum(1 for u in units if not u.device.dummy)
    return faults, (nrow, ncol), active


def ring_check(view):
    """Every unit on the outer rows and columns of a capacitor array is a
    dummy on the ring net, so that every active unit has four neighbours."""
    net = view.params.get("net")
    if net is None:
        return Result(NAME, view.cell, "FAIL", "cannot run: no parameter 'net'")
    try:
        faults, (nrow, ncol), active = ring_faults(view.units, net)
    except CheckError as err:
        return Result(NAME, view.cell, "FAIL", f"cannot run: {err}")
    if faults:
        return Result(NAME, view.cell, "FAIL", "; ".join(faults), len(faults))
    return Result(NAME, view.cell, "pass",
                  f"ring of {2 * (nrow + ncol) - 4} dummy units on {net} around "
                  f"{nrow - 2} by {ncol - 2} units, {active} of them active", 0)


# ---- Check ------------------------------------------------------------------

def check(view):
    """Each row starts and ends with a dummy: its gate on its bulk net. A
    capacitor array is judged by its dummy ring instead."""
    if view.params.get("primitive") == "caparray":
        return ring_check(view)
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
