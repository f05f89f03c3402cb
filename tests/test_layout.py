"""Layout generator (tensyn.layout): the floorplan's arithmetic against Magic's cells, the build of ota5t
and of a resized copy, and its refusals. Magic and the sky130A kit must be present: without them these tests
fail (never skip)."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from tensyn import design
from tensyn.layout import devices, floorplan, guard_check, place, top
from tensyn.layout.floorplan import LayoutError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ota5t" / "design.toml"
PORTS = ["vinp", "vinn", "vout", "vdd_stage", "vdd_bias", "vss", "ispare_a", "ispare_b"]
INNER = ["n1", "p1", "pv", "xv", "rs", "yv", "sn"]   # loop gates, sense node, resistor tops: named, not ports
BLOCK = {"pair_a": "pair", "pair_b": "pair", "load_diode": "load", "load_out": "load", "tail": "mirror",
         "bias_diode": "mirror", "spare_a": "mirror", "spare_b": "mirror"}


def variant(tmp_path, changes):
    """A copy of the design record with {device: {key: value}} changed."""
    text = DESIGN.read_text()
    for dev, kv in changes.items():
        i = text.index(f'name = "{dev}"')
        j = text.find("[[device]]", i)
        j = len(text) if j < 0 else j
        blk = text[i:j]
        for k, v in kv.items():
            blk, n = re.subn(rf"^{k} = .*$", f"{k} = {v}", blk, flags=re.M)
            assert n == 1, (dev, k)
        text = text[:i] + blk + text[j:]
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_floorplan_predicts_the_generators_cells(tmp_path):
    """Magic's cells at the corners of the L grid sit where floorplan.py's arithmetic puts them."""
    mos = {"n1_l150": ("nfet", 1, 150), "n3_l150": ("nfet", 3, 150), "n2_l250": ("nfet", 2, 250),
           "n4_l4000": ("nfet", 4, 4000), "p2_l180": ("pfet", 2, 180), "p1_l1000": ("pfet", 1, 1000)}
    res = {"r035": ("sky130_fd_pr__res_xhigh_po_0p35", 350, 510, 1),
           "r069": ("sky130_fd_pr__res_xhigh_po_0p69", 690, 3000, 2),
           "r141": ("sky130_fd_pr__res_xhigh_po_1p41", 1410, 8500, 3)}
    cells = {k: (f"sky130_fd_pr__{kind}_01v8", {"w": 2.0, "l": l / 1000, "nf": nf}) for k, (kind, nf, l) in mos.items()}
    cells |= {k: (m, {"w": w / 1000, "l": l / 1000, "nx": n}) for k, (m, w, l, n) in res.items()}
    paths = devices.draw(cells, tmp_path)
    ly = db.Layout()
    got = place.read_cells(ly, paths)
    for k, (kind, nf, l) in mos.items():
        place.check_mos(ly, got[k], {"kind": kind, "nf": nf, "l": l, "w": 2000})
    for k, (m, w, l, n) in res.items():
        place.check_res(ly, got[k], {"geo": floorplan.res_geom(l, w, n), "l": l, "w": w})


def _labels(ly, cell):
    found = {}
    for ld in ((68, 5), (69, 5)):
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                found[s.text.string] = ld
    return found


def test_build_ota5t(tmp_path):
    gds = tmp_path / "ota5t.gds"
    plan = top.build(DESIGN, gds, layout_dir=tmp_path / "layout")
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == ["ota5t"]
    t = ly.top_cell()
    bnd = [s.bbox() for s in t.shapes(ly.find_layer(235, 4)).each()]
    assert bnd == [db.Box(*plan["boundary"])]
    assert bnd[0].contains(t.bbox().p1) and bnd[0].contains(t.bbox().p2)
    assert plan["area_um2"] <= 3000
    labels = _labels(ly, t)
    assert sorted(labels) == sorted(PORTS + INNER)
    pin_of = {(68, 5): (68, 16), (69, 5): (69, 16)}
    for s in [s for ld in pin_of for s in t.shapes(ly.find_layer(*ld)).each() if s.is_text()]:
        name, at = s.text.string, s.text.trans.disp
        ld = labels[name]
        pins = db.Region(t.shapes(ly.find_layer(*pin_of[ld])))
        # a port has a pin shape under its text; an inner net has its text only
        assert pins.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).is_empty() == \
            (name in INNER), name
    # A B B A over B A A B: 8 units and 4 dummies of the pair; the mirror's unit fingers with a dummy at
    # each row end; the lvt rows under lvtn
    counts = {}
    for inst in t.each_inst():
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + 1
    assert counts["ota5t_pair_unit"] == 8 and counts["ota5t_pair_dummy"] == 4
    load_rows = len({u["y"] for u in plan["blocks"]["load"]["units"]})
    assert counts["ota5t_load_dummy"] == 2 * load_rows          # a dummy at each end of every load row
    rec = design.load(DESIGN)
    n_mirror = sum(int(d["nf"]) for d in rec["device"] if BLOCK.get(d["role"]) == "mirror")
    assert counts["ota5t_mirror_unit"] == n_mirror and counts["ota5t_mirror_dummy"] == 4
    lvtn = db.Region(t.begin_shapes_rec(ly.find_layer(125, 44)))
    lvt_gates = db.Region()
    for inst in t.each_inst():
        if "pfet_lvt" in inst.cell.name:
            c = inst.cell
            gate = db.Region(c.begin_shapes_rec(ly.find_layer(65, 20))) & db.Region(c.begin_shapes_rec(ly.find_layer(66, 20)))
            lvt_gates += gate.transformed(inst.trans)
    assert not lvt_gates.is_empty() and (lvt_gates - lvtn).is_empty()
    assert guard_check.check(gds)[0]


def test_build_is_parametric(tmp_path):
    """Pair nf 16 at L 0.5, load nf 8 at L 2, tail nf 12, spare A nf 2, the VGS/R resistor in 10 segments of
    8.5 um: every device's fingers drawn in its compartment."""
    rec_path = variant(tmp_path, {"M1": {"nf": 16, "l_um": 0.5}, "M2": {"nf": 16, "l_um": 0.5},
                                  "M3": {"nf": 8, "l_um": 2.0}, "M4": {"nf": 8, "l_um": 2.0},
                                  "M5": {"nf": 12}, "M7": {"nf": 2}, "R2": {"segments": 10, "l_um": 8.5}})
    gds = tmp_path / "ota5t.gds"
    plan = top.build(rec_path, gds, layout_dir=tmp_path / "layout")
    rec = design.load(rec_path)
    fingers, want = {}, {}
    for blk in plan["blocks"].values():
        for u in blk["units"]:
            if not u["dummy"]:
                fingers[(blk["name"], u["d"])] = fingers.get((blk["name"], u["d"]), 0) + u["nf"]
    for d in rec["device"]:
        if "nf" in d:
            blk = BLOCK.get(d["role"], "refp" if "pfet" in d["model"] else "refn")
            want[(blk, d["pins"]["d"])] = want.get((blk, d["pins"]["d"]), 0) + d["nf"]
    assert fingers == want
    ly = db.Layout()
    ly.read(str(gds))
    bodies = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(66, 13)))
    r1 = design.by_role(rec, "core_res")
    lengths = sorted(b.bbox().width() for b in bodies.each())      # the bodies lie across
    assert lengths == sorted([8500] * 10 + [round(r1["l_um"] * 1000)] * r1["segments"])
    assert guard_check.check(gds)[0]


