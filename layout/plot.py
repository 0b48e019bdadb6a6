"""Generates the layout pictures doc/kalvo_core_layout.png, doc/kalvo_amp_layout.png and
doc/kalvo_buf_layout.png from the GDS files that layout/kalvo_core.tcl, layout/kalvo_amp.tcl and
layout/kalvo_buf.tcl write (make layout-png). Run with
$PYTHON_EXE, which has the klayout module.

    $PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/CELL_layout.png [width_px]
"""

import sys

import klayout.lay as lay

# sky130 GDS layer/datatype, fill colour, drawn in this order (lowest first)
LAYERS = [
    ((64, 20), "#c8e6c9", "nwell"),
    ((65, 20), "#66bb6a", "diff"),
    ((65, 44), "#66bb6a", "tap"),
    ((66, 20), "#e57373", "poly"),
    ((67, 20), "#90a4ae", "li"),
    ((68, 20), "#1e88e5", "metal1"),
    ((69, 20), "#ab47bc", "metal2"),
    ((70, 20), "#fb8c00", "metal3"),
    ((89, 44), "#00897b", "capm"),
    ((71, 20), "#8d6e63", "metal4"),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600)
