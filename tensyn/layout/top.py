# --------------------------------------------------------------------------------------------------------------
# top.py  the layout of a design: floorplan, Magic devices, placement, rings, wiring, labels, prBoundary
#         (tensyn layout design.toml --out build/gds/ota5t.gds); written under a temporary name, renamed when whole
# --------------------------------------------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

import klayout.db as db

from tensyn import design
from tensyn.layout import devices, floorplan, place, rings, route
from tensyn.layout.floorplan import LayoutError


def cells_dir(out_gds):
    """The folder of one layout's device cells, beside its GDS: two layouts built at once share none."""
    out = Path(out_gds)
    return out.with_name(f"{out.stem}_cells")


def build(design_toml, out_gds, layout_dir=None, choice=None):
    """Build the layout; returns the floorplan (floorplan.plan) it drew. layout_dir: the device cells' folder
    (None: cells_dir)."""
    rec = design.load(design_toml)
    plan = floorplan.plan(rec, choice)
    paths = devices.draw(floorplan.cells(plan), cells_dir(out_gds) if layout_dir is None else layout_dir)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(plan["cell"])
    cells = place.read_cells(ly, paths)
    place.place(ly, top, plan, cells)
    rings.draw(ly, top, plan)
    route.route(ly, top, plan)
    bnd = db.Box(*plan["boundary"])
    drawn = top.bbox()
    if not bnd.contains(drawn.p1) or not bnd.contains(drawn.p2):
        raise LayoutError(f"drawn shapes {drawn} reach past the floorplan's boundary {bnd}")
    top.shapes(place.layer(ly, "prBoundary")).insert(bnd)
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False          # the same design gives the same bytes
    try:
        ly.write(str(tmp), opt)
        os.replace(tmp, out)
    finally:
        if tmp.exists():
            tmp.unlink()
    return plan


def summary(plan):
    b = plan["boundary"]
    w, h = (b[2] - b[0]) / 1000, (b[3] - b[1]) / 1000
    o = plan["options"]
    return f"prBoundary {w:.3f} x {h:.3f} um = {w * h:.1f} um^2; load {o['load']}"


def main(design_toml, out_gds, layout_dir=None):
    t0 = time.monotonic()
    try:
        plan = build(design_toml, out_gds, layout_dir)
    except (LayoutError, design.DesignError, OSError, RuntimeError) as err:
        print(f"tensyn layout: {err}", file=sys.stderr)
        return 1
    print(f"tensyn layout: {out_gds}: {summary(plan)}; built in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
