"""The card's body temperature coefficients of res_xhigh_po, read from the kit's model files into the tables.

Route one: `sweep.card_res_tc` reads `.model resbody` of `.subckt sky130_fd_pr__res_xhigh_po` and evaluates its
tc1, tc2 and tnom with the corner's params, from the files the set's manifest hashes. Route two: the values typed
by hand in tests/test_res_tc.py. The two must agree, and the built sets must hold them. A garbled or missing
line in a copy of the model files must fail with the file and line named, never default.
"""
import re
import shutil
from pathlib import Path

import pytest

from tensyn import ngspice, sweep, tables
from test_res_tc import TC1, TC2, TNOM_C

ROOT = Path(__file__).resolve().parent.parent
REAL_ROOT = ROOT / "build/tables"
RUNS = ROOT / "build/tests/res_card"
MODEL_LINE = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"


def test_hand_values_are_the_briefs():
    assert (TC1, TC2, TNOM_C) == pytest.approx((-2.47e-3, 2.7e-6, 25.0), rel=1e-12)


@pytest.mark.parametrize("corner", tables.CORNERS)
def test_card_read_from_the_kit(corner):
    card = sweep.card_res_tc(corner)
    assert card["tc1_per_k"] == pytest.approx(TC1, rel=1e-12)
    assert card["tc2_per_k2"] == pytest.approx(TC2, rel=1e-12)
    assert card["tnom_c"] == TNOM_C
    assert card["file"].endswith("continuous/models_resistors.spice")
    lines = Path(card["file"]).read_text().splitlines()
    assert lines[card["line"] - 1].strip() == MODEL_LINE


@pytest.mark.parametrize("corner,temp_c", [("tt", 27), ("ss", -40), ("ff", 125)])
def test_tables_hold_the_card(corner, temp_c):
    """The set's res_xhigh_po.npz against the hand values (built by the sweep when absent: a failure, not a skip)."""
    sweep.ensure_set(corner, temp_c, REAL_ROOT, runs=RUNS / "sweep")
    ts = tables.load(corner, temp_c, REAL_ROOT)
    res = ts.resistor(0.35)
    assert (res.tc1_per_k, res.tc2_per_k2, res.tnom_c) == pytest.approx((TC1, TC2, TNOM_C), rel=1e-12)
    assert ts.manifest["facts"]["res_card_tc"]["source"].endswith("continuous/models_resistors.spice:195")
    assert res.card_factor(125) == pytest.approx(0.7800, abs=1e-4)
    assert res.card_factor(-40) == pytest.approx(1.1720, abs=1e-4)
    assert res.card_factor(25) == 1.0


def test_card_factor_over_arrays():
    got = tables.card_factor([-40, 25, 27, 125], TC1, TC2, TNOM_C)
    assert got == pytest.approx([1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2, 1.0, 1 - 2.47e-3 * 2 + 2.7e-6 * 4,
                                 1 - 0.247 + 0.027], rel=1e-12)
    assert isinstance(tables.card_factor(125, TC1, TC2, TNOM_C), float)


# --- the evaluator ---------------------------------------------------------------------------------------------

PARAMS = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mc_pr_switch": 0.0, "one": 1.0}


def lookup(name):
    if name not in PARAMS:
        raise sweep.CardError(f"{name} is not defined")
    return PARAMS[name]


@pytest.mark.parametrize("text,want", [
    ("{2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)", 2000.0),
    ("{-1.47e-3-5e-7*2000}", -2.47e-3), ("2.7e-6", 2.7e-6), ("25", 25.0), ("-(2 - 3) * 4 / 8", 0.5),
    ("1k + 2meg - 3u", 1e3 + 2e6 - 3e-6), ("MC_PR_SWITCH * AGAUSS(0, 1.0, 1) + one", 1.0),
])
def test_evaluator_takes(text, want):
    assert sweep.card_value(text, lookup, "deck.sp:1") == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("text,match", [
    ("2 ** 3", "unexpected '\\*'"), ("exp(1)", r"function exp\(\) is not taken"), ("one ? 1 : 2", "cannot read"),
    ("one * GAUSS(0, 1, 1)", "Monte Carlo draw"), ("1 / 0", "division by zero"), ("(1 + 2", "expected"),
    ("{1 + 2)", "expected '}'"), ("nosuchparam + 1", "nosuchparam is not defined"), ("", "unexpected end"),
    ("1e", "cannot read"), ("2 3", "unexpected 3"),
])
def test_evaluator_refuses(text, match):
    with pytest.raises(sweep.CardError) as err:
        sweep.card_value(text, lookup, "deck.sp:7")
    assert re.search(match, str(err.value)), str(err.value)
    if "nosuchparam" not in text:
        assert str(err.value).startswith("deck.sp:7: ")


# --- garbled copies of the model files -------------------------------------------------------------------------

