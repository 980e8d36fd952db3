# ----------------------------------------------------------------------
# ac_post.py  Filter f-3dB against the sizing's hand prediction, and wells
# ----------------------------------------------------------------------
# Runs after each run of ac.sp in $SIGNOFF_DIR, from the project root.
# The prediction cascades four poles I / (2 pi phi_t (nN + nP) C_k) at
# the stage current that the mirrors' ratio makes of the run's IBIAS,
# with each group's measured capacitance, the load added to the last,
# and nN + nP from the sizing's n table at the run's temperature. Then
# the well check reads each stage's source and the PMOS mirror's rail.

import math
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from checks import wells  # noqa: E402
from checks.layout import CheckError, read_params  # noqa: E402
from postlib import K_OVER_Q, TABLE, fail, n_sum, param, printed, read, run_dir  # noqa: E402

FILTER = os.path.join("params", "gmc_lpf4.dict")

# well check: the stage instances in row order and the PMOS mirror
WELLS = ["s1=stage_rise_filter", "s2=stage_fall_filter", "s3=stage_rise_filter",
         "s4=stage_fall_filter", "mp=mirror_p_filter"]


def power_gain(poles, f):
    gain = 1.0
    for p in poles:
        gain /= 1 + (f / p) ** 2
    return gain


def f3db(poles):
    """Frequency (Hz) where real poles in cascade fall 3.0103 dB below
    their gain at 10 Hz, as the bench measures it, by bisection."""
    target = power_gain(poles, 10.0) / 10 ** 0.30103
    lo, hi = 10.0, 10.0 + min(poles)
    for _ in range(200):
        f = (lo + hi) / 2
        lo, hi = (f, hi) if power_gain(poles, f) > target else (lo, f)
    return (lo + hi) / 2


def main():
    folder = run_dir()
    log = read(os.path.join(folder, "run.log"))
    run_sp = read(os.path.join(folder, "run.sp"))
    temp = param(run_sp, "temp")
    ibias = param(run_sp, "ibias")
    try:
        design = read_params(FILTER)
        out, into = (float(v) for v in design["ratio"])
        load = float(design["load"])
    except (CheckError, KeyError, ValueError) as err:
        fail(f"{FILTER}: no usable ratio and load ({err})")

    current = ibias * out / into
    nsum = n_sum(read(TABLE), temp, current)
    phi = K_OVER_Q * (temp + 273.15)
    caps = [printed(log, f"c_{k}") * 1e-12 for k in range(1, 5)]
    caps[-1] += load
    pred = f3db([current / (2 * math.pi * phi * nsum * c) for c in caps])
    measured = printed(log, "f3db_hz")
    print(f"pred_f3db_hz = {pred:.6g}")
    print(f"hand_dev = {100 * abs(measured / pred - 1):.6g}")
    sys.stdout.flush()
    sys.exit(wells.main(WELLS))


if __name__ == "__main__":
    main()
