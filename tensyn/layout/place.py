"""Places the Magic-drawn device cells in the top cell at the floorplan's positions (klayout.db).

Each cell is measured before it is placed: its diffusion, S/D columns and gate pads (MOS) or its bodies
(resistor) must sit where floorplan.py's arithmetic says, or the build stops; so the floorplan's area is the
drawn area. A unit is placed by its diffusion centre; rows with pads down are mirrored about x.
"""
import klayout.db as db

from tensyn.layout.floorplan import IMPLANT, LayoutError, mos_geom

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
     "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "urpm": (79, 20), "polyres": (66, 13),
     "li1.label": (67, 5), "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5),
     "met2.pin": (69, 16), "prBoundary": (235, 4), "lvtn": (125, 44), "via2": (69, 44), "met3": (70, 20)}


def layer(ly, name):
    return ly.layer(*L[name])


def read_cells(ly, paths):
    """Read each device GDS into ly; returns {name: Cell}."""
    out = {}
    for name, path in paths.items():
        opt = db.LoadLayoutOptions()
        ly.read(str(path), opt)
        c = ly.cell(name)
        if c is None:
            raise LayoutError(f"{path} holds no cell {name}")
        out[name] = c
    return out


def _boxes(ly, cell, name):
    return [s.bbox() for s in cell.shapes(layer(ly, name)).each() if not s.is_text()]


def measure_mos(ly, cell):
    """Diffusion box, S/D column centres (from the diffusion's left edge) and pad centre height above
    the diffusion's top, as drawn."""
    diffs = _boxes(ly, cell, "diff")
    if len(diffs) != 1:
        raise LayoutError(f"{cell.name}: expected one diffusion, found {len(diffs)}")
    d = diffs[0]
    m1 = _boxes(ly, cell, "met1")
    cols = sorted(b.center().x - d.left for b in m1 if b.bottom >= d.bottom and b.top <= d.top)
    pads = sorted({b.center().y - d.top for b in m1 if b.bottom > d.top})
    return {"diff": d, "cols": cols, "pads": pads}


def check_mos(ly, cell, unit):
    g = mos_geom(unit["kind"], unit["nf"], unit["l"], unit["w"])
    m = measure_mos(ly, cell)
    d = m["diff"]
    want = {"diffusion width": g["diff_w"], "diffusion height": g["w"], "S/D columns": g["cols"],
            "pad height": [g["pad_y"] - g["w"]]}
    got = {"diffusion width": d.width(), "diffusion height": d.height(), "S/D columns": m["cols"],
           "pad height": m["pads"]}
    for k in want:
        if want[k] != got[k]:
            raise LayoutError(f"{cell.name}: Magic drew {k} {got[k]}, the floorplan expects {want[k]}")
    return d


def check_res(ly, cell, rc):
    g = rc["geo"]
    bodies = sorted(_boxes(ly, cell, "polyres"), key=lambda b: b.left)
    poly = db.Region(cell.begin_shapes_rec(layer(ly, "poly"))).merged()
    pb = poly.bbox()
    cx, cy = pb.center().x, pb.center().y
    xs = [b.center().x - cx for b in bodies]
    lens = {b.height() for b in bodies}
    if xs != g["xs"] or lens != {rc["l"]} or {b.width() for b in bodies} != {rc["w"]} \
            or pb.height() != 2 * g["poly_half"]:
        raise LayoutError(f"{cell.name}: Magic drew bodies at {xs} of {lens} nm, poly {pb.height()} nm; "
                          f"the floorplan expects {g['xs']}, {rc['l']} nm, {2 * g['poly_half']} nm")
    keep = db.Box(*g["keep"]).moved(cx, cy)
    for name in ("urpm", "psdm", "npc", "li1", "met1", "poly"):
        bb = db.Region(cell.begin_shapes_rec(layer(ly, name))).bbox()
        if not bb.empty() and not (keep.contains(bb.p1) and keep.contains(bb.p2)):
            raise LayoutError(f"{cell.name}: {name} {bb} reaches past the floorplan's keep-out {keep}")
    return db.Point(cx, cy)


def place(ly, top, plan, cells):
    """Insert every unit and the resistor; draw each row's implant as one piece (so that units of a row
    never leave implant slivers between them)."""
    checked = {}
    lvt_rows = []
    for blk in plan["blocks"].values():
        rows = {}
        for u in blk["units"]:
            c = cells[u["cell"]]
            if u["cell"] not in checked:
                checked[u["cell"]] = check_mos(ly, c, u)
            d = checked[u["cell"]]
            mirror = u["flip"]
            # diffusion centre of the cell after the transform goes to (u.x, u.y)
            cx, cy = d.center().x, d.center().y
            t = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, u["x"] - cx, u["y"] + cy if mirror else u["y"] - cy)
            top.insert(db.CellInstArray(c.cell_index(), t))
            key = u["y"]
            rows.setdefault(key, []).append(u)
        for y, us in rows.items():
            x0 = min(u["diff"][0] for u in us) - IMPLANT
            x1 = max(u["diff"][2] for u in us) + IMPLANT
            y0 = min(u["diff"][1] for u in us) - IMPLANT
            y1 = max(u["diff"][3] for u in us) + IMPLANT
            imp = "nsdm" if us[0]["kind"] == "nfet" else "psdm"
            top.shapes(layer(ly, imp)).insert(db.Box(x0, y0, x1, y1))
            if us[0]["kind"] == "pfet_lvt":
                lvt_rows.append(db.Box(x0, y0, x1, y1))
        for rc in blk.get("res_cells", []):
            c = cells[rc["cell"]]
            ctr = check_res(ly, c, rc)
            rot = db.Trans.R90 if rc["rot"] == 90 else db.Trans.R0
            moved = db.Trans(rot, 0, 0) * ctr
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, rc["x"] - moved.x, rc["y"] - moved.y)))
    # one lvtn piece over each lvt row, reaching as far as the cells' own lvtn (no slivers between units)
    lv = db.Region(top.begin_shapes_rec(layer(ly, "lvtn")))
    for row in lvt_rows:
        b = lv.interacting(db.Region(row)).bbox()
        if b.empty():
            raise LayoutError("the lvt cells hold no lvtn")
        top.shapes(layer(ly, "lvtn")).insert(b)
