"""Pitch arithmetic of the ota5t layout: where each device, track, line, ring wall and jumper sits.

Plain arithmetic on the design's device list; nothing is drawn here. `plan(rec)` returns every coordinate
that place.py, route.py and rings.py draw, with the prBoundary that top.py draws ("boundary", nm, and
"area_um2"); `area_um2(rec)` gives that area alone, for a prediction made without a GDS. Integer nanometres throughout (the GDS unit is 1 nm, sky130's grid
5 nm); um only at the edges.

Floorplan (y up):

    +---------------- n-well, n+ ring (vdd) ----------------+
    |  load: M3 M4 M4 M3 (or folded)                       |
    +------------------------------------------------------+
    +--------------------------+---------------------------+   p+ tap frame tied to vss: every
    |  pair: D A B B A D       |  tail M5 (folded in rows) |   compartment is a closed ring
    |        D B A A B D       |                           |
    +--------------------------+---------------------------+
    |  bias sinks M7 M6 M8     |  resistor R1 (n bodies)   |
    +--------------------------+---------------------------+

Inside a compartment: S/D columns are the generator's met1; horizontal met2 tracks over the diffusion join
the columns of one net; gate pads (one side of each row) are joined by a met1 strip per unit and reach
horizontal met2 gate buses; vertical met1 lines at the compartment's sides join tracks and buses of a net
across rows. Between compartments, nets cross the walls on met2 only.
"""
from tensyn import design

# ---- the kit generator's device geometry (sky130A.tcl ruleset), nm ----
SD_HALF = 145            # S/D contact column centre to diffusion edge (contact 85 + diffusion surround 60)
GATE_TO_SD = 145         # gate edge to S/D contact centre (gate_to_diffcont)
GTP = {"nfet": 275, "pfet": 320, "pfet_lvt": 320}   # diffusion edge to poly contact centre (gate_to_polycont)
POLY_HEAD = 165          # poly contact centre to poly head end
NPC_OVER = 185           # poly contact centre to npc end
GATE_EXT = 130           # poly past diffusion on the side without contacts
IMPLANT = 125            # nsdm/psdm past diffusion
MIN_EFFL = 250           # finger pitch as for L >= 0.25 um, so one row of poly contacts fits (passed to Magic)
PAD_M1_HALF = 115        # generator's gate-pad met1 half height
RES_SPACE = 480          # res_xhigh_po body spacing (res_spacing)
RES_END = 2080           # poly past the body end (res_to_endcont + contact half + surround + l_delta)
RES_HEAD = (-55, 2050)   # head met1 span from the body end, along the body
RES_KEEP_SIDE = 460      # urpm past the poly side (1.27 um minimum urpm width on 0.35 um bodies)
RES_KEEP_END = 200       # urpm past the poly end

# ---- wiring (kit rules: via 0.15, met1/met2 enclosure 0.055 and 0.085 on two opposite sides), nm ----
WIRE = 260               # met1 lines, met2 tracks and buses, met1 gate strips
VIA_REACH = 160          # via centre to the end of the wire that encloses it (75 + 85)
TRACK_PITCH_MIN = 400
LINE_PITCH = 500
BUS_PITCH = 500
LINE_GAP = 500           # array's diffusion edge to the first line centre
SLOT_GAP = 400           # diffusion edge to diffusion edge between units of a row
ROW_GAP = 400            # between the outer features of two rows
TAP = 290                # ring wall: tap 0.29 (licon 0.17 + 0.06 each side), li1, mcon, met1
SIDE_LINE = 430          # line centre to the wall's tap edge
SIDE_DIFF = 500          # diffusion edge to the wall's tap edge (no lines on that side)
END_MARGIN = 400         # row's outer feature to the wall's tap edge
EXIT_MARGIN = 800        # the same where a net leaves through that wall (room for its via)
EXIT_VIA = 460           # wall's tap edge to the via of a net that leaves through it
NWELL_GAP = 600          # p+ frame tap to the n-well edge
NWELL_OVER = 300         # n-well past the n+ ring tap
RES_MARGIN = 600         # resistor keep-out (urpm) to the wall's tap edge (its psdm 0.38 um clear of the wall's)
RES_VIA = 1500           # body end to the via on a resistor head

RES_SPACE_CELLS = 850    # urpm to urpm between the two resistor cells (urpm.2: 0.84 um)
RES_VIA_CLEAR = 600      # a line rising into the resistors' compartment: clear of its left wall
JOG_PITCH = 700          # met3 runs of the channel (0.33 um via2 landings, 0.3 um spacing)
JOG_FIRST = 700          # frame's outer edge to the first met3 run
JOG_LAST = 700           # last met3 run to the reference ring's outer edge
MET2_CLEAR = 480         # met2 lines of two nets in the channel: centre to centre at least


class LayoutError(ValueError):
    """A design that this floorplan cannot draw, or a drawing that disagrees with the floorplan."""


def nm(um):
    """um -> integer nm; refuses values off the 5 nm grid."""
    v = round(float(um) * 1000)
    if abs(v - float(um) * 1000) > 1e-6 or v % 5:
        raise LayoutError(f"{um} um is not on the 5 nm grid")
    return v


def snap(v):
    """Round to the 5 nm grid."""
    return int(5 * round(v / 5))


def half(v):
    """Half of a length, on the 5 nm grid (v must be a multiple of 10)."""
    if v % 10:
        raise LayoutError(f"{v} nm cannot be halved on the 5 nm grid")
    return v // 2


# ---------------------------------------------------------------- device geometry

def mos_kind(model):
    return {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
            "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt"}[model]


def mos_geom(kind, nf, l, w):
    """Geometry of the generator's nf-finger device (guard 0, poly contacts on top only), relative to the
    diffusion's lower-left corner: diffusion width, S/D column and gate centres, pad height."""
    he = half(max(l, MIN_EFFL)) if nf > 1 else half(l)
    pitch = 2 * he + 2 * GATE_TO_SD
    cols = [SD_HALF + k * pitch for k in range(nf + 1)]
    gates = [c + he + GATE_TO_SD for c in cols[:-1]]
    pad = w + GTP[kind]
    return {"kind": kind, "nf": nf, "l": l, "w": w, "pitch": pitch, "diff_w": nf * pitch + 2 * SD_HALF,
            "cols": cols, "gates": gates, "pad_y": pad, "strip_ext": max(half(l) - 20, 200)}


