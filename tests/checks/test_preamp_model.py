# ----------------------------------------------------------------------
# test_preamp_model.py  Preamp model's fit, table and comparison bench
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, printed_values

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import preamp_model  # noqa: E402
from model_table import TableError  # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases", "preamp_model")
DESIGN = os.path.join(ROOT, "params", "ecg_preamp.dict")
DECK   = os.path.join(ROOT, "benches", "preamp", "va_ol.sp")
STEP   = os.path.join(ROOT, "benches", "preamp", "va_step.sp")
TABLE  = os.path.join(ROOT, "models", "ecg_preamp_table.vams")
OSDI   = os.path.join(ROOT, "build", "osdi", "ecg_preamp.osdi")

ELEMENTS = {"gm1": 9.7e-6, "g1": 3.0e-8, "c1": 1.6e-12, "gm_load": 7.2e-6, "c_load": 1.5e-12,
            "gm2": 4.3e-5, "g2": 2.6e-7, "c2": 4.5e-13}
CC   = 13.7e-12
LOAD = 5e-12
MIM  = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": 0.0, "tol_m3": -0.025e-6}


# ---- Synthetic node voltages ---------------------------------------------------------

def nodes_of(e, freq, cc=CC, load=LOAD):
    """vid, n1, dm and OUT of the model's small-signal circuit for a unit
    drive, solved by nodal analysis at each frequency."""
    out = []
    for f in freq:
        s = 2j * math.pi * f
        # unknowns n1, dm, OUT; the pair's halves are gm1 / 2 each
        y = np.array([[e["g1"] + s * (e["c1"] + cc), e["gm_load"], -s * cc],
                      [0, e["gm_load"] + s * e["c_load"], 0],
                      [e["gm2"] - s * cc, 0, e["g2"] + s * (e["c2"] + load + cc)]])
        i = np.array([-e["gm1"] / 2, e["gm1"] / 2, 0])
        out.append(np.linalg.solve(y, i))
    out = np.array(out)
    return [np.ones(len(freq), complex), out[:, 0], out[:, 1], out[:, 2]]


FREQ = np.logspace(-2, 6, 161)


def test_fit_returns_the_elements():
    found = preamp_model.fit(FREQ, nodes_of(ELEMENTS, FREQ), CC, LOAD)
    for name, value in ELEMENTS.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


# unequal elements in both orders: the fit must follow each
@pytest.mark.parametrize("first, second", [("gm1", "gm2"), ("gm2", "gm1"), ("c1", "c2"), ("c2", "c1")])
def test_fit_tells_the_elements_apart(first, second):
    e = dict(ELEMENTS)
    e[first] *= 1.5
    e[second] *= 0.8
    found = preamp_model.fit(FREQ, nodes_of(e, FREQ), CC, LOAD)
    assert found[first] == pytest.approx(e[first], rel=1e-6)
    assert found[second] == pytest.approx(e[second], rel=1e-6)


# INP and INN swapped give a negative gm1, which no table may hold
def test_fit_of_swapped_inputs_fails():
    vid, n1, dm, out = nodes_of(ELEMENTS, FREQ)
    with pytest.raises(TableError, match="gm1"):
        preamp_model.fit(FREQ, [-vid, n1, dm, out], CC, LOAD)


def test_response_is_the_nodal_solution():
    vid, _, _, out = nodes_of(ELEMENTS, FREQ)
    assert np.allclose(preamp_model.response(ELEMENTS, CC, LOAD, FREQ), out / vid, rtol=1e-9)


# ---- Figures of a response -------------------------------------------------------------

# one pole at 10 Hz under 80 dB crosses unity near 100 kHz with 90 degrees
def test_figures_of_one_pole():
    freq = np.logspace(0, 7, 701)
    gain = 1e4 / (1 + 1j * freq / 10)
    a0, ugf, pm = preamp_model.figures(freq, gain)
    assert a0 == pytest.approx(20 * math.log10(1e4 / math.sqrt(1.01)), abs=1e-3)
    assert ugf == pytest.approx(10 * math.sqrt(1e8 - 1), rel=1e-3)
    assert pm == pytest.approx(90.006, abs=0.01)


