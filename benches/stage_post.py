# ----------------------------------------------------------------------
# stage_post.py  Stage poles against the sizing's prediction, and wells
# ----------------------------------------------------------------------
# Runs after each run of stage_ac.sp in $SIGNOFF_DIR, from the project
# root. The prediction is I / (2 pi phi_t (nN + nP) C) with the measured
# stage current and group capacitance, and nN + nP from the sizing's n
# table (tt) at the run's temperature, interpolated in ln I. Then the
# well check reads the same run's operating point.

import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from checks import wells  # noqa: E402
from postlib import fail, printed, read  # noqa: E402

K_OVER_Q = 8.617333262e-5
TABLE = os.path.join("sizing", "n_table.txt")


def n_sum(table, temp, current):
    """nN + nP at a temperature and current, interpolated in ln I
    between the table's currents."""
    rows = {}
    for line in table.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        tok = line.split()
        if len(tok) != 10:
            fail(f"unparsed n table line '{line}'")
        kind, t, i_na, n = tok[0], float(tok[3]), float(tok[4]), float(tok[7])
        if t == temp:
            rows.setdefault(kind, []).append((i_na * 1e-9, n))
    total = 0.0
    for kind in ("nfet", "pfet"):
        points = sorted(rows.get(kind, []))
        if len(points) < 2:
            fail(f"the n table holds no {kind} rows at {temp} C")
        # a stage current scatters a few percent about the table's
        # lowest current, so the end segments reach 10 % beyond it
        if not points[0][0] / 1.1 <= current <= points[-1][0] * 1.1:
            fail(f"{current:.4g} A lies outside the n table's currents")
        segments = list(zip(points, points[1:]))
        (i1, n1), (i2, n2) = next((seg for seg in segments if current <= seg[1][0]), segments[-1])
        x = math.log(current / i1) / math.log(i2 / i1)
        total += n1 + x * (n2 - n1)
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    log = read(os.path.join(folder, "run.log"))
    m = re.search(r"^\.temp\s+([-+0-9.eE]+)", read(os.path.join(folder, "run.sp")), re.M)
    if not m:
        fail("no .temp in run.sp")
    temp = float(m.group(1))
    table = read(TABLE)
    worst = 0.0
    for form in ("r", "f"):
        current = abs(printed(log, f"i_{form}"))
        cap = printed(log, f"c_{form}1") * 1e-12
        pole = printed(log, f"f_{form}")
        phi = K_OVER_Q * (temp + 273.15)
        pred = current / (2 * math.pi * phi * n_sum(table, temp, current) * cap)
        ratio = pole / pred
        print(f"pred_{form} = {pred:.6g}")
        print(f"ratio_{form} = {ratio:.6g}")
        worst = max(worst, 100 * abs(ratio - 1))
    print(f"pole_dev = {worst:.6g}")
    sys.stdout.flush()
    sys.exit(wells.main(["rise=stage_rise_filter", "fall=stage_fall_filter"]))


if __name__ == "__main__":
    main()
