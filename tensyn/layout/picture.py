"""PNG of a layout, drawn by KLayout's own viewer (klayout.lay.LayoutView) with a fixed set of layers.

python -m tensyn.layout.picture build/gds/ota5t.gds docs/ota5t-layout.png
Writes docs/ota5t-layout.png (about 1400 px wide, under 200 kB); the implants and the prBoundary fill are left
out so that diffusion, poly and the metals can be read.
"""
import sys
from pathlib import Path

import klayout.lay as lay

# (layer, datatype, name, fill colour, frame colour, dither pattern index, transparent)
LAYERS = [
    (64, 20, "nwell", 0x8080ff, 0x6060ff, 9),
    (65, 20, "diff", 0x20a020, 0x108010, 5),
    (65, 44, "tap", 0x80ff80, 0x40c040, 2),
    (66, 20, "poly", 0xff3030, 0xd00000, 5),
    (79, 20, "urpm", 0xffa0a0, 0xd08080, 12),
    (67, 20, "li1", 0xa060ff, 0x7030d0, 7),
    (68, 20, "met1", 0x3070ff, 0x1040c0, 3),
    (68, 44, "via1", 0x202020, 0x000000, 0),
    (69, 20, "met2", 0xff9020, 0xc06000, 4),
    (68, 5, "met1.label", 0x000000, 0x000000, 0),
    (69, 5, "met2.label", 0x000000, 0x000000, 0),
    (235, 4, "prBoundary", 0xffffff, 0x404040, 1),
]


def picture(gds, png, width_px=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    idx = view.load_layout(str(gds), False)
    view.clear_layers()
    for ln, dt, name, fill, frame, dither in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@{idx + 1}"
        p.name = name
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    box = view.cellview(idx).cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height_px = max(100, round(width_px * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(png).with_suffix(".tmp.png")
    view.save_image(str(tmp), width_px, height_px)
    tmp.replace(png)
    return png


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m tensyn.layout.picture LAYOUT.gds OUT.png")
    picture(sys.argv[1], sys.argv[2])
