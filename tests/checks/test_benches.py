# ----------------------------------------------------------------------
# test_benches.py  Bench decks and cap_hand.py on ideal stand-in cells
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, printed_values, run_post_script, write_raw

BENCHES = os.path.join(ROOT, "benches")
CASES   = os.path.join(ROOT, "tests", "cases", "benches")

MIRROR_DEFAULTS = {"e_n1": 0, "e_n2": 0, "e_fd": 0, "e_p1": 0, "e_p2": 0,
                   "slope_n": 0, "slope_p": 0, "tau_n": 0, "tau_p": 0,
                   "bump_n": 0, "bump_p": 0}
ARRAY_DEFAULTS = {"cf1": 14, "cf2": 14, "cf3": 14, "cf4": 14, "cs1": 0.5, "cs2": 0.5}


# ---- Running a deck as sign-off composes it --------------------------------------

def run_ngspice(tmp_path, deck, cells, params):
    """Header of parameters and stand-in cells (one file or a list), then
    the deck without its title line, with $ROOT as sign-off sets it;
    returns the finished ngspice run."""
    with open(os.path.join(BENCHES, deck)) as fh:
        body = fh.read().split("\n", 1)[1].replace("$ROOT", ROOT)
    values = {"vdd": 3.3, "ibias": 1e-8, "vcm": 0.9, **params}
    header = "* bench test\n" + "".join(f".param {k}={v}\n" for k, v in values.items())
    for name in [cells] if isinstance(cells, str) else cells:
        header += f".include {os.path.join(CASES, name)}\n"
    path = tmp_path / "run.sp"
    path.write_text(header + body)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)


def run_deck(tmp_path, deck, cells, params):
    """As run_ngspice, which must succeed; returns every 'name = value'
    that ngspice printed."""
    out = run_ngspice(tmp_path, deck, cells, params)
    assert out.returncode == 0, out.stdout + out.stderr
    return printed_values(out.stdout)


# ---- Mirror decks ----------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [
    ({"e_n1": 1.2, "e_p1": -0.5}, 1.2),
    ({"e_n1": 0.5, "e_p1": -1.3}, 1.3),
    ({"e_fd": 2.1, "e_p2": 1.0}, 2.1),
])
def test_mirror_ratio_worst(tmp_path, errors, worst):
    found = run_deck(tmp_path, "mirror_ratio.sp", "mirrors.spice", {**MIRROR_DEFAULTS, **errors})
    assert found["worst"] == pytest.approx(worst, abs=0.01)


# NMOS output at 0.4 V is 0.5 V below VCM, PMOS output at VDDA - 0.4 V is
# 0.6 V above its working voltage: changes of 0.5 and 0.6 times the slope.
# A dip or peak inside the swing, with flat ends, is found by the sweep,
# and its height is the figure.
@pytest.mark.parametrize("slopes, worst", [
    ({"slope_n": 0.016, "slope_p": 0.01}, 0.8),
    ({"slope_n": 0.01, "slope_p": 0.02}, 1.2),
    ({"bump_n": -1.5, "bump_p": 0.7}, 1.5),
    ({"bump_n": 0.7, "bump_p": -1.5}, 1.5),
])
def test_mirror_compliance_worst(tmp_path, slopes, worst):
    found = run_deck(tmp_path, "mirror_compliance.sp", "mirrors.spice", {**MIRROR_DEFAULTS, **slopes})
    assert found["worst"] == pytest.approx(worst, abs=0.01)


# An output rising as 1 - exp(-t / tau) lies (exp(-10.1 ms / tau) -
# exp(-30 ms / tau)) / (1 - exp(-30 ms / tau)) below its 30 ms value.
def settle_pct(tau):
    import math
    a = 1 - math.exp(-10.1e-3 / tau)
    b = 1 - math.exp(-30e-3 / tau)
    return 100 * abs(a / b - 1)


@pytest.mark.parametrize("taus", [{"tau_n": 2.5e-3, "tau_p": 1e-3}, {"tau_n": 1e-3, "tau_p": 2.5e-3}])
def test_mirror_powerup_worst(tmp_path, taus):
    found = run_deck(tmp_path, "mirror_powerup.sp", "mirrors.spice", {**MIRROR_DEFAULTS, **taus})
    worst = settle_pct(max(taus.values()))
    assert found["worst"] == pytest.approx(worst, rel=0.02)


# ---- Capacitor array deck ---------------------------------------------------------

