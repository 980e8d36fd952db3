# ----------------------------------------------------------------------
# postlib.py  Shared helpers of the benches' post scripts
# ----------------------------------------------------------------------

import os
import re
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


def printed(log, name):
    """The value of a line 'NAME = NUMBER' that ngspice printed."""
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not m:
        fail(f"no {name} in run.log")
    return float(m.group(1))
