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
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from checks import wells  # noqa: E402
from postlib import K_OVER_Q, TABLE, n_sum, param, printed, read, run_dir  # noqa: E402


def main():
    folder = run_dir()
    log = read(os.path.join(folder, "run.log"))
    temp = param(read(os.path.join(folder, "run.sp")), "temp")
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