@pytest.mark.parametrize("caps, spread", [
    ({"cf1": 14.28, "cf2": 14.0, "cf3": 14.0, "cf4": 13.72, "cs1": 0.5, "cs2": 0.5}, 2.0),
    ({"cs1": 0.51, "cs2": 0.49}, 2.0),
    ({"cf1": 14.07, "cs1": 0.505, "cs2": 0.495}, 1.0),
])
def test_caparray_spread_and_values(tmp_path, caps, spread):
    found = run_deck(tmp_path, "caparray_cap.sp", "arrays.spice", {**ARRAY_DEFAULTS, **caps})
    values = {**ARRAY_DEFAULTS, **caps}
    for key in ("f1", "f2", "f3", "f4", "s1", "s2"):
        assert found[f"c_{key}"] == pytest.approx(values[f"c{key}"], rel=1e-4)
    assert found["spread"] == pytest.approx(spread, abs=0.01)


# ---- cap_hand.py -------------------------------------------------------------------

# Hand values of cap_cells.spice with c_a = 2 fF/um2 and dw = 0.15 um: a
# filter group is 2 x 2e-15 x 10.15^2 + 10 fF of wiring = 0.42209 pF, a
# small group 2e-15 x 5.15^2 = 0.053045 pF.
HAND_F = 0.42209
HAND_S = 0.053045


def hand_folder(tmp_path, measured, params_file="parameters_cap_test.spice"):
    shutil.copy(os.path.join(CASES, "cap_cells.spice"), tmp_path / "cells.spice")
    (tmp_path / "run.sp").write_text(
        ".param corner_factor=1\n"
        f".include {os.path.join(CASES, params_file)}\n.include cells.spice\n")
    (tmp_path / "run.log").write_text("".join(f"c_{k} = {v:.6e}\n" for k, v in measured.items()))
    return tmp_path


def run_hand(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, os.path.join(BENCHES, "cap_hand.py")],
                          env=env, capture_output=True, text=True, timeout=60)


def measured(errors):
    out = {f"f{k}": HAND_F for k in range(1, 5)}
    out.update({"s1": HAND_S, "s2": HAND_S})
    for key, pct in errors.items():
        out[key] *= 1 + pct / 100
    return out


@pytest.mark.parametrize("errors, worst", [
    ({"f2": 1.0, "s1": -2.0}, 2.0),
    ({"f2": -2.5, "s1": 1.0}, 2.5),
])
def test_cap_hand_worst(tmp_path, errors, worst):
    out = run_hand(hand_folder(tmp_path, measured(errors)))
    assert out.returncode == 0, out.stderr
    lines = dict(l.split(" = ") for l in out.stdout.splitlines())
    assert float(lines["hand_f1"]) == pytest.approx(HAND_F, rel=1e-4)
    assert float(lines["hand_s2"]) == pytest.approx(HAND_S, rel=1e-4)
    assert float(lines["hand_err"]) == pytest.approx(worst, abs=0.001)


def test_cap_hand_missing_value_fails(tmp_path):
    values = measured({})
    del values["f3"]
    assert run_hand(hand_folder(tmp_path, values)).returncode != 0


def test_cap_hand_missing_log_fails(tmp_path):
    folder = hand_folder(tmp_path, measured({}))
    os.remove(folder / "run.log")
    assert run_hand(folder).returncode != 0


def test_cap_hand_garbled_parameters_fail(tmp_path):
    bad = tmp_path / "parameters_cap_bad.spice"
    bad.write_text(".param sw_cap_mim_ca = two femtofarad\n")
    folder = hand_folder(tmp_path, measured({}), str(bad))
    assert run_hand(folder).returncode != 0


# ---- stage_post.py -------------------------------------------------------------------

