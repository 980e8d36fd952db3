# ----------------------------------------------------------------------
# test_va.py  The model's table and the model comparison bench
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, printed_values

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_table  # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases", "va")
TABLE  = os.path.join(ROOT, "sizing", "n_table.txt")
DESIGN = os.path.join(ROOT, "params", "gmc_lpf4.dict")
RUNS   = os.path.join(ROOT, "build", "signoff", "gmc_lpf4.sim.va_ac", "spec", "va_ac")
POINT  = "tt_ibias_1e-08_temp_27"


# ---- Model table -------------------------------------------------------------------

def table(tmp_path, netlist, n_table=TABLE, design=DESIGN):
    out = tmp_path / "table.vams"
    code = model_table.main(["table", n_table, design, os.path.join(CASES, netlist), str(out)])
    return code, out.read_text() if out.exists() else None


def design_with(tmp_path, nmos, pmos):
    """The filter's dict with other mirror units."""
    text = open(DESIGN).read()
    for key, units in (("nmos_units", nmos), ("pmos_units", pmos)):
        text, count = re.subn(rf"^{key}\s.*$", f"{key:<14s} {{{units}}}", text, flags=re.M)
        assert count == 1
    path = tmp_path / "design.dict"
    path.write_text(text)
    return str(path)


def defined(text, name):
    m = re.search(rf"^`define {name}\s+(.+)$", text, re.M)
    assert m, f"no {name}"
    return m.group(1).strip()


# each coupling capacitor counts on both of its nodes
def test_table_sums_each_node(tmp_path):
    code, text = table(tmp_path, "wiring.spice")
    assert code == 0
    for name, value in (("CWIRE_1", 120e-15), ("CWIRE_2", 220e-15), ("CWIRE_3", 301e-15), ("CWIRE_4", 401e-15)):
        assert float(defined(text, name)) == pytest.approx(value, rel=1e-6)


# the sizing reads the same sums
def test_wiring_file_holds_each_node(tmp_path):
    out = tmp_path / "wiring.txt"
    assert model_table.main(["wiring", os.path.join(CASES, "wiring.spice"), str(out)]) == 0
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [r[0] for r in rows] == ["x1", "x2", "x3", "OUT"]
    assert [float(r[1]) for r in rows] == pytest.approx([120e-15, 220e-15, 301e-15, 401e-15], rel=1e-6)


def test_wiring_file_of_a_bad_netlist_fails(tmp_path, capsys):
    out = tmp_path / "wiring.txt"
    assert model_table.main(["wiring", os.path.join(CASES, "nowire.spice"), str(out)]) == 1
    assert not out.exists() and "no wiring capacitance on x3" in capsys.readouterr().err


# VDDA carries the feed and four stages of IBIAS/3 each
@pytest.mark.parametrize("nmos, pmos, kiq", [
    ("12 4 4 4", "4 4 4", 5 / 3),
    ("12 4 4 8", "8 4 4", 2),
    ("12 4 4 16", "16 4 4", 8 / 3),
])
def test_table_ratios_and_supply(tmp_path, nmos, pmos, kiq):
    _, text = table(tmp_path, "wiring.spice", design=design_with(tmp_path, nmos, pmos))
    for k in range(1, 5):
        assert float(defined(text, f"MODEL_K{k}")) == pytest.approx(1 / 3, rel=1e-5)
    assert float(defined(text, "MODEL_KIQ")) == pytest.approx(kiq, rel=1e-5)


# a rise stage follows the feed and the PMOS input apart
def test_table_rise_follows_feed_and_input(tmp_path):
    _, text = table(tmp_path, "wiring.spice", design=design_with(tmp_path, "12 4 4 16", "8 4 4"))
    assert [float(defined(text, f"MODEL_K{k}")) for k in range(1, 5)] == pytest.approx([2 / 3, 1 / 3, 2 / 3, 1 / 3], rel=1e-5)
    assert float(defined(text, "MODEL_KIQ")) == pytest.approx(4 / 3 + 2 / 3 + 2 / 3 + 1 / 3 + 1 / 3, rel=1e-5)


