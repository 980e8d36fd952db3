# ----------------------------------------------------------------------
# noise_int.py  Preamp input noise integrated again from its spectrum
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from noise_post import report  # noqa: E402

if __name__ == "__main__":
    report("noise_uvrms")
