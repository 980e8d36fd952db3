# ----------------------------------------------------------------------
# test_preamp_benches.py  Preamp benches on a behavioural stand-in
# ----------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess

import pytest

from conftest import ROOT, edit, printed_values, run_post_script, write_raw

BENCHES  = os.path.join(ROOT, "benches", "preamp")
CASES    = os.path.join(ROOT, "tests", "cases", "preamp")
STAND_IN = os.path.join(CASES, "amplifier.spice")
SCRATCH  = os.path.join(ROOT, "build", "preamp_scratch")

CORNER  = {"vdd": 3.3, "ibias": 0.5e-6, "vcm": 0.9, "cload": 5e-12}
NOMINAL = {"a0": 1e5, "p1": 10, "p2": 2e6, "cmrr": 1e4, "kvdd": 0.1, "vos": 0,
           "rn": 1e6, "rq": 1e12, "spread": 0}

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
BAND      = (0.05, 150.0)


# ---- Running a deck on the stand-in ------------------------------------------------

def run_ngspice(folder, deck, seed=None, text=None, **params):
    """Header of parameters and the stand-in, then the deck (or the text
    given for it) without its title line, as sign-off composes it."""
    if text is None:
        with open(os.path.join(BENCHES, deck)) as fh:
            text = fh.read()
    body = text.split("\n", 1)[1].replace("$ROOT", ROOT)
    values = {**CORNER, **NOMINAL, **params}
    header = "* bench test\n" + "".join(f".param {k}={v!r}\n" for k, v in values.items())
    if seed is not None:
        header += f".options seed={seed}\n"
    header += f".include {STAND_IN}\n"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(header + body)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def run_deck(folder, deck, **params):
    """As run_ngspice, which must succeed; every 'name = value' printed.
    The output is kept as run.log, the name that sign-off gives it."""
    out = run_ngspice(folder, deck, **params)
    assert out.returncode == 0, out.stdout + out.stderr
    (folder / "run.log").write_text(out.stdout)
    return printed_values(out.stdout)


def deck_fails(folder, deck, names, **params):
    """The deck stops with an error and prints none of the names."""
    out = run_ngspice(folder, deck, **params)
    assert out.returncode != 0
    assert "Error:" in out.stdout
    found = printed_values(out.stdout)
    assert not [n for n in names if n in found]
    return out


def run_post(folder):
    return run_post_script(os.path.join(BENCHES, "noise_int.py"), folder)


# ---- Hand values of the stand-in -----------------------------------------------------

def differential(f, a0=1e5, p1=10, p2=2e6, **_):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def common_mode(f, a0=1e5, p2=2e6, cmrr=1e4, **_):
    return a0 / cmrr / (1 + 1j * f / p2)


def hand_ugf(params):
    """Frequency of unit open-loop gain, by bisection in log frequency."""
    lo, hi = 1e-2, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(differential(mid, **params)) > 1 else (lo, mid)
    return lo


def hand_pm(params):
    return 180 + math.degrees(cmath.phase(differential(hand_ugf(params), **params)))


def hand_cmrr(f, params):
    return 20 * math.log10(abs(differential(f, **params) / common_mode(f, **params)))


# In unity gain OUT = Ad (INP - OUT) + Acm (INP + OUT) / 2 + kvdd VDDA.
def hand_psrr(f, params):
    ad, acm = differential(f, **params), common_mode(f, **params)
    return 20 * math.log10(abs(ad + acm / 2) / params["kvdd"])


def hand_vos_mv(params):
    a0, cmrr, vcm = params["a0"], params["cmrr"], CORNER["vcm"]
    xp = vcm + params["vos"]
    out = (a0 * xp + a0 / cmrr * (xp / 2 - vcm)) / (1 + a0 - a0 / cmrr / 2)
    return 1e3 * (out - vcm)


def last_grid_hz():
    """Last point of 65 a decade from 0.05 Hz at or below 150 Hz."""
    steps = math.floor(65 * math.log10(BAND[1] / BAND[0]))
    return BAND[0] * 10 ** (steps / 65)


def hand_noise_uv(rn, stop=None):
    stop = last_grid_hz() if stop is None else stop
    return 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * rn * (stop - BAND[0]))


# ---- Open-loop gain, unity-gain frequency, phase margin ----------------------------------