def test_two_layouts_keep_their_own_cells(tmp_path):
    """ota5t_area_54uw's load (L 1.5 um) and ota5t's (L 0.75 um) share a cell name: each GDS keeps its own
    cells folder, so ota5t built after the instance leaves the instance's cell as it was."""
    area = ROOT / "designs" / "ota5t_area_54uw" / "design.toml"
    out_a, out_b = tmp_path / "ota5t_area_54uw" / "ota5t.gds", tmp_path / "ota5t.gds"
    assert top.cells_dir(out_a) != top.cells_dir(out_b)
    top.build(area, out_a)
    cell = top.cells_dir(out_a) / "ota5t_load_dummy.gds"
    before = cell.read_bytes()
    top.build(DESIGN, out_b)
    assert cell.read_bytes() == before
    assert (top.cells_dir(out_b) / "ota5t_load_dummy.gds").read_bytes() != before


def test_refuses_a_pair_not_in_fours(tmp_path):
    rec = design.load(variant(tmp_path, {"M1": {"nf": 6}, "M2": {"nf": 6}}))
    with pytest.raises(LayoutError, match="multiple of 4"):
        floorplan.plan(rec)


def test_refuses_a_resistor_the_generator_draws_too_short(tmp_path):
    # the record is edited after loading, so that plan() itself must refuse it (through design.check or its own)
    rec = design.load(variant(tmp_path, {"R1": {"l_um": 0.51}}))
    design.by_role(rec, "core_res")["l_um"] = 0.5
    with pytest.raises((LayoutError, design.DesignError), match="0.51"):
        floorplan.plan(rec)
    floorplan.plan(design.load(variant(tmp_path, {"R1": {"l_um": 0.51}})))


def test_failed_build_writes_nothing(tmp_path, capsys):
    out = tmp_path / "x.gds"
    assert top.main(variant(tmp_path, {"M1": {"nf": 6}, "M2": {"nf": 6}}), out, tmp_path / "layout") == 1
    assert "multiple of 4" in capsys.readouterr().err
    assert not out.exists() and not list(tmp_path.glob(".x.gds*"))


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LayoutError, match="magicrc"):
        devices.draw({"c": ("sky130_fd_pr__nfet_01v8", {"w": 2.0, "l": 1.0, "nf": 1})}, tmp_path)
