# ----------------------------------------------------------------------
# test_chain.py  Chain bench on behavioural stand-ins
# ----------------------------------------------------------------------

import math
import os
import subprocess

import pytest

from conftest import ROOT, printed_values
from test_preamp_benches import BAND, BOLTZMANN, CORNER, KELVIN, NOMINAL, last_grid_hz

DECK     = os.path.join(ROOT, "benches", "preamp", "chain.sp")
CASES    = os.path.join(ROOT, "tests", "cases", "preamp")
STAND_IN = [os.path.join(CASES, "amplifier.spice"), os.path.join(CASES, "filter.spice")]

FILTER = {"gf": 1.0, "fp": 3e3, "ro": 1e6}
NAMES  = ["in_dev_mv", "gain_10hz_db", "f3db_hz", "noise_uvrms", "pre_uvrms", "flt_out_uvrms",
          "rss_uvrms", "rss_dev_pct"]

RG, RF = 10e3, 190e3


# ---- Running the deck ---------------------------------------------------------------

def run_chain(folder, text=None, **params):
    if text is None:
        with open(DECK) as fh:
            text = fh.read()
    body = text.split("\n", 1)[1].replace("$ROOT", ROOT)
    values = {**CORNER, **NOMINAL, **FILTER, **params}
    header = "* chain test\n" + "".join(f".param {k}={v!r}\n" for k, v in values.items())
    header += "".join(f".include {path}\n" for path in STAND_IN)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(header + body)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def chain(folder, **params):
    out = run_chain(folder, **params)
    assert out.returncode == 0, out.stdout + out.stderr
    found = printed_values(out.stdout)
    assert not [n for n in NAMES if n not in found], out.stdout
    return found


# ---- Hand values --------------------------------------------------------------------

def closed_loop(a0=NOMINAL["a0"]):
    beta = RG / (RG + RF)
    return a0 / (1 + a0 * beta)


def thermal(resistance, low, high):
    return 4 * BOLTZMANN * KELVIN * resistance * (high - low)


# Input-referred, the filter's RO is divided by the chain's gain at each
# frequency, which falls with the filter's pole.
def hand_chain_uv(rn, ro, fp, gf):
    low, high = BAND[0], last_grid_hz()
    gain = closed_loop() * gf
    own = thermal(rn + RG * RF / (RG + RF), low, high)
    filt = 4 * BOLTZMANN * KELVIN * ro / gain ** 2 * ((high - low) + (high ** 3 - low ** 3) / (3 * fp ** 2))
    return 1e6 * math.sqrt(own + filt)


# ---- Gain, corner and level -----------------------------------------------------------

def test_gain_is_twenty_times_the_filter(tmp_path):
    found = chain(tmp_path)
    assert found["gain_10hz_db"] == pytest.approx(20 * math.log10(closed_loop()), abs=0.01)
    half = chain(tmp_path / "half", gf=0.5)
    assert found["gain_10hz_db"] - half["gain_10hz_db"] == pytest.approx(6.0206, abs=0.01)


@pytest.mark.parametrize("fp", [120.0, 180.0])
def test_corner_follows_the_filter(tmp_path, fp):
    found = chain(tmp_path, fp=fp)
    assert found["f3db_hz"] == pytest.approx(fp, rel=0.01)


# An input offset of the preamp reaches the filter's IN twenty times
# over. The stand-in needs 9 uV at its inputs to hold OUT at VCM, so the
# offset is read against a run without it.
@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_level_is_twenty_times_the_offset(tmp_path, vos):
    base = chain(tmp_path / "base")
    found = chain(tmp_path / "offset", vos=vos)
    assert found["in_dev_mv"] - base["in_dev_mv"] == pytest.approx(1e3 * vos * closed_loop(), rel=1e-3)


# ---- Noise ---------------------------------------------------------------------------

# ngspice refers each point's output density to the gain of the next,
# which reads 0.4 % high here, where the filter's pole falls in the band.
def test_chain_noise_reads_both_resistors(tmp_path):
    found = chain(tmp_path, fp=150.0)
    assert found["noise_uvrms"] == pytest.approx(hand_chain_uv(1e6, 1e6, 150.0, 1.0), rel=1e-2)
    assert found["flt_out_uvrms"] == pytest.approx(1e6 * math.sqrt(thermal(1e6, BAND[0], last_grid_hz())), rel=1e-3)


# With the filter's pole far above the band the chain's gain is flat, so
# the root sum of squares is the chain noise; a pole inside the band
# raises the chain above it, and a filter four times noisier raises the
# filter's share twice.
def test_root_sum_of_squares_agrees_with_a_flat_filter(tmp_path):
    found = chain(tmp_path)
    assert abs(found["rss_dev_pct"]) < 0.2


def test_pole_in_the_band_reads_above_the_root_sum_of_squares(tmp_path):
    found = chain(tmp_path, fp=100.0, ro=1e8)
    hand = hand_chain_uv(1e6, 1e8, 100.0, 1.0)
    assert found["noise_uvrms"] == pytest.approx(hand, rel=1e-2)
    assert found["rss_dev_pct"] > 5
    flat = hand_chain_uv(1e6, 1e8, 1e12, 1.0)
    assert found["rss_uvrms"] == pytest.approx(flat, rel=1e-2)


def test_four_times_the_filter_resistance_reads_twice_its_share(tmp_path):
    one = chain(tmp_path / "one", ro=1e7)
    four = chain(tmp_path / "four", ro=4e7)
    assert four["flt_out_uvrms"] / one["flt_out_uvrms"] == pytest.approx(2, rel=1e-3)


# ---- Broken decks --------------------------------------------------------------------

def test_totals_elsewhere_fail(tmp_path):
    with open(DECK) as fh:
        text = fh.read()
    assert "unset sqrnoise\n" in text
    text = text.replace("unset sqrnoise\n", "unset sqrnoise\nnoise v(out) vin dec 10 1 10\n")
    out = run_chain(tmp_path, text=text)
    assert out.returncode != 0
    assert "Error: chain:" in out.stdout
    assert "rss_dev_pct" not in printed_values(out.stdout)