def row_extent(g, nbus):
    """(below, above) of a row with pads up, from the diffusion centre: poly end below; pad, npc and gate
    buses above."""
    hw = half(g["w"])
    pad = g["pad_y"] - hw
    above = max(pad + NPC_OVER, pad + (nbus - 1) * BUS_PITCH + VIA_REACH) if nbus else pad + NPC_OVER
    return hw + GATE_EXT, above


def track_ys(w, n):
    """Centres of n met2 tracks over a diffusion of height w, from the pad side (+) down."""
    if n == 0:
        return []
    if w / n < TRACK_PITCH_MIN or w / (2 * n) < VIA_REACH:
        raise LayoutError(f"{n} tracks do not fit over a {w / 1000} um finger")
    return [snap(w / 2 - (2 * j + 1) * w / (2 * n)) for j in range(n)]


def res_geom(l, w, n):
    """The kit's res_xhigh_po cell of n bodies (nx = n): body centres along x, body length along y,
    relative to the cell's centre."""
    pitch = w + RES_SPACE
    xs = [snap(-(n - 1) * pitch / 2 + i * pitch) for i in range(n)]
    hl = half(l)
    return {"n": n, "l": l, "w": w, "pitch": pitch, "xs": xs, "poly_half": hl + RES_END,
            "head": (hl + RES_HEAD[0], hl + RES_HEAD[1]), "head_half_w": half(w) - 50,
            "keep": (xs[0] - half(w) - RES_KEEP_SIDE, -(hl + RES_END + RES_KEEP_END),
                     xs[-1] + half(w) + RES_KEEP_SIDE, hl + RES_END + RES_KEEP_END)}


# ---------------------------------------------------------------- the design, by role

NFET, PFET, LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
STAGE = ("pair_a", "pair_b", "load_diode", "load_out", "tail")
MIRROR = ("bias_diode", "spare_a", "spare_b")
REF_N = ("core_diode", "core_wide", "vgsr_follower", "vgsr_sense", "startup_inject", "startup_sense_n", "startup_vgsr")
REF_P = ("core_pdiode", "core_pmirror", "core_out", "vgsr_pdiode", "vgsr_pmirror", "vgsr_out", "startup_sense_p")
REF_R = ("core_res", "vgsr_res")
ROLES = STAGE + MIRROR + REF_N + REF_P + REF_R


def _devices(rec):
    """The devices of the design by role, with the nets this floorplan relies on checked."""
    by = {}
    for d in rec["device"]:
        role = d.get("role", "")
        if role in by:
            raise LayoutError(f"layout draws one device a role; {by[role]['name']} and {d['name']} are both {role!r}")
        by[role] = d
    missing = [r for r in ROLES if r not in by]
    extra = [r for r in by if r not in ROLES]
    if missing or extra:
        raise LayoutError(f"layout draws roles {ROLES}; missing {missing}, not drawn {extra}")
    a, b, m3, m4, m5 = by["pair_a"], by["pair_b"], by["load_diode"], by["load_out"], by["tail"]
    m6, m7, m8 = by["bias_diode"], by["spare_a"], by["spare_b"]
    gnd = a["pins"]["b"]
    nb = m6["pins"]["d"]
    vb = by["core_pdiode"]["pins"]["s"]
    pin = lambda role, p: by[role]["pins"][p]
    rules = [
        (a["model"] == b["model"] == NFET, "pair devices are one nfet model"),
        (a["l_um"] == b["l_um"] and a["nf"] == b["nf"], "pair devices have equal L and nf"),
        (int(a["nf"]) % 4 == 0, f"pair nf a multiple of 4 (4 units of nf/4), not {a['nf']}"),
        (a["pins"]["s"] == b["pins"]["s"] == m5["pins"]["d"], "pair sources meet the tail drain"),
        (m3["model"] == m4["model"] == PFET, "load devices are pfets"),
        (m3["pins"]["d"] == m3["pins"]["g"] == m4["pins"]["g"] == a["pins"]["d"], "M3 is the diode on M1's drain"),
        (m4["pins"]["d"] == b["pins"]["d"], "M4 drives M2's drain"),
        (m3["pins"]["s"] == m4["pins"]["s"] == m3["pins"]["b"] == m4["pins"]["b"], "load sources and n-well on one supply"),
        (m3["l_um"] == m4["l_um"], "load devices have equal L"),
        (b["pins"]["b"] == gnd, "pair body on the ground"),
        (all(by[r]["model"] == NFET for r in ("tail",) + MIRROR + REF_N), "tail, mirror and reference nmos are nfets"),
        (all(by[r]["pins"]["b"] == gnd for r in ("tail",) + MIRROR + REF_N + REF_R), "nmos bodies and resistor bodies on the ground"),
        (all(by[r]["pins"]["s"] == gnd for r in ("tail",) + MIRROR), "tail and mirror sinks on the ground"),
        (len({float(by[r]["l_um"]) for r in ("tail",) + MIRROR}) == 1, "tail, diode and spares share one L (unit fingers)"),
        (m6["pins"]["g"] == nb and all(by[r]["pins"]["g"] == nb for r in ("tail", "spare_a", "spare_b")),
         "the diode M6 feeds the tail and spare gates"),
        (all(by[r]["model"] == LVT for r in REF_P), "reference pmos are lvt pfets"),
        (all(by[r]["pins"]["s"] == by[r]["pins"]["b"] == vb for r in REF_P), "reference pmos sources and well on one supply"),
        (pin("core_out", "d") == pin("vgsr_out", "d") == nb, "the reference outputs sum into the diode"),
        (all(by[r]["pins"]["n"] == gnd for r in REF_R), "reference resistors return to the ground"),
    ]
    for ok, what in rules:
        if not ok:
            raise LayoutError(f"layout expects: {what}")
    for r in REF_R:
        if nm(by[r]["l_um"]) - 160 < 350:
            raise LayoutError(f"{by[r]['name']} l_um={by[r]['l_um']}: the kit generator draws a body of l - 0.16 um, "
                              f"under the 0.35 um minimum of res_xhigh_po (Magic's P+ poly.1a); l_um >= 0.51 is drawable")
    return by


