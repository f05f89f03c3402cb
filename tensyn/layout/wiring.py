# --------------------------------------------------------------------------------------------------------------
# wiring.py  each net's drawn capacitance, from the floorplan alone
# --------------------------------------------------------------------------------------------------------------
import math
import os
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from tensyn import design
from tensyn.layout import floorplan
from tensyn.layout.floorplan import GATE_EXT, PAD_M1_HALF, POLY_HEAD, VIA_REACH, WIRE, LayoutError, half
from tensyn.layout.rings import nring_walls
from tensyn.layout.route import M3_AT_VIA2, M3_WIDTH

HW = WIRE // 2
COLUMN = 230                 # the generator's S/D met1 column
LI_COLUMN = 170              # its li1 column, 20 nm past the diffusion at both ends
LI_PAST = 20
PAD_LI_HALF = 85             # the gate pad's li1, max(L, poly head) wide
PAD_M1_INSET = 20            # the gate pad's met1, that much narrower than its li1

# each layer's Magic plane, bottom up; diffusion and the gates over it (fet) take no coefficient of their own
LAYERS = ("diff", "fet", "poly", "li", "metal1", "metal2", "metal3")
LEVEL = {"diff": 0, "fet": 0, "poly": 0, "li": 1, "metal1": 2, "metal2": 3, "metal3": 4}
DRAWN = LAYERS[2:]
# (types as an edge, types as the layer overlapped, plane) of the extract section
TYPES = {"diff": (None, "allactivenonfet", "active"), "poly": ("*poly", "allpolynonres", "active"),
         "li": ("allli", "allli", "locali"), "metal1": ("allm1", "allm1", "metal1"),
         "metal2": ("allm2", "allm2", "metal2"), "metal3": ("allm3", "allm3", "metal3")}
AF = 1e-18
BIN = 4000                   # nm, of the index that finds the shapes near an edge


def _coefficient_layer(layer):
    """The layer whose coefficients a shape takes as the one overlapped: a gate over diffusion is poly."""
    return "poly" if layer == "fet" else layer


class WiringError(ValueError):
    """A tech file whose coefficients cannot be read."""


# ---------------------------------------------------------------- coefficients of the kit's tech file

def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set: the sky130A kit's Magic tech file cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def _wanted():
    """The lines read, by their leading words: (keyword, types, plane[, types, plane]) -> name."""
    out = {}
    for p in DRAWN:
        t, _, pl = TYPES[p]
        out[("defaultareacap", t, pl)] = ("area", p)
        out[("defaultperimeter", t, pl)] = ("perimeter", p)
        out[("defaultsidewall", t, pl)] = ("sidewall", p)
    for upper in DRAWN:
        for lower in ("diff",) + DRAWN:
            if LEVEL[lower] >= LEVEL[upper]:
                continue
            ue, _, up = TYPES[upper]
            le, lo, lp = TYPES[lower]
            if lower == "diff" and upper == "metal3":
                lo = "allactive"                   # the kit's metal3 lines name fets too
            out[("defaultoverlap", ue, up, lo, lp)] = ("overlap", upper, lower)
            out[("defaultsideoverlap", ue, up, lo, lp)] = ("sideoverlap", upper, lower)
            if le is not None:
                out[("defaultsideoverlap", le, lp, ue, up)] = ("sideoverlap", lower, upper)
    return out


def coefficients(path=None):
    """Capacitance coefficients of the nominal extraction style (aF/um2, aF/um, um) from a Magic tech file."""
    return _read(*_tech_key(path))


def _tech_key(path=None):
    """(path, mtime, size) of the tech file, the key of every table read from it."""
    path = Path(path) if path is not None else tech_path()
    if not path.is_file():
        raise WiringError(f"no Magic tech file at {path}")
    st = path.stat()
    return str(path), st.st_mtime_ns, st.st_size


