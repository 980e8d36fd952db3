# ----------------------------------------------------------------------
# test_preamp_sizing.py  Preamp hand figures against its schematic benches
# ----------------------------------------------------------------------

import csv
import os
import statistics

import pytest

from conftest import ROOT

HAND   = os.path.join(ROOT, "sizing", "preamp_hand.txt")
VALUES = [os.path.join(ROOT, "build", "signoff", f"ecg_preamp.sim.{bench}", "spec", "values.csv")
          for bench in ("ol", "noise", "iq", "offset")]
LIMIT  = 0.15

# hand figure, the row of the sign-off run and the point it is read at;
# the offset's sigma is taken over the row's mismatch samples
PAIRS = [
    ("ugf_khz",         "ugf",    "tt temp=27"),
    ("ugf_hot_khz",     "ugf",    "tt temp=70"),
    ("pm_deg",          "pm",     "tt temp=27"),
    ("noise_uvrms",     "noise",  "tt temp=27"),
    ("noise_hot_uvrms", "noise",  "tt temp=70"),
    ("iq_ua",           "iq",     "tt temp=27"),
    ("offset_sigma_mv", "offset", "sigma"),
]


# ---- Readers ------------------------------------------------------------------

def read_hand(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    figures = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2:
                raise ValueError(f"{path}: unparsed line '{line.strip()}'")
            try:
                figures[words[0]] = float(words[1])
            except ValueError:
                raise ValueError(f"{path}: unparsed value in '{line.strip()}'") from None
    return figures


def read_schematic(paths):
    """Values of the schematic items of sign-off's runs, by row and point."""
    values = {}
    for path in paths:
        if not os.path.isfile(path):
            raise ValueError(f"{path}: no such file; make test writes it")
        with open(path) as fh:
            for rec in csv.DictReader(fh):
                if rec["netlist"] == "schematic":
                    values.setdefault(rec["row"], {})[rec["where"]] = float(rec["value"])
    return values


def measured(values, row, where):
    if row not in values:
        raise ValueError(f"no schematic values of row {row}")
    if where == "sigma":
        samples = list(values[row].values())
        if len(samples) < 2:
            raise ValueError(f"row {row} has {len(samples)} samples")
        return statistics.stdev(samples)
    if where not in values[row]:
        raise ValueError(f"row {row} has no value at {where}")
    return values[row][where]


def misses(hand, values):
    """Hand figures further than LIMIT from their bench, as text."""
    out = []
    for name, row, where in PAIRS:
        if name not in hand:
            raise ValueError(f"no hand figure {name}")
        bench = measured(values, row, where)
        if abs(hand[name] / bench - 1) > LIMIT:
            out.append(f"{name} {hand[name]:.4g} against {bench:.4g} of {row} at {where}")
    return out


# ---- The sizing against the run of make ------------------------------------------

def test_hand_figures_lie_within_15_percent_of_the_schematic_benches():
    assert misses(read_hand(HAND), read_schematic(VALUES)) == []


# ---- The comparison itself ----------------------------------------------------------

def bench_like(hand):
    values = {}
    for name, row, where in PAIRS:
        if where == "sigma":
            spread = hand[name] * (39 / 40) ** 0.5
            values[row] = {f"tt sample {k}": (spread if k % 2 else -spread) for k in range(1, 41)}
        else:
            values.setdefault(row, {})[where] = hand[name]
    return values


@pytest.fixture
def hand():
    return {name: 10.0 for name, _, _ in PAIRS}


def test_equal_figures_pass(hand):
    assert misses(hand, bench_like(hand)) == []


# a figure off by 14 % passes, by 16 % or by a factor of 2 fails, either way
@pytest.mark.parametrize("factor, fails", [(1.14, False), (0.88, False), (1.16, True), (0.85, True),
                                           (2.0, True), (0.5, True)])
def test_one_figure_off(hand, factor, fails):
    for name, _, _ in PAIRS:
        bench = bench_like(hand)
        changed = dict(hand)
        changed[name] = hand[name] * factor
        assert bool(misses(changed, bench)) == fails, name


def test_missing_hand_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_hand(str(tmp_path / "absent.txt"))


def test_garbled_hand_file_fails(tmp_path):
    path = tmp_path / "hand.txt"
    path.write_text("ugf_khz 113.1\npm_deg sixty\n")
    with pytest.raises(ValueError, match="unparsed value"):
        read_hand(str(path))


def test_missing_bench_value_fails(hand):
    values = bench_like(hand)
    del values["pm"]
    with pytest.raises(ValueError, match="no schematic values of row pm"):
        misses(hand, values)


def test_missing_hand_figure_fails(hand):
    del hand["iq_ua"]
    with pytest.raises(ValueError, match="no hand figure iq_ua"):
        misses(hand, bench_like({**hand, "iq_ua": 10.0}))


def test_missing_schematic_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_schematic([str(tmp_path / "values.csv")])


def test_values_of_the_layout_are_not_taken(tmp_path, hand):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npm,tt temp=27,64.9,deg,layout\n")
    with pytest.raises(ValueError, match="no schematic values of row"):
        misses(hand, read_schematic([str(path)]))
