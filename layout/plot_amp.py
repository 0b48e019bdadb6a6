"""Plot a GDS to a small PNG with KLayout's own renderer and the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_amp.py build/layout/kalvo_amp.gds doc/kalvo_amp_layout.png [width_px]
Writes the picture of doc/kalvo_amp_layout.png (make amp-plot)."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(100, int(width * bbox.height() / bbox.width()))
view.zoom_box(bbox)
view.save_image(png, width, height)
