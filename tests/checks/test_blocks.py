# ----------------------------------------------------------------------
# test_blocks.py  Layout checks on drawn preamp and filter blocks
# ----------------------------------------------------------------------

import functools
import os
import shutil
from collections import Counter

import pytest

from checks import block, centroid, shield
from checks.block import Part
from checks.layout import CheckError
from checks.run import run_cell

from conftest import CASES, ROOT, edit, run_post_script

PARTS  = ["pair_in_preamp", "pair_load_preamp", "pair_m6_preamp", "mirror_p_preamp", "caparray_preamp"]
FILTER = ["caparray_filter", "mirror_n_filter", "mirror_p_filter", "stage_rise_filter", "stage_fall_filter"]
CHECKS = ["centroid", "dummies", "rings", "shield"]
OPS    = os.path.join(ROOT, "tests", "cases", "wells")


# ---- Passing blocks -------------------------------------------------------------

# the library's block with its parts as subcells, flattened by the
# export, and the same block painted flat by the case writer
@pytest.mark.parametrize("name", ["preamp_drawn", "preamp_pass"])
def test_block_passes_every_check(case, name):
    results = case(name)
    for check in CHECKS:
        assert results[check].status == "pass", f"{check}: {results[check].text}"
    assert results["rings"].text.startswith(
        "outer p-tap loop on VSS; XM n-tap loop on VDDA, XI n-tap loop on tail, "
        "XL p-tap loop on VSS, XS p-tap loop on VSS;")
    assert "holding 78 fingers" in results["rings"].text
    assert results["centroid"].figure == 0.0
    assert "XS one device" in results["centroid"].text
    assert "top-plate wires of n1" in results["shield"].text


def test_flat_and_drawn_blocks_read_alike(case):
    drawn = case("preamp_drawn")
    flat = case("preamp_pass")
    assert [drawn[c].text for c in CHECKS] == [flat[c].text for c in CHECKS]


# ---- Rings ----------------------------------------------------------------------

@pytest.mark.parametrize("name, says", [
    ("preamp_outer_open",  "the outer p-tap ring is not a closed loop"),
    ("preamp_pair_open",   "the n-tap ring of XI (pair_in_preamp) is not a closed loop"),
    ("preamp_pair_on_vss", "the n-tap ring of XI (pair_in_preamp) is on VSS, intended tail"),
])
def test_block_ring_fault_fails(case, name, says):
    results = case(name)
    assert results["rings"].status == "FAIL"
    assert says in results["rings"].text
    assert results["dummies"].status == "pass"


# ---- Shield ---------------------------------------------------------------------

# a strip of one grid step along the 132.7 um right edge of the capm box
def test_block_capm_one_step_bare_fails(case):
    result = case("preamp_capm_bare")["shield"]
    assert result.status == "FAIL"
    assert "0.6635 um2 of the capm box uncovered" in result.text


def test_block_strip_just_outside_the_capm_box_passes(case):
    result = case("preamp_capm_edge")["shield"]
    assert result.status == "pass", result.text


# The shield's intent in a block comes from its arrays' parameters and
# the block nets on their top-plate pins.
class Parts:
    def __init__(self, *parts):
        self.parts = list(parts)


def array(name, shield="on", net="VSS", pins=None):
    params = {"primitive": "caparray", "cell": "caparray_x", "shield": shield, "net": net}
    return Part(name, "caparray_x", params, pins or {"T1": "n1", "OUT": "OUT", "VSS": "VSS"}, {}, {})


def test_block_shield_intent_from_the_array():
    found, net, _ = shield.block_intent(Parts(array("XC")))
    assert (found, net) == ("on", "VSS")


def test_block_without_array_has_no_shield():
    pair = Part("XI", "pair_x", {"primitive": "pair", "cell": "pair_x"}, {}, {}, {})
    assert shield.block_intent(Parts(pair))[0] == "off"


@pytest.mark.parametrize("parts", [
    (array("XC", shield="maybe"),),
    (array("XC", pins={"OUT": "OUT", "VSS": "VSS"}),),
    (array("XC"), array("XD", net="OUT", pins={"T1": "n2", "OUT": "OUT", "VSS": "OUT"})),
    (array("XC"), array("XD", shield="off")),
])
def test_block_shield_intent_refused(parts):
    with pytest.raises(CheckError):
        shield.block_intent(Parts(*parts))


# ---- Centroid -------------------------------------------------------------------

