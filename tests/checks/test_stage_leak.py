# ----------------------------------------------------------------------
# test_stage_leak.py  Diode sizes of the leakage benches against the wells
# ----------------------------------------------------------------------

import os
import re

import klayout.db as db
import pytest

from conftest import ROOT

DECKS = [os.path.join(ROOT, "benches", name) for name in ("stage_leak.sp", "filter_leak.sp")]


def drawn(cell):
    """Deep n-well area and perimeter, and n-well outside it, in um."""
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "check", cell + ".gds"))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    um = layout.dbu
    deep = region(64, 18)
    well = (region(64, 20) - deep).merged()
    return (deep.area() * um * um, deep.perimeter() * um,
            well.area() * um * um, well.perimeter() * um)


def deck_sizes(deck, stage):
    with open(deck) as fh:
        text = fh.read()
    out = []
    for name, keys in ((f"XD{stage}", ("area", "perim")), (f"D{stage}", ("area", "pj"))):
        line = re.search(rf"^{name}\s.*$", text, re.M).group(0)
        out += [float(re.search(rf"\b{k}=([0-9.]+)", line).group(1)) for k in keys]
    return out


# the stage bench names its diodes by form, the filter bench by stage
@pytest.mark.parametrize("deck, stage, cell", [
    (DECKS[0], "R", "stage_rise_filter"), (DECKS[0], "F", "stage_fall_filter"),
    (DECKS[1], "1", "stage_rise_filter"), (DECKS[1], "2", "stage_fall_filter"),
    (DECKS[1], "3", "stage_rise_filter"), (DECKS[1], "4", "stage_fall_filter")])
def test_leak_deck_sizes_equal_the_drawn_wells(deck, stage, cell):
    for typed, measured in zip(deck_sizes(deck, stage), drawn(cell)):
        assert typed == pytest.approx(measured, abs=0.06)
