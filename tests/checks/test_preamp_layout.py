# ----------------------------------------------------------------------
# test_preamp_layout.py  Coupling of OUT to the inputs after extraction
# ----------------------------------------------------------------------

import os
import re

import pytest

from conftest import ROOT

NETLIST = os.path.join(ROOT, "build", "signoff", "ecg_preamp", "netlists", "ecg_preamp.spice")
UNITS   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# ---- Reader ---------------------------------------------------------------------

def coupling(path, one, other):
    """Total capacitance (F) between two nets of an extracted netlist."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file; make writes it")
    with open(path) as fh:
        text = fh.read()
    if not re.search(r"^\.subckt\s+ecg_preamp\b", text, re.M | re.I):
        raise ValueError(f"{path}: no subcircuit ecg_preamp")
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: unparsed capacitor '{line.strip()}'")
        m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)F?", words[3], re.I)
        if not m:
            raise ValueError(f"{path}:{number}: unparsed value '{words[3]}'")
        if {words[1].upper(), words[2].upper()} == {one.upper(), other.upper()}:
            total += float(m.group(1)) * UNITS[m.group(2).lower()]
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
    with pytest.raises(ValueError, match="no such file"):
        coupling(str(tmp_path / "absent.spice"), "OUT", "INP")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["Cw1 OUT INP half"])
    with pytest.raises(ValueError, match="unparsed value 'half'"):
        coupling(path, "OUT", "INP")


def test_other_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt gmc_lpf4 VDDA VSS IN OUT IBIAS\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit ecg_preamp"):
        coupling(str(path), "OUT", "INP")
