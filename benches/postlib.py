# ----------------------------------------------------------------------
# postlib.py  Shared helpers of the benches' post scripts
# ----------------------------------------------------------------------

import os
import sys


def fail(message):
    """Stops the post script, so that sign-off fails its run."""
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    with open(path) as fh:
        return fh.read()
