"""Tap rings of the layout (klayout.db): the p+ frame tied to the ground and the n+ ring of the load.

A wall is tap 0.29 um wide with li1 and met1 over it, licons (0.17 um, pitch 0.34 um) and mcons (0.17 um,
pitch 0.36 um) along its middle; the implant (psdm or nsdm) runs 0.125 um past the tap. Walls that meet share
their crossing square, where no contact is put; so each compartment of the frame, the input pair's among them,
is enclosed by a closed ring of tap. The n+ ring sits in an n-well 0.3 um larger.
"""
import klayout.db as db

from tensyn.layout.floorplan import IMPLANT, TAP
from tensyn.layout.place import layer

CONT = 170
LICON_PITCH = 340
MCON_PITCH = 360


def _rect(top, ly, name, b):
    top.shapes(layer(ly, name)).insert(db.Box(*b))


def _contacts(walls, pitch):
    """Contact centres along walls, outside every crossing square and a contact spacing clear of it."""
    crossings = []
    for a in walls:
        for b in walls:
            if a is not b:
                x0, y0 = max(a[0], b[0]), max(a[1], b[1])
                x1, y1 = min(a[2], b[2]), min(a[3], b[3])
                if x0 < x1 and y0 < y1:
                    crossings.append((x0, y0, x1, y1))
    clear = pitch - CONT + CONT // 2           # contact spacing plus half a contact
    out = []
    for w in walls:
        horizontal = (w[2] - w[0]) >= (w[3] - w[1])
        lo, hi = (w[0], w[2]) if horizontal else (w[1], w[3])
        mid = (w[1] + w[3]) // 2 if horizontal else (w[0] + w[2]) // 2
        # free spans along the wall between crossings
        if horizontal:
            cuts = sorted((c[0], c[2]) for c in crossings if c[1] >= w[1] and c[3] <= w[3])
        else:
            cuts = sorted((c[1], c[3]) for c in crossings if c[0] >= w[0] and c[2] <= w[2])
        spans, start = [], lo
        for c0, c1 in cuts:
            if c0 > start:
                spans.append((start, c0))
            start = max(start, c1)
        if start < hi:
            spans.append((start, hi))
        for s0, s1 in spans:
            a, b = s0 + clear, s1 - clear
            if b < a:
                continue
            n = (b - a) // pitch + 1
            first = a + ((b - a) - (n - 1) * pitch) // 2
            first -= first % 5
            for i in range(n):
                p = first + i * pitch
                out.append((p, mid) if horizontal else (mid, p))
    return out


def draw_walls(ly, top, walls, implant):
    """Tap, implant, li1, met1 and contacts of a set of walls (boxes)."""
    for w in walls:
        _rect(top, ly, "tap", w)
        _rect(top, ly, implant, (w[0] - IMPLANT, w[1] - IMPLANT, w[2] + IMPLANT, w[3] + IMPLANT))
        _rect(top, ly, "li1", w)
        _rect(top, ly, "met1", w)
    h = CONT // 2
    for x, y in _contacts(walls, LICON_PITCH):
        _rect(top, ly, "licon", (x - h, y - h, x + h, y + h))
    for x, y in _contacts(walls, MCON_PITCH):
        _rect(top, ly, "mcon", (x - h, y - h, x + h, y + h))


def frame_walls(plan):
    """The p+ frame: every horizontal and vertical wall of the compartments."""
    return [tuple(w) for w in plan["frame"]["h"] + plan["frame"]["v"]]


def nring_walls(ring):
    x0, y0, x1, y1 = ring
    return [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]


def draw(ly, top, plan):
    draw_walls(ly, top, frame_walls(plan), "psdm")
    for ring, well in zip(plan["nrings"], plan["nwells"]):
        draw_walls(ly, top, nring_walls(ring), "nsdm")
        _rect(top, ly, "nwell", well)