# ---------------------------------------------------------------- compartments built from rows of units

def _unit(cell, kind, nf, l, w, s, d, g, dummy=False):
    return {"cell": cell, "kind": kind, "nf": nf, "l": l, "w": w, "s": s, "d": d, "g": g, "dummy": dummy}


def mos_block(name, rows, left, right, ties=None, exits=()):
    """A compartment of MOS rows in local coordinates (origin at the interior's lower-left corner).

    rows: top to bottom, each {"flip": pads down?, "slots": [unit...], "tracks": [net...] from the pad side,
    "buses": [net...] from the pad side}. left/right: nets of the side lines, inner first. ties: {net: side}
    for tracks that end on a wall. exits: walls ("top"/"bottom") that nets leave through, vertically.
    """
    ties = ties or {}
    # rows laid out left to right and stacked top to bottom
    geo = []
    for row in rows:
        units = []
        x = 0
        for s in row["slots"]:
            g = mos_geom(s["kind"], s["nf"], s["l"], s["w"])
            units.append(dict(s, geo=g, x0=x))
            x += g["diff_w"] + SLOT_GAP
        width = x - SLOT_GAP
        w = max(u["w"] for u in units)
        if any(u["w"] != w for u in units):
            raise LayoutError(f"{name}: one finger width a row")
        below, above = row_extent(units[0]["geo"], len(row["buses"]))
        if any(row_extent(u["geo"], len(row["buses"])) != (below, above) for u in units):
            raise LayoutError(f"{name}: units of one row must share the kind of device")
        geo.append({"row": row, "units": units, "width": width, "w": w,
                    "down": above if row["flip"] else below, "up": below if row["flip"] else above})
    aw = max(r["width"] for r in geo)
    ys = []
    y = 0
    for r in reversed(geo):                       # bottom row first
        y += r["down"]
        ys.append(y)
        y += r["up"] + ROW_GAP
    ys.reverse()
    ah = y - ROW_GAP

    lx = [-(LINE_GAP + i * LINE_PITCH) for i in range(len(left))]
    rx = [aw + LINE_GAP + i * LINE_PITCH for i in range(len(right))]
    x_lo = (lx[-1] - SIDE_LINE) if left else -SIDE_DIFF
    x_hi = (rx[-1] + SIDE_LINE) if right else aw + SIDE_DIFF
    y_lo = -(EXIT_MARGIN if "bottom" in exits else END_MARGIN)
    y_hi = ah + (EXIT_MARGIN if "top" in exits else END_MARGIN)
    dx, dy = -x_lo, -y_lo                         # shift to the interior's lower-left corner

    blk = {"name": name, "w": x_hi - x_lo, "h": y_hi - y_lo, "units": [], "tracks": [], "buses": [],
           "strips": [], "lines": [], "li_ties": [], "exits": list(exits)}
    lines = {}
    for net, x in zip(left, lx):
        lines[(net, "left")] = {"net": net, "side": "left", "x": x + dx, "vias": []}
    for net, x in zip(right, rx):
        lines[(net, "right")] = {"net": net, "side": "right", "x": x + dx, "vias": []}

    for r, yc in zip(geo, ys):
        row, sign = r["row"], (-1 if r["row"]["flip"] else 1)
        off = snap((aw - r["width"]) / 2)          # rows centred on the widest
        cy = yc + dy
        tys = [cy + sign * t for t in track_ys(r["w"], len(row["tracks"]))]
        vias = {net: [] for net in row["tracks"]}
        bus_y = {net: cy + sign * (r["units"][0]["geo"]["pad_y"] - half(r["w"]) + j * BUS_PITCH)
                 for j, net in enumerate(row["buses"])}
        bus_vias = {net: [] for net in row["buses"]}
        for u in r["units"]:
            g = u["geo"]
            ux = off + u["x0"] + dx
            cols = [ux + c for c in g["cols"]]
            gates = [ux + c for c in g["gates"]]
            pad = cy + sign * (g["pad_y"] - half(g["w"]))
            unit = {k: u[k] for k in ("cell", "kind", "nf", "l", "w", "s", "d", "g", "dummy")}
            unit.update(x=ux + half(g["diff_w"]), y=cy, flip=row["flip"], cols=cols, gates=gates, pad_y=pad,
                        diff=(ux, cy - half(g["w"]), ux + g["diff_w"], cy + half(g["w"])))
            blk["units"].append(unit)
            ext = g["strip_ext"]
            if u["dummy"]:
                # the dummy's gate pad gets a met1 strip too (met1 area); li1 ties it to its columns and the wall
                blk["strips"].append({"net": u["g"], "x0": gates[0] - ext, "x1": gates[-1] + ext, "y": pad,
                                      "stub_x": None, "stub_y": None})
                outer = cols[0] if ux - dx < aw / 2 else cols[-1]
                blk["li_ties"].append({"net": u["s"], "x": outer, "y": cy,
                                       "side": "left" if ux - dx < aw / 2 else "right", "unit": unit})
                continue
            for k, c in enumerate(cols):
                net = u["s"] if k % 2 == 0 else u["d"]
                if net in vias:
                    vias[net].append(c)
            sx = snap((gates[0] + gates[-1]) / 2)
            by = bus_y[u["g"]]
            blk["strips"].append({"net": u["g"], "x0": gates[0] - ext, "x1": gates[-1] + ext, "y": pad,
                                  "stub_x": sx, "stub_y": by})
            bus_vias[u["g"]].append(sx)
        for net, ty in zip(row["tracks"], tys):
            xs = list(vias[net])
            for side in ("left", "right"):
                if (net, side) in lines:
                    lines[(net, side)]["vias"].append(ty)
                    xs.append(lines[(net, side)]["x"])
            if not xs:
                raise LayoutError(f"{name}: track {net} joins nothing")
            blk["tracks"].append({"net": net, "y": ty, "vias": sorted(set(xs)), "tie": ties.get(net),
                                  "x0": min(xs) - VIA_REACH, "x1": max(xs) + VIA_REACH})
        for net in row["buses"]:
            xs = list(bus_vias[net])
            for side in ("left", "right"):
                if (net, side) in lines:
                    lines[(net, side)]["vias"].append(bus_y[net])
                    xs.append(lines[(net, side)]["x"])
            blk["buses"].append({"net": net, "y": bus_y[net], "vias": sorted(set(bus_vias[net])),
                                 "x0": min(xs) - VIA_REACH, "x1": max(xs) + VIA_REACH})
    blk["lines"] = list(lines.values())
    blk["array"] = (dx, dy, dx + aw, dy + ah)
    return blk