def copied_files(tmp_path, corner="tt", edit=None, which="continuous/models_resistors.spice"):
    """The corner's file list with one file replaced by an edited copy under tmp_path."""
    files = ngspice.library_files(corner)
    kit = ngspice.kit_library().parent
    out = []
    for path in files:
        if path == (kit / which).resolve():
            dst = tmp_path / path.name
            shutil.copy(path, dst)
            if edit is not None:
                text = dst.read_text()
                new = edit(text)
                assert new != text, "the edit changed nothing"
                dst.write_text(new)
            path = dst
        out.append(path)
    assert any(p.parent == tmp_path for p in out)
    return out


def test_unedited_copy_reads_the_same(tmp_path):
    card = sweep.card_res_tc("tt", copied_files(tmp_path))
    assert (card["tc1_per_k"], card["tc2_per_k2"], card["tnom_c"]) == pytest.approx((TC1, TC2, TNOM_C))
    assert card["file"] == str(tmp_path / "models_resistors.spice") and card["line"] == 195


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("sw_sky130_fd_pr__res_xhigh_po_rs} tc2", "nosuchparam} tc2"),
     r"models_resistors.spice:195: tc1: nosuchparam is a .param of none of the 119 files corner tt loads"),
    (lambda t: t.replace(MODEL_LINE, ""), r"models_resistors.spice:161: .subckt sky130_fd_pr__res_xhigh_po has 0 "
                                          r"`.model resbody` lines"),
    (lambda t: t.replace(" tnom = 25\n\n.model reshead", "\n\n.model reshead"),
     r"models_resistors.spice:195: .model resbody has no tnom"),
    (lambda t: t.replace("tc1 = {-1.47e-3-5e-7*sw", "tc1 = {-1.47e-3-5e-7**sw"),
     r"models_resistors.spice:195: tc1: unexpected '\*'"),
    (lambda t: t.replace("tc2 = 2.7e-6 tnom", "tc2 = 2.7e-6x tnom"), r"models_resistors.spice:195: tc2: cannot read"),
    (lambda t: t.replace("tc2 = 2.7e-6 tnom", "tc2 = tnom"), r"models_resistors.spice:195: tc2 has no value"),
    (lambda t: t.replace(MODEL_LINE, MODEL_LINE + "\n" + MODEL_LINE), r"has 2 `.model resbody` lines"),
    (lambda t: t.replace(".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  sky130_fd_pr__res_xhigh_px r0"),
     r"0 definitions of .subckt sky130_fd_pr__res_xhigh_po"),
    # the resbody of another subckt is not taken for the one of res_xhigh_po
    (lambda t: t.replace(MODEL_LINE, "").replace(".ends sky130_fd_pr__res_high_po",
                                                 ".model resbody r tc1 = 1 tc2 = 1 tnom = 1\n"
                                                 ".ends sky130_fd_pr__res_high_po"),
     r"res_xhigh_po has 0 `.model resbody` lines"),
])
def test_garbled_model_file_fails(tmp_path, edit, match):
    files = copied_files(tmp_path, edit=edit)
    with pytest.raises(sweep.CardError, match=match) as err:
        sweep.card_res_tc("tt", files)
    if "definitions of .subckt" not in match:          # a missing subckt has no line to name
        assert str(tmp_path) in str(err.value)


def test_garbled_param_names_its_own_line(tmp_path):
    files = copied_files(tmp_path, edit=lambda t: t.replace("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor^0.0}"),
                         which="continuous/parameters_res_nom.spice")
    with pytest.raises(sweep.CardError, match=r"models_resistors.spice:195: tc1: .*parameters_res_nom.spice:18: "
                                              r"sw_sky130_fd_pr__res_xhigh_po_rs: cannot read '\^0.0"):
        sweep.card_res_tc("tt", files)


def test_draw_left_on_is_refused(tmp_path):
    """With MC_PR_SWITCH = 1 in the corner's section the sheet resistance is a draw, so tc1 is refused."""
    files = copied_files(tmp_path, edit=lambda t: t.replace(".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0",
                                                            ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1"),
                         which="sky130.lib.spice")
    with pytest.raises(sweep.CardError, match=r"parameters_res_nom.spice:18: sw_sky130_fd_pr__res_xhigh_po_rs: the "
                                              r"value depends on a Monte Carlo draw"):
        sweep.card_res_tc("tt", files)


def test_param_defined_twice_differently_is_refused(tmp_path):
    files = copied_files(tmp_path, edit=lambda t: t.replace(".param corner_factor=1\n",
                                                            ".param corner_factor=1\n.param corner_factor=2\n", 1),
                         which="sky130.lib.spice")
    with pytest.raises(sweep.CardError, match=r"corner_factor is defined differently at .*sky130.lib.spice:52, "
                                              r".*sky130.lib.spice:53"):
        sweep.card_res_tc("tt", files)