# At 3.333 nA and 27 C the n table holds nN = 2.243 and nP = 1.949 exactly,
# so the prediction is I / (2 pi phi_t 4.192 C).
def stage_folder(tmp_path, f_r_factor, f_f_factor, n_sum=4.192, s_volts=1.735):
    import math
    phi = 8.617333262e-5 * 300.15
    pred = 3.333e-9 / (2 * math.pi * phi * n_sum * 14.22e-12)
    (tmp_path / "run.sp").write_text(".temp 27\n")
    lines = [f"i_r = 3.333e-09", f"i_f = -3.333e-09", "c_r1 = 14.22", "c_f1 = 14.22",
             f"f_r = {pred * f_r_factor:.9e}", f"f_f = {pred * f_f_factor:.9e}",
             "rise_in = 0.9", "rise_x = 2.3176", f"rise_s = {s_volts}",
             "fall_in = 2.3176", "fall_x = 0.90014", f"fall_s = {s_volts}", "fall_vdda = 3.3"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def run_script(script, folder):
    return run_post_script(os.path.join(BENCHES, script), folder)


def run_post(folder):
    return run_script("stage_post.py", folder)


@pytest.mark.parametrize("factors, dev", [((1.03, 0.98), 3.0), ((0.98, 1.03), 3.0), ((1.01, 0.995), 1.0)])
def test_stage_post_pole_dev_both_orders(tmp_path, factors, dev):
    out, values = run_post(stage_folder(tmp_path, *factors))
    assert out.returncode == 0, out.stderr
    assert values["ratio_r"] == pytest.approx(factors[0], rel=1e-4)
    assert values["ratio_f"] == pytest.approx(factors[1], rel=1e-4)
    assert values["pole_dev"] == pytest.approx(dev, abs=0.01)
    assert values["wells_fwd"] == 0


def test_stage_post_forward_well_reads_positive(tmp_path):
    out, values = run_post(stage_folder(tmp_path, 1.0, 1.0, s_volts=-0.01))
    assert out.returncode == 0, out.stderr
    assert values["wells_fwd"] == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("old, new", [("c_f1 = 14.22\n", ""), ("i_r = 3.333e-09", "i_r = 1e-06")])
def test_stage_post_bad_log_fails(tmp_path, old, new):
    """A missing value, and a current far outside the n table."""
    folder = stage_folder(tmp_path, 1.0, 1.0)
    text = (folder / "run.log").read_text()
    assert old in text
    (folder / "run.log").write_text(text.replace(old, new))
    out, _ = run_post(folder)
    assert out.returncode != 0


# ---- Filter ac deck ----------------------------------------------------------------

FILTER_DEFAULTS = {"p1": 300, "p2": 300, "p3": 300, "p4": 300, "s_volts": 1.7, **ARRAY_DEFAULTS}

# Four equal poles p lose 40 log10(1 + (f / p)^2) dB at f, so the gain
# falls 3.0103 dB below its 10 Hz value at p sqrt(10^((3.0103 + L10) / 40) - 1).
def equal_poles(p, f):
    return 40 * math.log10(1 + (f / p) ** 2)


@pytest.mark.parametrize("pole", [300, 600])
def test_ac_deck_equal_poles(tmp_path, pole):
    poles = {f"p{k}": pole for k in range(1, 5)}
    found = run_deck(tmp_path, "ac.sp", ["filter.spice", "arrays.spice"], {**FILTER_DEFAULTS, **poles})
    corner = pole * math.sqrt(10 ** ((3.0103 + equal_poles(pole, 10)) / 40) - 1)
    assert found["f3db_hz"] == pytest.approx(corner, rel=0.001)
    atten = equal_poles(pole, 2000) - equal_poles(pole, 10)
    assert found["atten_2k_db"] == pytest.approx(atten, abs=0.05)
    assert found["c_3"] == pytest.approx(14, rel=1e-4)


# ---- ac_post.py ----------------------------------------------------------------------

# IBIAS of 10 nA through the 1:3 ratio gives 3.3333 nA; at 27 C the n
# table holds nN + nP = 4.192 at 3.333 nA. With the last group 1 pF short
# of the others, the load makes four equal poles, so the prediction is
# the closed form of equal_poles, 3.0103 dB below the 10 Hz gain.
def ac_folder(tmp_path, factor, s_volts=(1.7, 1.7, 1.7, 1.7), drop=None):
    phi = 8.617333262e-5 * 300.15
    pole = 10e-9 / 3 / (2 * math.pi * phi * 4.192 * 14.22e-12)
    pred = pole * math.sqrt(10 ** ((3.0103 + equal_poles(pole, 10)) / 40) - 1)
    (tmp_path / "run.sp").write_text(".temp 27\n.param vdd=3.3\n.param ibias=1e-08\n")
    lines = [f"f3db_hz = {pred * factor:.9e}", "c_1 = 14.22", "c_2 = 14.22", "c_3 = 14.22",
             "c_4 = 13.22", "mp_vdda = 3.3"]
    lines += [f"s{k}_s = {v}" for k, v in enumerate(s_volts, 1)]
    if drop:
        lines = [l for l in lines if not l.startswith(drop)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path, pred


def run_ac_post(folder):
    return run_script("ac_post.py", folder)


@pytest.mark.parametrize("factor, dev", [(1.03, 3.0), (0.97, 3.0), (1.051, 5.1), (2.0, 100.0)])
def test_ac_post_hand_dev(tmp_path, factor, dev):
    folder, pred = ac_folder(tmp_path, factor)
    out, values = run_ac_post(folder)
    assert out.returncode == 0, out.stderr
    assert values["pred_f3db_hz"] == pytest.approx(pred, rel=2e-3)
    assert values["hand_dev"] == pytest.approx(dev, abs=0.2)
    assert values["wells_fwd"] == 0


@pytest.mark.parametrize("volts, worst", [((-0.01, 1.7, -0.02, 1.7), 0.02), ((-0.02, 1.7, -0.01, 1.7), 0.02)])
def test_ac_post_wells_worst_in_both_orders(tmp_path, volts, worst):
    folder, _ = ac_folder(tmp_path, 1.0, s_volts=volts)
    out, values = run_ac_post(folder)
    assert out.returncode == 0, out.stderr
    assert values["wells_fwd"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("drop", ["c_3", "f3db_hz", "s2_s"])
def test_ac_post_missing_value_fails(tmp_path, drop):
    folder, _ = ac_folder(tmp_path, 1.0, drop=drop)
    assert run_ac_post(folder)[0].returncode != 0


def test_ac_post_garbled_run_fails(tmp_path):
    folder, _ = ac_folder(tmp_path, 1.0)
    (folder / "run.sp").write_text(".temp 27\n.param ibias=ten nA\n")
    assert run_ac_post(folder)[0].returncode != 0


# ---- Cross-checks of the filter's benches on known stand-ins ---------------------------------

FIXTURE = {"fixture": 1, "rq": 1e12, "ratio": 0.01, "fc": 100, "k": 0, "gk": 1256.6, "i0": 0}


def fixture(tmp_path, deck, **params):
    return run_deck(tmp_path, deck, "filter_fixtures.spice", {**FIXTURE, **params})


# 3.3 V on 33 MOhm is 100 nA, and the 10 nA reference comes from VDDA too;
# halving the resistor doubles its share
@pytest.mark.parametrize("rq, iq", [(33e6, 110.0), (16.5e6, 210.0)])
def test_iq_known_resistor(tmp_path, rq, iq):
    found = fixture(tmp_path, "iq.sp", fixture=1, rq=rq)
    assert found["iq_na"] == pytest.approx(iq, rel=0.05)


# a ratio of 1/100 from VDDA is 40 dB of PSRR at every frequency, and
# 1/10 is 20 dB
@pytest.mark.parametrize("ratio, psrr", [(0.01, 40.0), (0.1, 20.0)])
def test_psrr_known_divider(tmp_path, ratio, psrr):
    found = fixture(tmp_path, "psrr.sp", fixture=2, ratio=ratio)
    for name in ("psrr_100hz_db", "psrr_1khz_db", "psrr_1khz_samefreq_db"):
        assert found[name] == pytest.approx(psrr, abs=0.1)


# one pole: the bench's own corner gives -3.01 dB in the transient, and
# a sine at twice that corner reads about -6.99 dB instead
def test_tran_single_pole_at_its_corner(tmp_path):
    found = fixture(tmp_path, "tran.sp", fixture=3, fc=150)
    assert found["f3db_hz"] == pytest.approx(150, rel=0.01)
    assert found["corner_err_db"] < 0.1


def test_tran_sine_at_twice_the_corner_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    with open(os.path.join(BENCHES, "tran.sp")) as fh:
        text = fh.read()
    assert "set fc = $&f3db_hz" in text
    deck.write_text(text.replace("set fc = $&f3db_hz", "let f3db_hz = 2 * f3db_hz\nset fc = $&f3db_hz"))
    found = run_deck(tmp_path, str(deck), "filter_fixtures.spice", {**FIXTURE, "fixture": 3, "fc": 150})
    assert found["corner_err_db"] > 0.5
    assert found["ratio_db"] == pytest.approx(-6.99, abs=0.1)


# k (IN - VCM)^2 on a 2 mV sine is a second harmonic of k x 1 mV: k = 10
# gives 1 %, k = 20 gives 2 %
@pytest.mark.parametrize("k, thd", [(10, 1.0), (20, 2.0)])
def test_thd_known_second_harmonic(tmp_path, k, thd):
    found = fixture(tmp_path, "thd.sp", fixture=4, k=k)
    assert found["thd_pct"] == pytest.approx(thd, abs=0.05)


# a pole at gk (I + i0): f(k) / (k f(1)) = (k I + i0) / (k (I + i0)), whose
# worst over 0.5 to 4 is at k = 0.5: 9.09 % for i0 = +I/10, 11.1 % for -I/10
@pytest.mark.parametrize("i0, worst", [(0, 0.0), (1e-9, 9.09), (-1e-9, 11.11)])
def test_tune_known_offset(tmp_path, i0, worst):
    found = fixture(tmp_path, "tune.sp", fixture=5, i0=i0)
    assert found["tune_err_pct"] == pytest.approx(worst, abs=0.1)


# ---- powerup_post.py -------------------------------------------------------------------------

# A filter whose stage k has two diode fingers XD<k>a and XD<k>b, gate on
# its X, channel from X to its S (one finger each way round), and a
# follower and a dummy that must not be taken for them.
POWERUP_CELLS = """.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
XD1a x1 x1 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XD1b s1 x1 x1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XF1 VSS IN s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XD2a x2 x2 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XD2b s2 x2 x2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM2 s2 s2 s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XD3a x3 x3 s3 s3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XD3b s3 x3 x3 s3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XD4a OUT OUT s4 s4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XD4b s4 OUT OUT s4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends gmc_lpf4
"""

FINGERS = {"x1": ("xd1a", "xd1b", "nfet"), "x2": ("xd2a", "xd2b", "pfet"),
           "x3": ("xd3a", "xd3b", "nfet"), "OUT": ("xd4a", "xd4b", "pfet")}
LEVEL_NAMES = {"x1": "v(xdut.x1)", "x2": "v(xdut.x2)", "x3": "v(xdut.x3)", "OUT": "v(out)"}


def powerup_folder(tmp_path, current_err=None, level_err=None, end_ms=30):
    """Stage currents of 3.3 nA split over two fingers (one read with the
    opposite sign) and X levels; at 20 ms and after, stage k is off by
    current_err[k] percent and level_err[k] mV."""
    current_err = current_err or {}
    level_err = level_err or {}
    (tmp_path / "cells.spice").write_text(POWERUP_CELLS)
    op, tran = {}, {}
    times = [t * 1e-3 for t in range(0, end_ms + 1)]
    for k, (x, (a, b, kind)) in enumerate(FINGERS.items(), 1):
        for finger, sign in ((a, 1), (b, -1)):
            name = f"i(@m.xdut.{finger}.msky130_fd_pr__{kind}_g5v0d10v5[id])"
            op[name] = [sign * 1.65e-9]
            late = 1.65e-9 * (1 + current_err.get(k, 0) / 100)
            tran[name] = [sign * (0.0 if t < 15e-3 else late) for t in times]
        level = 2.3 if k % 2 else 0.9
        op[LEVEL_NAMES[x]] = [level]
        tran[LEVEL_NAMES[x]] = [0.0 if t < 15e-3 else level + level_err.get(k, 0) / 1000 for t in times]
    write_raw(tmp_path / "op.raw", None, op)
    write_raw(tmp_path / "tran.raw", times, tran)
    return tmp_path


@pytest.mark.parametrize("current_err, level_err, i_dev, x_dev", [
    ({1: 2.1, 4: -0.5}, {2: 0.3, 3: -5.1}, 2.1, 5.1),
    ({1: 0.5, 4: -2.1}, {2: 5.1, 3: -0.3}, 2.1, 5.1),
    ({}, {}, 0.0, 0.0),
])
def test_powerup_post_worst_in_both_orders(tmp_path, current_err, level_err, i_dev, x_dev):
    out, values = run_script("powerup_post.py", powerup_folder(tmp_path, current_err, level_err))
    assert out.returncode == 0, out.stderr
    assert values["i_x1"] == pytest.approx(3.3e-9, rel=1e-6)
    assert values["i_dev_pct"] == pytest.approx(i_dev, abs=1e-4)
    assert values["x_dev_mv"] == pytest.approx(x_dev, abs=1e-4)


def test_powerup_post_reads_the_stated_time(tmp_path):
    """A stage that settles only after 20 ms reads its unsettled value."""
    folder = powerup_folder(tmp_path, end_ms=19)
    out, _ = run_script("powerup_post.py", folder)
    assert out.returncode != 0
    assert "before 0.02 s" in out.stderr


@pytest.mark.parametrize("damage", ["no_finger", "garbled_raw", "no_op"])
def test_powerup_post_bad_input_fails(tmp_path, damage):
    folder = powerup_folder(tmp_path)
    if damage == "no_finger":
        (folder / "cells.spice").write_text(POWERUP_CELLS.replace("XD3a x3 x3", "XD3a x3 s9").replace(
            "XD3b s3 x3 x3", "XD3b s3 s9 x3"))
    elif damage == "garbled_raw":
        text = (folder / "tran.raw").read_text().splitlines()
        text[-1] = "\tabc"
        (folder / "tran.raw").write_text("\n".join(text) + "\n")
    else:
        os.remove(folder / "op.raw")
    assert run_script("powerup_post.py", folder)[0].returncode != 0