def pair_block(by, fw, cell):
    a, b = by["pair_a"], by["pair_b"]
    nfu, l = int(a["nf"]) // 4, nm(a["l_um"])
    gnd = a["pins"]["b"]
    ua = _unit(f"{cell}_pair_unit", "nfet", nfu, l, fw, a["pins"]["s"], a["pins"]["d"], a["pins"]["g"])
    ub = _unit(f"{cell}_pair_unit", "nfet", nfu, l, fw, b["pins"]["s"], b["pins"]["d"], b["pins"]["g"])
    dm = _unit(f"{cell}_pair_dummy", "nfet", 1, l, fw, gnd, gnd, gnd, dummy=True)
    na, nb_ = a["pins"]["d"], b["pins"]["d"]
    ga, gb = a["pins"]["g"], b["pins"]["g"]
    tail = a["pins"]["s"]
    # the tail track runs between the two drains' tracks, so that nd and vout do not face each other
    rows = [{"flip": False, "slots": [dm, ua, ub, ub, ua, dm], "tracks": [na, tail, nb_], "buses": [ga, gb]},
            {"flip": True, "slots": [dm, ub, ua, ua, ub, dm], "tracks": [nb_, tail, na], "buses": [gb, ga]}]
    return mos_block("pair", rows, left=[ga, na], right=[gb, nb_, tail], exits=("top", "bottom"))


