"""Guard-ring check (tensyn.layout.guard_check): small GDS cases drawn with klayout.db, and the built layout.

Each case sits just past a limit: a closed ring passes, the same ring with a gap of one database unit fails;
a ring around part of the pair fails, as does pair diffusion 1 nm into the ring; an n+ ring fails; a missing
file, a garbled file and a GDS without the pair fail with their own messages (exit 2, never a pass).
"""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from tensyn.layout import guard_check, top

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ota5t" / "design.toml"
WALL = 290


def draw(path, ring=(0, 0, 20000, 8000), gap=0, units=((2000, 3000), (10000, 3000)), implant=(94, 20),
         unit_name="t_pair_unit", unit_box=(0, 0, 6000, 2000), implant_gap=0):
    """A top cell 't': pair units (one diffusion box each) placed at units, inside a tap ring of 0.29 um
    walls; gap > 0 cuts the bottom wall open by that many nm."""
    ly = db.Layout()
    ly.dbu = 0.001
    t = ly.create_cell("t")
    if unit_name:
        u = ly.create_cell(unit_name)
        u.shapes(ly.layer(65, 20)).insert(db.Box(*unit_box))
        for x, y in units:
            t.insert(db.CellInstArray(u.cell_index(), db.Trans(x, y)))
    x0, y0, x1, y1 = ring
    mid = (x0 + x1) // 2
    walls = [(x0, y1 - WALL, x1, y1), (x0, y0, x0 + WALL, y1), (x1 - WALL, y0, x1, y1)]
    if gap:
        walls += [(x0, y0, mid, y0 + WALL), (mid + gap, y0, x1, y0 + WALL)]
    else:
        walls += [(x0, y0, x1, y0 + WALL)]
    for w in walls:
        t.shapes(ly.layer(65, 44)).insert(db.Box(*w))
    cover = db.Region(db.Box(x0 - 125, y0 - 125, x1 + 125, y1 + 125))
    if implant_gap:
        cover -= db.Region(db.Box(mid, y0 - 125, mid + implant_gap, y0 + WALL))
    t.shapes(ly.layer(*implant)).insert(cover)
    ly.write(str(path))
    return path