# a second pole at the crossing takes 45 degrees off the margin
def test_figures_of_two_poles():
    freq = np.logspace(0, 7, 701)
    fp2 = 1e5
    gain = 1e4 / (1 + 1j * freq / 10) / (1 + 1j * freq / fp2)
    _, ugf, pm = preamp_model.figures(freq, gain)
    assert ugf == pytest.approx(78.6e3, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(ugf / fp2)), abs=0.05)


def test_figures_without_a_crossing_fail():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(TableError, match="unity"):
        preamp_model.figures(freq, 1e4 / (1 + 1j * freq / 10))


# ---- Miller capacitor from the netlist -----------------------------------------------------

def test_miller_counts_units_and_wiring():
    units, w, l, wire = preamp_model.miller(open(os.path.join(CASES, "miller.spice")).read(), "miller")
    assert (units, w, l) == (4, 20.45, 20.45)
    assert wire == pytest.approx(1.0835e-13 + 5e-15, rel=1e-9)


def test_mim_unit_by_hand():
    side = 20.45 - 0.025
    assert preamp_model.mim_unit(20.45, 20.45) == pytest.approx(2e-15 * side ** 2 + 0.19e-15 * 4 * side, rel=1e-12)


@pytest.mark.parametrize("netlist, says", [
    ("nounits.spice", "no MIM unit between n1 and OUT"),
    ("mixed.spice", "differ in size"),
    ("garbled.spice", "unparsed capacitor line"),
    ("other.spice", "no subcircuit ecg_preamp"),
])
def test_miller_of_a_bad_netlist_fails(netlist, says):
    with pytest.raises(TableError, match=says):
        preamp_model.miller(open(os.path.join(CASES, netlist)).read(), netlist)


# four units where the dict draws sixteen
def test_table_of_a_netlist_unlike_the_dict_fails(tmp_path, capsys):
    out = tmp_path / "table.vams"
    code = preamp_model.main(["table", DESIGN, os.path.join(CASES, "miller.spice"), str(out),
                              "--work", str(tmp_path / "work")])
    assert code == 1 and not out.exists()
    assert "4 Miller units" in capsys.readouterr().err


def test_table_of_a_missing_netlist_fails(tmp_path, capsys):
    out = tmp_path / "table.vams"
    code = preamp_model.main(["table", DESIGN, str(tmp_path / "absent.spice"), str(out)])
    assert code == 1 and not out.exists()
    assert "no such file" in capsys.readouterr().err


# ---- ngspice output ---------------------------------------------------------------------

@pytest.mark.parametrize("text, says", [
    ("iq = 4.5e-06\n", "'n1_level' printed 0 times"),
    ("n1_level = 0.88\nn1_level = 0.88\n", "printed 2 times"),
    ("n1_level = nan(x)\n", "unparsed value"),
])
def test_printed_level_must_be_single_and_numeric(text, says):
    with pytest.raises(TableError, match=says):
        preamp_model.printed(text, "n1_level", "run")


