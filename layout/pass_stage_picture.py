"""Generates doc/pass_stage_layout.png, a picture of the pass stage's layout, from build/gds/pass_stage.gds (make gds)."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pass_stage.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/pass_stage_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 440)
print(f"wrote {PNG}")