@lru_cache(maxsize=8)
def _read(path, mtime, size):
    wanted = _wanted()
    found = {}
    section, style, active = False, None, False
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        key = words[0]
        if key == "style":
            if style is not None:
                break                              # the first style only (ngspice)
            style, active = words[1], True
            continue
        if key == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active:
            continue
        if key == "sidehalo":
            found[("halo",)] = _numbers(path, number, raw, words[1:], 1)[0]
            continue
        for width in (3, 5):
            name = wanted.get(tuple(words[:width]))
            if name is not None:
                count = 2 if name[0] == "sidewall" else 1
                found[name] = _numbers(path, number, raw, words[width:], count)
                break
    if not section:
        raise WiringError(f"{path}: no extract section")
    missing = [" ".join(k) for k, n in wanted.items() if n not in found]
    missing += [] if ("halo",) in found else ["sidehalo"]
    if missing:
        raise WiringError(f"{path}: the extract section's nominal style has no line {'; '.join(missing)}")
    co = {"halo": found[("halo",)], "area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    for name, v in found.items():
        if name[0] == "sidewall":
            co["sidewall"][name[1]] = (v[0], v[1] if len(v) > 1 else 0.0)
        elif name[0] in ("area", "perimeter"):
            co[name[0]][name[1]] = v[0]
        elif name[0] in ("overlap", "sideoverlap"):
            co[name[0]][name[1:]] = v[0]
    return co


def _numbers(path, number, raw, words, count):
    """The values after a line's types: count of them, sidewall's offset optional."""
    try:
        v = [float(w) for w in words]
    except ValueError:
        v = []
    if not (1 <= len(v) <= count) or any(not math.isfinite(x) or x < 0 for x in v):
        raise WiringError(f"{path}:{number}: cannot read the coefficient of {raw.strip()!r}")
    return v


# ---------------------------------------------------------------- shapes of a plan

def _path(pts):
    """The rectangles of route.path: WIRE wide, VIA_REACH past both ends, square at the corners."""
    out = []
    last = len(pts) - 2
    for i, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
        ea = VIA_REACH if i == 0 else HW
        eb = VIA_REACH if i == last else HW
        if xa == xb:
            lo, hi = (ya - ea, yb + eb) if ya <= yb else (yb - eb, ya + ea)
            out.append((xa - HW, lo, xa + HW, hi))
        else:
            lo, hi = (xa - ea, xb + eb) if xa <= xb else (xb - eb, xa + ea)
            out.append((lo, ya - HW, hi, ya + HW))
    return out


def wires(plan):
    """(net, plane, box) of every wire that route.py draws on met1 to met3, via pads left out."""
    out = []
    for blk in plan.get("blocks", {}).values():
        for t in blk.get("tracks", []) + blk.get("buses", []):
            out.append((t["net"], "metal2", (t["x0"], t["y"] - HW, t["x1"], t["y"] + HW)))
        for s in blk.get("strips", []):
            out.append((s["net"], "metal1", (s["x0"], s["y"] - HW, s["x1"], s["y"] + HW)))
            sx, sy = s.get("stub_x"), s.get("stub_y")
            if sx is not None and sy > s["y"]:
                out.append((s["net"], "metal1", (sx - HW, s["y"], sx + HW, sy + VIA_REACH)))
            elif sx is not None and sy < s["y"]:
                out.append((s["net"], "metal1", (sx - HW, sy - VIA_REACH, sx + HW, s["y"])))
        for ln in blk.get("lines", []):
            if not ln["vias"]:
                raise LayoutError(f"{blk.get('name', '?')}: line {ln['net']} joins nothing")
            out.append((ln["net"], "metal1", (ln["x"] - HW, min(ln["vias"]) - VIA_REACH,
                                              ln["x"] + HW, max(ln["vias"]) + VIA_REACH)))
    for box in plan.get("straps", []):
        out.append((plan["ground"], "metal1", tuple(box)))
    for j in plan.get("jumpers", []):
        out += [(j["net"], "metal2", b) for b in _path(j["pts"])]
    for j in plan.get("jogs", []):
        a, b, y = j["a"], j["b"], j["y"]
        out += [(j["net"], "metal2", box) for box in _path([(a, j["ya"]), (a, y)]) + _path([(b, y), (b, j["yb"])])]
        if a != b:
            h3 = M3_AT_VIA2 // 2
            out.append((j["net"], "metal3", (min(a, b) - h3, y - M3_WIDTH // 2, max(a, b) + h3, y + M3_WIDTH // 2)))
    return out


def fixtures(plan):
    """(net, plane, box) of what lies beside and below the wires: the devices' S/D columns and gates, and the
    tap walls."""
    out = []
    for blk in plan.get("blocks", {}).values():
        for u in blk.get("units", []):
            x0, y0, x1, y1 = u["diff"]
            for k, c in enumerate(u["cols"]):
                net = u["s"] if k % 2 == 0 else u["d"]
                out.append((net, "metal1", (c - COLUMN // 2, y0, c + COLUMN // 2, y1)))
            lo, hi = min(y0 - GATE_EXT, u["pad_y"]), max(y1 + GATE_EXT, u["pad_y"])
            half = u["l"] // 2
            out += [(u["g"], "poly", (g - half, lo, g + half, hi)) for g in u["gates"]]
    if "frame" in plan:
        out += [(plan["ground"], "metal1", tuple(w)) for w in plan["frame"]["h"] + plan["frame"]["v"]]
    refp = plan.get("blocks", {}).get("refp", {})
    ring_nets = [plan.get("supply")] + [t["net"] for t in refp.get("tracks", []) if t.get("tie") == "both"][:1]
    for ring, net in zip(plan.get("nrings", []), ring_nets):
        out += [(net, "metal1", w) for w in nring_walls(ring)]
    return out


# ---------------------------------------------------------------- capacitance

class _Shapes:
    """Merged, non-overlapping rectangles of each net on each layer; wire or fixture."""

    def __init__(self, wire, fixed):
        groups = {}
        for kind, shapes in (("wire", wire), ("fixed", fixed)):
            for net, layer, box in shapes:
                groups.setdefault((net, layer, kind), db.Region()).insert(db.Box(*box))
        self.regions = {k: r.merged() for k, r in groups.items()}
        self.bins = {q: {} for q in LAYERS}
        for (net, layer, kind), r in self.regions.items():
            for poly in r.decompose_trapezoids_to_region().each():
                b = poly.bbox()
                rect = (b.left, b.bottom, b.right, b.top, net, kind == "wire")
                for key in self._keys(b.left, b.bottom, b.right, b.top):
                    self.bins[layer].setdefault(key, []).append(rect)

    @staticmethod
    def _keys(x0, y0, x1, y1):
        return [(i, j) for i in range(x0 // BIN, x1 // BIN + 1) for j in range(y0 // BIN, y1 // BIN + 1)]

    def near(self, layer, lo_u, hi_u, e, out, horizontal, halo):
        """Rectangles of a layer beside an edge: (span lo, span hi, near, far, net, wire) along its normal."""
        reach = (e, e + halo) if out > 0 else (e - halo, e)
        box = (lo_u, reach[0], hi_u, reach[1]) if horizontal else (reach[0], lo_u, reach[1], hi_u)
        rects = sorted({r for key in self._keys(*box) for r in self.bins[layer].get(key, ())})
        found = []
        for x0, y0, x1, y1, net, wire in rects:
            if horizontal:
                s0, s1, a, b = x0, x1, y0, y1
            else:
                s0, s1, a, b = y0, y1, x0, x1
            s0, s1 = max(s0, lo_u), min(s1, hi_u)
            if s1 <= s0:
                continue
            near, far = (a - e, b - e) if out > 0 else (e - b, e - a)
            if far <= 0 or near >= halo:
                continue
            found.append((s0, s1, near, far, net, wire))
        return found


def _fringe(m, a, b):
    """Share of a fringe field that lands between a and b um from its edge (Magic's arctangent fall-off)."""
    return 2 / math.pi * (math.atan(m * b) - math.atan(m * a))


def _edges(lay, co, ground, pairs):
    """Perimeter fringe to the substrate, sidewall coupling on the same layer and fringe to shapes of the
    planes above and below, for each edge of each merged region that borders empty space on its plane."""
    halo = round(co["halo"] * 1000)
    for (net, layer, kind), region in lay.regions.items():
        if layer not in DRAWN:
            continue
        level = LEVEL[layer]
        wire = kind == "wire"
        for edge in region.edges():
            (xa, ya), (xb, yb) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
            horizontal = ya == yb
            if horizontal:
                e, lo, hi, out = ya, min(xa, xb), max(xa, xb), (1 if xb > xa else -1)
            else:
                e, lo, hi, out = xa, min(ya, yb), max(ya, yb), (-1 if yb > ya else 1)
            beside = {q: lay.near(q, lo, hi, e, out, horizontal, halo) for q in LAYERS}
            if not wire and not any(c[5] for q in LAYERS if LEVEL[q] != level for c in beside[q]):
                continue
            same = [c for c in beside[layer] if c[2] > 0]
            # a poly edge against diffusion or a gate is no edge to Magic: only edges on empty space count
            abutting = [c for q in LAYERS if LEVEL[q] == level and q != layer for c in beside[q] if c[2] <= 0]
            cuts = sorted({lo, hi} | {v for q in LAYERS for c in beside[q] for v in c[:2]})
            for u0, u1 in zip(cuts, cuts[1:]):
                mid = (u0 + u1) / 2
                if any(c[0] <= mid < c[1] for c in abutting):
                    continue
                length = (u1 - u0) / 1000
                cover = {q: [c for c in (same if q == layer else beside[q]) if c[0] <= mid < c[1]] for q in LAYERS}
                facing = min(cover[layer], key=lambda c: c[2], default=None)
                reach = facing[2] if facing else halo
                if wire:
                    _substrate(co, net, layer, cover, reach, facing, length, ground)
                    if facing and facing[4] != net:
                        k, offset = co["sidewall"][layer]
                        c = k * length / (facing[2] / 1000 + offset) * (0.5 if facing[5] else 1.0)
                        _add(pairs, net, facing[4], c)
                for q in LAYERS:
                    if LEVEL[q] == level or not cover[q]:
                        continue
                    low, high = sorted((level, LEVEL[q]))
                    between = [c for r in LAYERS if low < LEVEL[r] < high for c in cover[r]]
                    stop = min([reach] + [max(c[2], 0) for c in between])
                    upper, lower = (layer, q) if LEVEL[q] < level else (q, layer)
                    m = 0.02 * co["overlap"][(upper, _coefficient_layer(lower))]
                    k = co["sideoverlap"][(layer, _coefficient_layer(q))]
                    for c in cover[q]:
                        if c[4] == net or not (wire or c[5]):
                            continue
                        a, b = max(c[2], 0), min(c[3], stop)
                        if b > a:
                            _add(pairs, net, c[4], k * length * _fringe(m, a / 1000, b / 1000))


def _substrate(co, net, layer, cover, reach, facing, length, ground):
    """An edge's fringe to the substrate: what a neighbour on its layer and the shapes below leave of it."""
    m = 0.02 * co["area"][layer]
    spans = sorted((max(c[2], 0), min(c[3], reach)) for q in LAYERS if LEVEL[q] < LEVEL[layer] for c in cover[q])
    kept = _fringe(m, 0, reach / 1000) if facing else 1.0
    end = 0
    for a, b in spans:
        a = max(a, end)
        if b > a:
            kept -= _fringe(m, a / 1000, b / 1000)
            end = b
    ground[net] = ground.get(net, 0.0) + co["perimeter"][layer] * length * max(kept, 0.0)


def _add(pairs, a, b, c):
    pairs.setdefault(a, {})
    pairs[a][b] = pairs[a].get(b, 0.0) + c
    pairs.setdefault(b, {})
    pairs[b][a] = pairs[b].get(a, 0.0) + c


def _areas(lay, co, ground, pairs):
    """Area capacitance: to the substrate where nothing lies below, to the net below where a shape does
    (through no shape of a plane between)."""
    levels = sorted(set(LEVEL.values()))
    below = {v: db.Region() for v in levels}
    for (net, layer, kind), r in lay.regions.items():
        below[LEVEL[layer]] += r
    below = {v: r.merged() for v, r in below.items()}
    shields = {}

    def shield(low, high):
        if (low, high) not in shields:
            r = db.Region()
            for v in levels:
                if low < v < high:
                    r += below[v]
            shields[(low, high)] = r.merged()
        return shields[(low, high)]

    for (net, layer, kind), region in lay.regions.items():
        if kind != "wire" or layer not in DRAWN:
            continue
        level = LEVEL[layer]
        ground[net] = ground.get(net, 0.0) + co["area"][layer] * (region - shield(-1, level)).area() / 1e6
        for (other, olayer, okind), oreg in lay.regions.items():
            if LEVEL[olayer] >= level or other == net or not region.bbox().overlaps(oreg.bbox()):
                continue
            a = ((region - shield(LEVEL[olayer], level)) & oreg).area() / 1e6
            if a > 0:
                _add(pairs, net, other, co["overlap"][(layer, _coefficient_layer(olayer))] * a)


def net_table(plan, tech=None):
    """{net: {"ground": F, other net: F}} for each net that the routing draws. "ground" is its wires'
    capacitance to the substrate or well below, the rest their coupling to each other net's wires, device
    columns, gates and tap walls."""
    co = coefficients(tech)
    wire = wires(plan)
    lay = _Shapes(wire, fixtures(plan))
    ground, pairs = {}, {}
    _areas(lay, co, ground, pairs)
    _edges(lay, co, ground, pairs)
    out = {}
    for net in sorted({n for n, _, _ in wire}):
        row = {"ground": ground.get(net, 0.0) * AF}
        row.update({other: c * AF for other, c in sorted(pairs.get(net, {}).items())})
        out[net] = row
    return out


def net_caps(plan, tech=None):
    """{net: F}: each routed net's wiring capacitance, its couplings to other nets counted as to ground."""
    return {net: sum(row.values()) for net, row in net_table(plan, tech).items()}


def wire_caps(record, tech=None):
    """{net: F} of the floorplan that the layout will draw for a design record.

    Every net that route.py draws on met1, met2 or met3 has an entry. For ota5t these are the stage's nd, vout,
    tail, vinp and vinn, the mirror's nb and the spares ispare_a and ispare_b, the reference's n1, p1, pv, xv,
    yv, rs and sn, and the supplies vss, vdd_stage and vdd_bias (without their rings). The device cells' own
    S/D columns and gate contacts belong to the cells and are not counted here (drawn_caps adds them), nor are
    the vias' landing pads."""
    return net_caps(floorplan.plan(record), tech)

# ---------------------------------------------------------------- the device cells' own shapes

def unit_shapes(kind, nf, l, w):
    """(node, layer, box) of the generator's nf-finger cell from its diffusion's lower-left corner: the S/D
    columns (diffusion, li1, met1) on node s for even columns and d for odd ones, the gates, their poly
    heads and pads on node g. A pfet's n-well is left out and taken as substrate, which Magic's coefficients
    to the well equal; Magic still puts 20 to 90 aF more on each pfet column than this reads."""
    g = floorplan.mos_geom(kind, nf, l, w)
    hl = half(l)
    bounds = [0] + [x + side * hl for x in g["gates"] for side in (-1, 1)] + [g["diff_w"]]
    out = []
    for k, c in enumerate(g["cols"]):
        node = "s" if k % 2 == 0 else "d"
        out.append((node, "diff", (bounds[2 * k], 0, bounds[2 * k + 1], w)))
        out.append((node, "li", (c - LI_COLUMN // 2, -LI_PAST, c + LI_COLUMN // 2, w + LI_PAST)))
        out.append((node, "metal1", (c - COLUMN // 2, 0, c + COLUMN // 2, w)))
    pad = g["pad_y"]
    wide = max(hl, POLY_HEAD)
    for x in g["gates"]:
        out.append(("g", "fet", (x - hl, 0, x + hl, w)))
        out.append(("g", "poly", (x - hl, -GATE_EXT, x + hl, 0)))
        out.append(("g", "poly", (x - hl, w, x + hl, pad + POLY_HEAD)))
        if hl < POLY_HEAD:
            out.append(("g", "poly", (x - POLY_HEAD, pad - POLY_HEAD, x + POLY_HEAD, pad + POLY_HEAD)))
        out.append(("g", "li", (x - wide, pad - PAD_LI_HALF, x + wide, pad + PAD_LI_HALF)))
        out.append(("g", "metal1", (x - wide + PAD_M1_INSET, pad - PAD_M1_HALF, x + wide - PAD_M1_INSET,
                                    pad + PAD_M1_HALF)))
    return out


def _table(shapes, co):
    """{(node, node or "ground"): aF} of shapes extracted alone, each pair once (in name order)."""
    lay = _Shapes(shapes, [])
    ground, pairs = {}, {}
    _areas(lay, co, ground, pairs)
    _edges(lay, co, ground, pairs)
    out = {(node, "ground"): c for node, c in ground.items()}
    out.update({(a, b): c for a, row in pairs.items() for b, c in row.items() if a < b})
    return out


@lru_cache(maxsize=256)
def _unit_table(kind, nf, l, w, *tech):
    """((node, node or "ground", F), ...) of one device cell alone, as Magic extracts the cell."""
    return tuple((a, b, c * AF) for (a, b), c in sorted(_table(unit_shapes(kind, nf, l, w), _read(*tech)).items()))


def _outer(kind, nf, l, w, side):
    """The shapes of a cell's outer finger on one side (end column, the gate beside it and its pads), moved
    so that the diffusion's edge on that side is at x = 0."""
    g = floorplan.mos_geom(kind, nf, l, w)
    wide = max(half(l), POLY_HEAD)
    if side == "right":
        cut, dx = g["gates"][-1] - wide, -g["diff_w"]
        keep = [sh for sh in unit_shapes(kind, nf, l, w) if sh[2][2] > cut]
    else:
        cut, dx = g["gates"][0] + wide, 0
        keep = [sh for sh in unit_shapes(kind, nf, l, w) if sh[2][0] < cut]
    return [(node, layer, (b[0] + dx, b[1], b[2] + dx, b[3])) for node, layer, b in keep]


@lru_cache(maxsize=256)
def _neighbour_table(left, right, gap, *tech):
    """((node, node or "ground", F), ...) that two cells side by side in a row add to what each gives alone
    (left and right: (kind, nf, l, w); nodes "a:" of the left cell, "b:" of the right one). Magic finds this
    in the parent cell: the coupling across the gap, less the fringe to the substrate that it takes."""
    co = _read(*tech)
    lefts = [("a:" + n, layer, box) for n, layer, box in _outer(*left, "right")]
    rights = [("b:" + n, layer, (x0 + gap, y0, x1 + gap, y1)) for n, layer, (x0, y0, x1, y1) in _outer(*right, "left")]
    both, alone = _table(lefts + rights, co), _table(lefts, co)
    for key, c in _table(rights, co).items():
        alone[key] = alone.get(key, 0.0) + c
    return tuple((a, b, (c - alone.get((a, b), 0.0)) * AF) for (a, b), c in sorted(both.items()))


def _rows(plan):
    """The MOS units of each row of each compartment, left to right."""
    rows = {}
    for name, blk in plan.get("blocks", {}).items():
        for u in blk.get("units", []):
            rows.setdefault((name, u["diff"][1], u["diff"][3]), []).append(u)
    return [sorted(us, key=lambda u: u["diff"][0]) for _, us in sorted(rows.items())]


def cell_table(plan, tech=None):
    """{net: {"ground": F, other net: F}} of the device cells' own shapes: each MOS unit's S/D columns,
    gates and gate pads with the nets the unit carries, and what two units side by side in a row add. A
    coupling between two nodes of one net drops out."""
    key = _tech_key(tech)
    halo = round(_read(*key)["halo"] * 1000)
    out = {}

    def put(na, nb, c):
        if na == nb:
            return
        for x, y in ((na, nb), (nb, na)):
            if x != "ground":
                row = out.setdefault(x, {})
                row[y] = row.get(y, 0.0) + c

    for units in _rows(plan):
        for u in units:
            nets = {"s": u["s"], "d": u["d"], "g": u["g"], "ground": "ground"}
            for a, b, c in _unit_table(u["kind"], u["nf"], u["l"], u["w"], *key):
                put(nets[a], nets[b], c)
        for ua, ub in zip(units, units[1:]):
            gap = ub["diff"][0] - ua["diff"][2]
            if gap >= halo:
                continue
            nets = {"ground": "ground"}
            nets.update({f"a:{k}": ua[k] for k in "sdg"})
            nets.update({f"b:{k}": ub[k] for k in "sdg"})
            cells = [(u["kind"], u["nf"], u["l"], u["w"]) for u in (ua, ub)]
            for a, b, c in _neighbour_table(*cells, gap, *key):
                put(nets[a], nets[b], c)
    return out


def node_table(plan, tech=None):
    """{net: {"ground": F, other net: F}}: the wiring's table and the device cells' table summed."""
    out = {net: dict(row) for net, row in net_table(plan, tech).items()}
    for net, row in cell_table(plan, tech).items():
        mine = out.setdefault(net, {"ground": 0.0})
        for other, c in row.items():
            mine[other] = mine.get(other, 0.0) + c
    return out


def node_caps(plan, tech=None):
    """{net: F}: each net's capacitance of wiring and device cells together, couplings counted as to ground.
    What Magic's flat extraction of the layout puts on the net besides the devices themselves."""
    return {net: sum(row.values()) for net, row in node_table(plan, tech).items()}


def drawn_caps(record, tech=None):
    """{net: F} of node_caps for the floorplan that the layout will draw for a design record."""
    return node_caps(floorplan.plan(record), tech)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("wiring: usage: python -m tensyn.layout.wiring DESIGN.toml", file=sys.stderr)
        return 2
    try:
        rec = design.load(argv[0])
        tracks, caps = wire_caps(rec), drawn_caps(rec)
    except (WiringError, LayoutError, design.DesignError, OSError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 2
    for net, c in sorted(caps.items()):
        print(f"{net}_ff = {c * 1e15:.2f}")
        print(f"{net}_tracks_ff = {tracks.get(net, 0.0) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