def test_response_file_must_hold_four_nodes(tmp_path):
    short = tmp_path / "fit.txt"
    short.write_text("\n".join(" ".join(["1.0"] * 9) for _ in range(30)) + "\n")
    with pytest.raises(TableError, match="not 12 columns"):
        preamp_model.read_response(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 two\n")
    with pytest.raises(TableError, match="unparsed data"):
        preamp_model.read_response(str(garbled))
    with pytest.raises(TableError, match="no such file"):
        preamp_model.read_response(str(tmp_path / "absent.txt"))


# ---- Comparison bench ---------------------------------------------------------------------

def bench(folder, deck=DECK, **standin):
    """A comparison deck with the stand-in, the model in a scaled or
    delayed copy, in the extracted preamp's place."""
    with open(deck) as fh:
        body = fh.read().split("\n", 1)[1]
    line = next(x for x in body.splitlines() if x.startswith("XDUT"))
    assert body.count(line) == 1
    body = body.replace(line, line + "".join(f" {k}={v!r}" for k, v in standin.items()))
    values = {"vdd": 3.3, "ibias": 0.5e-6, "vcm": 0.9, "cload": LOAD, **MIM}
    header = "* va_ol test\n" + "".join(f".param {k}={v!r}\n" for k, v in values.items())
    header += f".include {os.path.join(CASES, 'standin.spice')}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(header + body)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert out.returncode == 0, out.stdout + out.stderr
    return printed_values(out.stdout)


@pytest.fixture(scope="module")
def osdi():
    if not os.path.isfile(OSDI):
        pytest.fail(f"{OSDI} is not built; make test builds it")


def test_bench_model_against_itself_reads_nothing(tmp_path, osdi):
    found = bench(tmp_path)
    assert found["va_gain_dev_db"] < 1e-3
    assert found["va_phase_dev_deg"] < 1e-3
    assert abs(found["va_iq_pct"]) < 1e-6


# Above the first pole the gain falls as 1 / CC, so a copy with its MIM
# part scaled by kc reads the ratio of the two capacitors there; 1.066
# lies just past 0.5 dB and 1.057 just inside.
@pytest.mark.parametrize("kc", [1.066, 1.057, 1 / 1.066])
def test_bench_gain_difference_is_the_capacitor_ratio(tmp_path, osdi, kc):
    units, w, l, wire = 16, 20.45, 20.45, 1.0835e-13
    side = w - 0.025
    unit = 2e-15 * side * side + 0.19e-15 * 4 * side
    ratio = (units * kc * unit + wire) / (units * unit + wire)
    found = bench(tmp_path, kc=kc)
    assert found["va_gain_dev_db"] == pytest.approx(abs(20 * math.log10(ratio)), abs=0.02)


# One more pole at fp on OUT of the extracted side shifts its phase by
# atan(f / fp) at its crossing; 5.5 and 4.5 degrees lie either side of
# the row's limit.
@pytest.mark.parametrize("shift", [5.5, 4.5])
def test_bench_phase_difference_is_the_added_pole(tmp_path, osdi, shift):
    plain = bench(tmp_path / "plain")
    fp = plain["ugf_khz"] * 1e3 / math.tan(math.radians(shift))
    found = bench(tmp_path / "pole", rpole=1 / (2 * math.pi * fp * LOAD))
    expected = math.degrees(math.atan(found["ugf_khz"] * 1e3 / fp))
    assert found["va_phase_dev_deg"] == pytest.approx(expected, abs=0.05)
    assert (found["va_phase_dev_deg"] > 5) == (shift > 5)


# The stand-in's OUT is an ideal buffer behind rpole, so its output
# resistance is rpole, against the model's 1 / G2 at 27 C.
@pytest.mark.parametrize("factor", [1.2, 1 / 1.2])
def test_bench_output_resistance_in_both_orders(tmp_path, osdi, factor):
    text = open(TABLE).read()
    g2 = float(text.split("`define G2_T", 1)[1].split("\n", 1)[0].split(",")[1])
    found = bench(tmp_path, rpole=factor / g2)
    assert found["rout_ext_mohm"] == pytest.approx(1e-6 * factor / g2, rel=1e-3)
    assert found["va_rout_pct"] == pytest.approx(100 * (1 / factor - 1), abs=0.1)


def test_step_model_against_itself_reads_nothing(tmp_path, osdi):
    found = bench(tmp_path, STEP)
    assert abs(found["va_slew_pct"]) < 0.05


# the slewing pair charges CC with its tail current, so a larger MIM
# part on the extracted side slows it by the ratio of the capacitors
@pytest.mark.parametrize("kc", [1.1, 1 / 1.1])
def test_step_slew_follows_the_capacitor(tmp_path, osdi, kc):
    side = 20.45 - 0.025
    unit = 2e-15 * side * side + 0.19e-15 * 4 * side
    ratio = (16 * kc * unit + 1.0835e-13) / (16 * unit + 1.0835e-13)
    found = bench(tmp_path, STEP, kc=kc)
    assert found["va_slew_pct"] == pytest.approx(100 * (ratio - 1), rel=0.05)
    assert found["slew_va_vus"] == pytest.approx(1e-6 / (16 * unit + 1.0835e-13) * 1e-6, rel=0.1)


# with no step the measures find nothing and no slope is printed, which
# sign-off reads as a run without a value
def test_step_without_a_step_prints_no_slope(tmp_path, osdi):
    with open(STEP) as fh:
        text = fh.read()
    flat = tmp_path / "flat.sp"
    flat.write_text(text.replace("pulse({vcm} {vcm + 0.5}", "pulse({vcm} {vcm}"))
    found = bench(tmp_path / "run", str(flat))
    assert "va_slew_pct" not in found and "slew_ext_vus" not in found
