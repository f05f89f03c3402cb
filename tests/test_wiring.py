# --------------------------------------------------------------------------------------------------------------
# test_wiring.py  the floorplan's wiring and device cells against Magic
# --------------------------------------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from tensyn import design
from tensyn.layout import floorplan, wiring
from tensyn.layout.wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/ota5t/design.toml"
MEASURED = ROOT / "tests/cases/ota5t_8bf202c.toml"     # designs/ota5t/design.toml at 8bf202c
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"

# The top cell's own C elements (its wiring, with that wiring's coupling to the device cells below), fF.
# Layout of `make layout` at 8bf202c with one text label a net added, extracted by Magic 8.3.629 with
# `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`:
# gds read, load ota5t, extract all, ext2spice hierarchy on, ext2spice cthresh 0, ext2spice.
VOUT_EXTRACTED_FF = 20.49
ND_EXTRACTED_FF = 20.95
TOLERANCE = 0.25

# Each net's whole C in the flat extraction of that layout (`python3 -m tensyn layout MEASURED` at 8bf202c,
# the same labels and commands without `ext2spice hierarchy on`), the supplies counted as ground, fF.
# node_caps reads within 2 % of these; losing the device cells' part reads half.
FLAT_FF = {"vout": 41.87, "nd": 43.99, "tail": 75.71}
FLAT_TOLERANCE = 0.10

# One device cell's own C elements in the hierarchical extraction above, by the nodes the cell joins
# (its S columns, its D columns, its gates, ground), fF. ota5t_mirror_unit: nfet, 1 finger, L 2 um, W 2 um.
# ota5t_pair_unit: nfet, 15 fingers, L 0.25 um, W 2 um.
MIRROR_UNIT_FF = {("d", "s"): 0.06331, ("d", "g"): 0.14334, ("s", "g"): 0.14334, ("d", "ground"): 0.19003,
                  ("s", "ground"): 0.19003, ("g", "ground"): 0.65683}
PAIR_UNIT_FF = {("d", "s"): 4.0722, ("d", "g"): 0.64875, ("s", "g"): 0.64875, ("d", "ground"): 0.3985,
                ("s", "ground"): 0.3985, ("g", "ground"): 1.73253}

# Magic on test cells of met2 0.26 um wide (the same command, one cell at a time, flat), fF:
# two 20 um wires 0.4 um apart; one 21.6 um wire across 40 met1 columns 0.23 um wide at 0.54 um pitch,
# 2.26 um long, nets alternating b and c.
PAIR_COUPLING_FF, PAIR_GROUND_FF = 1.42857, 0.93271
CROSS_B_FF, CROSS_C_FF, CROSS_GROUND_FF = 0.85704, 0.8529, 1.55838

# sky130A.tech, extract section, nominal style: defaultareacap and defaultperimeter of allm2 metal2
M2_AREA_AF_UM2, M2_PERIMETER_AF_UM = 17.5, 37.76


def track(net, y, x0, x1):
    return {"net": net, "y": y, "x0": x0, "x1": x1, "vias": []}


def tracks(*rows):
    return {"blocks": {"b": {"tracks": [track(*r) for r in rows]}}}


def test_ota5t_vout_and_nd_against_the_extraction():
    caps = wiring.wire_caps(design.load(MEASURED))
    assert caps["vout"] * 1e15 == pytest.approx(VOUT_EXTRACTED_FF, rel=TOLERANCE)
    assert caps["nd"] * 1e15 == pytest.approx(ND_EXTRACTED_FF, rel=TOLERANCE)


def test_ota5t_nodes_against_the_flat_extraction():
    caps = wiring.drawn_caps(design.load(MEASURED))
    for net, flat in FLAT_FF.items():
        assert caps[net] * 1e15 == pytest.approx(flat, rel=FLAT_TOLERANCE), net


def test_the_sizing_reads_nodes_off_the_plan():
    caps = wiring.node_caps(floorplan.plan(design.load(MEASURED)))
    wire = wiring.wire_caps(design.load(MEASURED))
    for net in ("vout", "nd", "tail", "nb"):
        assert caps[net] > wire[net] > 0


def unit(d, nf=1, l=2000, x=0, y=0, s="s", g="g"):
    geo = floorplan.mos_geom("nfet", nf, l, 2000)
    return {"kind": "nfet", "nf": nf, "l": l, "w": 2000, "s": s, "d": d, "g": g,
            "diff": (x, y, x + geo["diff_w"], y + 2000), "cols": [x + c for c in geo["cols"]],
            "gates": [x + c for c in geo["gates"]], "pad_y": y + geo["pad_y"]}


def units(*blocks):
    return {"blocks": {f"b{i}": {"units": list(us)} for i, us in enumerate(blocks)}}


@pytest.mark.parametrize("cell,nf,l", [(MIRROR_UNIT_FF, 1, 2000), (PAIR_UNIT_FF, 15, 250)])
def test_one_device_cell_as_magic(cell, nf, l):
    table = wiring.cell_table(units([unit("d", nf, l)]))
    for (a, b), ff in cell.items():
        # the columns' ends read their substrate fringe a few per cent high
        rel = 0.1 if b == "ground" else 2e-3
        assert table[a][b] * 1e15 == pytest.approx(ff, rel=rel), (a, b)


@pytest.mark.parametrize("wide,narrow", [("x", "y"), ("y", "x")])
def test_a_unit_of_twice_the_fingers_reads_more(wide, narrow):
    caps = wiring.node_caps(units([unit(wide, nf=8, l=500)], [unit(narrow, nf=4, l=500)]))
    assert caps[wide] > 1.8 * caps[narrow]