# A load finger moved by dx puts the load dx/4 from its common point, an
# input pair finger dx/24; the worst part is named in both orders.
@pytest.mark.parametrize("name, part, load, pair", [
    ("preamp_centroid_load", "XL", 10 / 4, 20 / 24),
    ("preamp_centroid_pair", "XI", 5 / 4, 40 / 24),
])
def test_block_worst_part(case, name, part, load, pair):
    result = case(name)["centroid"]
    assert result.status == "pass"
    assert result.figure == pytest.approx(max(load, pair), abs=0.01)
    assert f"({part} " in result.text
    assert f"XL {load:.2f}" in result.text
    assert f"XI {pair:.2f}" in result.text


def test_block_centroid_one_grid_step_fails(case):
    result = case("preamp_centroid_20nm")["centroid"]
    assert result.status == "FAIL"
    assert result.figure == pytest.approx(20 / 4, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_part_both_orders(order):
    found = {"XA": (1.0, "a"), "XB": (2.0, "b")}
    if order:
        found = dict(reversed(list(found.items())))
    assert centroid.worst_part(found) == "XB"


def test_worst_part_tie_goes_to_first_name():
    assert centroid.worst_part({"XB": (1.0, "b"), "XA": (1.0, "a")}) == "XA"


# ---- Inputs ---------------------------------------------------------------------

def copy_block(folder, name="preamp_pass", parts=PARTS):
    """A private copy of a block case with its parts' files."""
    for ext in ("gds", "ext"):
        shutil.copy(os.path.join(CASES, "check", f"{name}.{ext}"), folder)
    for cell in [name] + parts:
        shutil.copy(os.path.join(CASES, "params", f"{cell}.dict"), folder)
    spice = folder / "spice"
    spice.mkdir()
    for cell in [name] + parts:
        shutil.copy(os.path.join(CASES, "spice", f"{cell}.spice"), spice)
    return folder


def run_block(folder, name="preamp_pass", spice=True):
    return run_cell(name, str(folder), str(folder / f"{name}.dict"),
                    spice=str(folder / "spice") if spice else None)


def test_block_copy_passes(tmp_path):
    results = run_block(copy_block(tmp_path))
    assert [r.status for r in results] == ["pass"] * 4


SPOIL = {
    "gds_missing":         lambda f: os.remove(f / "preamp_pass.gds"),
    "ext_missing":         lambda f: os.remove(f / "preamp_pass.ext"),
    "ext_garbled":         lambda f: shutil.copy(os.path.join(ROOT, "tests", "cases", "garbled_ext.txt"),
                                                 f / "preamp_pass.ext"),
    "params_garbled":      lambda f: (f / "preamp_pass.dict").write_text("primitive {preamp\n"),
    "part_params_missing": lambda f: os.remove(f / "pair_in_preamp.dict"),
    "part_params_garbled": lambda f: (f / "mirror_p_preamp.dict").write_text("ring {ntap\n"),
    "part_params_other":   lambda f: edit(f / "pair_m6_preamp.dict", "cell       pair_m6_preamp",
                                          "cell       pair_load_preamp"),
    "schematic_missing":   lambda f: os.remove(f / "spice" / "preamp_pass.spice"),
    "schematic_other":     lambda f: edit(f / "spice" / "preamp_pass.spice", ".subckt preamp_pass",
                                          ".subckt preamp_other"),
    "schematic_no_ends":   lambda f: edit(f / "spice" / "preamp_pass.spice", ".ends", "* no ends"),
    "schematic_nets":      lambda f: edit(f / "spice" / "preamp_pass.spice", "XI dm INN n1 INP tail",
                                          "XI dm INN n1 INP"),
    "part_spice_missing":  lambda f: os.remove(f / "spice" / "pair_load_preamp.spice"),
    "part_spice_size":     lambda f: edit(f / "spice" / "pair_in_preamp.spice", "W=12.5", "W=twelve"),
    "part_spice_model":    lambda f: edit(f / "spice" / "pair_m6_preamp.spice",
                                          "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8"),
}


@pytest.mark.parametrize("kind", sorted(SPOIL))
def test_block_bad_input_fails_every_check(tmp_path, kind):
    folder = copy_block(tmp_path)
    SPOIL[kind](folder)
    results = run_block(folder)
    assert [r.check for r in results] == CHECKS
    for result in results:
        assert result.status == "FAIL", f"{result.check}: {result.text}"
        assert result.text.startswith("cannot run"), result.text


def test_block_without_schematic_folder_fails(tmp_path):
    results = run_block(copy_block(tmp_path), spice=False)
    for result in results:
        assert result.status == "FAIL"
        assert "no schematic folder" in result.text


# A part's schematic whose fingers differ from the drawing by 0.5 um
# finds no ring that holds them; the centroid cannot then sort the parts.
def test_block_part_not_in_its_ring_fails(tmp_path):
    folder = copy_block(tmp_path)
    text = (folder / "spice" / "pair_in_preamp.spice").read_text()
    (folder / "spice" / "pair_in_preamp.spice").write_text(text.replace("W=12.5", "W=12"))
    results = {r.check: r for r in run_block(folder)}
    assert results["rings"].status == "FAIL"
    assert "no n-tap loop holds the 28 pfet fingers of XI (pair_in_preamp)" in results["rings"].text
    assert results["centroid"].status == "FAIL"
    assert results["centroid"].text.startswith("cannot run")


# a part that asks for a dnw ring without the net of its deep n-well
def test_block_part_with_dnw_ring_cannot_run(tmp_path):
    folder = copy_block(tmp_path)
    edit(folder / "pair_load_preamp.dict", "ring       ptap", "ring       dnw")
    results = {r.check: r for r in run_block(folder)}
    for check in ("rings", "centroid"):
        assert results[check].status == "FAIL"
        assert results[check].text.startswith("cannot run"), results[check].text
        assert "no parameter 'nwell_net' for a dnw ring" in results[check].text


# ---- Filter -----------------------------------------------------------------------

FILTER_RINGS = ("outer p-tap loop on VSS; XN p-tap loop on VSS, XP n-tap loop on VDDA, "
                "XS1 dnw ring on s1 and n-tap loop on s1, XS2 dnw ring on s2 and n-tap loop on s2, "
                "XS3 dnw ring on s3 and n-tap loop on s3, XS4 dnw ring on s4 and n-tap loop on s4; "
                "closed, contacted on four sides, holding 112 fingers")


@functools.lru_cache(maxsize=None)
def filter_results(name):
    """Results of every check on one filter case, read once per run."""
    results = run_cell(name, os.path.join(CASES, "check"), os.path.join(CASES, "params", name + ".dict"),
                       spice=os.path.join(CASES, "spice"))
    return {r.check: r for r in results}


# the library's filter with its parts as subcells, flattened by the
# export, and the same filter painted flat by the case writer
@pytest.mark.parametrize("name", ["filter_drawn", "filter_pass"])
def test_filter_passes_every_check(name):
    results = filter_results(name)
    for check in CHECKS:
        assert results[check].status == "pass", f"{check}: {results[check].text}"
    assert results["rings"].text == FILTER_RINGS
    assert results["centroid"].figure == 0.0
    assert "XN 0.00, XP 0.00, XA 0.00 nm; XS1, XS2, XS3, XS4 stages, not judged" in results["centroid"].text
    assert "top-plate wires of x1, x2, x3, OUT along it" in results["shield"].text
    assert results["dummies"].text == "12 rows of 112 fingers, every row end a tied dummy"


def test_filter_flat_and_drawn_read_alike():
    drawn = filter_results("filter_drawn")
    flat = filter_results("filter_pass")
    assert [drawn[c].text for c in CHECKS] == [flat[c].text for c in CHECKS]


# mirrors wide enough to fold into two rows with a tap stripe between
def test_filter_with_stripes_passes():
    results = filter_results("filter_stripes")
    for check in CHECKS:
        assert results[check].status == "pass", f"{check}: {results[check].text}"
    assert results["rings"].text.startswith(
        "outer p-tap loop on VSS; XN p-tap loop on VSS with 1 tap stripe, "
        "XP n-tap loop on VDDA with 1 tap stripe, XS1 dnw ring on s1 and n-tap loop on s1,")


@pytest.mark.parametrize("name, says, sorted_out", [
    ("filter_xs2_on_vss",   "the p-tap loop of the dnw ring of XS2 (stage_fall_filter) is on VSS, intended s2", True),
    ("filter_xs4_on_vss",   "the p-tap loop of the dnw ring of XS4 (stage_fall_filter) is on VSS, intended s4", True),
    ("filter_finger_out",   "the pfet finger at (143.785, -10.515; 147.785, -8.515) um lies in no part's ring",
                            False),
    ("filter_ring_missing", "no p-tap loop inside an n-tap loop holds the 4 nfet fingers of XS4 (stage_fall_filter)",
                            False),
    ("filter_stripe_bare",  "the tap stripe at (157.060, -45.270; 236.010, -44.860) um in the n-tap ring of "
                            "XP (mirror_p_wide) has no contact", True),
])
def test_filter_ring_fault_fails(name, says, sorted_out):
    results = filter_results(name)
    assert results["rings"].status == "FAIL"
    assert results["rings"].text == says
    if sorted_out:
        assert results["centroid"].status == "pass", results["centroid"].text
    else:
        assert results["centroid"].text.startswith("cannot run: the parts cannot be found")


FILTER_SPOIL = {
    "stage_params_missing": lambda f: os.remove(f / "stage_rise_filter.dict"),
    "stage_params_garbled": lambda f: (f / "stage_fall_filter.dict").write_text("form {rise\n"),
    "stage_spice_missing":  lambda f: os.remove(f / "spice" / "stage_fall_filter.spice"),
    "stage_spice_nets":     lambda f: edit(f / "spice" / "filter_pass.spice", "XS1 IN x1 VDDA VSS s1",
                                           "XS1 IN x1 VDDA VSS"),
}


@pytest.mark.parametrize("kind", sorted(FILTER_SPOIL))
def test_filter_bad_input_fails_every_check(tmp_path, kind):
    folder = copy_block(tmp_path, "filter_pass", FILTER)
    FILTER_SPOIL[kind](folder)
    results = run_block(folder, "filter_pass")
    assert [r.check for r in results] == CHECKS
    for result in results:
        assert result.status == "FAIL", f"{result.check}: {result.text}"
        assert result.text.startswith("cannot run"), result.text


# a stage part's file read as a pair's, which names no ring
def test_filter_stage_read_as_pair_cannot_run(tmp_path):
    folder = copy_block(tmp_path, "filter_pass", FILTER)
    edit(folder / "stage_rise_filter.dict", "primitive  stage", "primitive  pair")
    results = {r.check: r for r in run_block(folder, "filter_pass")}
    for check in ("rings", "centroid"):
        assert results[check].status == "FAIL"
        assert results[check].text.startswith("cannot run"), results[check].text
        assert "parameter ring 'None' is not ptap, ntap or dnw" in results[check].text


# ---- Rings that a part asks for ----------------------------------------------------

STAGE = {"primitive": "stage", "cell": "stage_x"}
NFET  = ("sky130_fd_pr__nfet_g5v0d10v5", (2000, 4000))
PFET  = ("sky130_fd_pr__pfet_g5v0d10v5", (2000, 4000))


def test_stage_part_asks_for_a_dnw_and_an_ntap_ring():
    part = Part("XS1", "stage_x", STAGE, {"IN": "IN", "X": "x1", "S": "s1"}, Counter({NFET: 4, PFET: 4}), {})
    assert block.part_rings(part) == [("dnw", "s1", "s1", Counter({NFET: 4})),
                                      ("ntap", "s1", None, Counter({PFET: 4}))]


@pytest.mark.parametrize("params, fingers, says", [
    ({"primitive": "pair", "cell": "pair_x", "ring": "ptap", "net": "S"}, {PFET: 2}, "holds its pfet fingers"),
    ({"primitive": "pair", "cell": "pair_x", "ring": "dnw", "net": "S"}, {NFET: 2}, "no parameter 'nwell_net'"),
    ({"primitive": "pair", "cell": "pair_x", "ring": "nokit", "net": "S"}, {NFET: 2}, "is not ptap, ntap or dnw"),
    (STAGE, {NFET: 2}, "'S' is not a pin of stage_x"),
])
def test_part_rings_refused(params, fingers, says):
    pins = {"S": "s1"} if params is not STAGE else {"X": "x1"}
    part = Part("XA", params["cell"], params, pins, Counter(fingers), {})
    with pytest.raises(CheckError, match=says):
        block.part_rings(part)


# ---- Wells ------------------------------------------------------------------------

def wells_log(tmp_path, op):
    shutil.copy(os.path.join(OPS, op), tmp_path / "run.log")
    return run_post_script(os.path.join(ROOT, "benches", "preamp", "wells_post.py"), tmp_path)


# The input pair's n-well on the tail is the highest junction to the
# substrate; the mirror's n-well on VDDA lies lower.
def test_wells_post_reads_the_tail(tmp_path):
    out, values = wells_log(tmp_path, "op_preamp.txt")
    assert out.returncode == 0, out.stdout + out.stderr
    assert values["wells_fwd"] == pytest.approx(-1.9802, abs=1e-6)
    assert "n-well/substrate (substrate to tail)" in out.stdout


def test_wells_post_tail_below_ground_fails(tmp_path):
    out, values = wells_log(tmp_path, "op_preamp_forward.txt")
    assert out.returncode == 0
    assert values["wells_fwd"] == pytest.approx(0.01, abs=1e-9)


def test_wells_post_without_the_tail_fails(tmp_path):
    out, values = wells_log(tmp_path, "op_preamp_no_tail.txt")
    assert out.returncode == 1
    assert "wells_fwd" not in values
    assert "no voltage of well net tail" in out.stderr


def test_block_wells_are_the_two_ntap_rings():
    from checks import wells
    from checks.layout import CellView
    view = CellView("preamp_pass", os.path.join(CASES, "check"), os.path.join(CASES, "params", "preamp_pass.dict"))
    assert sorted(wells.junctions(view)) == [("n-well/substrate", wells.SUBSTRATE, "VDDA"),
                                             ("n-well/substrate", wells.SUBSTRATE, "tail")]
