# ----------------------------------------------------------------------
# powerup_post.py  Stage currents and X levels after the VDDA ramp
# ----------------------------------------------------------------------
# Runs after each run of powerup.sp in $SIGNOFF_DIR. Each stage's
# current is the sum of its diode fingers' drain currents (the devices
# whose gate is the stage's X and whose channel joins X to its S, found
# in the extracted filter of cells.spice), and its level is X itself.
# Both are compared at the stated time of the ramp with the settled
# operating point: i_dev_pct is the worst current in percent, x_dev_mv
# the worst level in mV.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from postlib import at_time, drain_current, fail, fets, raw_file, read, run_dir, settled  # noqa: E402

# stage X and S nets of the extracted filter, and their probe names
STAGES = [("x1", "s1"), ("x2", "s2"), ("x3", "s3"), ("OUT", "s4")]
LEVELS = {"x1": "v(xdut.x1)", "x2": "v(xdut.x2)", "x3": "v(xdut.x3)", "OUT": "v(out)"}

# the stated time after the start of the 100 us ramp; a rise stage's X alone
# takes about 10 ms to charge 14.5 pF by 2.3 V at 3.3 nA
STATED_S = 20e-3


def diode_fingers(cells):
    """Probe names of each stage's diode fingers, by stage X net."""
    found = {x: [] for x, _ in STAGES}
    for name, drain, gate, source, model in fets(cells, "gmc_lpf4"):
        for x, s in STAGES:
            if gate == x and {drain, source} == {x, s}:
                found[x].append(drain_current(name, model))
    for x, names in found.items():
        if not names:
            fail(f"no diode finger of the stage on {x} in cells.spice")
    return found


def main():
    folder = run_dir()
    fingers = diode_fingers(read(os.path.join(folder, "cells.spice")))
    op = raw_file(os.path.join(folder, "op.raw"))
    tran = raw_file(os.path.join(folder, "tran.raw"))
    worst_i = worst_x = 0.0
    for x, _ in STAGES:
        i_op = sum(abs(settled(op, n)) for n in fingers[x])
        i_at = sum(abs(at_time(tran, n, STATED_S)) for n in fingers[x])
        if i_op <= 0:
            fail(f"the stage on {x} carries no current at the operating point")
        worst_i = max(worst_i, 100 * abs(i_at / i_op - 1))
        worst_x = max(worst_x, 1000 * abs(at_time(tran, LEVELS[x], STATED_S) - settled(op, LEVELS[x])))
        print(f"i_{x.lower()} = {i_op:.6g}")
    print(f"i_dev_pct = {worst_i:.6g}")
    print(f"x_dev_mv = {worst_x:.6g}")


if __name__ == "__main__":
    main()
