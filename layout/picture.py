"""Draws doc/CELL_layout.png, a picture of a drawn leaf's layout, from build/gds/CELL.gds (make gds).

    picture.py CELL            ea, pass_stage, window_comp or gate_filter; make pictures draws them all

The picture's longer side is 1200 pixels, the other follows the cell's own proportions.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LONGER = 1200

if len(sys.argv) != 2:
    sys.exit(__doc__)
cell = sys.argv[1]
gds, png = f"build/gds/{cell}.gds", f"doc/{cell}_layout.png"
if not os.path.isfile(gds):
    sys.exit(f"picture: {gds} is missing: run make gds")
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
scale = LONGER / max(box.width(), box.height())
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
print(f"wrote {png}")