def run(path):
    out = subprocess.run([sys.executable, "-m", "tensyn.layout.guard_check", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    return out.returncode, out.stdout + out.stderr


def test_closed_ring_passes(tmp_path):
    code, out = run(draw(tmp_path / "ok.gds"))
    assert code == 0 and "guard ring closed" in out


def test_gap_of_one_dbu_fails(tmp_path):
    code, out = run(draw(tmp_path / "gap.gds", gap=1))
    assert code == 1 and "guard ring open" in out


def test_ring_around_part_of_the_pair_fails(tmp_path):
    # the second unit sits right of the ring
    code, out = run(draw(tmp_path / "part.gds", units=((2000, 3000), (22000, 3000))))
    assert code == 1 and "guard ring open" in out


def test_pair_one_nm_into_the_ring_fails(tmp_path):
    # the unit's diffusion reaches 1 nm into the right wall (inner edge at 19710)
    code, out = run(draw(tmp_path / "touch.gds", units=((2000, 3000), (13711, 3000))))
    assert code == 1 and "guard ring open" in out
    code, out = run(draw(tmp_path / "edge.gds", units=((2000, 3000), (13710, 3000))))
    assert code == 0 and "guard ring closed" in out


def test_ring_with_a_piece_outside_psdm_fails(tmp_path):
    """psdm misses 0.5 um of the bottom wall, across the wall's whole width: that piece is not p+."""
    code, out = run(draw(tmp_path / "piece.gds", implant_gap=500))
    assert code == 1 and "guard ring open" in out and "not p+" in out


def test_ring_with_psdm_cut_beside_it_passes(tmp_path):
    """The same 0.5 um cut stops 1 nm short of the wall: the ring is still all p+."""
    ly = db.Layout()
    ly.read(str(draw(tmp_path / "edge.gds")))
    psdm = ly.layer(94, 20)
    top_cell = ly.top_cells()[0]
    region = db.Region(top_cell.shapes(psdm)) - db.Region(db.Box(10000, -125, 10500, -1))
    top_cell.shapes(psdm).clear()
    top_cell.shapes(psdm).insert(region)
    ly.write(str(tmp_path / "edge.gds"))
    code, out = run(tmp_path / "edge.gds")
    assert code == 0 and "guard ring closed" in out


def test_nplus_ring_fails(tmp_path):
    code, out = run(draw(tmp_path / "nplus.gds", implant=(93, 44)))
    assert code == 1 and "guard ring open" in out and "not p+" in out


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 2 and "no such layout file" in out and "closed" not in out


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03 this is not a GDS stream")
    code, out = run(bad)
    assert code == 2 and "not a readable GDS" in out


def test_gds_without_the_pair_fails(tmp_path):
    code, out = run(draw(tmp_path / "nopair.gds", unit_name="t_other_cell"))
    assert code == 2 and "no input-pair cells" in out


def test_built_layout_passes_and_open_frame_fails(tmp_path):
    """The real layout, built here from the design record; then the same with its ring opened by
    removing the frame's left wall from the GDS (the pair's compartment loses its left side)."""
    gds = tmp_path / "ota5t.gds"
    plan = top.build(DESIGN, gds, layout_dir=tmp_path / "layout")
    closed, msg = guard_check.check(gds)
    assert closed, msg
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    left = db.Box(*plan["frame"]["v"][0])
    tap = ly.layer(65, 44)
    for s in list(t.shapes(tap).each()):
        if s.bbox() == left:
            t.shapes(tap).erase(s)
    opened = tmp_path / "opened.gds"
    ly.write(str(opened))
    code, out = run(opened)
    assert code == 1 and "guard ring open" in out


def _without_walls(gds, walls, out):
    """The GDS with the frame's tap boxes of `walls` erased from its top cell."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    tap = ly.layer(65, 44)
    boxes = {db.Box(*w) for w in walls}
    gone = [s for s in t.shapes(tap).each() if s.bbox() in boxes]
    assert len(gone) == len(boxes), "every wall to remove is a tap box of the top cell"
    for s in gone:
        t.shapes(tap).erase(s)
    ly.write(str(out))
    return out


def test_outer_frame_is_not_the_pairs_ring(tmp_path):
    """With the pair's inner walls gone (the horizontal one under the pair, the vertical one between the pair and
    the resistors), the pair shares the frame's hole with the mirror and the resistors: that hole is no guard
    ring."""
    gds = tmp_path / "ota5t.gds"
    plan = top.build(DESIGN, gds, layout_dir=tmp_path / "layout")
    inner = [plan["frame"]["h"][1], plan["frame"]["v"][2]]
    code, out = run(_without_walls(gds, inner, tmp_path / "no_inner.gds"))
    assert code == 1 and "guard ring open" in out and "other devices" in out


def test_ring_holding_other_diffusion_fails(tmp_path):
    """A closed p+ ring around the pair that also holds one diffusion box of another cell fails; the same ring
    with that box moved outside passes."""
    def with_other(path, at):
        draw(path, ring=(0, 0, 30000, 8000))
        ly = db.Layout()
        ly.read(str(path))
        t = ly.top_cell()
        o = ly.create_cell("t_tail_unit")
        o.shapes(ly.layer(65, 20)).insert(db.Box(0, 0, 2000, 2000))
        t.insert(db.CellInstArray(o.cell_index(), db.Trans(*at)))
        ly.write(str(path))
        return path
    code, out = run(with_other(tmp_path / "other_in.gds", (20000, 3000)))
    assert code == 1 and "guard ring open" in out and "other devices" in out
    code, out = run(with_other(tmp_path / "other_out.gds", (32000, 3000)))
    assert code == 0 and "guard ring closed" in out

