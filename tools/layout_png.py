"""Write a small PNG of a GDS: klayout -z -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png"""
import pya

lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds, 0)  # noqa: F821 (given by -rd)
lv.max_hier()
colors = {(64, 20): "#c0c0ff", (65, 20): "#40c040", (66, 20): "#d02020", (67, 20): "#a040a0",
          (68, 20): "#2040ff", (69, 20): "#e08000", (70, 20): "#00a0a0", (71, 20): "#8080ff",
          (89, 44): "#ff40ff", (66, 13): "#ffd000", (94, 20): "#606060"}
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    lp.visible = key in colors
    if key in colors:
        lp.fill_color = lp.frame_color = int(colors[key][1:], 16)
        lp.dither_pattern = 5 if key in ((64, 20), (70, 20), (71, 20), (89, 44)) else 1
        lv.set_layer_properties(it, lp)
    else:
        lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
lv.save_image(png, 1400, 320)  # noqa: F821