@pytest.mark.parametrize("nmos, pmos, says", [
    ("12 4 4", "16 4 4", "unusable nmos_units '12 4 4'"),
    ("12 4 4 16", "16 four 4", "unusable pmos_units '16 four 4'"),
])
def test_table_bad_units_fail(tmp_path, capsys, nmos, pmos, says):
    code, text = table(tmp_path, "wiring.spice", design=design_with(tmp_path, nmos, pmos))
    assert code == 1 and text is None
    assert says in capsys.readouterr().err


def test_table_committed_dict(tmp_path):
    _, text = table(tmp_path, "wiring.spice")
    for k in range(1, 5):
        assert float(defined(text, f"MODEL_K{k}")) == pytest.approx(1 / 3, rel=1e-5)
    assert float(defined(text, "MODEL_KIQ")) == pytest.approx(8 / 3, rel=1e-5)


def test_table_takes_the_sizing_rows(tmp_path):
    _, text = table(tmp_path, "wiring.spice")
    assert defined(text, "N_N_T1").split(", ")[1] == "2.2430"
    assert defined(text, "VGS_P_T2").split(", ")[0] == "0.7285"


@pytest.mark.parametrize("netlist, says", [
    ("nowire.spice", "no wiring capacitance on x3"),
    ("garbled.spice", "unparsed value 'two'"),
    ("absent.spice", "no such file"),
])
def test_table_bad_netlist_fails(tmp_path, capsys, netlist, says):
    code, text = table(tmp_path, netlist)
    assert code == 1 and text is None
    assert says in capsys.readouterr().err


def test_table_missing_row_fails(tmp_path, capsys):
    lines = open(TABLE).read().splitlines()
    kept = [line for line in lines if not re.match(r"pfet\s+4\s+4\s+70\s+13\.333", line)]
    assert len(kept) == len(lines) - 1
    short = tmp_path / "n_table.txt"
    short.write_text("\n".join(kept) + "\n")
    code, text = table(tmp_path, "wiring.spice", str(short))
    assert code == 1 and text is None
    assert "no pfet row at 70 C" in capsys.readouterr().err


# ---- Comparison bench -----------------------------------------------------------------

def sim():
    out = subprocess.run(["signoff", "sim", "signoff/gmc_lpf4.toml", "va_ac", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr


def rerun(tmp_path, deck, osdi=None):
    """The composed deck of one sign-off run, run again in a private
    folder with its cells and a start-up file of its own."""
    shutil.copy(os.path.join(RUNS, POINT, "cells.spice"), tmp_path)
    (tmp_path / "run.sp").write_text(deck)
    init = ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10"]
    if osdi:
        init.append(f"osdi '{osdi}'")
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert out.returncode == 0, out.stdout + out.stderr
    return printed_values(out.stdout)


@pytest.fixture(scope="module")
def composed():
    sim()
    with open(os.path.join(RUNS, POINT, "run.sp")) as fh:
        return fh.read()


# a second copy of the extracted filter in the model's place reads nothing
def test_va_pair_of_extracted_filters(tmp_path, composed):
    model = re.compile(r"^NVA\s.*$", re.M)
    assert len(model.findall(composed)) == 1
    deck = model.sub("XVA    vddm  0 in outm ibiasm  gmc_lpf4", composed)
    found = rerun(tmp_path, deck)
    assert found["va_dev_db"] < 0.01
    assert abs(found["va_f3db_pct"]) < 0.01
    assert abs(found["va_iq_pct"]) < 0.01


# the model with one group doubled lowers one pole by half, about 6 dB
# above its corner, and fails the 0.5 dB row
def test_va_doubled_group_fails_the_row(tmp_path, composed):
    build = tmp_path / "model"
    shutil.copytree(os.path.join(ROOT, "build", "models"), build)
    patch = subprocess.run(["patch", "-p1", "--batch", "-d", str(build), "-i",
                            os.path.join(CASES, "double_group.patch")], capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    osdi = tmp_path / "double.osdi"
    out = subprocess.run(["openvaf", "gmc_lpf4.va", "-o", str(osdi)], cwd=build, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    run = tmp_path / "run"
    run.mkdir()
    found = rerun(run, composed, osdi)
    assert found["va_dev_db"] > 3
    assert found["va_f3db_pct"] < -10
