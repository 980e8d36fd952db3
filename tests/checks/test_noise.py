# ----------------------------------------------------------------------
# test_noise.py  Noise and dynamic-range benches on known stand-ins
# ----------------------------------------------------------------------

import math

import pytest

from test_benches import run_deck, run_ngspice, run_script

STAND_IN = "noise_fixtures.spice"
QUIET    = {"rn": 1e6, "cn": 1e-9, "k2": 0, "k3": 0}

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
BAND      = (0.05, 150.0)


# ---- Hand values -------------------------------------------------------------------

def rc_corner(rn, cn):
    return 1 / (2 * math.pi * rn * cn)


def rc_noise_uv(rn, cn):
    """rms noise of rn parallel to cn over the band, 4kTR fc (atan(f2/fc) - atan(f1/fc))."""
    fc = rc_corner(rn, cn)
    power = 4 * BOLTZMANN * KELVIN * rn * fc * (math.atan(BAND[1] / fc) - math.atan(BAND[0] / fc))
    return 1e6 * math.sqrt(power)


def rc_density_nv(rn, cn, f):
    return 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * rn / (1 + (f / rc_corner(rn, cn)) ** 2))


def noise_run(tmp_path, **params):
    """The noise deck on the stand-in, with its run.log written as
    sign-off writes it, so that the post can read the folder."""
    found = run_deck(tmp_path, "noise.sp", STAND_IN, {**QUIET, **params})
    (tmp_path / "run.log").write_text("".join(f"{k} = {v!r}\n" for k, v in found.items()))
    return found


# ---- Noise deck and post on a resistor and capacitor --------------------------------

# corners at 159 Hz, 80 Hz and 159 Hz again, inside or at the band's top
@pytest.mark.parametrize("rn, cn", [(1e6, 1e-9), (2e6, 1e-9), (2e6, 0.5e-9)])
def test_noise_rc_against_hand(tmp_path, rn, cn):
    found = noise_run(tmp_path, rn=rn, cn=cn)
    hand = rc_noise_uv(rn, cn)
    assert found["noise_out_uvrms"] == pytest.approx(hand, rel=0.02)
    assert found["noise_10hz_nv"] == pytest.approx(rc_density_nv(rn, cn, 10), rel=0.01)

    out, values = run_script("noise_post.py", tmp_path)
    assert out.returncode == 0, out.stderr
    assert values["noise_int_uvrms"] == pytest.approx(hand, rel=0.02)
    assert values["noise_int_dev_pct"] < 0.5


