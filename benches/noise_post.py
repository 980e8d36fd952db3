# ----------------------------------------------------------------------
# noise_post.py  Output noise integrated again from the written spectrum
# ----------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from postlib import fail, printed, read, run_dir  # noqa: E402

START_HZ = 0.05
STOP_HZ  = 150.0

# the decks' last point lies 0.05 % below the stop, and a coarser or
# cut spectrum stops further off
STOP_TOL = 0.001


def spectrum(text):
    """Rows of frequency (Hz) and density (V/sqrt(Hz)) of a wrdata file."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            freq, density = (float(f) for f in fields)
        except ValueError:
            fail(f"noise.txt line {number}: not two numbers: '{line.strip()}'")
        if not (math.isfinite(density) and density > 0):
            fail(f"noise.txt line {number}: density {density} is not positive")
        if rows and not freq > rows[-1][0]:
            fail(f"noise.txt line {number}: frequency {freq} does not rise")
        rows.append((freq, density))
    if len(rows) < 2:
        fail("noise.txt holds fewer than two points")
    if abs(rows[0][0] / START_HZ - 1) > 1e-6:
        fail(f"noise.txt starts at {rows[0][0]} Hz, not {START_HZ} Hz")
    if not STOP_HZ * (1 - STOP_TOL) <= rows[-1][0] <= STOP_HZ:
        fail(f"noise.txt ends at {rows[-1][0]} Hz, not within {100 * STOP_TOL:g} % below {STOP_HZ} Hz")
    return rows


def integrate(rows):
    """rms voltage over the rows by trapezoids of power density in linear
    frequency. ngspice fits power laws between points instead."""
    power = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        power += (f2 - f1) * (d1 * d1 + d2 * d2) / 2
    return math.sqrt(power)


def report(total_name):
    """Prints the run's own integration of noise.txt and its distance
    from the total that the deck printed under total_name."""
    folder = run_dir()
    total_uv = printed(read(os.path.join(folder, "run.log")), total_name)
    if not total_uv > 0:
        fail(f"{total_name} is {total_uv}, not positive")
    own_uv = 1e6 * integrate(spectrum(read(os.path.join(folder, "noise.txt"))))
    print(f"noise_int_uvrms = {own_uv:.6g}")
    print(f"noise_int_dev_pct = {100 * abs(total_uv / own_uv - 1):.6g}")


if __name__ == "__main__":
    report("noise_out_uvrms")
