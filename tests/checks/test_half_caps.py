# ----------------------------------------------------------------------
# test_half_caps.py  Hand calculation of the half-capacitor fault
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from ac_post import f3db, power_gain  # noqa: E402
from model_table import node_wiring, read_dict  # noqa: E402

KIT   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CASES = os.path.join(ROOT, "tests", "cases", "half_caps")
NODES = ["x1", "x2", "x3", "OUT"]


def attenuation_2k(poles):
    return 10 * math.log10(power_gain(poles, 10.0) / power_gain(poles, 2000.0))


# ---- Ideal poles -------------------------------------------------------------------

# one pole of four doubled raises the corner by 11.7 %; with the cascade
# at 200 Hz it keeps 46.6 dB at 2 kHz where four equal poles keep 52.0 dB
def test_one_doubled_pole_of_four_equal_poles():
    pole = 200.0 / math.sqrt(2 ** 0.25 - 1)
    equal = [pole] * 4
    doubled = [2 * pole] + [pole] * 3
    assert f3db(doubled) / f3db(equal) == pytest.approx(1.117, abs=0.0005)
    assert attenuation_2k(equal) == pytest.approx(52.0, abs=0.05)
    assert attenuation_2k(doubled) == pytest.approx(46.6, abs=0.05)


# ---- Extracted filter ---------------------------------------------------------------

# a length the kit gives with the suffix u is read in um
def kit_param(path, name):
    with open(os.path.join(KIT, path)) as fh:
        m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)u?\b", fh.read())
    assert m, f"no {name} in {path}"
    return float(m.group(1))


def unit_at_low_corner(side):
    """A MIM unit at the low capacitor corner, as the kit's model reads it (F)."""
    camimc = kit_param("rescap/res_low__cap_low__lin.spice", "camimc")
    cpmimc = kit_param("rescap/res_low__cap_low__lin.spice", "cpmimc")
    width = side + kit_param("continuous/models_resistors.spice", "m3_dw") \
        + kit_param("rescap/res_low__cap_low.spice", "tol_m3")
    return camimc * width * width + cpmimc * 4 * width


def halved_groups():
    """The group that each half_caps entry's build halves."""
    with open(os.path.join(ROOT, "signoff", "gmc_lpf4.toml"), "rb") as fh:
        faults = {f.get("name"): f for f in tomllib.load(fh)["fault"]}
    groups = {}
    for name in ("half_caps_f3db", "half_caps_atten_2k", "half_caps_lvs"):
        m = re.search(r"WLK_HALF_GROUP=([1-4])\b", faults[name]["build"])
        assert m, f"the build of {name} names no group"
        groups[name] = int(m.group(1))
    return groups


# f-3dB (Hz) and attenuation at 2 kHz (dB) at ff, 0 C of the filter as
# drawn and with each group halved, from `make half-caps-study` on the
# filter with the feed of four stage currents (MIM unit 20.815 um)
STUDY = {"none": (180.06, 56.005), 1: (199.55, 50.842), 2: (200.03, 50.746),
         3: (199.58, 50.684), 4: (201.78, 51.178)}


def extracted_caps():
    """Each node's capacitance at the low corner, the load on OUT, and
    the capacitance of half a group."""
    with open(os.path.join(ROOT, "params", "gmc_lpf4.dict")) as fh:
        design = read_dict(fh.read(), "params/gmc_lpf4.dict")
    with open(os.path.join(ROOT, "build", "extracted", "gmc_lpf4.spice")) as fh:
        wiring = node_wiring(fh.read(), "gmc_lpf4", NODES, "extracted filter")
    assert float(design["cap_unit_w"][0]) == 20.815, "the study's figures belong to another unit side"
    units = float(design["cap_units"][0])
    unit  = unit_at_low_corner(float(design["cap_unit_w"][0]))
    caps  = [units * unit + wiring[n] for n in NODES]
    caps[-1] += float(design["load"][0])
    return caps, units / 2 * unit


# The poles follow 1/C of each node; the fault halves the group's units
# but not the node's wiring, and the 1 pF load stays on OUT. Each hand
# shift lies within 0.2 % of f-3dB of the measured one, where the wiring
# alone moves it by about 0.3 %.
@pytest.mark.parametrize("group", [1, 2, 3, 4])
def test_shift_with_the_extracted_wiring_predicts_the_study(group):
    caps, half = extracted_caps()
    faulty = list(caps)
    faulty[group - 1] -= half
    predicted = f3db([1 / c for c in faulty]) / f3db([1 / c for c in caps])
    measured = STUDY[group][0] / STUDY["none"][0]
    assert abs(predicted - measured) < 0.002, (group, predicted, measured)


# each entry halves the group that comes closest to its limit: the
# highest f-3dB and the lowest attenuation
def test_entries_keep_the_closest_group():
    halved = [g for g in STUDY if g != "none"]
    groups = halved_groups()
    assert groups["half_caps_f3db"] == max(halved, key=lambda g: STUDY[g][0])
    assert groups["half_caps_atten_2k"] == min(halved, key=lambda g: STUDY[g][1])


# ---- Study script --------------------------------------------------------------------

def study_figure(log, name):
    return subprocess.run(["bash", os.path.join(ROOT, "scripts", "half_caps_study.sh"), "figure",
                           os.path.join(CASES, log), name], capture_output=True, text=True)


def test_study_reads_a_figure():
    out = study_figure("ac_run.txt", "f3db_hz")
    assert out.returncode == 0 and out.stdout.strip() == "201.69"
    assert study_figure("ac_run.txt", "atten_2k_db").stdout.strip() == "50.918"


@pytest.mark.parametrize("log, name", [("ac_failed.txt", "f3db_hz"), ("ac_run.txt", "f3db"),
                                       ("absent.txt", "f3db_hz")])
def test_study_without_the_figure_fails(log, name):
    assert study_figure(log, name).returncode != 0
