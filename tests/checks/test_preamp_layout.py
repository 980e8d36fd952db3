# ----------------------------------------------------------------------
# test_preamp_layout.py  Coupling of OUT to the inputs after extraction
# ----------------------------------------------------------------------

import os
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from model_table import TableError, read_text, spice_value  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "signoff", "ecg_preamp", "netlists", "ecg_preamp.spice")


# ---- Reader ---------------------------------------------------------------------

def coupling(path, one, other):
    """Total capacitance (F) between two nets of the extracted preamp."""
    text = read_text(path)
    m = re.search(r"^\.subckt\s+ecg_preamp\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise TableError(f"{path}: no subcircuit ecg_preamp")
    total = 0.0
    for line in m.group(0).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise TableError(f"{path}: unparsed capacitor line '{line}'")
        value = spice_value(words[3], path)
        if {words[1].upper(), words[2].upper()} == {one.upper(), other.upper()}:
            total += value
    return total


# ---- The drawn preamp ----------------------------------------------------------------

@pytest.mark.parametrize("net", ["INP", "INN"])
def test_out_has_no_coupling_to_an_input(net):
    assert coupling(NETLIST, "OUT", net) == 0.0


# ---- The reader itself -----------------------------------------------------------------

def write(tmp_path, lines):
    path = tmp_path / "ecg_preamp.spice"
    path.write_text(".subckt ecg_preamp VDDA VSS INP INN OUT IBIAS\n" + "\n".join(lines) + "\n.ends\n")
    return str(path)


@pytest.mark.parametrize("line", ["Cw1 OUT INP 0.5f", "Cw1 inp out 5e-16"])
def test_a_coupling_is_found_in_either_order(tmp_path, line):
    path = write(tmp_path, [line, "Cw2 OUT VSS 300f", "Cw3 INN INP 16f"])
    assert coupling(path, "OUT", "INP") == pytest.approx(0.5e-15)


def test_couplings_add_up(tmp_path):
    path = write(tmp_path, ["Cw1 OUT INN 1f", "Cw2 INN OUT 2f"])
    assert coupling(path, "OUT", "INN") == pytest.approx(3e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        coupling(str(tmp_path / "absent.spice"), "OUT", "INP")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["Cw1 OUT INP half"])
    with pytest.raises(TableError, match="unparsed value 'half'"):
        coupling(path, "OUT", "INP")


def test_other_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt gmc_lpf4 VDDA VSS IN OUT IBIAS\n.ends\n")
    with pytest.raises(TableError, match="no subcircuit ecg_preamp"):
        coupling(str(path), "OUT", "INP")
