# ----------------------------------------------------------------------
# test_mc.py  Typical value of the Monte Carlo bench against plain tt
# ----------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT

RUNS = os.path.join(ROOT, "build", "signoff", "gmc_lpf4.sim.mc", "spec", "mc")


def sim(samples):
    out = subprocess.run(["signoff", "sim", "signoff/gmc_lpf4.toml", "mc", "--corner", "tt",
                          "--samples", str(samples)], cwd=ROOT, capture_output=True, text=True,
                         timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr


def printed(folder, name):
    with open(os.path.join(RUNS, folder, "run.log")) as fh:
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", fh.read(), re.M)
    assert m, f"no {name} in {folder}/run.log"
    return float(m.group(1))


# the bench's typical value, with mismatch switched off inside a sample's
# run, must be the plain tt result; each sample's own value must not
def test_mc_typical_is_plain_tt_and_samples_differ():
    sim(0)
    plain = printed("tt", "f_sample")
    assert printed("tt", "f_typ") == pytest.approx(plain, rel=1e-6)
    sim(2)
    for k in (1, 2):
        assert printed(f"tt_sample_{k}", "f_typ") == pytest.approx(plain, rel=1e-3)
        assert abs(printed(f"tt_sample_{k}", "f_sample") / plain - 1) > 1e-3