def load_block(by, fw, cell, arrangement):
    m3, m4 = by["load_diode"], by["load_out"]
    l = nm(m3["l_um"])
    s, nd, out = m3["pins"]["s"], m3["pins"]["d"], m4["pins"]["d"]
    n3, n4 = int(m3["nf"]), int(m4["nf"])

    def u(dev, nf):
        return _unit(f"{cell}_load_nf{nf}", "pfet", nf, l, fw, s, dev["pins"]["d"], nd)
    dm = _unit(f"{cell}_load_dummy", "pfet", 1, l, fw, s, s, s, dummy=True)
    if arrangement == "ABBA":
        rows = [[u(m3, n3 // 2), u(m4, n4 // 2), u(m4, n4 // 2), u(m3, n3 // 2)]]
    elif arrangement == "AB":
        rows = [[u(m3, n3), u(m4, n4)]]
    elif arrangement == "AB/BA":
        rows = [[u(m3, n3 // 2), u(m4, n4 // 2)], [u(m4, n4 // 2), u(m3, n3 // 2)]]
    elif arrangement == "ABBA/BAAB":
        a, b = u(m3, n3 // 4), u(m4, n4 // 4)
        rows = [[a, b, b, a], [b, a, a, b]]
    else:
        raise LayoutError(f"load arrangement {arrangement}")
    # a dummy at each row end, so that every unit of M3 and M4 has a neighbour and the well's edge as far
    spec = [{"flip": i % 2 == 1, "slots": [dm] + r + [dm], "tracks": [nd, out, s], "buses": [nd]}
            for i, r in enumerate(rows)]
    blk = mos_block("load", spec, left=[nd], right=[out], ties={s: "both"}, exits=("bottom",))
    blk["arrangement"] = arrangement
    return blk


def load_arrangements(by):
    """Arrangements of the load that its finger counts allow, best matched first (ties of area go to the
    first): M3 M4 M4 M3 in one row, then M3 M4, then the two-row forms."""
    n3, n4 = int(by["load_diode"]["nf"]), int(by["load_out"]["nf"])
    even, four = n3 % 2 == 0 and n4 % 2 == 0, n3 % 4 == 0 and n4 % 4 == 0
    return (["ABBA"] if even else []) + ["AB"] + (["ABBA/BAAB"] if four else []) + (["AB/BA"] if even else [])


def _mos_unit(cell, dev, fw, nf):
    """A unit of nf fingers of dev (its own nets)."""
    p = dev["pins"]
    kind = mos_kind(dev["model"])
    l = nm(dev["l_um"])
    return _unit(f"{cell}_{kind}_nf{nf}_l{l}", kind, nf, l, fw, p["s"], p["d"], p["g"])


def _split(dev, fw, cell, size):
    """dev as units of `size` fingers (the rest in one smaller unit)."""
    n = int(dev["nf"])
    out = []
    while n > 0:
        k = min(size, n)
        out.append(_mos_unit(cell, dev, fw, k))
        n -= k
    return out


def mirror_block(by, fw, cell):
    """The tail M5, its diode M6 and the spare sinks M7, M8 as identical unit fingers in two rows, the diode
    and the spares in the middle, the tail's fingers to both sides, a dummy at each row end."""
    m5, m6, m7, m8 = by["tail"], by["bias_diode"], by["spare_a"], by["spare_b"]
    l, gnd, nb, tail = nm(m5["l_um"]), m5["pins"]["s"], m6["pins"]["d"], m5["pins"]["d"]
    unit = lambda dev: _unit(f"{cell}_mirror_unit", "nfet", 1, l, fw, gnd, dev["pins"]["d"], nb)
    dm = _unit(f"{cell}_mirror_dummy", "nfet", 1, l, fw, gnd, gnd, gnd, dummy=True)
    n5, n6 = int(m5["nf"]), int(m6["nf"])
    rows = []
    for n5r, n6r, spare, first in (((n5 + 1) // 2, (n6 + 1) // 2, m7, True), (n5 // 2, n6 // 2, m8, False)):
        mid = [unit(m6)] * n6r
        sp = [unit(spare)] * int(spare["nf"])
        mid = (sp + mid) if first else (mid + sp)
        left = n5r // 2
        slots = [dm] + [unit(m5)] * left + mid + [unit(m5)] * (n5r - left) + [dm]
        rows.append({"flip": not first, "slots": slots, "tracks": [tail, nb, spare["pins"]["d"], gnd], "buses": [nb]})
    return mos_block("mirror", rows, left=[], right=[tail, nb], ties={gnd: "left"}, exits=("top", "bottom"))


def refn_block(by, fw, cell):
    """The reference's nfets: the VGS/R pair; the core pair with the sense pull-down; the injector and the
    VGS/R start-up diode."""
    d = {r: by[r] for r in REF_N}
    gnd = by["pair_a"]["pins"]["b"]
    net = lambda r, p: d[r]["pins"][p]
    p1, n1, rs = net("core_wide", "d"), net("core_diode", "d"), net("core_wide", "s")
    pv, xv, yv = net("vgsr_follower", "d"), net("vgsr_follower", "g"), net("vgsr_follower", "s")
    sn = net("startup_inject", "g")
    unit = lambda r: _mos_unit(cell, d[r], fw, int(d[r]["nf"]))
    rows = [
        {"flip": False, "slots": [unit("vgsr_follower"), unit("vgsr_sense")],
         "tracks": [pv, xv, yv, gnd], "buses": [xv, yv]},
        {"flip": True, "slots": [unit("core_diode"), unit("core_wide"), unit("startup_sense_n")],
         "tracks": [n1, p1, rs, gnd, sn], "buses": [n1]},
        {"flip": False, "slots": [unit("startup_inject"), unit("startup_vgsr")],
         "tracks": [p1, n1, pv, xv], "buses": [sn, pv]},
    ]
    return mos_block("refn", rows, left=[xv, pv, n1, p1, sn], right=[rs, yv], ties={gnd: "left"},
                     exits=("top", "bottom"))


def refp_block(by, fw, cell):
    """The reference's lvt pfets in their n-well: the core mirror row, and the VGS/R mirror row with the
    start-up's sense pull-up."""
    d = {r: by[r] for r in REF_P}
    vb = d["core_pdiode"]["pins"]["s"]
    p1, n1, pv, xv = (d["core_pdiode"]["pins"]["d"], d["core_pmirror"]["pins"]["d"], d["vgsr_pdiode"]["pins"]["d"],
                      d["vgsr_pmirror"]["pins"]["d"])
    nb = d["core_out"]["pins"]["d"]
    sn = d["startup_sense_p"]["pins"]["d"]

    def abba(a, b, c):
        ua, ub = _split(a, fw, cell, max(1, int(a["nf"]) // 2)), _split(b, fw, cell, max(1, int(b["nf"]) // 2))
        uc = _split(c, fw, cell, int(c["nf"]))
        if len(ua) == 2 and len(ub) == 2:
            return [ub[0], ua[0]] + uc + [ua[1], ub[1]]
        return ua + ub + uc
    rows = [
        {"flip": True, "slots": abba(d["core_pdiode"], d["core_pmirror"], d["core_out"]),
         "tracks": [p1, n1, nb, vb], "buses": [p1]},
        {"flip": False, "slots": abba(d["vgsr_pdiode"], d["vgsr_pmirror"], d["vgsr_out"])
         + [_mos_unit(cell, d["startup_sense_p"], fw, int(d["startup_sense_p"]["nf"]))],
         "tracks": [pv, xv, nb, vb, sn], "buses": [pv]},
    ]
    return mos_block("refp", rows, left=[nb, xv], right=[p1, n1, pv, sn], ties={vb: "both"}, exits=("top",))


def _res_cell(dev, cell_name):
    """The kit's res_xhigh_po cell of dev's segments turned to lie across (bodies along x), joined in series
    by met1 bridges over the heads, in the cell's own frame (centre at 0, 0). The chain starts at the left
    head of the top body (the p end) and ends at the free head of the bottom body (the n end)."""
    n, l, w = int(dev["segments"]), nm(dev["l_um"]), nm(dev["w_um"])
    g = res_geom(l, w, n)

    def tr(x, y):                                  # cell frame -> across frame
        return (-y, x)
    k = g["keep"]
    c = [tr(k[0], k[1]), tr(k[2], k[3])]
    keep = (min(p[0] for p in c), min(p[1] for p in c), max(p[0] for p in c), max(p[1] for p in c))
    hw = g["head_half_w"]
    h0, h1 = g["head"]
    order = list(range(n - 1, -1, -1))             # top body first
    e_in = +1
    first = tr(g["xs"][order[0]], e_in * (half(l) + RES_VIA))
    bridges = []
    for i in range(n - 1):
        e_out = -e_in
        xa, xb = g["xs"][order[i]], g["xs"][order[i + 1]]
        lo, hi = sorted((xa, xb))
        ys = sorted((e_out * h0, e_out * h1))
        p, q = tr(lo - hw, ys[0]), tr(hi + hw, ys[1])
        bridges.append((min(p[0], q[0]), min(p[1], q[1]), max(p[0], q[0]), max(p[1], q[1])))
        e_in = e_out
    e_last = -e_in
    last = tr(g["xs"][order[-1]], e_last * (half(l) + RES_VIA))
    # the n end's head, whole: from the body end outwards (for the strap to the frame)
    yb = g["xs"][order[-1]]
    hx = sorted((-e_last * h0, -e_last * h1))
    return {"cell": cell_name, "geo": g, "model": dev["model"], "n": n, "l": l, "w": w, "rot": 90, "keep": keep,
            "bridges": bridges, "p_at": first, "n_at": last, "n_side": "left" if e_last > 0 else "right",
            "n_head": (hx[0], yb - hw, hx[1], yb + hw), "p_net": dev["pins"]["p"],
            "n_net": dev["pins"]["n"], "x": 0, "y": 0}


def res_block(by, cell):
    """Both reference resistors in one compartment, the VGS/R resistor above the core's, each lying across."""
    cells = [_res_cell(by["vgsr_res"], f"{cell}_res_vgsr"), _res_cell(by["core_res"], f"{cell}_res_core")]
    w = max(rc["keep"][2] - rc["keep"][0] for rc in cells) + 2 * RES_MARGIN
    y = RES_MARGIN
    for rc in reversed(cells):                     # bottom first
        k = rc["keep"]
        rc["dx"], rc["dy"] = RES_MARGIN - k[0] + snap((w - 2 * RES_MARGIN - (k[2] - k[0])) / 2), y - k[1]
        y += k[3] - k[1] + RES_SPACE_CELLS
    h = y - RES_SPACE_CELLS + RES_MARGIN
    for rc in cells:
        _move_res(rc, rc["dx"], rc["dy"])
    return {"name": "res", "w": w, "h": h, "units": [], "tracks": [], "buses": [], "strips": [], "lines": [],
            "li_ties": [], "exits": ["bottom"], "res_cells": cells}


def _move_res(rc, dx, dy):
    rc["x"] += dx
    rc["y"] += dy
    mv = lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
    rc["bridges"] = [mv(b) for b in rc["bridges"]]
    rc["keep"] = mv(rc["keep"])
    rc["n_head"] = mv(rc["n_head"])
    rc["p_at"] = (rc["p_at"][0] + dx, rc["p_at"][1] + dy)
    rc["n_at"] = (rc["n_at"][0] + dx, rc["n_at"][1] + dy)


# ---------------------------------------------------------------- arrangement

def _shift(blk, dx, dy):
    """Move a compartment's contents by (dx, dy)."""
    for u in blk["units"]:
        u["x"] += dx
        u["y"] += dy
        u["cols"] = [c + dx for c in u["cols"]]
        u["gates"] = [c + dx for c in u["gates"]]
        u["pad_y"] += dy
        d = u["diff"]
        u["diff"] = (d[0] + dx, d[1] + dy, d[2] + dx, d[3] + dy)
    for t in blk["tracks"] + blk["buses"]:
        t["y"] += dy
        t["x0"] += dx
        t["x1"] += dx
        t["vias"] = [x + dx for x in t["vias"]]
    for s in blk["strips"]:
        s["x0"] += dx
        s["x1"] += dx
        s["y"] += dy
        if s["stub_x"] is not None:
            s["stub_x"] += dx
            s["stub_y"] += dy
    for ln in blk["lines"]:
        ln["x"] += dx
        ln["vias"] = [y + dy for y in ln["vias"]]
    for t in blk["li_ties"]:
        t["x"] += dx
        t["y"] += dy
    if "array" in blk:
        a = blk["array"]
        blk["array"] = (a[0] + dx, a[1] + dy, a[2] + dx, a[3] + dy)
    for rc in blk.get("res_cells", []):
        _move_res(rc, dx, dy)


def _put(blk, box):
    """Centre a compartment's contents in its interior box (x0, y0, x1, y1)."""
    blk["box"] = box
    _shift(blk, snap((box[2] - box[0] - blk["w"]) / 2) + box[0], snap((box[3] - box[1] - blk["h"]) / 2) + box[1])


def _line(blk, net, side=None):
    found = [ln for ln in blk["lines"] if ln["net"] == net and (side is None or ln["side"] == side)]
    if len(found) != 1:
        raise LayoutError(f"{blk['name']}: expected one {side or ''} line of {net}, found {len(found)}")
    return found[0]


def _channel(nets, y_top, pitch=JOG_PITCH, clear=MET2_CLEAR):
    """Jog heights of nets crossing a channel below y_top: each net a met2 line down from (a, ya) to its jog,
    a met3 run across to b, and a met2 line down to (b, yb). Levels go down from y_top by pitch; an order is
    taken in which no net's upper met2 line passes within `clear` of another's lower line."""
    import itertools
    n = len(nets)
    for order in itertools.permutations(range(n)):
        y = {i: y_top - k * pitch for k, i in enumerate(order)}
        ok = True
        for i in range(n):
            for j in range(n):
                if i != j and abs(nets[i]["a"] - nets[j]["b"]) < clear and y[i] < y[j]:
                    ok = False
        if ok:
            return [y[i] for i in range(n)]
    raise LayoutError("the nets between the frame and the reference's n-well cannot be jogged without a short")


def arrange(rec, load_arr):
    """Every coordinate of one floorplan option.

        [load n-well over the pair]
        +-------------------------+------------------+
        | pair                    | resistors        |   p+ tap frame (vss), every compartment ringed
        +-------------+-----------+------------------+
        | mirror      | reference nfets              |
        +-------------+------------------------------+
          channel (met3 jogs)
        [reference lvt pfets in their n-well (vdd_bias)]
    """
    cell = rec["cell"]["name"]
    fw = nm(rec["cell"]["finger_w_um"])
    by = _devices(rec)
    P = pair_block(by, fw, cell)
    L = load_block(by, fw, cell, load_arr)
    M = mirror_block(by, fw, cell)
    N = refn_block(by, fw, cell)
    Q = refp_block(by, fw, cell)
    R = res_block(by, cell)

    top_h = max(P["h"], R["h"])
    bot_h = max(M["h"], N["h"])
    inner_w = max(P["w"] + TAP + R["w"], M["w"] + TAP + N["w"])
    fx1 = 2 * TAP + inner_w
    yw = [0, TAP + bot_h, 2 * TAP + bot_h + top_h]
    fy1 = yw[2] + TAP
    xa = TAP + P["w"]                              # wall between pair and resistors
    xb = TAP + M["w"]                              # wall between mirror and reference nfets
    _put(P, (TAP, yw[1] + TAP, xa, yw[1] + TAP + top_h))
    _put(R, (xa + TAP, yw[1] + TAP, fx1 - TAP, yw[1] + TAP + top_h))
    _put(M, (TAP, TAP, xb, TAP + bot_h))
    nbox = (xb + TAP, TAP, fx1 - TAP, TAP + bot_h)
    N["box"] = nbox                                # the reference nfets sit to the right, under the resistors
    _shift(N, nbox[2] - N["w"], snap((bot_h - N["h"]) / 2) + TAP)
    walls = {"h": [(0, y, fx1, y + TAP) for y in yw],
             "v": [(0, 0, TAP, fy1), (fx1 - TAP, 0, fx1, fy1), (xa, yw[1], xa + TAP, fy1), (xb, 0, xb + TAP, yw[1] + TAP)]}

    # the load's n+ ring sits above the frame, centred over the pair
    nw_y0 = fy1 + NWELL_GAP
    ring_y0 = nw_y0 + NWELL_OVER
    pcx = (P["box"][0] + P["box"][2]) // 2
    lx0 = snap(pcx - L["w"] / 2)
    lbox = (lx0, ring_y0 + TAP, lx0 + L["w"], ring_y0 + TAP + L["h"])
    _put(L, lbox)
    ring = (lbox[0] - TAP, lbox[1] - TAP, lbox[2] + TAP, lbox[3] + TAP)
    nwell = (ring[0] - NWELL_OVER, ring[1] - NWELL_OVER, ring[2] + NWELL_OVER, ring[3] + NWELL_OVER)

    jumpers = []     # met2 paths: list of points; vias at the ends that land on met1
    jogs = []        # met2-met3-met2 paths through the channel

    def tie(blk, wall_left, wall_right):
        """Tracks marked to end on a wall get a via on it; dummies' li1 straps run to the wall on their side."""
        for t in blk["li_ties"]:
            t["wall_x"] = snap((wall_left if t["side"] == "left" else wall_right) + TAP / 2)
        for t in blk["tracks"]:
            if not t["tie"]:
                continue
            sides = ("left", "right") if t["tie"] == "both" else (t["tie"],)
            t["wall_vias"] = []
            for side in sides:
                xc = snap((wall_left if side == "left" else wall_right) + TAP / 2)
                t["vias"] = sorted(set(t["vias"] + [xc]))
                t["wall_vias"].append(xc)
                t["x0"] = min(t["x0"], xc - VIA_REACH)
                t["x1"] = max(t["x1"], xc + VIA_REACH)
    tie(P, 0, xa)
    tie(M, 0, xb)
    tie(N, xb, fx1 - TAP)
    tie(L, ring[0], ring[2] - TAP)

    # pair -> load: drains of the pair go up to the load's lines
    top_exit_p = P["box"][3] - EXIT_VIA
    bot_exit_l = L["box"][1] + EXIT_VIA
    jog = snap((fy1 + ring_y0) / 2)
    spans = []
    for net in (by["pair_a"]["pins"]["d"], by["pair_b"]["pins"]["d"]):
        lp, ll = _line(P, net), _line(L, net)
        lp["vias"].append(top_exit_p)
        ll["vias"].append(bot_exit_l)
        jumpers.append({"net": net, "pts": [(lp["x"], top_exit_p), (lp["x"], jog), (ll["x"], jog),
                                            (ll["x"], bot_exit_l)], "vias": [0, 3]})
        spans.append(sorted((lp["x"], ll["x"])))
    if spans[0][1] + WIRE + 140 > spans[1][0] and spans[1][1] + WIRE + 140 > spans[0][0]:
        raise LayoutError("pair-to-load jumpers overlap; the load is too far off the pair's centre")

    # pair -> mirror: the tail line leaves the pair downwards, runs along the wall between the rows and
    # enters the mirror from the top
    tail_net = by["pair_a"]["pins"]["s"]
    lp, lm = _line(P, tail_net, "right"), _line(M, tail_net, "right")
    bot_exit_p = P["box"][1] + EXIT_VIA
    top_exit_m = M["box"][3] - EXIT_VIA
    lp["vias"].append(bot_exit_p)
    lm["vias"].append(top_exit_m)
    jw = snap(yw[1] + TAP / 2)
    jumpers.append({"net": tail_net, "pts": [(lp["x"], bot_exit_p), (lp["x"], jw), (lm["x"], jw),
                                             (lm["x"], top_exit_m)], "vias": [0, 3]})

    # reference nfets -> resistors: up through the wall to the height of the p head, across to it
    top_exit_n = N["box"][3] - EXIT_VIA
    for rc in R["res_cells"]:
        ln = _line(N, rc["p_net"], "right")
        if ln["x"] < R["box"][0] + RES_VIA_CLEAR:
            raise LayoutError(f"line {rc['p_net']} at x {ln['x']} is not under the resistors' compartment")
        ln["vias"].append(top_exit_n)
        hx, hy = rc["p_at"]
        jumpers.append({"net": rc["p_net"], "pts": [(ln["x"], top_exit_n), (ln["x"], hy), (hx, hy)],
                        "vias": [0], "head_via": (hx, hy)})
    # each resistor's n end strapped on met1 to the nearer side wall
    straps = []
    for rc in R["res_cells"]:
        h = rc["n_head"]
        wx = xa if rc["n_side"] == "left" else fx1 - TAP
        straps.append((min(h[0], wx + TAP // 2), h[1], max(h[2], wx + TAP // 2), h[3]))

    # frame -> reference pfets: mirror's nb and the reference's loop nets leave the frame downwards
    bot_exit = {}
    starts = [(_line(M, by["bias_diode"]["pins"]["d"], "right"), M)]
    for net in (by["core_wide"]["pins"]["d"], by["core_diode"]["pins"]["d"], by["vgsr_follower"]["pins"]["d"],
                by["vgsr_follower"]["pins"]["g"], by["startup_inject"]["pins"]["g"]):
        starts.append((_line(N, net, "left"), N))
    qh = Q["h"]
    n_nets = len(starts)
    jog_top = -JOG_FIRST
    ring_top = min(jog_top - (n_nets - 1) * JOG_PITCH - JOG_LAST, -(NWELL_GAP + NWELL_OVER))
    xs = [ln["x"] for ln, _ in starts]
    qx0 = snap((min(xs) + max(xs)) / 2 - Q["w"] / 2)
    qbox = (qx0, ring_top - TAP - qh, qx0 + Q["w"], ring_top - TAP)
    _put(Q, qbox)
    qring = (qbox[0] - TAP, qbox[1] - TAP, qbox[2] + TAP, qbox[3] + TAP)
    qwell = (qring[0] - NWELL_OVER, qring[1] - NWELL_OVER, qring[2] + NWELL_OVER, qring[3] + NWELL_OVER)
    tie(Q, qring[0], qring[2] - TAP)
    top_exit_q = Q["box"][3] - EXIT_VIA
    nets = []
    for ln, blk in starts:
        ya = blk["box"][1] + EXIT_VIA
        ln["vias"].append(ya)
        lq = _line(Q, ln["net"])
        lq["vias"].append(top_exit_q)
        nets.append({"net": ln["net"], "a": ln["x"], "ya": ya, "b": lq["x"], "yb": top_exit_q})
    for nt, y in zip(nets, _channel(nets, jog_top)):
        jogs.append(dict(nt, y=y))

    x0 = min(-IMPLANT, nwell[0], qwell[0])
    x1 = max(fx1 + IMPLANT, nwell[2], qwell[2])
    bnd = (x0, qwell[1], x1, max(fy1 + IMPLANT, nwell[3]))

    # port labels: (net, layer, x, y); the loops' gate nets get a label too (for the bias bench's release)
    labels = []
    pa, pb = by["pair_a"], by["pair_b"]
    for g in (pa["pins"]["g"], pb["pins"]["g"]):
        bus = [b for b in P["buses"] if b["net"] == g][0]
        labels.append((g, "met2", snap((bus["x0"] + bus["x1"]) / 2), bus["y"]))
    jv = [j for j in jumpers if j["net"] == pb["pins"]["d"]][0]
    labels.append((pb["pins"]["d"], "met2", jv["pts"][1][0], snap((jv["pts"][0][1] + jv["pts"][1][1]) / 2)))
    labels.append((by["load_diode"]["pins"]["s"], "met1", snap((ring[0] + ring[2]) / 2), ring[3] - TAP // 2))
    labels.append((pa["pins"]["b"], "met1", snap(TAP / 2), snap(fy1 / 2)))
    labels.append((by["core_pdiode"]["pins"]["s"], "met1", snap((qring[0] + qring[2]) / 2), qring[1] + TAP // 2))
    for dev in (by["spare_a"], by["spare_b"]):
        t = [t for t in M["tracks"] if t["net"] == dev["pins"]["d"]][0]
        labels.append((dev["pins"]["d"], "met2", t["vias"][0], t["y"]))
    inner = []
    for net in (by["core_diode"]["pins"]["d"], by["core_wide"]["pins"]["d"], by["vgsr_follower"]["pins"]["d"],
                by["vgsr_follower"]["pins"]["g"], by["startup_inject"]["pins"]["g"]):
        ln = _line(N, net, "left")
        inner.append((net, "met1", ln["x"], sorted(ln["vias"])[len(ln["vias"]) // 2]))
    for rc in R["res_cells"]:                      # the resistors' top nets, read by the bias bench
        ln = _line(N, rc["p_net"], "right")
        inner.append((rc["p_net"], "met1", ln["x"], sorted(ln["vias"])[len(ln["vias"]) // 2]))

    return {"cell": cell, "blocks": {"pair": P, "mirror": M, "refn": N, "refp": Q, "res": R, "load": L},
            "frame": walls, "frame_box": (0, 0, fx1, fy1), "nrings": [ring, qring], "nwells": [nwell, qwell],
            "nring": ring, "nwell": nwell,
            "jumpers": jumpers, "jogs": jogs, "straps": straps, "labels": labels, "inner_labels": inner,
            "boundary": bnd, "area_um2": (bnd[2] - bnd[0]) * (bnd[3] - bnd[1]) / 1e6,
            "options": {"load": load_arr},
            "ground": pa["pins"]["b"], "supply": by["load_diode"]["pins"]["s"]}


def options(rec):
    by = _devices(rec)
    for la in load_arrangements(by):
        yield (la,)


def plan(rec, choice=None):
    """The floorplan of least drawn area over the options (load arrangement); ties go to the squarer
    outline, then to the first in order. `choice` forces one."""
    design.check(rec)
    _devices(rec)                                  # a design this floorplan cannot draw fails here, once
    if choice is not None:
        return arrange(rec, *choice)
    best, key = None, None
    errors = []
    for opt in options(rec):
        try:
            p = arrange(rec, *opt)
        except LayoutError as err:
            errors.append(f"{opt}: {err}")
            continue
        b = p["boundary"]
        w, h = b[2] - b[0], b[3] - b[1]
        k = (w * h, max(w, h) / min(w, h))
        if key is None or k < key:
            best, key = p, k
    if best is None:
        raise LayoutError("no floorplan option fits: " + "; ".join(errors))
    return best


def area_um2(rec):
    """Drawn prBoundary area of the design's layout, um^2, from the arithmetic alone."""
    return plan(rec)["area_um2"]


GENCELL = {"nfet": NFET, "pfet": PFET, "pfet_lvt": LVT}


def cells(p):
    """The device cells that Magic draws for a plan: name -> (gencell, parameters in um)."""
    out = {}
    for blk in p["blocks"].values():
        for u in blk["units"]:
            gen = GENCELL[u["kind"]]
            par = {"w": u["w"] / 1000, "l": u["l"] / 1000, "nf": u["nf"]}
            if u["cell"] in out and out[u["cell"]] != (gen, par):
                raise LayoutError(f"cell {u['cell']} drawn with two sizes")
            out[u["cell"]] = (gen, par)
        for rc in blk.get("res_cells", []):
            out[rc["cell"]] = (rc["model"], {"w": rc["w"] / 1000, "l": rc["l"] / 1000, "nx": rc["n"]})
    return out
