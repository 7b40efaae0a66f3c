# =============================================================================
# plot.py  render a drawn cell's layout to a small PNG
# =============================================================================
# usage: plot.py GDS PNG [WIDTH]
# Each PNG is generated from its cell's GDS in build/layout by
# `make layout-plot`; edit the layout script, not the picture.

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 700

# drawn layers: GDS layer/datatype, colour, name
layers = [
    ("1/0",   0x00c000, "Activ"),
    ("5/0",   0xd00000, "GatPoly"),
    ("31/0",  0xb0b0ff, "NWell"),
    ("8/0",   0x0040ff, "Metal1"),
    ("10/0",  0xe0a000, "Metal2"),
    ("30/0",  0x00a0a0, "Metal3"),
    ("50/0",  0xa000a0, "Metal4"),
    ("67/0",  0x806000, "Metal5"),
    ("36/0",  0xff6060, "MIM"),
    ("126/0", 0x404040, "TopMetal1"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.clear_layers()
for source, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = source + "@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
