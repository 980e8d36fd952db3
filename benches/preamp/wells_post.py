# ----------------------------------------------------------------------
# wells_post.py  Preamp well junctions at the run's operating point
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from checks import wells  # noqa: E402

# prefix of the printed well nets and the exported cell
WELLS = ["pre=ecg_preamp"]

if __name__ == "__main__":
    sys.exit(wells.main(WELLS))
