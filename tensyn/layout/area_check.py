"""Area check: the layout area predicted by the floorplan's arithmetic against the drawn prBoundary.

    python -m tensyn.layout.area_check DESIGN.toml LAYOUT.gds [--tol 0.2]

The prediction is `floorplan.area_um2(record)`: the same pitch arithmetic that the generator draws with, run
on the design record without drawing (it never reads a GDS). The drawn area is the prBoundary (235/4) of the
GDS's one top cell. Exit 0 and 'area within ...' when |predicted / drawn - 1| <= tol (use case 2 of the
specification: 20%); exit 1 and 'area off ...' past it; exit 2 and 'area check: ...' when the record or the
GDS is missing or unreadable, the GDS has no single top cell, or no (or more than one) prBoundary box: never
a pass.
"""
import argparse
import sys
from pathlib import Path

from tensyn import design
from tensyn.layout import floorplan, guard_check

PR_BOUNDARY = (235, 4)
TOL = 0.20


InputError = guard_check.InputError        # what the check cannot judge (the same reading of a GDS)


def drawn_um2(gds):
    ly, top = guard_check.read(gds)
    li = ly.find_layer(*PR_BOUNDARY)
    boxes = [] if li is None else [s.bbox() for s in top.shapes(li).each() if not s.is_text()]
    if len(boxes) != 1:
        raise InputError(f"{gds}: {len(boxes)} prBoundary (235/4) boxes in {top.name}, expected one")
    return boxes[0].area() * ly.dbu * ly.dbu


def check(design_toml, gds, tol=TOL):
    """(ok, predicted_um2, drawn_um2, error) with error = predicted / drawn - 1."""
    try:
        rec = design.load(design_toml)
    except design.DesignError as err:
        raise InputError(str(err)) from None
    pred = floorplan.area_um2(rec)
    drawn = drawn_um2(gds)
    if drawn <= 0:
        raise InputError(f"{gds}: the prBoundary has no area")
    err = pred / drawn - 1
    return abs(err) <= tol, pred, drawn, err


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m tensyn.layout.area_check", description=__doc__.splitlines()[0])
    ap.add_argument("design")
    ap.add_argument("gds")
    ap.add_argument("--tol", type=float, default=TOL)
    a = ap.parse_args(argv)
    try:
        ok, pred, drawn, err = check(a.design, a.gds, a.tol)
    except (InputError, floorplan.LayoutError) as err:
        print(f"area check: {err}")
        return 2
    word = "within" if ok else "off"
    print(f"area {word} {100 * a.tol:g}%: predicted_um2 = {pred:.1f}, drawn_um2 = {drawn:.1f}, "
          f"error_pct = {100 * err:+.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
