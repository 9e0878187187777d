"""Small PNG of a drawn block: python3 tools/layout_png.py GDS PNG (KLayout's Python module)."""
import sys

import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour, name)
    (64, 20, 0xccccff, "nwell"), (65, 20, 0x00cc66, "diff"), (66, 20, 0xff3333, "poly"),
    (67, 20, 0x9999ff, "li1"), (68, 20, 0x3366ff, "met1"), (69, 20, 0xff66ff, "met2"),
    (70, 20, 0x66cccc, "met3"),
    (71, 20, 0x8080ff, "met4"), (89, 44, 0xffd000, "capm"), (68, 44, 0x000000, "via1"), (69, 44, 0x333333, "via2"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, dt, colour, name in LAYERS:
    p = lay.LayerProperties()
    p.source = f"{layer}/{dt}"
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 5 if layer in (64, 70, 71, 89) else 1
    view.insert_layer(view.end_layers(), p)
view.max_hier()
bb = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(bb.enlarged(0.5, 0.5))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
width = 1800
view.save_image(png, width, int(width * (bb.height() + 1) / (bb.width() + 1)))