# R doubled and C halved keep the corner, so the power doubles and the
# rms reads sqrt(2) more; a total in V^2 would read 2
def test_noise_doubled_resistor_reads_sqrt2(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    one = noise_run(tmp_path / "one")
    two = noise_run(tmp_path / "two", rn=2e6, cn=0.5e-9)
    assert two["noise_out_uvrms"] / one["noise_out_uvrms"] == pytest.approx(math.sqrt(2), rel=0.005)
    assert two["noise_10hz_nv"] / one["noise_10hz_nv"] == pytest.approx(math.sqrt(2), rel=0.005)


# ---- Post on written spectra ---------------------------------------------------------

def grid():
    """The deck's frequencies, 65 points a decade from 0.05 Hz."""
    points = []
    f = BAND[0]
    while f <= BAND[1]:
        points.append(f)
        f *= 10 ** (1 / 65)
    return points


def spectrum_folder(tmp_path, total_factor, rows=None):
    """A flat 100 nV/sqrt(Hz) spectrum, whose integral is exact, and a
    total of total_factor times it."""
    freqs = grid()
    rows = rows if rows is not None else [f" {f:.10e}  {1e-7:.10e} \n" for f in freqs]
    (tmp_path / "noise.txt").write_text("".join(rows))
    exact_uv = 1e6 * 1e-7 * math.sqrt(freqs[-1] - freqs[0])
    (tmp_path / "run.log").write_text(f"noise_out_uvrms = {exact_uv * total_factor:.10e}\n")
    return tmp_path, exact_uv


@pytest.mark.parametrize("factor, dev", [(1.0, 0.0), (1.021, 2.1), (0.979, 2.1), (1.019, 1.9)])
def test_noise_post_deviation_both_signs(tmp_path, factor, dev):
    folder, exact_uv = spectrum_folder(tmp_path, factor)
    out, values = run_script("noise_post.py", folder)
    assert out.returncode == 0, out.stderr
    assert values["noise_int_uvrms"] == pytest.approx(exact_uv, rel=1e-5)
    assert values["noise_int_dev_pct"] == pytest.approx(dev, abs=1e-4)


def damaged(kind):
    rows = [f" {f:.10e}  {1e-7:.10e} \n" for f in grid()]
    if kind == "empty":
        return []
    if kind == "text":
        rows[40] = " 1.2e+00  abc \n"
    elif kind == "one_column":
        rows[40] = " 1.2e+00 \n"
    elif kind == "nan":
        rows[40] = rows[40].replace("1.0000000000e-07", "nan")
    elif kind == "negative":
        rows[40] = rows[40].replace("1.0000000000e-07", "-1.0000000000e-07")
    elif kind == "unordered":
        rows[40], rows[41] = rows[41], rows[40]
    elif kind == "short_band":
        rows = rows[:-30]
    return rows


@pytest.mark.parametrize("kind", ["empty", "text", "one_column", "nan", "negative", "unordered", "short_band"])
def test_noise_post_bad_spectrum_fails(tmp_path, kind):
    folder, _ = spectrum_folder(tmp_path, 1.0, rows=damaged(kind))
    assert run_script("noise_post.py", folder)[0].returncode != 0


# the spectrum may end 0.1 % short of the band, as the deck's grid does
@pytest.mark.parametrize("short, passes", [(0.0009, True), (0.0011, False)])
def test_noise_post_stop_limit(tmp_path, short, passes):
    rows = [f" {f:.10e}  {1e-7:.10e} \n" for f in grid()[:-1] + [BAND[1] * (1 - short)]]
    folder, _ = spectrum_folder(tmp_path, 1.0, rows=rows)
    assert (run_script("noise_post.py", folder)[0].returncode == 0) == passes


@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_noise_post_total_not_positive_fails(tmp_path, factor):
    folder, _ = spectrum_folder(tmp_path, factor)
    assert run_script("noise_post.py", folder)[0].returncode != 0


@pytest.mark.parametrize("missing", ["noise.txt", "run.log"])
def test_noise_post_missing_input_fails(tmp_path, missing):
    folder, _ = spectrum_folder(tmp_path, 1.0)
    (folder / missing).unlink()
    assert run_script("noise_post.py", folder)[0].returncode != 0


# ---- Dynamic-range search --------------------------------------------------------------

# On a peak a about VCM, k2 (IN - VCM)^2 gives THD = k2 a / 2, so 1 % at
# a = 0.02 / k2; k3 (IN - VCM)^3 gives THD = (k3 a^2 / 4) / (1 + 3 k3 a^2 / 4),
# so 1 % at k3 a^2 = 0.04 / 0.97. The search runs from 0.05 V to 1 V peak.
def quadratic_peak(k2):
    return 0.02 / k2


def cubic_peak(k3):
    return math.sqrt(0.04 / 0.97 / k3)


@pytest.mark.parametrize("params, peak", [
    ({"k2": 0.05}, quadratic_peak(0.05)),
    ({"k2": 0.021}, quadratic_peak(0.021)),
    ({"k2": 0.39}, quadratic_peak(0.39)),
    ({"k3": 0.25}, cubic_peak(0.25)),
])
def test_dr_finds_known_amplitude(tmp_path, params, peak):
    """Within 0.5 % of the amplitude, and dr_db within 0.1 dB of the hand
    value over the stand-in's noise."""
    found = run_deck(tmp_path, "dr.sp", STAND_IN, {**QUIET, **params})
    rms_mv = 1000 * peak / math.sqrt(2)
    assert found["amp_1pct_mvrms"] == pytest.approx(rms_mv, rel=0.005)
    hand_db = 20 * math.log10(1e3 * rms_mv / rc_noise_uv(QUIET["rn"], QUIET["cn"]))
    assert found["dr_db"] == pytest.approx(hand_db, abs=0.1)


# 1 % lies at 1.053 V, above the search, and at 48.8 mV, below it
@pytest.mark.parametrize("k2, end", [(0.019, "upper"), (0.01, "upper"), (0.41, "lower")])
def test_dr_without_bracket_fails(tmp_path, k2, end):
    out = run_ngspice(tmp_path, "dr.sp", STAND_IN, {**QUIET, "k2": k2})
    assert out.returncode != 0
    assert f"at the {end} limit" in out.stdout
    assert "amp_1pct_mvrms" not in out.stdout
    assert "dr_db" not in out.stdout