def test_units_side_by_side_couple_across_the_gap():
    slot = floorplan.mos_geom("nfet", 1, 2000, 2000)["diff_w"] + floorplan.SLOT_GAP
    near = wiring.node_table(units([unit("a", s="p"), unit("b", s="q", x=slot)]))
    far = wiring.node_table(units([unit("a", s="p"), unit("b", s="q", x=slot + 20000)]))
    assert near["a"]["q"] > 0.1e-15
    assert "q" not in far["a"]
    assert near["a"]["ground"] < far["a"]["ground"]


def test_one_straight_track_by_hand():
    length, width = 100.0, 0.26
    hand = (length * width * M2_AREA_AF_UM2 + 2 * (length + width) * M2_PERIMETER_AF_UM) * 1e-18
    caps = wiring.net_caps(tracks(("x", 0, 0, 100000)))
    assert caps == {"x": pytest.approx(hand, rel=1e-9)}


def test_two_parallel_tracks_as_magic():
    table = wiring.net_table(tracks(("a", 130, 0, 20000), ("b", 790, 0, 20000)))
    assert table["a"]["b"] * 1e15 == pytest.approx(PAIR_COUPLING_FF, rel=1e-3)
    assert table["a"]["ground"] * 1e15 == pytest.approx(PAIR_GROUND_FF, rel=1e-3)


def test_a_track_across_columns_as_magic():
    cols = [155 + k * 540 for k in range(40)]
    unit = {"cols": cols, "diff": (0, -1000, 21600, 1260), "s": "c", "d": "b", "g": "g", "gates": [], "l": 250,
            "pad_y": 1260}
    plan = {"blocks": {"b": {"tracks": [track("a", 130, 0, 21600)], "units": [unit]}}}
    table = wiring.net_table(plan)
    assert table["a"]["b"] * 1e15 == pytest.approx(CROSS_B_FF, rel=5e-3)
    assert table["a"]["c"] * 1e15 == pytest.approx(CROSS_C_FF, rel=5e-3)
    assert table["a"]["ground"] * 1e15 == pytest.approx(CROSS_GROUND_FF, rel=5e-3)


@pytest.mark.parametrize("long_net,short_net", [("x", "y"), ("y", "x")])
def test_a_net_drawn_twice_as_long_reads_larger(long_net, short_net):
    caps = wiring.net_caps(tracks((long_net, 0, 0, 40000), (short_net, 20000, 0, 20000)))
    assert caps[long_net] > 1.9 * caps[short_net]


def test_the_kits_coefficients():
    co = wiring.coefficients()
    assert co["area"]["metal2"] == M2_AREA_AF_UM2
    assert co["perimeter"]["metal2"] == M2_PERIMETER_AF_UM
    assert co["sidewall"]["metal2"] == (50.0, 0.3)
    assert co["overlap"][("metal2", "metal1")] == 133.86
    assert co["halo"] == 8.0
    assert co["sidewall"]["li"] == (25.5, 0.14)
    assert co["area"]["poly"] == 106.13
    assert co["overlap"][("li", "diff")] == 55.3
    assert co["overlap"][("metal3", "diff")] == 14.2
    assert co["sideoverlap"][("poly", "li")] == 25.14


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(WiringError, match="no Magic tech file"):
        wiring.net_caps(tracks(("x", 0, 0, 1000)))
    with pytest.raises(WiringError, match="no Magic tech file"):
        wiring.drawn_caps(design.load(MEASURED))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WiringError, match="PDK_ROOT is not set"):
        wiring.coefficients()


def test_the_cli_fails_without_a_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert wiring.main([str(DESIGN)]) == 2
    assert "no Magic tech file" in capsys.readouterr().err


def edited(tmp_path, old, new):
    text = KIT_TECH.read_text()
    assert old in text
    path = tmp_path / "sky130A.tech"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("new", [" defaultareacap     allm2 metal2 17,5", " defaultareacap     allm2 metal2",
                                 " defaultareacap     allm2 metal2 17.5 2", " defaultareacap     allm2 metal2 -17.5"])
def test_a_garbled_coefficient_fails(tmp_path, new):
    tech = edited(tmp_path, " defaultareacap     allm2 metal2 17.5", new)
    with pytest.raises(WiringError, match=r"sky130A.tech:\d+: cannot read the coefficient"):
        wiring.coefficients(tech)


def test_a_missing_coefficient_fails(tmp_path):
    tech = edited(tmp_path, " defaultsidewall    allm2 metal2      50\t0.3", "")
    with pytest.raises(WiringError, match="no line defaultsidewall allm2 metal2"):
        wiring.net_caps(tracks(("x", 0, 0, 1000)), tech)


def test_a_garbled_cell_coefficient_fails(tmp_path):
    line = " defaultoverlap     allli locali allactivenonfet active 55.3"
    tech = edited(tmp_path, line, line.replace("55.3", "55,3"))
    with pytest.raises(WiringError, match=r"sky130A.tech:\d+: cannot read the coefficient"):
        wiring.node_caps(units([unit("d")]), tech)


def test_a_missing_cell_coefficient_fails(tmp_path):
    tech = edited(tmp_path, " defaultsidewall    allli locali 25.5\t0.14", "")
    with pytest.raises(WiringError, match="no line defaultsidewall allli locali"):
        wiring.node_caps(units([unit("d")]), tech)


def test_cli_prints_each_net(capsys):
    assert wiring.main([str(DESIGN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [ln.split(" = ")[0] for ln in lines]
    assert names == sorted(names) and "vout_ff" in names and "nd_ff" in names
    assert all(float(ln.split(" = ")[1]) > 0 for ln in lines)
