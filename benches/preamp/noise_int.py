# ----------------------------------------------------------------------
# noise_int.py  Preamp input noise integrated again from its spectrum
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from noise_post import integrate, spectrum  # noqa: E402
from postlib import fail, printed, read, run_dir  # noqa: E402

STOP_HZ  = 150.0
STOP_TOL = 0.001


def main():
    folder = run_dir()
    total_uv = printed(read(os.path.join(folder, "run.log")), "noise_uvrms")
    rows = spectrum(read(os.path.join(folder, "noise.txt")))
    if rows[-1][0] < STOP_HZ * (1 - STOP_TOL):
        fail(f"noise.txt ends at {rows[-1][0]} Hz, more than {100 * STOP_TOL:g} % below {STOP_HZ} Hz")
    if not total_uv > 0:
        fail(f"noise_uvrms is {total_uv}, not positive")
    own_uv = 1e6 * integrate(rows)
    print(f"noise_int_uvrms = {own_uv:.6g}")
    print(f"noise_int_dev_pct = {100 * abs(total_uv / own_uv - 1):.6g}")


if __name__ == "__main__":
    main()
