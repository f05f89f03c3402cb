"""The area check (tensyn.layout.area_check): the floorplan's predicted area against the drawn prBoundary.

ota5t as built reads 0% (the prBoundary is the floorplan's); synthetic GDS files with one prBoundary box of a
chosen area put the error just inside and just past 20%, on both sides; a missing GDS, a GDS without (or with
two) prBoundary boxes, or with two top cells, exits 2 and never passes.
"""
import math
from pathlib import Path

import klayout.db as db
import pytest

from tensyn import design
from tensyn.layout import area_check, floorplan, top

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs/ota5t/design.toml"


def boundary_gds(path, area_um2, boxes=1, tops=1):
    ly = db.Layout()
    ly.dbu = 0.001
    side = round(math.sqrt(area_um2) * 1000)
    for t in range(tops):
        c = ly.create_cell(f"ota5t{'_' + str(t) if t else ''}")
        for k in range(boxes):
            c.shapes(ly.layer(235, 4)).insert(db.Box(k * 10, 0, k * 10 + side, side))
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def predicted():
    return floorplan.area_um2(design.load(DESIGN))


def test_built_ota5t_reads_its_own_arithmetic(tmp_path, capsys):
    gds = tmp_path / "ota5t.gds"
    top.build(DESIGN, gds, layout_dir=tmp_path / "layout")
    ok, pred, drawn, err = area_check.check(DESIGN, gds)
    assert ok and pred == pytest.approx(drawn, rel=1e-9) and abs(err) < 1e-9
    assert area_check.main([str(DESIGN), str(gds)]) == 0
    assert "area within 20%" in capsys.readouterr().out


@pytest.mark.parametrize("error,passes", [(-0.19, True), (-0.21, False), (0.19, True), (0.21, False)])
def test_just_inside_and_past_twenty_percent(tmp_path, predicted, error, passes):
    """error = predicted / drawn - 1: a drawn area of predicted / (1 + error)."""
    gds = boundary_gds(tmp_path / "b.gds", predicted / (1 + error))
    ok, pred, drawn, err = area_check.check(DESIGN, gds)
    assert ok == passes
    assert err == pytest.approx(error, abs=2e-4)
    assert area_check.main([str(DESIGN), str(gds)]) == (0 if passes else 1)


@pytest.mark.parametrize("make,says", [
    (lambda p: p, "no such layout file"),
    (lambda p: boundary_gds(p, 1000.0, boxes=0), "0 prBoundary"),
    (lambda p: boundary_gds(p, 1000.0, boxes=2), "2 prBoundary"),
    (lambda p: boundary_gds(p, 1000.0, tops=2), "expected one top cell, found 2"),
])
def test_missing_or_garbled_fails(tmp_path, capsys, make, says):
    gds = make(tmp_path / "x.gds")
    with pytest.raises(area_check.InputError, match=says):
        area_check.check(DESIGN, gds)
    assert area_check.main([str(DESIGN), str(gds)]) == 2
    assert says in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds at all")
    assert area_check.main([str(DESIGN), str(bad)]) == 2
