"""Generates doc/sequencer_layout.png, a picture of the sequencer's routed layout, from the GDS that
flow/run.sh leaves (build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds). Run with KLayout's
Python module: $PYTHON_EXE flow/picture.py [GDS] [PNG]."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/sequencer_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"picture: no {GDS}; run `make flow` first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 720, 720)
print(f"wrote {PNG}")
