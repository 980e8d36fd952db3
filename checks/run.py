# ----------------------------------------------------------------------
# run.py  Runs the layout checks on exported cells, one line each
# ----------------------------------------------------------------------

import argparse
import os
import sys

from . import centroid, dummies, rings, shield
from .block import BLOCKS, read_parts
from .layout import APPLY, CellView, CheckError, Result, tally

CHECKS = [centroid, dummies, rings, shield]

# ---- One cell ---------------------------------------------------------------

def run_cell(cell, folder, params_path, only=None, spice=None):
    """Results of every check on one cell; an unreadable input fails
    each check that applies, or all of them when the primitive is unknown.
    A block's parts are read from the schematics in the folder spice and
    from their parameter files beside the block's own."""
    names = [c.NAME for c in CHECKS if only is None or c.NAME in only]
    try:
        view = CellView(cell, folder, params_path)
        if view.params["primitive"] in BLOCKS:
            view.parts = read_parts(cell, spice, os.path.dirname(params_path))
    except CheckError as err:
        return [Result(n, cell, "FAIL", f"cannot run: {err}") for n in names]
    primitive = view.params["primitive"]
    if primitive not in APPLY:
        return [Result(n, cell, "FAIL", f"cannot run: no checks for primitive '{primitive}'")
                for n in names]
    out = []
    for check in CHECKS:
        if check.NAME not in names:
            continue
        if check.NAME not in APPLY[primitive]:
            out.append(Result(check.NAME, cell, "n/a", f"not a check of a {primitive}"))
            continue
        try:
            out.append(check.check(view))
        except CheckError as err:
            out.append(Result(check.NAME, cell, "FAIL", f"cannot run: {err}"))
    return out


# ---- Command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.run")
    parser.add_argument("folder", help="folder of CELL.gds and CELL.ext")
    parser.add_argument("params", help="folder of CELL.dict")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--spice", help="folder of CELL.spice, for the parts of a block")
    parser.add_argument("--only", help="comma-separated checks")
    parser.add_argument("--count", help="file that takes 'passed failed'")
    args = parser.parse_args(argv)
    only = set(args.only.split(",")) if args.only else None
    if only and only - {c.NAME for c in CHECKS}:
        parser.error(f"unknown checks {sorted(only - {c.NAME for c in CHECKS})}")

    results = []
    for cell in args.cells:
        results += run_cell(cell, args.folder, os.path.join(args.params, cell + ".dict"), only,
                            args.spice)
    return tally(results, "checks", args.count)


if __name__ == "__main__":
    sys.exit(main())
