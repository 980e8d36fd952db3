# ----------------------------------------------------------------------
# powerup_post.py  Preamp currents and OUT after the VDDA ramp
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from postlib import at_time, drain_current, fail, fets, raw_file, read, run_dir, settled  # noqa: E402

OUT = "v(out)"

# the stated time after the start of the 100 us ramp; at ss, 0 C the
# currents follow the reference up the ramp and settle within 5 us of its end
STATED_S = 200e-6


# ---- Branch fingers ------------------------------------------------------------

def tail_finger(kind, drain, gate, source):
    """A cascode of the mirror's tail branch. The input pair's fingers
    also reach the tail but have their gates on INP and INN."""
    return kind == "pfet" and gate == "ibias" and "tail" in (drain, source)


def second_finger(kind, drain, gate, source):
    return kind == "nfet" and gate == "n1" and {drain, source} == {"out", "vss"}


BRANCHES = {
    "tail":   (tail_finger, "pfet with its gate on IBIAS and its channel on tail"),
    "second": (second_finger, "nfet with its gate on n1 and its channel from OUT to VSS"),
}


def fingers(cells):
    """Probe names of each branch's fingers in the flat extracted preamp."""
    found = {branch: [] for branch in BRANCHES}
    for name, drain, gate, source, model in fets(cells, "ecg_preamp"):
        kind = "pfet" if "pfet" in model else "nfet"
        nets = [net.lower() for net in (drain, gate, source)]
        for branch, (match, _) in BRANCHES.items():
            if match(kind, *nets):
                found[branch].append(drain_current(name, model))
    for branch, (_, what) in BRANCHES.items():
        if not found[branch]:
            fail(f"no {branch} finger ({what}) in the ecg_preamp of cells.spice")
    return found


# ---- Comparison ------------------------------------------------------------------

def main():
    folder = run_dir()
    probes = fingers(read(os.path.join(folder, "cells.spice")))
    op = raw_file(os.path.join(folder, "op.raw"))
    tran = raw_file(os.path.join(folder, "tran.raw"))

    settled_ua, worst_i = {}, 0.0
    for branch, names in probes.items():
        i_op = sum(abs(settled(op, n)) for n in names)
        i_at = sum(abs(at_time(tran, n, STATED_S)) for n in names)
        if i_op <= 0:
            fail(f"the {branch} branch carries no current at the operating point")
        settled_ua[branch] = 1e6 * i_op
        worst_i = max(worst_i, 100 * abs(i_at / i_op - 1))
    out_dev = 1000 * abs(at_time(tran, OUT, STATED_S) - settled(op, OUT))

    for branch, value in settled_ua.items():
        print(f"i_{branch}_ua = {value:.6g}")
    print(f"i_dev_pct = {worst_i:.6g}")
    print(f"out_dev_mv = {out_dev:.6g}")


if __name__ == "__main__":
    main()
