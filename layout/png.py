"""Writes doc/core_layout.png from build/gds/okl_core.gds (python3 layout/png.py)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/okl_core.gds"
PNG = ROOT / "doc/core_layout.png"

# layer, colour, dither pattern
STYLE = [((64, 18), 0x806000, 2), ((64, 20), 0x20a020, 2), ((65, 20), 0x30c030, 0),
         ((65, 44), 0x909030, 0), ((66, 20), 0xd03030, 0), ((67, 20), 0xa060e0, 1),
         ((68, 20), 0x3060ff, 1), ((69, 20), 0xe0a000, 1), ((70, 20), 0x40c0c0, 1),
         ((71, 20), 0xc04080, 1)]

if not GDS.exists():
    sys.exit(f"png: {GDS} is missing; run the layout script first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(GDS))
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), 1600, max(200, int(1600 * box.height() / box.width())))
print(f"png: {PNG.relative_to(ROOT)}")
