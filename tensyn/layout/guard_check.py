"""Guard-ring check: a closed p+ tap ring must enclose all diffusion of the input pair.

    python -m tensyn.layout.guard_check LAYOUT.gds

How the pair is found: by its device cells' names. floorplan.py names the cell of the pair's units
`<cell>_pair_unit` and that of its dummies `<cell>_pair_dummy`; every cell whose name ends in `_pair_unit` or
`_pair_dummy` is taken, and the diffusion (65/20) of all their instances under the GDS's top cell is the
pair's.

What passes: the tap (65/44) of the whole hierarchy, merged, has a polygon with a hole that holds all of
that diffusion and no other diffusion (a hole shared with other devices, such as the block's outer frame
with its inner walls gone, is no ring of the pair's), and that polygon lies wholly under psdm (94/20), so the
ring is p+. A ring with a gap of any size has no hole and fails; so does a ring that holds only part of the
pair, or the pair together with diffusion of any cell that is not the pair's.

Exit 0 and a line 'guard ring closed: ...' when it holds; exit 1 and 'guard ring open: ...' when no such ring
is found; exit 2 and 'guard check: ...' when the GDS is missing or unreadable, has no single top cell, or holds
no pair (never a pass).
"""
import re
import sys
from pathlib import Path

import klayout.db as db

DIFF, TAP, PSDM = (65, 20), (65, 44), (94, 20)
PAIR_CELL = re.compile(r"_pair_(unit|dummy)$")


class InputError(Exception):
    """The GDS cannot be judged."""


def _region(ly, top, ld, cells=None):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    it = top.begin_shapes_rec(li)
    if cells is not None:
        it.unselect_all_cells()
        it.select_cells(cells)
    return db.Region(it)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such layout file: {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as err:
        raise InputError(f"{path} is not a readable GDS: {str(err).splitlines()[0]}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: expected one top cell, found {len(tops)}")
    return ly, tops[0]


def check(path):
    """(closed, message) for the layout at path; raises InputError when it cannot be judged."""
    ly, top = read(path)
    pair = [c.cell_index() for c in ly.each_cell() if PAIR_CELL.search(c.name)]
    if not pair:
        raise InputError(f"{path}: no input-pair cells (names ending _pair_unit or _pair_dummy)")
    diff = _region(ly, top, DIFF, pair).merged()
    if diff.is_empty():
        raise InputError(f"{path}: the input-pair cells hold no diffusion under top cell {top.name}")
    everything = _region(ly, top, DIFF).merged()
    others = everything - diff
    tap = _region(ly, top, TAP).merged()
    psdm = _region(ly, top, PSDM).merged()
    bbox = diff.bbox()
    where = f"pair diffusion {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um at " \
            f"({bbox.left / 1000:.3f}, {bbox.bottom / 1000:.3f})"
    nplus, shared = False, None
    for poly in tap.each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if not (diff - hole).is_empty():
                continue
            inside = others & hole
            if not inside.is_empty():
                b = inside.bbox()
                shared = f"{inside.count()} other diffusion shape(s), within {b.width() / 1000:.3f} x " \
                         f"{b.height() / 1000:.3f} um at ({b.left / 1000:.3f}, {b.bottom / 1000:.3f})"
                continue
            if (db.Region(poly) - psdm).is_empty():
                return True, f"guard ring closed: a p+ tap ring encloses the {where} and nothing else"
            nplus = True
    if nplus:
        return False, f"guard ring open: the tap ring around the {where} is not p+ (outside psdm)"
    if shared:
        return False, f"guard ring open: the only tap ring around the {where} also holds other devices " \
                      f"({shared})"
    return False, f"guard ring open: no closed tap ring encloses all of the {where}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("guard check: usage: python -m tensyn.layout.guard_check LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        closed, msg = check(argv[0])
    except InputError as err:
        print(f"guard check: {err}")
        return 2
    print(msg)
    return 0 if closed else 1


if __name__ == "__main__":
    sys.exit(main())
