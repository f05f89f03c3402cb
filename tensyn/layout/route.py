"""Wiring of a plan on li1, met1 and met2 (klayout.db), at the floorplan's coordinates.

Kit sizes: via1 0.15 um; met1 and met2 enclose it by 0.055 um on all sides and 0.085 um on two opposite
sides (wires 0.26 um wide, ending 0.16 um past the via centre). Where a via lands on a 0.23 um generator
column, a 0.26 x 0.32 um met1 patch widens the column.
"""
import klayout.db as db

from tensyn.layout.floorplan import VIA_REACH, WIRE
from tensyn.layout.place import layer

VIA_HALF = 75
HW = WIRE // 2
LI_TIE = 230                 # li1 strap from a dummy to its ring wall


def rect(top, ly, name, x0, y0, x1, y1):
    top.shapes(layer(ly, name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via1(top, ly, x, y, m1_patch=None):
    """A via1 at (x, y); m1_patch = (width, height) of a met1 patch centred on it, if the met1 below
    does not enclose it by itself."""
    rect(top, ly, "via", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    if m1_patch:
        w, h = m1_patch
        rect(top, ly, "met1", x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def path(top, ly, name, pts):
    """A wire of width WIRE through pts: VIA_REACH past its two ends, square at its corners."""
    last = len(pts) - 2
    for i, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)}-{(xb, yb)} is not horizontal or vertical")
        ea = VIA_REACH if i == 0 else HW
        eb = VIA_REACH if i == last else HW
        if xa == xb:
            lo, hi = (ya - ea, yb + eb) if ya <= yb else (yb - eb, ya + ea)
            rect(top, ly, name, xa - HW, lo, xa + HW, hi)
        else:
            lo, hi = (xa - ea, xb + eb) if xa <= xb else (xb - eb, xa + ea)
            rect(top, ly, name, lo, ya - HW, hi, ya + HW)


def block(top, ly, blk):
    """Tracks, buses, gate strips and stubs, side lines and dummy ties of one compartment."""
    cols = {}
    for u in blk["units"]:
        for c in u["cols"]:
            cols[(c, u["y"])] = u
    for t in blk["tracks"]:
        rect(top, ly, "met2", t["x0"], t["y"] - HW, t["x1"], t["y"] + HW)
        walls = set(t.get("wall_vias", []))
        lines = {ln["x"] for ln in blk["lines"] if ln["net"] == t["net"]}
        for x in t["vias"]:
            on_column = x not in walls and x not in lines
            via1(top, ly, x, t["y"], (WIRE, 2 * VIA_REACH) if on_column else None)
    for b in blk["buses"]:
        rect(top, ly, "met2", b["x0"], b["y"] - HW, b["x1"], b["y"] + HW)
    for s in blk["strips"]:
        rect(top, ly, "met1", s["x0"], s["y"] - HW, s["x1"], s["y"] + HW)
        if s["stub_x"] is None:                 # a dummy's gate pad: no bus
            continue
        if s["stub_y"] > s["y"]:
            rect(top, ly, "met1", s["stub_x"] - HW, s["y"], s["stub_x"] + HW, s["stub_y"] + VIA_REACH)
        elif s["stub_y"] < s["y"]:
            rect(top, ly, "met1", s["stub_x"] - HW, s["stub_y"] - VIA_REACH, s["stub_x"] + HW, s["y"])
        via1(top, ly, s["stub_x"], s["stub_y"])
    for ln in blk["lines"]:
        if not ln["vias"]:
            raise ValueError(f"{blk['name']}: line {ln['net']} joins nothing")
        rect(top, ly, "met1", ln["x"] - HW, min(ln["vias"]) - VIA_REACH, ln["x"] + HW, max(ln["vias"]) + VIA_REACH)
        for y in sorted(set(ln["vias"])):
            via1(top, ly, ln["x"], y)
    for t in blk["li_ties"]:
        u = t["unit"]
        sign = -1 if u["flip"] else 1
        top_d = u["diff"][3] if not u["flip"] else u["diff"][1]
        # li1 over the dummy's columns and gate pad: gate, source and drain on one net
        rect(top, ly, "li1", u["cols"][0] - 85, top_d - sign * 100, u["cols"][-1] + 85, u["pad_y"] + sign * 85)
        rect(top, ly, "li1", t["x"], t["y"] - LI_TIE // 2, t["wall_x"], t["y"] + LI_TIE // 2)


def resistor(top, ly, rc):
    """Series bridges on met1 over the heads of a resistor lying across."""
    for b in rc["bridges"]:
        rect(top, ly, "met1", *b)


def jumpers(top, ly, plan):
    for j in plan["jumpers"]:
        path(top, ly, "met2", j["pts"])
        for i in j["vias"]:
            x, y = j["pts"][i]
            via1(top, ly, x, y)
        if "head_via" in j:                     # onto a resistor head lying across: a met1 patch along it
            x, y = j["head_via"]
            via1(top, ly, x, y, (2 * VIA_REACH, WIRE))


VIA2_HALF = 100
M2_AT_VIA2 = (280, 370)      # met2 around a via2: 0.04 um on all sides, 0.085 um along the wire
M3_AT_VIA2 = 330             # met3 around a via2: 0.065 um on all sides
M3_WIDTH = 300


def via2(top, ly, x, y):
    rect(top, ly, "via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)
    w, h = M2_AT_VIA2
    rect(top, ly, "met2", x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    h3 = M3_AT_VIA2 // 2
    rect(top, ly, "met3", x - h3, y - h3, x + h3, y + h3)


def jogs(top, ly, plan):
    """Each net through the channel: met2 down from its line's via, via2, met3 across, via2, met2 down."""
    for j in plan["jogs"]:
        a, b, y = j["a"], j["b"], j["y"]
        path(top, ly, "met2", [(a, j["ya"]), (a, y)])
        path(top, ly, "met2", [(b, y), (b, j["yb"])])
        via1(top, ly, a, j["ya"])
        via1(top, ly, b, j["yb"])
        via2(top, ly, a, y)
        via2(top, ly, b, y)
        if a != b:
            h3 = M3_AT_VIA2 // 2
            rect(top, ly, "met3", min(a, b) - h3, y - M3_WIDTH // 2, max(a, b) + h3, y + M3_WIDTH // 2)


def labels(top, ly, plan):
    """Each port: text on the metal's label layer and a pin square on its pin layer, over the metal. The
    loops' gate nets: text only (named nets, not ports)."""
    for net, metal, x, y in plan["labels"]:
        rect(top, ly, f"{metal}.pin", x - 70, y - 70, x + 70, y + 70)
        top.shapes(layer(ly, f"{metal}.label")).insert(db.Text(net, db.Trans(x, y)))
    for net, metal, x, y in plan.get("inner_labels", []):
        top.shapes(layer(ly, f"{metal}.label")).insert(db.Text(net, db.Trans(x, y)))


def route(ly, top, plan):
    for blk in plan["blocks"].values():
        block(top, ly, blk)
        for rc in blk.get("res_cells", []):
            resistor(top, ly, rc)
    for s in plan.get("straps", []):
        rect(top, ly, "met1", *s)
    jumpers(top, ly, plan)
    jogs(top, ly, plan)
    labels(top, ly, plan)