# p2 at 2 MHz gives 65.5 deg, at 500 kHz 38.7 deg, with the 10 Hz pole
@pytest.mark.parametrize("params", [{}, {"p2": 5e5}, {"a0": 3e5, "p1": 2}])
def test_ol_reads_known_amplifier(tmp_path, params):
    known = {**NOMINAL, **params}
    found = run_deck(tmp_path, "ol.sp", **params)
    assert found["a0_db"] == pytest.approx(20 * math.log10(abs(differential(1, **known))), abs=0.01)
    assert found["ugf_khz"] == pytest.approx(hand_ugf(known) / 1e3, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(hand_pm(known), abs=0.1)


# half the gain reads 6.02 dB less and about half the unity-gain frequency
def test_ol_half_gain_reads_6db_less(tmp_path):
    full = run_deck(tmp_path / "full", "ol.sp")
    half = run_deck(tmp_path / "half", "ol.sp", a0=5e4)
    assert half["a0_db"] == pytest.approx(full["a0_db"] - 6.0206, abs=0.01)
    assert half["ugf_khz"] == pytest.approx(hand_ugf({**NOMINAL, "a0": 5e4}) / 1e3, rel=1e-3)
    assert half["ugf_khz"] / full["ugf_khz"] < 0.6


# a single pole at p1 crosses unity at a0 p1: 90 MHz lies inside the
# sweep, 110 MHz beyond it
def test_ol_crossing_inside_the_sweep(tmp_path):
    found = run_deck(tmp_path, "ol.sp", p1=900, p2=1e12)
    assert found["ugf_khz"] == pytest.approx(90e3, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("params, says", [
    ({"p1": 1100, "p2": 1e12}, "still above unity"),
    ({"a0": 0.5}, "below unity"),
    ({"a0": -1e5}, "wrong way round"),
])
def test_ol_without_a_clean_crossing_fails(tmp_path, params, says):
    out = deck_fails(tmp_path, "ol.sp", ["ugf_khz", "pm_deg"], **params)
    assert says in out.stdout


# ---- CMRR -----------------------------------------------------------------------------------

# Ad / Acm = cmrr / |1 + j f / p1|: 65.85 and 64.32 dB with the 10 Hz
# pole, 79.03 and 78.66 dB with a 100 Hz pole
@pytest.mark.parametrize("params", [{}, {"p1": 100}, {"cmrr": 1e5, "p1": 100}])
def test_cmrr_reads_known_ratio(tmp_path, params):
    known = {**NOMINAL, **params}
    found = run_deck(tmp_path, "cmrr.sp", **params)
    assert found["cmrr_50hz_db"] == pytest.approx(hand_cmrr(50, known), abs=0.01)
    assert found["cmrr_60hz_db"] == pytest.approx(hand_cmrr(60, known), abs=0.01)


def test_cmrr_half_ratio_reads_6db_less(tmp_path):
    full = run_deck(tmp_path / "full", "cmrr.sp", p1=100)
    half = run_deck(tmp_path / "half", "cmrr.sp", p1=100, cmrr=5e3)
    for name in ("cmrr_50hz_db", "cmrr_60hz_db"):
        assert half[name] == pytest.approx(full[name] - 6.0206, abs=0.01)


# A gain factor drawn for each sample scales Ad and Acm alike: each
# seed draws its own gain, and CMRR reads the same only when both ac runs
# see one draw.
@pytest.mark.parametrize("seed", [3, 17, 29])
def test_cmrr_takes_both_runs_from_one_sample(tmp_path, seed):
    gain = run_deck(tmp_path / "ol", "ol.sp", seed=seed, spread=0.3)
    assert abs(gain["a0_db"] - 20 * math.log10(abs(differential(1)))) > 0.05
    found = run_deck(tmp_path / "cmrr", "cmrr.sp", seed=seed, spread=0.3)
    assert found["cmrr_50hz_db"] == pytest.approx(hand_cmrr(50, NOMINAL), abs=0.01)
    assert found["cmrr_60hz_db"] == pytest.approx(hand_cmrr(60, NOMINAL), abs=0.01)


# With a fixed seed plain ngspice draws the same values again at reset,
# so a deck with reset would pass the test above. The deck is read too.
def test_cmrr_deck_holds_no_reset():
    with open(os.path.join(BENCHES, "cmrr.sp")) as fh:
        lines = [l.strip().lower() for l in fh if not l.lstrip().startswith("*")]
    assert not [l for l in lines if l.split()[:1] == ["reset"]]
    assert sum(l.startswith("ac ") for l in lines) == 2
    assert sum(l.startswith("alter ") for l in lines) == 3


# ---- Noise ------------------------------------------------------------------------------------

def noise_folder(tmp_path, **params):
    found = run_deck(tmp_path, "noise.sp", **params)
    assert (tmp_path / "noise.txt").exists()
    return found


# 1 MOhm gives 128.7 nV/sqrt(Hz); the total reaches the grid's last point
@pytest.mark.parametrize("rn", [1e6, 4e6])
def test_noise_reads_resistor_and_post_agrees(tmp_path, rn):
    found = noise_folder(tmp_path, rn=rn)
    assert found["noise_uvrms"] == pytest.approx(hand_noise_uv(rn), rel=1e-3)
    assert found["noise_uvrms"] == pytest.approx(hand_noise_uv(rn, stop=BAND[1]), rel=0.02)
    out, values = run_post(tmp_path)
    assert out.returncode == 0, out.stderr
    assert values["noise_int_uvrms"] == pytest.approx(hand_noise_uv(rn), rel=1e-3)
    assert values["noise_int_dev_pct"] < 0.01


# four times the resistance reads twice the rms; a total in V^2 would
# read four times
def test_noise_four_times_resistance_reads_twice(tmp_path):
    one = noise_folder(tmp_path / "one")
    four = noise_folder(tmp_path / "four", rn=4e6)
    assert four["noise_uvrms"] / one["noise_uvrms"] == pytest.approx(2, rel=1e-3)


# With a 100 Hz gain-bandwidth the follower's own gain falls inside the
# band, so the output total and spectrum read low while the input ones stay.
def test_noise_is_input_referred(tmp_path):
    found = noise_folder(tmp_path, p1=1e-3)
    assert found["noise_uvrms"] == pytest.approx(hand_noise_uv(1e6), rel=1e-3)
    out, values = run_post(tmp_path)
    assert out.returncode == 0, out.stderr
    assert values["noise_int_uvrms"] == pytest.approx(hand_noise_uv(1e6), rel=2e-3)


# an earlier noise analysis holds noise2, and the band's totals move on
def test_noise_totals_elsewhere_fail(tmp_path):
    with open(os.path.join(BENCHES, "noise.sp")) as fh:
        text = fh.read()
    assert "unset sqrnoise\n" in text
    text = text.replace("unset sqrnoise\n", "unset sqrnoise\nnoise v(out) Vin dec 10 1 10\n")
    out = run_ngspice(tmp_path, None, text=text)
    assert out.returncode != 0
    assert "not in noise2" in out.stdout
    assert "noise_uvrms" not in printed_values(out.stdout)


# ---- Noise post on written spectra ----------------------------------------------------

def grid(stop=BAND[1]):
    points, k = [], 0
    while BAND[0] * 10 ** (k / 65) <= stop * (1 + 1e-9):
        points.append(BAND[0] * 10 ** (k / 65))
        k += 1
    return points


def spectrum_folder(tmp_path, total_factor=1.0, freqs=None, log=None):
    """A flat 100 nV/sqrt(Hz) spectrum, whose integral is exact, and a
    total of total_factor times it in run.log."""
    freqs = freqs or grid()
    (tmp_path / "noise.txt").write_text("".join(f" {f:.10e}  {1e-7:.10e} \n" for f in freqs))
    exact_uv = 1e6 * 1e-7 * math.sqrt(freqs[-1] - freqs[0])
    text = log if log is not None else f"noise_uvrms = {exact_uv * total_factor:.10e}\n"
    (tmp_path / "run.log").write_text(text)
    return tmp_path, exact_uv


@pytest.mark.parametrize("factor, dev", [(1.0, 0.0), (1.021, 2.1), (0.979, 2.1), (1.019, 1.9)])
def test_noise_post_deviation_both_signs(tmp_path, factor, dev):
    folder, exact_uv = spectrum_folder(tmp_path, factor)
    out, values = run_post(folder)
    assert out.returncode == 0, out.stderr
    assert values["noise_int_uvrms"] == pytest.approx(exact_uv, rel=1e-5)
    assert values["noise_int_dev_pct"] == pytest.approx(dev, abs=1e-4)


# the spectrum must reach within 0.1 % of 150 Hz
@pytest.mark.parametrize("short, passes", [(0.0009, True), (0.0011, False)])
def test_noise_post_stop_limit(tmp_path, short, passes):
    freqs = grid()[:-1] + [BAND[1] * (1 - short)]
    out, _ = run_post(spectrum_folder(tmp_path, freqs=freqs)[0])
    assert (out.returncode == 0) == passes, out.stderr


@pytest.mark.parametrize("log", ["", "noise_uvrms = nan\n", "noise_uvrms = -1.5\n",
                                 "noise_uvrms = 0\n", "noise_uvrms = 1.5 uV\n"])
def test_noise_post_garbled_total_fails(tmp_path, log):
    folder, _ = spectrum_folder(tmp_path, log=log)
    out, values = run_post(folder)
    assert out.returncode != 0
    assert not values


def test_noise_post_garbled_spectrum_fails(tmp_path):
    folder, _ = spectrum_folder(tmp_path)
    rows = (folder / "noise.txt").read_text().splitlines()
    rows[40] = " 1.2e+00  abc "
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")
    out, values = run_post(folder)
    assert out.returncode != 0
    assert not values


@pytest.mark.parametrize("missing", ["noise.txt", "run.log"])
def test_noise_post_missing_input_fails(tmp_path, missing):
    folder, _ = spectrum_folder(tmp_path)
    (folder / missing).unlink()
    out, values = run_post(folder)
    assert out.returncode != 0
    assert not values


# ---- Offset ---------------------------------------------------------------------------------

# the follower reads vos less (vcm + vos) / a0 and the common-mode term
@pytest.mark.parametrize("vos", [1.5e-3, -2.5e-3, 3e-3])
def test_offset_reads_value_and_sign(tmp_path, vos):
    found = run_deck(tmp_path, "offset.sp", vos=vos)
    assert found["vos_mv"] == pytest.approx(hand_vos_mv({**NOMINAL, "vos": vos}), abs=1e-4)
    assert found["vos_mv"] == pytest.approx(1e3 * vos, abs=0.02)


def test_offset_twice_the_source_reads_twice(tmp_path):
    one = run_deck(tmp_path / "one", "offset.sp", vos=-1.5e-3, cmrr=1e12, a0=1e8)
    two = run_deck(tmp_path / "two", "offset.sp", vos=-3e-3, cmrr=1e12, a0=1e8)
    assert two["vos_mv"] / one["vos_mv"] == pytest.approx(2, rel=1e-4)


# ---- PSRR -----------------------------------------------------------------------------------

# OUT carries kvdd VDDA after both poles, so PSRR is |Ad| / kvdd: 99.96 dB
# at 100 Hz and 80.00 dB at 1 kHz with 0.1
@pytest.mark.parametrize("kvdd", [0.1, 0.05])
def test_psrr_reads_known_supply_gain(tmp_path, kvdd):
    known = {**NOMINAL, "kvdd": kvdd}
    found = run_deck(tmp_path, "psrr.sp", kvdd=kvdd)
    assert found["psrr_100hz_db"] == pytest.approx(hand_psrr(100, known), abs=0.01)
    assert found["psrr_1khz_db"] == pytest.approx(hand_psrr(1000, known), abs=0.01)


def test_psrr_twice_the_supply_gain_reads_6db_less(tmp_path):
    one = run_deck(tmp_path / "one", "psrr.sp", kvdd=0.05)
    two = run_deck(tmp_path / "two", "psrr.sp", kvdd=0.1)
    for name in ("psrr_100hz_db", "psrr_1khz_db"):
        assert two[name] == pytest.approx(one[name] - 6.0206, abs=0.01)


def test_psrr_without_supply_path_fails(tmp_path):
    deck_fails(tmp_path, "psrr.sp", ["psrr_100hz_db", "psrr_1khz_db"], kvdd=0)


# ---- Supply current ---------------------------------------------------------------------------

# 3.3 V on 1.65 MOhm is 2 uA beside the 0.5 uA reference, counted once
@pytest.mark.parametrize("rq, ibias, iq", [(1.65e6, 0.5e-6, 2.5), (0.825e6, 0.5e-6, 4.5),
                                           (1.65e6, 1e-6, 3.0)])
def test_iq_counts_the_reference_once(tmp_path, rq, ibias, iq):
    found = run_deck(tmp_path, "iq.sp", rq=rq, ibias=ibias)
    assert found["iq_ua"] == pytest.approx(iq, rel=1e-4)


# ---- Power-up post ----------------------------------------------------------------------

FLAT     = os.path.join(CASES, "flat.spice")
TAIL     = ["x1", "x2", "x3", "x4"]
SECOND   = ["x12", "x13", "x14", "x15"]
SETTLED  = {"tail": 1e-6, "second": 3e-6, "other": 0.5e-6, "out": 0.9}


def flat_devices():
    """Name and model of each device of the flat stand-in."""
    with open(FLAT) as fh:
        rows = [line.split() for line in fh if line[:1] == "X"]
    return [(tok[0].lower(), tok[5]) for tok in rows]


def powerup_folder(tmp_path, tail_err=0.0, second_err=0.0, out_err=0.0, settle_us=150, end_us=400):
    """The flat stand-in with 1 uA in the tail and 3 uA in the second
    stage, split over four fingers (two read with the opposite sign), and
    OUT at 0.9 V. Up to settle_us the run reads zero everywhere, and from
    there the two branches are off by tail_err and second_err percent and
    OUT by out_err mV. Every other device changes by half its current, so
    that a figure that takes it in moves."""
    with open(FLAT) as fh:
        (tmp_path / "cells.spice").write_text(fh.read())
    times = [t * 1e-6 for t in range(0, end_us + 1, 10)]

    def late(value):
        return [0.0 if t < settle_us * 1e-6 - 1e-9 else value for t in times]

    op, tran = {}, {}
    for k, (name, model) in enumerate(flat_devices()):
        probe = f"i(@m.xdut.{name}.m{model}[id])"
        sign = -1 if k % 2 else 1
        if name in TAIL:
            value, err = SETTLED["tail"] / len(TAIL), tail_err
        elif name in SECOND:
            value, err = SETTLED["second"] / len(SECOND), second_err
        else:
            value, err = SETTLED["other"], 50.0
        op[probe] = [sign * value]
        tran[probe] = late(sign * value * (1 + err / 100))
    op["v(out)"] = [SETTLED["out"]]
    tran["v(out)"] = late(SETTLED["out"] + out_err / 1000)
    write_raw(tmp_path / "op.raw", None, op)
    write_raw(tmp_path / "tran.raw", times, tran)
    return tmp_path


def run_powerup(folder):
    return run_post_script(os.path.join(BENCHES, "powerup_post.py"), folder)


def test_powerup_post_settled_run(tmp_path):
    out, values = run_powerup(powerup_folder(tmp_path))
    assert out.returncode == 0, out.stderr
    assert values["i_tail_ua"] == pytest.approx(1.0, rel=1e-6)
    assert values["i_second_ua"] == pytest.approx(3.0, rel=1e-6)
    assert values["i_dev_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["out_dev_mv"] == pytest.approx(0.0, abs=1e-6)


# the rows allow 2 % and 5 mV: a hundredth beyond reads beyond
@pytest.mark.parametrize("errors, i_dev, out_dev", [
    ({"tail_err": 2.01}, 2.01, 0.0),
    ({"second_err": -2.01}, 2.01, 0.0),
    ({"tail_err": 1.99, "second_err": -1.99}, 1.99, 0.0),
    ({"out_err": 5.01}, 0.0, 5.01),
    ({"out_err": -5.01}, 0.0, 5.01),
    ({"out_err": 4.99}, 0.0, 4.99),
])
def test_powerup_post_limits(tmp_path, errors, i_dev, out_dev):
    out, values = run_powerup(powerup_folder(tmp_path, **errors))
    assert out.returncode == 0, out.stderr
    assert values["i_dev_pct"] == pytest.approx(i_dev, abs=1e-5)
    assert values["out_dev_mv"] == pytest.approx(out_dev, abs=1e-5)
    assert (values["i_dev_pct"] > 2) == (i_dev > 2)
    assert (values["out_dev_mv"] > 5) == (out_dev > 5)


@pytest.mark.parametrize("tail_err, second_err", [(1.5, -0.4), (0.4, -1.5), (-1.5, 0.4), (-0.4, 1.5)])
def test_powerup_post_worst_in_both_orders(tmp_path, tail_err, second_err):
    out, values = run_powerup(powerup_folder(tmp_path, tail_err, second_err))
    assert out.returncode == 0, out.stderr
    assert values["i_dev_pct"] == pytest.approx(1.5, abs=1e-5)


# The branches settle only at 250 us, after the stated time, so the
# figures read the unsettled run, not its end.
def test_powerup_post_reads_the_stated_time(tmp_path):
    out, values = run_powerup(powerup_folder(tmp_path, settle_us=250))
    assert out.returncode == 0, out.stderr
    assert values["i_dev_pct"] == pytest.approx(100.0, abs=1e-5)
    assert values["out_dev_mv"] == pytest.approx(900.0, abs=1e-5)


def test_powerup_post_run_ending_early_fails(tmp_path):
    out, values = run_powerup(powerup_folder(tmp_path, end_us=190))
    assert out.returncode != 0
    assert "before 0.0002 s" in out.stderr
    assert "i_dev_pct" not in values


@pytest.mark.parametrize("damage, says", [
    ("no_cells", "no file"),
    ("no_subckt", "no subcircuit ecg_preamp"),
    ("no_tail_net", "no tail finger"),
    ("no_tail_finger", "no tail finger"),
    ("no_second_finger", "no second finger"),
    ("garbled_raw", "unparsed value"),
    ("no_op", "no file"),
    ("no_out", "no v(out) in tran.raw"),
])
def test_powerup_post_bad_input_fails(tmp_path, damage, says):
    folder = powerup_folder(tmp_path)
    cells = folder / "cells.spice"
    if damage == "no_cells":
        cells.unlink()
    elif damage == "no_subckt":
        edit(cells, ".subckt ecg_preamp", ".subckt ecg_preamp_b")
    elif damage == "no_tail_net":
        cells.write_text(cells.read_text().replace(" tail ", " tail_b "))
    elif damage == "no_tail_finger":
        cells.write_text(cells.read_text().replace("IBIAS net_", "VDDA net_").replace("IBIAS tail", "VDDA tail"))
    elif damage == "no_second_finger":
        cells.write_text(cells.read_text().replace("n1 VSS VSS", "dm VSS VSS").replace("n1 OUT VSS", "dm OUT VSS"))
    elif damage == "garbled_raw":
        rows = (folder / "tran.raw").read_text().splitlines()
        rows[-1] = "\tabc"
        (folder / "tran.raw").write_text("\n".join(rows) + "\n")
    elif damage == "no_op":
        (folder / "op.raw").unlink()
    else:
        edit(folder / "tran.raw", "\tv(out)\t", "\tv(outb)\t")
    out, values = run_powerup(folder)
    assert out.returncode != 0
    assert says in out.stderr
    assert not values


# The deck writes the operating point before the ramp, and its
# transient outlasts the post's stated time.
def test_powerup_deck_runs_past_the_stated_time():
    with open(os.path.join(BENCHES, "powerup.sp")) as fh:
        deck = fh.read()
    with open(os.path.join(BENCHES, "powerup_post.py")) as fh:
        stated = float(re.search(r"^STATED_S = (\S+)$", fh.read(), re.M).group(1))
    words = [line.split()[:1] for line in deck.splitlines()]
    assert deck.index("write op.raw") < deck.index("\ntran ")
    assert words.count(["op"]) == 1 and words.index(["op"]) < words.index(["tran"])
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)u\b", deck, re.M)
    assert stop and float(stop.group(1)) * 1e-6 > stated
    assert "pwl(0 0 100u {vdd})" in deck


# ---- Rows file under sign-off ------------------------------------------------------------

SCRATCH_CONFIG = """include = ["signoff/ecg_preamp.limits.toml", "benches/preamp/rows.toml"]

[library]
cells     = ["ecg_preamp"]
layout    = ""
schematic = "tests/cases/preamp/miller.spice"
"""


def signoff(*args):
    return subprocess.run(["signoff", *args], cwd=ROOT, capture_output=True, text=True, timeout=300)


# The rows file with the locked limits, and the iq bench as sign-off
# composes it, on the transistor stand-in: 0.5 uA into a PMOS mirror of
# 1 : 2 : 3 reads about 3 uA, and a reference counted twice 3.5 uA.
def test_rows_run_under_signoff():
    os.makedirs(SCRATCH, exist_ok=True)
    config = os.path.join(SCRATCH, "scratch.toml")
    with open(config, "w") as fh:
        fh.write(SCRATCH_CONFIG)
    out = signoff("validate", config)
    assert out.returncode == 0, out.stdout + out.stderr
    out = signoff("sim", config, "iq", "--schematic", "--corner", "tt")
    m = re.search(r"^iq tt temp=27: iq_ua=(\S+)$", out.stdout, re.M)
    assert m, out.stdout + out.stderr
    assert float(m.group(1)) == pytest.approx(3.0, rel=0.03)
